# ==============================================================================
# drain_mismatch.py
# Triode drain spread over mismatch draws
# ==============================================================================

"""python3 benches/drain_mismatch.py [--corner NAME] [--set temp=105 vdd=1.26] [--draws 30]

Runs the drain block deck once a draw, seeds 1 to N, and prints each draw's triode
drain at V_CTL 0.5, 0.8 and 1.1 V with their mean and their spread. A record outside CI.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from figring import spice  # noqa: E402

DECK  = spice.ROOT / "benches" / "blocks" / "drain.sp"
TAGS  = ("low", "middle", "high")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/drain_mismatch.py")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(spice.CORNERS))
    parser.add_argument("--set", nargs="*", default=["temp=105", "vdd=1.26"], metavar="NAME=VALUE")
    parser.add_argument("--draws", type=int, default=30)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "drain_mismatch"))
    args = parser.parse_args(argv)

    corner = spice.CORNERS[args.corner]
    changes = {key: float(value) for key, value in (word.split("=", 1) for word in args.set)}
    corner = spice.Corner(**{**corner.__dict__, **changes})
    deck = DECK.read_text().replace("$ROOT", str(spice.ROOT))

    # one run a draw; a draw that gives no drain fails the record
    drains = []
    for seed in range(1, args.draws + 1):
        text = spice.run(spice.with_header(deck, corner, seed), Path(args.out) / f"seed{seed}", "drain")
        found = spice.values(text)
        names = [f"drain_{tag}_v" for tag in TAGS]
        if not all(name in found for name in names):
            raise spice.SimulationError(f"seed {seed}: the log gives no drain at every V_CTL")
        drains.append([found[name] for name in names])
        print(f"seed {seed:3d}  " + "  ".join(f"{value:.4f}" for value in drains[-1]))

    drains = np.array(drains)
    mean = drains.mean(axis=0)
    spread = drains.std(axis=0) / mean * 100
    print(f"corner {args.corner} {changes}, {args.draws} draws, drain at V_CTL 0.5, 0.8 and 1.1 V")
    print("mean V      " + "  ".join(f"{value:.4f}" for value in mean))
    print("sigma %     " + "  ".join(f"{value:.2f}" for value in spread))


if __name__ == "__main__":
    main()
