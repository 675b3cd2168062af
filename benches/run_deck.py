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


def lsb_states(text):
    """{code: (rail, ring, plate, gate)} from the lsb log's state lines, each code once."""
    states = {}
    for line in text.split("\n"):
        words = line.split()
        if words[:2] != ["lsb", "state"]:
            continue
        if len(words) != 7:
            raise bench.BenchError(f"the lsb state line {line.strip()!r} does not hold a code and four means")
        code = int(float(words[2]))
        if code in states:
            raise bench.BenchError(f"the lsb log gives code {code}'s state twice")
        states[code] = tuple(float(word) for word in words[3:])
    return states


def lsb_again(text, header, netlist, folder):
    """Run each code whose lsb window is unsettled again, from its own logged means (lsb_again.sp)."""
    codes = post.lsb_unsettled()
    if not codes:
        return
    states = lsb_states(text)
    deck = (BENCHES / "lsb_again.sp").read_text()
    temp = float(bench._card(header, "temp"))
    for code in codes:
        if code not in states:
            raise bench.BenchError(f"the lsb log gives no state for code {code}")
        rail, ring, plate, gate = states[code]
        setting = (f"{header.rstrip()}\n.param code={code} railic={rail:.6g} ringic={ring:.6g} "
                   f"plateic={plate:.6g} gateic={gate:.6g}\n")
        bench.say(f"lsb code {code} unsettled from {post.LSB_SETTLE * 1e9:g} ns: runs again")
        again = spice.run(assemble(deck, setting, netlist), folder, "lsb_again", minutes=MINUTES["lsb"])
        bench.check_temperature(f"lsb code {code} again", again, temp)
        (folder / "lsb_again").replace(folder / f"lsb_again_{code}")


def run(name):
    if name not in post.BENCHES or name not in MINUTES:
        raise bench.BenchError(f"no deck bench named {name!r}")
    folder = Path(bench._need("SIGNOFF_DIR"))
    header = Path(bench._need("SIGNOFF_HEADER")).read_text()
    netlist = bench.active_netlist(Path(bench._need("SIGNOFF_NETLIST")), folder, header)
    deck = assemble((BENCHES / f"{name}.sp").read_text(), header, netlist)
    text = spice.run(deck, folder, name, minutes=MINUTES[name])

    bench.check_temperature(name, text, float(bench._card(header, "temp")))
    if name == "lsb":
        lsb_again(text, header, netlist, folder)
    post.BENCHES[name]()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("Error: usage: run_deck.py {" + ",".join(sorted(MINUTES)) + "}")
        sys.exit(2)
    if not float(os.environ.get("SIGNOFF_VDD", "nan")) > 0:
        print("Error: $SIGNOFF_VDD is not set")
        sys.exit(2)
    bench.main(lambda: run(sys.argv[1]))
