# ==============================================================================
# band.py
# Trimmed band coverage at one supply and temperature
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench  # noqa: E402


BELOW_BYPASS_VCTL = 0.9


def band():
    macro = bench.Macro()
    result = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)
    settings = [bench.Setting(result.code, vctl) for vctl in (0.5, BELOW_BYPASS_VCTL, 1.1)]
    low, below_bypass, high = (bench.window(run).ghz for run in macro.run(settings, name="band"))
    bench.figure("trim_code", result.code)
    bench.figure("trim_outside_span", result.outside_span)
    bench.figure("f_vctl_low_ghz", low)

    # The top of the band without the bypass comparator, which starts near 5/6 of VDD
    bench.figure("f_vctl_0p9_ghz", below_bypass)
    bench.figure("f_vctl_high_ghz", high)


if __name__ == "__main__":
    bench.main(band)
