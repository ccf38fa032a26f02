# ----------------------------------------------------------------------------
# build.py  Writes each cell's GDS from its generator
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from su130.cells import GENERATORS


def main(argv):
    if len(argv) < 2:
        print("usage: python -m su130.build OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    names = argv[2:] or list(GENERATORS)
    for name in names:
        if name not in GENERATORS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        builder = GENERATORS[name]()
        builder.layout.write(str(out / f"{name}.gds"))
        print(f"{name:12s} {builder.width / 1000:6.2f} um  {len(builder.devices):3d} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
