# ==============================================================================
# band.py
# Trimmed band coverage at one supply and temperature
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench  # noqa: E402


def band():
    macro = bench.Macro()
    code, _ = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)
    low, high = (bench.window(run).ghz for run in macro.run([bench.Setting(code, 0.5), bench.Setting(code, 1.1)], name="band"))
    bench.figure("trim_code", code)
    bench.figure("f_vctl_low_ghz", low)
    bench.figure("f_vctl_high_ghz", high)


if __name__ == "__main__":
    bench.main(band)
