"""Command line of the layout writer."""

import argparse
import sys

from .. import BotsineError
from . import build_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m botsine.layout",
                                     description="Write and run the Magic scripts of the sine shaper.")
    parser.add_argument("kit")
    parser.add_argument("--cells", help="folder of the cell netlists (default cells/KIT)")
    parser.add_argument("--sizes", help="sizes file (default sizes/KIT.toml)")
    parser.add_argument("--out", help="output folder (default build/layout/KIT)")
    args = parser.parse_args(argv)
    try:
        build_layout(args.kit, out_dir=args.out, cells_dir=args.cells, sizes_path=args.sizes)
    except BotsineError as error:
        print(f"botsine.layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
