# ==============================================================================
# figring/bench.py
# Whole-macro runs for the command benches
# ==============================================================================

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, spice, trim

MACRO        = spice.ROOT / "benches" / "macro.spice"
SETTLE       = 14e-9
STOP         = 20e-9

# From V_CTL 1.05 V up a run lasts 56 ns and is read from 50 ns, because there the
# top-end pull's mirror gate settles with a time constant near 20 ns. At ss, -40 C,
# 1.26 V, code 51 and 1.1 V the ring still rose 7 MHz from 8 to 20 ns and 0.8 MHz
# from 48 to 60 ns (doc/failures/bias-pull-settling.rst).
TOP_VCTL     = 1.05
TOP_SETTLE   = 50e-9
TOP_STOP     = 56e-9
STEP         = "2p"
RING_START   = 0.45      # V, near the ring's running mean
TRIM_TEMP    = 25.0
TRIM_VDD     = 1.2


class BenchError(RuntimeError):
    pass


@dataclass
class Setting:
    code: int
    vctl: float


@dataclass
class Run:
    setting: Setting
    time: np.ndarray
    ring: np.ndarray
    out: np.ndarray
    supply: np.ndarray
    board: np.ndarray
    settle: float = SETTLE


class Macro:
    """The macro with its bench, at the corner of $SIGNOFF_HEADER, from $SIGNOFF_NETLIST, run in $SIGNOFF_DIR."""

    def __init__(self, header=None, netlist=None, folder=None):
        self.header = Path(header or _need("SIGNOFF_HEADER")).read_text()
        self.folder = Path(folder or _need("SIGNOFF_DIR"))
        self.netlist = active_netlist(Path(netlist or _need("SIGNOFF_NETLIST")), self.folder, self.header)
        self.vdd = float(_card(self.header, "vdd"))
        self.temp = float(_card(self.header, "temp"))
        self.count = 0

    def header_at(self, temp=None, vdd=None):
        text = self.header
        if temp is not None:
            text = re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
        if vdd is not None:
            text = re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
        return text

    def _simulate(self, label, body, temp, vdd, stop, step, saved):
        """Run one deck of this macro's bench in its folder, and check the temperature it ran at.

        RING starts near its running mean and the next stage's node at VSS, so that the driver's
        input capacitor starts near its running charge. Started from VSS, a 7.6 GHz ring at ff,
        -40 C, 1.14 V still drifted 1 MHz between the halves of its window at 14 to 20 ns.
        """
        deck = "\n".join([
            f"* figring {label}",
            self.header_at(temp, vdd),
            f'.include "{self.netlist}"',
            f'.include "{MACRO}"',
            ".param held=0",
            f".ic v(xdut.ring)={RING_START} v(xdut.xcore.node2)=0",
            f".tran {step} {stop:.6g}",
            f".save {saved}",
            ".control",
            *body,
            ".endc",
        ])
        text = spice.run(deck, self.folder, label, minutes=30)
        check_temperature(label, text, self.temp if temp is None else temp)

    def _check_supply(self, label, board, vdd):
        level = self.vdd if vdd is None else vdd
        if abs(board.mean() - level) > 1e-3:
            raise BenchError(f"{label} ran at {board.mean():.4f} V, not {level} V")

    def run(self, settings, temp=None, vdd=None, stop=STOP, name="case", step=STEP):
        """Runs in the order of settings; each setting starts from its own operating point.

        Settings below TOP_VCTL share one ngspice process that stops at stop, and those at or
        above it share another that stops at TOP_STOP at least, with their window from TOP_SETTLE.
        A setting below TOP_VCTL whose window fails the halves check joins the second process.
        The 2 ps step reads a tt ring 0.04% low. A 5 ps step halves the run and reads it 0.23% low, so it
        serves only runs that locate a setting, never a run whose frequency is a figure.
        """
        runs = [None] * len(settings)
        lower = [index for index, one in enumerate(settings) if one.vctl < TOP_VCTL]
        upper = [index for index, one in enumerate(settings) if one.vctl >= TOP_VCTL]
        if lower:
            done = self._process([settings[index] for index in lower], temp, vdd, stop, name, step, SETTLE)
            for index, one in zip(lower, done):
                runs[index] = one

            # A setting below TOP_VCTL where the pull has begun to conduct may still drift.
            # Its window is judged first, and an unsettled one runs again as a top setting.
            for index in lower:
                try:
                    window(runs[index])
                except measure.Unsettled as error:
                    say(f"{name}: code {settings[index].code}, V_CTL {settings[index].vctl:g} V: {error}; "
                        f"run again to {TOP_STOP * 1e9:g} ns and read from {TOP_SETTLE * 1e9:g} ns")
                    upper.append(index)
                except measure.MeasureError:
                    pass
        if upper:
            done = self._process([settings[index] for index in upper], temp, vdd, max(stop, TOP_STOP), name, step,
                                 TOP_SETTLE)
            for index, one in zip(upper, done):
                runs[index] = one
        return runs

    def _process(self, settings, temp, vdd, stop, name, step, settle):
        self.count += 1
        label = f"{name}{self.count}"
        saved = "v(xdut.ring) v(out) i(vsupply) v(vdd_board)"
        cases = []
        for index, setting in enumerate(settings):
            cases += [f"alterparam code = {setting.code}", f"alterparam vctl = {setting.vctl}", "reset", "run",
                      f"wrdata {label}_{index}.txt {saved}", "destroy all"]
        self._simulate(label, cases, temp, vdd, stop, step, saved)
        runs = []
        for index, setting in enumerate(settings):
            time, ring, out, supply, board = measure.read_wrdata(self.folder / f"{label}_{index}.txt", columns=8)
            self._check_supply(label, board, vdd)
            runs.append(Run(setting, time, ring, out, supply, board, settle))
        return runs

    def frequencies(self, codes, vctl, temp=None, vdd=None, name="freq", step=STEP):
        """{code: GHz} at one V_CTL, each from a checked window."""
        runs = self.run([Setting(code, vctl) for code in codes], temp, vdd, name=name, step=step)
        return {one.setting.code: window(one).ghz for one in runs}

    def trim(self, temp=None, vdd=None, target=trim.TARGET_GHZ, step=STEP):
        """Production search at V_CTL 0.8 V; returns a trim.Result, which unpacks as (code, {code: GHz}).

        Its flag is trim.BELOW or trim.ABOVE where the target lies beyond code 0 or 63,
        and its outside_span (1 or 0) is the figure that a bench prints.
        """
        seen = {}

        def measure_codes(codes):
            seen.update(self.frequencies(codes, 0.8, temp, vdd, "trim", step))
            return {one: seen[one] for one in codes}

        where = f"trim at {self.temp if temp is None else temp} C, {self.vdd if vdd is None else vdd} V, step {step}: "
        try:
            result = trim.search(measure_codes, target)
        finally:
            say(where + ", ".join(f"{one}:{seen[one]:.4f}" for one in sorted(seen)) + " GHz")
        say(f"trim code {result.code}")
        if result.flag == trim.BELOW:
            say(f"trim outside span: target below code 0, {target} GHz against {result.measured[0]:.4f} GHz")
        elif result.flag == trim.ABOVE:
            say(f"trim outside span: target above code 63, {target} GHz against {result.measured[63]:.4f} GHz")
        return result

    def ramp(self, code, temp=None, vdd=None, low=0.5, high=1.1, name="ramp", step="5p"):
        """One ngspice process from the operating point at V_CTL low through a slow ramp to high.

        Returns (time, ring, vctl) from the start of the ramp, where vctl is the pin behind the
        bench's 10 kohm and 1 pF. The 5 ps step reads the ring 0.23% low, which moves a gain by 0.23% only.
        """
        # The ring's frequency follows a step at the pin with a first moment of 3.9 to 5.1 ns, the
        # longest at V_CTL 0.5 V at ss, 105 C, 1.14 V. At 2.5 mV/ns that smooths a 1 GHz step to
        # 62 GHz/V there, between points 10 mV apart that each average 5 mV, against the 50 GHz/V
        # that it must still show. A 3 mV/ns ramp would leave 54 GHz/V and 4 mV/ns 43 GHz/V.
        # The pin's ramp gathers speed over its first RC and the lag grows with it, so the gains of
        # the first 20 mV read 15 to 50% low (1.2 GHz/V at 0.505 V at tt, where the lag's growth
        # puts the curve's own gain near 2.3 GHz/V).
        rate   = 2.5e6        # V/s at the board and, after 3 RC, at the pin
        hold   = 20e-9        # s at low, the ring then within 1 MHz of its final frequency
        length = (high - low) / rate
        tail   = 35e-9        # s after the board's ramp, 3.5 RC, the pin then within 0.8 mV of high
        reach  = 2e-3         # V, the pin's mean over its last ns below high at most
        self.count += 1
        label = f"{name}{self.count}"
        saved = "v(xdut.ring) v(vctl) v(vdd_board)"
        body = [f"alterparam code = {code}", f"alterparam vctl = {low}", f"alterparam ramp_start = {hold:.6g}",
                f"alterparam ramp_time = {length:.6g}", f"alterparam ramp_rise = {high - low:.6g}", "reset", "run",
                f"wrdata {label}.txt {saved}"]
        self._simulate(label, body, temp, vdd, hold + length + tail, step, saved)
        time, ring, vctl, board = measure.read_wrdata(self.folder / f"{label}.txt", columns=6)
        self._check_supply(label, board, vdd)

        # The ring couples a ripple of about 1 mV into the pin, so its end is a mean.
        end = vctl[time >= time[-1] - 1e-9].mean()
        if abs(vctl[0] - low) > 1e-4 or end < high - reach:
            raise BenchError(f"{label}: the pin ran from {vctl[0]:.4f} to {end:.4f} V, not {low} to {high} V "
                             f"within {reach * 1e3:g} mV")
        inside = time >= hold
        return time[inside], ring[inside], vctl[inside]


def check_temperature(label, text, wanted):
    """Raise unless the ngspice log says that every analysis ran at the wanted temperature."""
    used = spice.temperatures(text)
    if used != [wanted]:
        raise BenchError(f"{label} ran at {used} C, not {wanted} C")


def active_netlist(netlist, folder, header):
    """The netlist's copy in folder for a run under header, as a path.

    The copy drops the idle transistors (spice.without_idle). Under a header without
    mismatch it also merges identical parallel transistors (spice.merged_parallel), which
    took about 38% off an lsb run at tt with the same frequencies to 1 kHz. Under a header
    with mismatch every unit keeps its own device and its own draw.
    """
    text, idle = spice.without_idle(netlist.read_text())
    merged = 0
    if not spice.has_mismatch(header):
        text, merged = spice.merged_parallel(text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_active.spice"
    path.write_text(f"* {netlist.name} without {idle} transistors whose four terminals share one net,\n"
                    f"* and with {merged} identical parallel transistors merged into others\n{text}\n")
    say(f"{netlist.name}: {idle} idle transistors dropped, {merged} parallel transistors merged")
    return path


def window(run, start=None, stop=None):
    """The checked window of a run, from its own settling time to its end unless given."""
    return measure.rail_window(run.time, run.ring, run.settle if start is None else start,
                               run.time[-1] if stop is None else stop)


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def _card(header, name):
    pattern = r"(?m)^\.temp\s+(\S+)\s*$" if name == "temp" else rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$"
    found = re.findall(pattern, header)
    if len(found) != 1:
        raise BenchError(f"the header sets {name} {len(found)} times, not once")
    return found[0]


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body; any failure prints an error line and exits non-zero."""
    try:
        body()
    except (BenchError, measure.MeasureError, model.ModelError, trim.TrimError, spice.SimulationError) as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
