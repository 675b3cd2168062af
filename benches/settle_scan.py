# ==============================================================================
# settle_scan.py
# Enable settling where the top-end pull begins
# ==============================================================================

"""Startup bench at the trimmed codes across the pull's onset, too long for CI.

    python3 benches/settle_scan.py run [-j 6]   windows and startup runs into build/settle_scan
    python3 benches/settle_scan.py report       the record into doc/records/settle_scan.txt

Each process runs at its trimmed code with its locked passives, at the four corners of
-40 and 105 C with 1.14 and 1.26 V. A DC sweep of the schematic macro finds where the
pull's mirror node PCOPY rises from its resting level through its onset, and the startup
bench then runs there in steps of 10 mV of V_CTL through signoff sim, on the extracted core.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import spice  # noqa: E402

OUT        = spice.ROOT / "build" / "settle_scan"
RECORD     = spice.ROOT / "doc" / "records" / "settle_scan.txt"
GENERATOR  = "benches/settle_scan.py"
CONFIG     = "signoff/figring.toml"

# Trim codes at 25 C and 1.2 V, V_CTL 0.8 V, from the trimmed bench at each corner.
PROCESSES  = {"tt": ("tt", 26), "ss": ("ss_cold", 50), "ff": ("ff_hot", 8)}
POINTS     = [(-40.0, 1.14), (-40.0, 1.26), (105.0, 1.14), (105.0, 1.26)]
LIMIT_NS   = 100.0

# onset window
# PCOPY from 20 mV above its resting level, where the pull's current is still
# negligible, to 450 mV, where the pull has taken the header gate well down,
# plus one step each side.
STEP       = 0.01
PCOPY_LOW  = 0.02       # V above PCOPY's level at the sweep's first V_CTL
PCOPY_HIGH = 0.45       # V
PART       = 3          # runs a signoff sim call, so that the calls share the cores
CELLS      = ["figring_core", "figring_dac", "figring_bias", "figring_driver", "figring_detect"]


def point_name(process, point):
    temp, vdd = point
    return f"{process}_{temp:g}C_{vdd:g}V"


def point_corner(process, point):
    temp, vdd = point
    base = spice.CORNERS[PROCESSES[process][0]]
    return spice.Corner(base.process, vdd, temp, base.res, base.cap, base.hbt)


def onset_window(process, point):
    """V_CTL values of the pull's onset, from a DC sweep of the schematic macro with EN high."""
    code = PROCESSES[process][1]
    includes = "\n".join(f'.include "{spice.ROOT / "cells" / (cell + ".spice")}"' for cell in CELLS)
    deck = f"""* settle scan onset window
{spice.header(point_corner(process, point))}
{includes}
.include "{spice.ROOT / "benches" / "macro.spice"}"
.param code={code} held=0
.dc VCTLSRC 0.5 1.1 {STEP}
.save v(xdut.xbias.pcopy)
.control
run
wrdata onset.txt v(xdut.xbias.pcopy)
.endc
.end
"""
    folder = OUT / "windows" / point_name(process, point)
    spice.run(deck, folder, "onset", minutes=10)
    data = np.loadtxt(folder / "onset.txt", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise spice.SimulationError(f"{folder / 'onset.txt'} holds no sweep")
    return onset_values(data[:, 0], data[:, 1])


def onset_values(vctl, pcopy):
    """Swept V_CTL values where PCOPY rises from rest to PCOPY_HIGH, one more each side.

    The resting level is PCOPY at the sweep's first V_CTL, where the pull is off. The
    standing sink below the copy holds PCOPY some tens of millivolts above VSS there.
    """
    rise = pcopy - pcopy[0]
    inside = np.flatnonzero((rise >= PCOPY_LOW) & (pcopy <= PCOPY_HIGH))
    if inside.size == 0:
        rising = np.flatnonzero(rise >= PCOPY_LOW)
        if rising.size == 0:
            return [round(float(vctl[-1]), 3)]
        inside = rising[:1]
    first = max(inside[0] - 1, 0)
    last = min(inside[-1] + 1, len(vctl) - 1)
    return [round(float(value), 3) for value in vctl[first:last + 1]]


def scan_part(job):
    """One signoff sim call for a part of a point's window."""
    process, point, part, values = job
    corner, code = PROCESSES[process]
    temp, vdd = point
    out = OUT / "runs" / point_name(process, point) / f"part{part}"
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}", "--at", f"code={code}",
               "--at", "vctl=" + ",".join(f"{value:g}" for value in values), "--out", str(out)]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (out.parent / f"part{part}.log").write_text(done.stdout + done.stderr)


def run(jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    todo = []
    for process in PROCESSES:
        for point in POINTS:
            window = onset_window(process, point)
            folder = OUT / "runs" / point_name(process, point)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "window.txt").write_text("\n".join(f"{value:g}" for value in window) + "\n")
            print(f"{point_name(process, point)}: V_CTL {window[0]:g} to {window[-1]:g} V, {len(window)} runs", flush=True)
            for part, start in enumerate(range(0, len(window), PART)):
                todo.append((process, point, part, window[start:start + PART]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(scan_part, todo))


SETTING = re.compile(r"vctl_([0-9.]+)")


def folder_vctl(folder):
    """The V_CTL that a startup run's folder names."""
    match = SETTING.search(folder.name)
    if not match:
        raise ValueError(f"the run folder {folder} does not name its V_CTL")
    return float(match[1])


def read_run(folder):
    """(vctl, settle_ns, final_ghz, error) of one startup run's folder."""
    vctl = folder_vctl(folder)
    log = folder / "command.log"
    if not log.exists():
        return vctl, None, None, "no command log"
    text = log.read_text()
    figures = spice.values(text)
    errors = spice.errors(text)
    if "settle_ns" not in figures:
        return vctl, None, None, errors[0] if errors else "no settle_ns printed"
    return vctl, figures["settle_ns"], figures.get("final_ghz"), None


def report():
    lines = [f"# generated by {GENERATOR} report from the startup runs of '{GENERATOR} run'",
             "# startup bench on the extracted core, trimmed code, V_CTL through the pull's onset",
             f"# settle_ns against at most {LIMIT_NS:g} ns; a run with no figure counts as a miss", ""]
    worst = None
    misses = 0
    for process, (corner, code) in PROCESSES.items():
        for point in POINTS:
            name = point_name(process, point)
            window = OUT / "runs" / name / "window.txt"
            if not window.exists():
                raise SystemExit(f"Error: no window for {name}; run '{GENERATOR} run' first")
            expected = [float(value) for value in window.read_text().split()]
            runs = {folder_vctl(folder): folder
                    for folder in (OUT / "runs" / name).glob("part*/spec/startup/*vctl_*")}
            lines.append(f"{name} (corner {corner}, code {code})")
            for vctl in sorted(set(expected) | set(runs)):
                if vctl not in runs:
                    misses += 1
                    lines.append(f"  V_CTL {vctl:.3f} V  no figure: no startup run folder")
                    continue
                vctl, settle, final, error = read_run(runs[vctl])
                if settle is None:
                    misses += 1
                    lines.append(f"  V_CTL {vctl:.3f} V  no figure: {error}")
                    continue
                flag = "" if settle <= LIMIT_NS else "  over the limit"
                misses += settle > LIMIT_NS
                lines.append(f"  V_CTL {vctl:.3f} V  settle {settle:6.1f} ns  final {final:.4f} GHz{flag}")
                if worst is None or settle > worst[0]:
                    worst = (settle, name, code, vctl)
            lines.append("")
    if worst:
        lines.append(f"worst: {worst[0]:.1f} ns at {worst[1]}, code {worst[2]}, V_CTL {worst[3]:.3f} V; "
                     f"{misses} runs missed or gave no figure")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("-j", type=int, default=6)
    arguments = parser.parse_args()
    if arguments.step == "run":
        run(arguments.j)
    else:
        report()


if __name__ == "__main__":
    main()
