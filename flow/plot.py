import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import plot  # noqa: E402

# local interconnect and the five metals
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py FLOW/results/sky130hd/talc_calctl/base/6_final.gds doc/talc_calctl.png")
    plot.main(Path(sys.argv[1]), Path(sys.argv[2]), width=600, shown=SHOWN)
