# ==============================================================================
# figring/spice.py
# Corner headers and single-thread ngspice runs
# ==============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 25.0
    res: str = "typ"
    cap: str = "typ"


CORNERS = {
    "tt":      Corner("tt", 1.20, 25),
    "ss_cold": Corner("ss", 1.14, -40, "wcs", "wcs"),
    "ff_hot":  Corner("ff", 1.26, 105, "bcs", "bcs"),
    "ss_hot":  Corner("ss", 1.14, 105, "wcs", "wcs"),
    "ff_cold": Corner("ff", 1.26, -40, "bcs", "bcs"),
}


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
        f".lib {models}/cornerHBT.lib hbt_typ{end}",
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


def temperatures(text):
    """The temperatures at which the log says that analyses ran."""
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})


def main(argv=None):
    """python3 -m figring.spice DECK --corner NAME [--set vdd=1.14 temp=-40] [--out FOLDER]"""
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m figring.spice", description="Run a block deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE", help="vdd, temp, process, res or cap")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    changes = dict(word.split("=", 1) for word in args.set)
    corner = Corner(**{**corner.__dict__, **{key: (value if key in ("process", "res", "cap") else float(value))
                                              for key, value in changes.items()}})
    deck = Path(args.deck).read_text().replace("$ROOT", str(ROOT))
    out = Path(args.out or ROOT / "build" / "blocks" / f"{Path(args.deck).stem}.{args.corner}")
    text = run(with_header(deck, corner, args.seed), out, Path(args.deck).stem)
    for name, value in values(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
