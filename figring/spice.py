# ==============================================================================
# figring/spice.py
# Corner headers and single-thread ngspice runs
# ==============================================================================

import dataclasses
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "figring.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 25.0
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# Corner cards

LOCKED     = ("tt", "ss_cold", "ff_hot")
PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
PASSIVES   = ("typ", "bcs", "wcs")

# Crossings, each as changes to a locked corner.
CROSSINGS = {
    "ss_hot":        ("ss_cold", {"temp": 105}),
    "ff_cold":       ("ff_hot",  {"temp": -40}),
    "ff_hot_low":    ("ff_hot",  {"vdd": 1.14}),
    "ss_cold_high":  ("ss_cold", {"vdd": 1.26}),
    "ss_bcs":        ("ss_cold", {"res": "bcs", "cap": "bcs"}),
    "ff_wcs":        ("ff_hot",  {"res": "wcs", "cap": "wcs"}),
}


def _corner(entry):
    """One [[corner]] entry of the limits file; res, cap and hbt default to typ."""
    name = entry.get("name", "?")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise CornerError(f"corner {name} in the limits file has no {key}")
    unknown = sorted(set(entry) - {"name", "process", "vdd", "temp", "res", "cap", "hbt"})
    if unknown:
        raise CornerError(f"corner {name} in the limits file sets {', '.join(unknown)}, which the headers do not write")
    if entry["process"] not in PROCESSES:
        raise CornerError(f"corner {name}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
            raise CornerError(f"corner {name}: {key} {entry[key]!r} is not a number")
    parts = {key: entry.get(key, "typ") for key in ("res", "cap", "hbt")}
    for key, value in parts.items():
        if value not in PASSIVES:
            raise CornerError(f"corner {name}: {key} {value!r} is not one of {', '.join(PASSIVES)}")
    return Corner(entry["process"], entry["vdd"], entry["temp"], **parts)


def locked_corners(path=LIMITS):
    """{name: Corner} of the [[corner]] entries of the locked limits file."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except OSError as error:
        raise CornerError(f"the limits file {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"the limits file {path} is not TOML: {error}") from None
    found = {}
    for entry in entries:
        corner = _corner(entry)
        if entry["name"] in found:
            raise CornerError(f"corner {entry['name']} is given twice in {path}")
        found[entry["name"]] = corner
    missing = [name for name in LOCKED if name not in found]
    if missing:
        raise CornerError(f"the limits file {path} has no corner {', '.join(missing)}")
    return found


def corners(path=LIMITS):
    """The locked corners of the limits file and the crossings made from them."""
    locked = locked_corners(path)
    crossed = {name: dataclasses.replace(locked[base], **changes) for name, (base, changes) in CROSSINGS.items()}
    return {**locked, **crossed}


CORNERS = corners()


def pdk_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def header(corner, seed=None):
    """Model, temperature and supply cards for one corner, as the sign-off header writes them."""
    models = pdk_models() / "models"
    end = "_mismatch" if seed else ""
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{end}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}{end}",
        f".lib {models}/cornerRES.lib res_{corner.res}{end}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{end}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}{end}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".option seed={seed or 1}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def with_header(deck, corner, seed=None):
    """The deck with the corner's header placed after its title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header(corner, seed)}{body}"


def spiceinit(folder):
    """ngspice start-up file with the kit's compiled models and one thread."""
    osdi = sorted((pdk_models() / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=20):
    """Run one deck text in its own folder and return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {minutes} minutes on {path}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    problems = errors(text)
    if done.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {path}: {problems[:2] or ['exit code ' + str(done.returncode)]}")
    return text


_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|is not a valid .* line|^Undefined parameter|Too (few|many) parameters")


def errors(text):
    """Lines that void a run. A failed measure is reported by values() as absent."""
    return [line.strip() for line in text.split("\n") if _ERROR.search(line) and "measure" not in line.lower()]


def values(text):
    """{name: last value} of the 'name = number' lines; a measure that failed even once is left out."""
    found, failed = {}, set()
    for line in text.split("\n"):
        match = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?:\s|$)", line)
        if match:
            if match[2] == "failed":
                failed.add(match[1].lower())
            else:
                found[match[1].lower()] = float(match[2])
    for line in text.split("\n"):
        match = re.match(r"\s*Error: measure\s+(\S+)", line)
        if match:
            failed.add(match[1].lower())
    return {name: value for name, value in found.items() if name not in failed}


# Extracted netlist

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)


def without_idle(netlist):
    """(text, count): the netlist without the transistors whose drain, gate, source and bulk share one net.

    Such a device, an array's end dummy, carries no current and holds no charge between
    different nets, so dropping it leaves every node's equations as they were. The
    extracted core has 52 of them, which took about 30% of a run's time. A device line
    with continuation lines is kept whole, and a line whose fields can't be read is kept.
    """
    kept, count, dropping = [], 0, False
    for line in netlist.split("\n"):
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.split()
        dropping = (len(words) >= 6 and words[0][0] in "Xx" and MOS_MODEL.match(words[5]) is not None
                    and len({net.lower() for net in words[1:5]}) == 1)
        if dropping:
            count += 1
        else:
            kept.append(line)
    return "\n".join(kept), count


def merged_parallel(netlist):
    """(text, count): the netlist with each set of identical parallel transistors as one device of m = N.

    Transistors of one subcircuit merge when they share model, drain, gate, source, bulk
    and every parameter, as the array's units do. Their currents and charges then add
    exactly, so a run without mismatch keeps every node's equations. A run with mismatch
    must not use this, because each unit draws its own deviation. count is the number of
    devices removed. A line with continuation lines, or with an m of its own, is kept as
    it is.
    """
    lines = netlist.split("\n")
    kept, groups, count = [], {}, 0
    for index, line in enumerate(lines):
        words = line.split()
        following = index + 1 < len(lines) and lines[index + 1].startswith("+")
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        mergeable = (len(words) >= 6 and words[0][0] in "Xx" and MOS_MODEL.match(words[5]) is not None
                     and not following and all("=" in word for word in words[6:])
                     and not any(word.lower().startswith("m=") for word in words[6:]))
        if not mergeable:
            kept.append(line)
            continue
        key = (tuple(net.lower() for net in words[1:5]), words[5].lower(),
               tuple(sorted(word.lower() for word in words[6:])))
        if key in groups:
            kept[groups[key]][1] += 1
            count += 1
        else:
            groups[key] = len(kept)
            kept.append([line, 1])
    text = [item if isinstance(item, str) else item[0] + (f" m={item[1]}" if item[1] > 1 else "")
            for item in kept]
    return "\n".join(text), count


def has_mismatch(header):
    """True when a corner header selects a model library with mismatch."""
    return re.search(r"(?im)^\.lib\s+\S+\s+\S+_mismatch\s*$", header) is not None


def temperatures(text):
    """The temperatures at which the log says that analyses ran."""
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})


def main(argv=None):
    """python3 -m figring.spice DECK --corner NAME [--set vdd=1.14 temp=-40] [--out FOLDER]"""
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m figring.spice", description="Run a block deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE",
                        help="vdd, temp, process, res, cap or hbt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    changes = dict(word.split("=", 1) for word in args.set)
    corner = Corner(**{**corner.__dict__, **{key: (value if key in ("process", "res", "cap", "hbt") else float(value))
                                              for key, value in changes.items()}})
    deck = Path(args.deck).read_text().replace("$ROOT", str(ROOT))
    out = Path(args.out or ROOT / "build" / "blocks" / f"{Path(args.deck).stem}.{args.corner}")
    text = run(with_header(deck, corner, args.seed), out, Path(args.deck).stem)
    for name, value in values(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
