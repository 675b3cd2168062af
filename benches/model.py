# ==============================================================================
# model.py
# Model from block runs against the whole macro
# ==============================================================================

# The bench runs the blocks at the corner of $SIGNOFF_HEADER from $SIGNOFF_NETLIST,
# builds figring.model from those runs alone, and compares it with the whole macro
# at code 32 and V_CTL 0.8 V. Its block-run tables are written in its own run folder
# for that comparison and are read by no other bench.

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import bench, measure, model, spice  # noqa: E402

BENCHES      = Path(__file__).resolve().parent
CORE         = spice.ROOT / "cells" / "figring_core.spice"
GENERATOR    = "benches/model.py"

CHECK_CODE   = 32
CHECK_VCTL   = 0.8
TARGET_HZ    = 4.0e9
OFFSET_HZ    = 1e6

GRID_LOW     = 0.5       # V_CTL range of the control grid
GRID_HIGH    = 1.1
GRID_STEP    = 0.01
GRID_COLUMNS = 12        # currents from 0 to GRID_SPAN times I_DAC(63)
GRID_SPAN    = 1.1
LOW_SHARE    = 0.9       # the ring's lowest current, at V_CTL 0.5 V with this share of I_DAC(0)
HOLD_START   = 0.4       # V, the DAC output's first hold, before ISUM's level is known
GATE_FINE    = (0.0, 200e-6, 1e-6)
GATE_COARSE  = (240e-6, 20e-3, 40e-6)
RING_POINTS  = 12
RING_SETTLE  = 14e-9
RING_STOP    = 20e-9
RING_AGAIN_SETTLE = 34e-9   # a point whose rail still charges at 14 ns
RING_AGAIN_STOP   = 40e-9

# Devices that the noise estimate relies on, each of which must make noise in .noise.
NOISY = [
    r"xhcopy\.",
    r"xblocks\.xbias\.xmtriode\.", r"xblocks\.xbias\.xmcascode\.", r"xblocks\.xbias\.xmdiode\.",
    r"xblocks\.xbias\.xmcopy1\.", r"xblocks\.xbias\.xmsum\.", r"xblocks\.xbias\.xmsumtop\.",
    r"xblocks\.xbias\.xmmirror\.", r"xblocks\.xbias\.xmmirrortop\.", r"xblocks\.xbias\.xmdiodep\.",
    r"xblocks\.xbias\.xrseries\.", r"xblocks\.xbias\.xmfloor\.", r"xblocks\.xdac\.xs5\.",
    r"xblocks\.xcore\.",
]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(macro, label, lines, body, temp_check=True):
    """One deck of the opened blocks under the bench's header, run in the bench's folder."""
    text = "\n".join([
        f"* figring model {label}",
        macro.header,
        f'.include "{macro.netlist}"',
        f'.include "{BENCHES / "model_pins.spice"}"',
        *lines,
        ".control",
        *body,
        ".endc",
    ])
    log = spice.run(text, macro.folder, label, minutes=20)
    if temp_check:
        bench.check_temperature(label, log, macro.temp)
    return log


def number(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({spice.NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise bench.BenchError(f"the log gives {name} {len(found)} times, not once")
    return float(found[0])


def hold_and_codes(macro):
    """ISUM's level at the check point, and I_DAC at each bit's code with the output held there."""
    # first pass: I_DAC(32) at a guessed hold, then ISUM's level with that current fed in
    first = deck(macro, "dac_first", [f"VHOLD IDAC 0 {HOLD_START}"], [
        f"alterparam code = {CHECK_CODE}", f"alterparam vctl = {CHECK_VCTL}", "reset", "op",
        "print i(vhold)"])
    i_first = number(first, "i(vhold)")
    level = deck(macro, "isum_level", [f"VHOLD IDAC 0 {HOLD_START}"], [
        f"alterparam code = {CHECK_CODE}", f"alterparam vctl = {CHECK_VCTL}", f"alterparam j = {i_first:.9g}",
        "reset", "op", "print v(isum)"])
    hold = number(level, "v(isum)")
    bench.say(f"model: ISUM at code {CHECK_CODE}, V_CTL {CHECK_VCTL} V is {hold:.4f} V "
              f"(DAC held at {HOLD_START} V gave {i_first * 1e6:.3f} uA)")

    # DAC codes at that hold
    codes = list(model.BIT_CODES) + [63]
    body = []
    for code in codes:
        body += [f"alterparam code = {code}", "reset", "op", "let current = i(vhold)",
                 f"echo dac_code_{code} = $&current"]
    log = deck(macro, "dac_codes", [f"VHOLD IDAC 0 {hold:.6f}"], body)
    currents = {code: number(log, f"dac_code_{code}") for code in codes}
    return hold, currents


def grids(macro, hold, top_current):
    """The control grid and the gate law, as rows of the model's tables."""
    step = GRID_SPAN * top_current / (GRID_COLUMNS - 1)
    stop = step * (GRID_COLUMNS - 1)
    fine, coarse = GATE_FINE, GATE_COARSE
    body = [
        f"dc vctlsrc {GRID_LOW} {GRID_HIGH} {GRID_STEP} ij 0 {stop:.9g} {step:.9g}",
        "wrdata control.txt v(vbp)",
        "alterparam vctl = 0", "reset",
        f"dc ij {fine[0]} {fine[1]:.9g} {fine[2]:.9g}", "wrdata gate_fine.txt v(vbp)",
        f"dc ij {coarse[0]:.9g} {coarse[1]:.9g} {coarse[2]:.9g}", "wrdata gate_coarse.txt v(vbp)",
    ]
    deck(macro, "grids", [f"VHOLD IDAC 0 {hold:.6f}"], body)

    vctls = np.round(np.arange(GRID_LOW, GRID_HIGH + GRID_STEP / 2, GRID_STEP), 6)
    currents = np.arange(GRID_COLUMNS) * step
    scale, vbp = read_columns(macro.folder / "control.txt")
    if len(scale) != len(vctls) * len(currents):
        raise bench.BenchError(f"control.txt holds {len(scale)} rows, "
                               f"not {len(vctls)} V_CTL by {len(currents)} currents")
    if np.max(np.abs(scale - np.tile(vctls, len(currents)))) > 1e-6:
        raise bench.BenchError("control.txt's V_CTL column does not repeat the sweep's steps for each current")
    control = [(vctl, current, value)
               for (current, vctl), value in zip(((c, v) for c in currents for v in vctls), vbp)]

    gate = []
    for name, (start, stop_, step_) in (("gate_fine.txt", fine), ("gate_coarse.txt", coarse)):
        scale, vbp = read_columns(macro.folder / name)
        expected = np.arange(len(scale)) * step_ + start
        if np.max(np.abs(scale - expected)) > step_ * 1e-3 or scale[-1] < stop_ - step_ * 1.001:
            raise bench.BenchError(f"{name} does not hold the current sweep {start:g} to {stop_:g} A")
        gate += list(zip(scale, vbp))

    # Beyond some ten milliamperes VBP stops falling, as the mirror leaves saturation, so the
    # gate law ends at its lowest point. The bench checks that it still reaches the grid's.
    last = next((index for index in range(1, len(gate)) if gate[index][1] >= gate[index - 1][1]), len(gate))
    return control, gate[:last]


def read_columns(path):
    """(scale, value) of a wrdata file of one DC sweep, whose scale may restart for an outer sweep."""
    try:
        rows = measure.read_rows(path, 2)
    except measure.MeasureError as error:
        raise bench.BenchError(str(error)) from None
    for number_, row in enumerate(rows, 1):
        if len(row) != 2:
            raise bench.BenchError(f"{path}: row {number_} holds {len(row)} numbers, not two")
    if len(rows) < 2:
        raise bench.BenchError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def ring_runs(macro, low_current, high_current):
    """Frequency and mean rail at RING_POINTS currents from low_current to high_current.

    The first half of the points is spread evenly in log I_B, and split_points places the rest.
    """
    first = np.geomspace(low_current, high_current, RING_POINTS // 2)
    rows = dict(_ring_points(macro, first, "ring_a"))
    added = split_points({current: row[0] for current, row in rows.items()}, RING_POINTS - len(rows))
    rows.update(_ring_points(macro, np.array(added), "ring_b"))
    return [(current, *rows[current]) for current in sorted(rows)]


def split_points(measured, count):
    """count new currents, each halving in log I_B the interval whose log frequencies differ most.

    An interval split earlier in the same call counts as two halves of its spread, so that the
    points crowd where the ring's law bends and not where the header has left saturation.
    """
    if len(measured) < 2 or any(current <= 0 or frequency <= 0 for current, frequency in measured.items()):
        raise bench.BenchError("the ring's points need two positive currents and frequencies to split")
    intervals = []
    ordered = sorted(measured.items())
    for (left, low), (right, high) in zip(ordered, ordered[1:]):
        intervals.append((abs(math.log(high / low)), left, right))
    added = []
    for _ in range(count):
        intervals.sort(key=lambda one: (-one[0], one[1]))
        spread, left, right = intervals.pop(0)
        middle = math.sqrt(left * right)
        added.append(middle)
        intervals += [(spread / 2, left, middle), (spread / 2, middle, right)]
    return sorted(added)


def _ring_points(macro, currents, label):
    """{current: (Hz, mean rail)} of one ngspice process, with an unsettled point run again longer."""
    found, again = {}, []
    for current, result in _ring_process(macro, currents, label, RING_STOP, RING_SETTLE):
        if isinstance(result, measure.Unsettled):
            bench.say(f"model: ring at {current * 1e6:.2f} uA: {result}; run again to {RING_AGAIN_STOP * 1e9:g} ns "
                      f"and read from {RING_AGAIN_SETTLE * 1e9:g} ns")
            again.append(current)
        else:
            found[current] = result
    if again:
        for current, result in _ring_process(macro, np.array(again), label + "_again", RING_AGAIN_STOP,
                                             RING_AGAIN_SETTLE):
            if isinstance(result, measure.Unsettled):
                raise result
            found[current] = result
    return found


def _ring_process(macro, currents, label, stop, settle):
    saved = "v(ring) v(xblocks.xcore.rail) v(vdd_board)"
    body = []
    for index, one in enumerate(currents):
        body += [f"alterparam j = {one:.9g}", "reset", "run", f"wrdata {label}_{index}.txt {saved}", "destroy all"]
    lines = [f"VHOLD IDAC 0 {HOLD_START}", ".param vctl=0",
             f".ic v(ring)={bench.RING_START} v(xblocks.xcore.node2)=0",
             f".tran {bench.STEP} {stop:.6g}", f".save {saved}"]
    deck(macro, label, lines, body)
    results = []
    for index, one in enumerate(currents):
        time, ring, rail, board = measure.read_wrdata(macro.folder / f"{label}_{index}.txt", columns=6)
        if abs(board.mean() - macro.vdd) > 1e-3:
            raise bench.BenchError(f"{label} point {index} ran at {board.mean():.4f} V, not {macro.vdd} V")
        try:
            window = measure.rail_window(time, ring, settle, time[-1])
        except measure.Unsettled as error:
            results.append((one, error))
            continue
        inside = (time >= window.start) & (time <= window.stop)
        rail_mean = float(np.trapezoid(rail[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        bench.say(f"model: ring at {one * 1e6:.3f} uA into ISUM, V_CTL 0 V: {window.ghz:.4f} GHz, "
                  f"rail {rail_mean:.4f} V, {window.cycles} cycles from {settle * 1e9:g} ns")
        results.append((one, (window.frequency, rail_mean)))
    return results


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def header_copy():
    """The header's device line from the core's schematic, which lvs ties to the drawn one."""
    found = [line for line in CORE.read_text().splitlines() if line.split()[:1] == ["XMHEADER"]]
    if len(found) != 1:
        raise bench.BenchError(f"{CORE.name} holds {len(found)} XMHEADER lines, not one")
    words = found[0].split("$")[0].split()
    sizes = [word for word in words[6:] if re.match(r"(w|l|ng)=", word)]
    if len(sizes) != 3 or words[5] != "sg13_lv_pmos":
        raise bench.BenchError(f"the header line {found[0]!r} is not an sg13_lv_pmos with w, l and ng")
    return " ".join(sizes)


def read_ascii_raw(path):
    """[(name, values)] of an ngspice ascii raw file with real vectors, in its order.

    A name may come twice, because a device can list two generators of one kind.
    """
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"{path} does not exist")
    head, marker, values = path.read_text().partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.MULTILINE)
    listing = re.split(r"^Variables:\s*$", head, flags=re.MULTILINE)
    if not marker or not count or not points or len(listing) != 2:
        raise bench.BenchError(f"{path} is not an ngspice ascii raw file")
    names = []
    for line in listing[1].strip("\n").splitlines():
        words = [word for word in line.split("\t") if word.strip()]
        if len(words) < 2:
            raise bench.BenchError(f"{path}: unread variable line {line!r}")
        names.append(words[1].strip())
    if len(names) != int(count[1]):
        raise bench.BenchError(f"{path} lists {len(names)} vectors, not {count[1]}")
    try:
        numbers = [float(word) for word in values.split()]
    except ValueError:
        raise bench.BenchError(f"{path}: garbled values") from None
    stride = len(names) + 1
    if len(numbers) != stride * int(points[1]):
        raise bench.BenchError(f"{path} holds {len(numbers)} numbers, not {stride * int(points[1])}")
    table = np.array(numbers).reshape(int(points[1]), stride)
    return [(name, table[:, index + 1]) for index, name in enumerate(names)]


def noise(macro, code, rail):
    """ISUM-referred current noise in A/sqrt(Hz) at OFFSET_HZ, with the device contributions checked."""
    lines = [
        "VJOIN IDAC ISUM 0",
        f".param code={code} vctl={CHECK_VCTL} j=0",
        f"XHCOPY HDRAIN VBP VDD VDD sg13_lv_pmos {header_copy()}",
        "LHCOPY HDRAIN HRAIL 1e6",
        f"VHRAIL HRAIL 0 {rail:.6f}",
    ]
    body = ["op", "print v(vbp)", "noise v(hdrain) ij dec 10 1e4 1e8 1", "setplot noise1", "set filetype=ascii",
            "write noise.raw"]
    log = deck(macro, "noise", lines, body)
    listed = read_ascii_raw(macro.folder / "noise.raw")
    vectors = {}
    for name, values in listed:
        # two generators under one name add in power
        vectors[name] = np.sqrt(vectors[name] ** 2 + values ** 2) if name in vectors else values
    frequency = vectors.get("frequency")
    if frequency is None or "inoise_spectrum" not in vectors or "onoise_spectrum" not in vectors:
        raise bench.BenchError("the noise run wrote no frequency, inoise_spectrum or onoise_spectrum")
    index = int(np.argmin(np.abs(np.log(frequency / OFFSET_HZ))))
    if abs(frequency[index] / OFFSET_HZ - 1) > 1e-6:
        raise bench.BenchError(f"the noise run has no point at {OFFSET_HZ:g} Hz")

    # every device that the estimate relies on makes noise
    total = vectors["onoise_spectrum"][index]
    parts = {name[len("onoise_"):]: values[index] for name, values in vectors.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not parts:
        raise bench.BenchError("the noise run lists no device's contribution")
    for pattern in NOISY:
        found = sum(value ** 2 for name, value in parts.items() if re.match(r"[a-z]\." + pattern, name))
        if not found > 0:
            raise bench.BenchError(f"no device matching {pattern} makes noise in .noise")

    # largest devices, by their totals, whose generators are listed under longer names
    whole = {name: value for name, value in parts.items()
             if any(other.startswith(name + "_") for other in parts)}
    ranked = sorted(whole.items(), key=lambda item: -item[1])[:6]
    for name, value in ranked:
        bench.say(f"model: noise share at 1 MHz {value ** 2 / total ** 2:6.1%} {name}")
    flicker = sum(value ** 2 for name, value in parts.items() if name.endswith("_flicker") or "1/f" in name
                  or name.endswith("_1overf"))
    bench.say(f"model: flicker share of the output noise at 1 MHz {flicker / total ** 2:.1%}")
    bench.say(f"model: noise run at code {code}, V_CTL {CHECK_VCTL} V, VBP {number(log, 'v(vbp)'):.4f} V, "
              f"copy drain {rail:.4f} V")
    return float(vectors["inoise_spectrum"][index])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_tables(folder, at, gate, control, dac, ring):
    for kind, rows in (("gate", gate), ("control", control), ("dac", sorted(dac.items())), ("ring", ring)):
        model.write_block_run(folder / model.FILES[kind], kind, at, rows, GENERATOR)


def block_runs(macro):
    """The model from block runs at the macro's corner, with its tables in the macro's folder."""
    at = f"{macro.temp:g} C, {macro.vdd:g} V"
    bench.say(f"model: block runs at {at}")
    hold, dac = hold_and_codes(macro)
    control, gate = grids(macro, hold, dac[63])
    # Bias refuses a gate run that does not reach the control grid's lowest VBP.
    grid = model.Bias(*(model.BlockRun(kind, at, np.array(rows)) for kind, rows in
                        (("gate", gate), ("control", control), ("dac", sorted(dac.items())))))
    low_current = grid.i_ctl(GRID_LOW, LOW_SHARE * dac[0]) + LOW_SHARE * dac[0]
    high_current = grid.highest_current()
    ring = ring_runs(macro, low_current, high_current)
    write_tables(macro.folder, at, gate, control, dac, ring)
    fitted = model.Model.from_folder(macro.folder)
    bench.say(f"model: I_DAC(63) {dac[63] * 1e6:.3f} uA measured, {fitted.i_dac(63) * 1e6:.3f} uA from the bits")
    return fitted


def model_bench():
    macro = bench.Macro()
    fitted = block_runs(macro)
    i_b = fitted.bias_current(CHECK_VCTL, CHECK_CODE)
    f_model = fitted.frequency(CHECK_VCTL, CHECK_CODE)

    # whole macro
    f_macro = macro.frequencies([CHECK_CODE], CHECK_VCTL, name="macro")[CHECK_CODE] * 1e9
    i_dac = fitted.i_dac(CHECK_CODE)
    bench.say(f"model: code {CHECK_CODE}, V_CTL {CHECK_VCTL} V: I_CTL {fitted.i_ctl(CHECK_VCTL, i_dac) * 1e6:.3f} uA, "
              f"I_DAC {i_dac * 1e6:.3f} uA, model {f_model / 1e9:.4f} GHz, macro {f_macro / 1e9:.4f} GHz")
    if not math.isfinite(f_model) or not f_macro > 0:
        raise bench.BenchError(f"the model gave {f_model!r} Hz and the macro {f_macro!r} Hz")

    # phase noise at the trimmed point
    code = fitted.nearest_code(TARGET_HZ, CHECK_VCTL)
    i_trim = fitted.bias_current(CHECK_VCTL, code)
    gain = fitted.gain(i_trim)
    density = noise(macro, code, fitted.rail(i_trim))
    f_trim = fitted.frequency(CHECK_VCTL, code)
    bench.say(f"model: trimmed point code {code} at V_CTL {CHECK_VCTL} V, {f_trim / 1e9:.4f} GHz by the model, "
              f"I_B {i_trim * 1e6:.3f} uA, dF/dI_B {gain / 1e15:.4f} GHz/uA, "
              f"noise {density * 1e12:.3f} pA/sqrt(Hz) at 1 MHz")

    bench.figure("check_code", CHECK_CODE)
    bench.figure("check_vctl", CHECK_VCTL)
    bench.figure("i_b_ua", i_b * 1e6)
    bench.figure("f_model_ghz", f_model / 1e9)
    bench.figure("f_macro_ghz", f_macro / 1e9)
    bench.figure("freq_error_pct", abs(f_model / f_macro - 1) * 100)
    bench.figure("trim_code", code)
    bench.figure("gain_ghz_per_ua", gain / 1e15)
    bench.figure("noise_pa_rthz", density * 1e12)
    bench.figure("pn_1mhz_dbc", model.phase_noise_dbc(OFFSET_HZ, gain, density))


if __name__ == "__main__":
    bench.main(model_bench)
