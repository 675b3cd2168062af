# ==============================================================================
# pushing.py
# Supply pushing after the production trim
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench  # noqa: E402

LOW_VDD      = 1.14
HIGH_VDD     = 1.26
LOCATE_STEP  = "5p"


def pushing():
    macro = bench.Macro()

    # The trim runs at the 5 ps step, which reads the ring about 0.23% low and so can pick one
    # code higher. Pushing is a difference, read at 2 ps, and moves little with one code.
    result = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD, step=LOCATE_STEP)
    code = result.code
    low = macro.frequencies([code], 0.8, vdd=LOW_VDD, name="low")[code]
    high = macro.frequencies([code], 0.8, vdd=HIGH_VDD, name="high")[code]
    bench.figure("trim_code", code)
    bench.figure("trim_outside_span", result.outside_span)
    bench.figure("f_low_supply_ghz", low)
    bench.figure("f_high_supply_ghz", high)
    bench.figure("pushing_ghz_per_v", abs(high - low) / (HIGH_VDD - LOW_VDD))


if __name__ == "__main__":
    bench.main(pushing)
