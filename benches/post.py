# ==============================================================================
# post.py
# Figures from the waveforms that the decks write
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import measure  # noqa: E402
from figring.bench import figure, main  # noqa: E402

SETTLE         = 10e-9
FAST_START     = 62e-9
LSB_SETTLE     = 6e-9
LSB_AGAIN      = 10e-9
SLOW_START     = 30e-9
SLOW_CYCLES    = 10
FINAL_START    = 150e-9
FINAL_STOP     = 200e-9
ENABLE         = 10e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "nan"))


def osc():
    time, ring, supply = measure.read_wrdata(folder() / "osc.txt", columns=4)
    window = measure.rail_window(time, ring, SETTLE, time[-1])
    inside = (time >= window.start) & (time <= window.stop)
    current = -np.trapezoid(supply[inside], time[inside]) / (window.stop - window.start)
    print(f"{window.cycles} cycles from {window.start * 1e9:.3f} ns, halves {window.first_half / 1e9:.5f} "
          f"and {window.second_half / 1e9:.5f} GHz")
    figure("freq_ghz", window.ghz)
    figure("pdc_mw", current * vdd() * 1e3)


def range_():
    time, ring = measure.read_wrdata(folder() / "range_low.txt")
    slow_stop = time[-1]
    low = measure.rail_window(time, ring, SLOW_START, slow_stop, least_cycles=SLOW_CYCLES)
    time, ring, isum = measure.read_wrdata(folder() / "range_high.txt", columns=4)
    high = measure.rail_window(time, ring, FAST_START, time[-1])
    print(f"slow window {low.cycles} cycles in a run of {slow_stop * 1e9:.0f} ns, fast window {high.cycles} cycles")
    figure("v_isum_code63_v", isum[time >= FAST_START].mean())
    figure("f_lowest_ghz", low.ghz)
    figure("f_highest_ghz", high.ghz)


def lsb_first_window(code):
    """The window of a code's lsb run from LSB_SETTLE; measure.Unsettled where its halves differ."""
    time, ring = measure.read_wrdata(folder() / f"lsb_{code}")
    return measure.rail_window(time, ring, LSB_SETTLE, time[-1])


def lsb_unsettled():
    """The codes whose lsb window from LSB_SETTLE fails the halves check."""
    codes = []
    for code in range(64):
        try:
            lsb_first_window(code)
        except measure.Unsettled:
            codes.append(code)
    return codes


def lsb_frequency(code):
    """(Hz, again): a code's frequency, from its longer run (lsb_again.sp) where its first window is unsettled."""
    try:
        return lsb_first_window(code).frequency, False
    except measure.Unsettled:
        again = folder() / f"lsb_again_{code}"
        if not again.exists():
            raise
    time, ring = measure.read_wrdata(again)
    return measure.rail_window(time, ring, LSB_AGAIN, time[-1]).frequency, True


def lsb():
    frequencies, again = zip(*(lsb_frequency(code) for code in range(64)))
    steps = np.diff(frequencies) / 1e6
    for code, frequency in enumerate(frequencies):
        step = f", step from code {code - 1} {steps[code - 1]:+.3f} MHz" if code else ""
        longer = f", from {LSB_AGAIN * 1e9:g} ns of a longer run" if again[code] else ""
        print(f"code {code}: {frequency / 1e9:.5f} GHz{step}{longer}")
    figure("step_max_mhz", steps.max())
    figure("step_min_mhz", steps.min())
    figure("f_code0_ghz", frequencies[0] / 1e9)
    figure("f_code63_ghz", frequencies[-1] / 1e9)


def startup():
    time, ring = measure.read_wrdata(folder() / "startup.txt")
    rail = measure.swing_top(time, ring, FINAL_START, FINAL_STOP)
    settle = measure.settle_time(time, ring, rail, ENABLE, FINAL_START, FINAL_STOP)
    final = measure.window_frequency(time, ring, rail, FINAL_START, FINAL_STOP)
    figure("final_ghz", final.ghz)
    figure("settle_ns", settle * 1e9)


BENCHES = {"osc": osc, "range": range_, "lsb": lsb, "startup": startup}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"Error: usage: post.py {{{','.join(BENCHES)}}}")
        sys.exit(2)
    if not vdd() > 0:
        print("Error: $SIGNOFF_VDD is not set")
        sys.exit(2)
    main(BENCHES[sys.argv[1]])
