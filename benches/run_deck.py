# ==============================================================================
# run_deck.py
# Runs a bench deck on the netlist without idle transistors
# ==============================================================================

# signoff would run these decks on its own copy of the cells. This command runs
# the same deck under $SIGNOFF_HEADER on the netlist less the array dummies,
# whose four terminals share one net (spice.without_idle), with the parallel
# units merged where the header draws no mismatch (bench.active_netlist), and
# then reads the figures as post.py does.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import post  # noqa: E402
from figring import bench, spice  # noqa: E402

BENCHES  = Path(__file__).resolve().parent
INCLUDE  = ".include macro.spice"
MINUTES  = {"lsb": 45, "startup": 45, "range": 30}


def assemble(deck, header, netlist):
    """The deck with its one macro include pointed at the netlist and the bench, and the header after its cards.

    The header goes before the control block, after the deck's own .param lines, because
    ngspice keeps the last value of a parameter and the header's settings (vctl of an
    'at' entry) must win over the deck's defaults.
    """
    lines = deck.split("\n")
    places = [index for index, line in enumerate(lines) if line.strip().lower() == INCLUDE]
    if len(places) != 1:
        raise bench.BenchError(f"the deck has {len(places)} lines '{INCLUDE}', not one")
    lines[places[0]] = f'.include "{netlist}"\n.include "{BENCHES / "macro.spice"}"'
    ends = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not ends:
        raise bench.BenchError("the deck has neither a .control line nor an .end line")
    return "\n".join([*lines[:ends[0]], header.rstrip("\n"), *lines[ends[0]:]])


def run(name):
    if name not in post.BENCHES or name not in MINUTES:
        raise bench.BenchError(f"no deck bench named {name!r}")
    folder = Path(bench._need("SIGNOFF_DIR"))
    header = Path(bench._need("SIGNOFF_HEADER")).read_text()
    netlist = bench.active_netlist(Path(bench._need("SIGNOFF_NETLIST")), folder, header)
    deck = assemble((BENCHES / f"{name}.sp").read_text(), header, netlist)
    text = spice.run(deck, folder, name, minutes=MINUTES[name])

    bench.check_temperature(name, text, float(bench._card(header, "temp")))
    post.BENCHES[name]()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("Error: usage: run_deck.py {" + ",".join(sorted(MINUTES)) + "}")
        sys.exit(2)
    if not float(os.environ.get("SIGNOFF_VDD", "nan")) > 0:
        print("Error: $SIGNOFF_VDD is not set")
        sys.exit(2)
    bench.main(lambda: run(sys.argv[1]))
