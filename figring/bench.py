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

from . import measure, spice, trim

MACRO        = spice.ROOT / "benches" / "macro.spice"
SETTLE       = 14e-9
STOP         = 20e-9
STEP         = "2p"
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


class Macro:
    """The macro with its bench, at the corner of $SIGNOFF_HEADER, from $SIGNOFF_NETLIST, run in $SIGNOFF_DIR."""

    def __init__(self, header=None, netlist=None, folder=None):
        self.header = Path(header or _need("SIGNOFF_HEADER")).read_text()
        self.netlist = Path(netlist or _need("SIGNOFF_NETLIST"))
        self.folder = Path(folder or _need("SIGNOFF_DIR"))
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

    def run(self, settings, temp=None, vdd=None, stop=STOP, name="case"):
        """One ngspice process; each setting starts from its own operating point."""
        self.count += 1
        label = f"{name}{self.count}"
        cases = []
        for index, setting in enumerate(settings):
            cases += [f"alterparam code = {setting.code}", f"alterparam vctl = {setting.vctl}", "reset", "run",
                      f"wrdata {label}_{index}.txt v(xdut.ring) v(out) i(vsupply) v(vdd_board)", "destroy all"]
        deck = "\n".join([
            f"* figring {label}",
            self.header_at(temp, vdd),
            f'.include "{self.netlist}"',
            f'.include "{MACRO}"',
            ".param held=0",
            ".ic v(xdut.ring)=0",
            f".tran {STEP} {stop}",
            ".save v(xdut.ring) v(out) i(vsupply) v(vdd_board)",
            ".control",
            *cases,
            ".endc",
        ])
        text = spice.run(deck, self.folder, label, minutes=30)
        used = spice.temperatures(text)
        wanted = self.temp if temp is None else temp
        if used != [wanted]:
            raise BenchError(f"{label} ran at {used} C, not {wanted} C")
        runs = []
        for index, setting in enumerate(settings):
            time, ring, out, supply, board = measure.read_wrdata(self.folder / f"{label}_{index}.txt", columns=8)
            level = self.vdd if vdd is None else vdd
            if abs(board.mean() - level) > 1e-3:
                raise BenchError(f"{label} ran at {board.mean():.4f} V, not {level} V")
            runs.append(Run(setting, time, ring, out, supply, board))
        return runs

    def frequencies(self, codes, vctl, temp=None, vdd=None, name="freq"):
        """{code: GHz} at one V_CTL, each from a checked window."""
        runs = self.run([Setting(code, vctl) for code in codes], temp, vdd, name=name)
        return {one.setting.code: window(one).ghz for one in runs}

    def trim(self, temp=None, vdd=None, target=trim.TARGET_GHZ):
        """Production search at V_CTL 0.8 V; returns a trim.Result, which unpacks as (code, {code: GHz}).

        Its flag is trim.BELOW or trim.ABOVE where the target lies beyond code 0 or 63,
        and its outside_span (1 or 0) is the figure that a bench prints.
        """
        seen = {}

        def measure_codes(codes):
            seen.update(self.frequencies(codes, 0.8, temp, vdd, "trim"))
            return {one: seen[one] for one in codes}

        where = f"trim at {self.temp if temp is None else temp} C, {self.vdd if vdd is None else vdd} V: "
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


def window(run, start=SETTLE, stop=None):
    return measure.rail_window(run.time, run.ring, start, run.time[-1] if stop is None else stop)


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
    except (BenchError, measure.MeasureError, trim.TrimError, spice.SimulationError) as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
