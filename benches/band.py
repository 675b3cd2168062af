# ==============================================================================
# band.py
# Trimmed band coverage and tuning curve continuity
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench, tuning  # noqa: E402

TABLE_MV     = 25
LOCATE_STEP  = "5p"


def table(curve):
    """The curve every 25 mV, with the lowest and highest gain of the pairs centred before the next row."""
    rows = ["  V_CTL V   GHz      cycles   lowest and highest GHz/V"]
    for vctl in np.arange(curve.vctl[0], curve.vctl[-1] + 1e-9, TABLE_MV * 1e-3):
        inside = (curve.gain_vctl >= vctl - 1e-9) & (curve.gain_vctl < vctl + TABLE_MV * 1e-3 - 1e-9)
        index = int(round((vctl - curve.vctl[0]) / (tuning.GRID_MV * 1e-3)))
        gains = f"{curve.gain[inside].min():9.2f} {curve.gain[inside].max():7.2f}" if inside.any() else ""
        rows.append(f"  {vctl:.3f}     {curve.ghz[index]:.4f}   {curve.cycles[index]:4d}   {gains}")
    return "\n".join(rows)


def band():
    macro = bench.Macro()

    # The trim runs at the 5 ps step, which reads the ring about 0.23% low, so it can pick one
    # code above the one that a 2 ps trim would. That raises f at 0.5 V, against band_low, and
    # the end points below are read at 2 ps.
    result = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD, step=LOCATE_STEP)
    code = result.code

    # end points, each from its own operating point
    settings = [bench.Setting(code, vctl) for vctl in (tuning.LOW_VCTL, tuning.HIGH_VCTL)]
    low, high = (bench.window(run).ghz for run in macro.run(settings, name="band"))
    bench.figure("trim_code", code)
    bench.figure("trim_outside_span", result.outside_span)
    bench.figure("temp_c", macro.temp)
    bench.figure("vdd_v", macro.vdd)
    bench.figure("f_vctl_low_ghz", low)
    bench.figure("f_vctl_high_ghz", high)

    # continuity between them, from one slow ramp
    curve = tuning.curve(*macro.ramp(code, low=tuning.LOW_VCTL, high=tuning.HIGH_VCTL))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    bench.say(f"tuning curve at {corner}, {macro.temp:g} C, {macro.vdd:g} V, code {code}, "
              f"gains between points {tuning.STEP_MV:g} mV apart:\n{table(curve)}")
    bench.say(f"ramp ends {curve.ghz[0]:.4f} and {curve.ghz[-1]:.4f} GHz against windows of "
              f"{low:.4f} and {high:.4f} GHz")
    missing = []
    for name, gain in (("gain_band_max", curve.band_max), ("gain_outside_max", curve.outside_max),
                       ("gain_min", curve.smallest)):
        if gain is None:
            missing.append(name)
            continue
        bench.figure(f"{name}_ghz_per_v", gain.ghz_per_v)
        bench.figure(f"{name}_vctl_v", gain.vctl)
    if missing:
        raise bench.BenchError(f"no pair of points for {', '.join(missing)}: the curve lies "
                               f"{'outside' if 'gain_band_max' in missing else 'inside'} "
                               f"{tuning.BAND_GHZ[0]} to {tuning.BAND_GHZ[1]} GHz throughout")


if __name__ == "__main__":
    bench.main(band)
