# ==============================================================================
# trimmed.py
# Centring, output power, harmonics and DC power after trim
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench, measure  # noqa: E402

SWEEP_VCTL  = (0.5, 0.65, 0.8, 0.9, 1.0, 1.1)
BAND_GHZ    = (3.75, 4.0, 4.25)
PERIODS     = 24

# The power runs stop at 30 ns to save time, where the driver block deck
# waits 40 ns before its window.
POWER_STOP  = 30e-9


def vctl_for(frequency, sweep):
    """V_CTL that gives this frequency, interpolated on the rising sweep below it.

    Only the points up to the first one at or above the frequency are used.
    The points past it may lie on the bypass comparator's flat top, where
    the frequency no longer rises, and no band frequency is read there.
    """
    volts = np.array([vctl for vctl, _ in sweep])
    ghz = np.array([value for _, value in sweep])
    if np.any(np.diff(volts) <= 0):
        raise bench.BenchError(f"V_CTL does not rise through the sweep: {sweep}")
    reached = np.nonzero(ghz >= frequency)[0]
    if ghz[0] > frequency or reached.size == 0:
        raise bench.BenchError(f"{frequency} GHz is outside the V_CTL range, {ghz.min():.4f} to {ghz.max():.4f} GHz")
    last = reached[0] + 1
    if np.any(np.diff(ghz[:last]) <= 0):
        raise bench.BenchError(f"frequency does not rise with V_CTL below {frequency} GHz: {sweep}")
    return float(np.interp(frequency, ghz[:last], volts[:last]))


def output(run, vdd):
    frequency = bench.window(run).frequency
    first, second, third = measure.harmonics(run.time, run.out, frequency, PERIODS)
    stop = run.time[-1]
    inside = run.time >= stop - PERIODS / frequency
    supply = -np.trapezoid(run.supply[inside], run.time[inside]) / (run.time[inside][-1] - run.time[inside][0])
    return frequency / 1e9, measure.power_dbm(first), measure.rejection_db(first, second), \
        measure.rejection_db(first, third), supply * vdd * 1e3


def trimmed():
    macro = bench.Macro()

    # production trim at 25 C and 1.2 V with this corner's process
    result = macro.trim(temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)
    code = result.code

    # output across the band at this corner's own supply and temperature
    runs = macro.run([bench.Setting(code, vctl) for vctl in SWEEP_VCTL], name="sweep")
    sweep = [(one.setting.vctl, bench.window(one).ghz) for one in runs]
    bench.say("V_CTL sweep: " + ", ".join(f"{vctl}:{ghz:.4f}" for vctl, ghz in sweep) + " GHz")
    settings = [bench.Setting(code, round(vctl_for(ghz, sweep), 5)) for ghz in BAND_GHZ]
    results = [output(one, macro.vdd) for one in macro.run(settings, stop=POWER_STOP, name="band")]
    for (ghz, pout, second, third, pdc), setting in zip(results, settings):
        bench.say(f"V_CTL {setting.vctl:.4f} V: {ghz:.4f} GHz, {pout:.2f} dBm, H2 {second:.1f} dB, "
                  f"H3 {third:.1f} dB, {pdc:.3f} mW")
    bench.figure("trim_code", code)
    bench.figure("trim_outside_span", result.outside_span)
    bench.figure("f_centre_ghz", result.measured[code])
    bench.figure("pout_min_dbm", min(one[1] for one in results))
    bench.figure("pout_max_dbm", max(one[1] for one in results))
    bench.figure("h2_rejection_db", min(one[2] for one in results))
    bench.figure("h3_rejection_db", min(one[3] for one in results))
    bench.figure("pdc_mw", results[-1][4])


if __name__ == "__main__":
    bench.main(trimmed)
