# ----------------------------------------------------------------------------
# __main__.py  Characterise cells at every corner, write Liberty
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from su130.char.cells import cell as describe
from su130.char.liberty import write_library
from su130.char.run import characterise, save
from su130.char.spice import read_corners

# longest first, so that the pool ends together
ORDER = ("su_sdlclkp_1", "su_dlrtp_1", "su_dlclkp_2", "su_dlclkp_1", "su_mux2_1", "su_dlxtn_1",
         "su_dlxtp_1", "su_nand2_1", "su_nor2_1", "su_clkbuf_4", "su_inv_2")


def job(arguments):
    name, corner, netlists, work = arguments
    folder = Path(work) / corner.name / name
    result = characterise(describe(name), corner, Path(netlists) / f"{name}.spice", folder)
    save(result, Path(work) / corner.name / f"{name}.json")
    return name, corner.name, result["runs"], result["seconds"]


def libraries(cells, corners, work, lef_dir, out_dir):
    for corner in corners:
        results = []
        for name in cells:
            path = Path(work) / corner.name / f"{name}.json"
            if not path.is_file():
                raise SystemExit(f"{path}: no characterisation of {name} at {corner.name}")
            results.append(json.loads(path.read_text()))
        target = Path(out_dir) / f"su130__{corner.name}.lib"
        write_library(target, corner, results, lef_dir)
        print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m su130.char")
    parser.add_argument("out_dir", help="folder of the Liberty files")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--limits", default="signoff/su130.limits.toml")
    parser.add_argument("--liberty-only", action="store_true",
                        help="write the Liberty from the last characterisation")
    args = parser.parse_args(argv)

    corners = read_corners(args.limits)
    if not args.liberty_only:
        started = time.perf_counter()
        cores = len(os.sched_getaffinity(0))
        order = sorted(args.cells, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
        jobs = [(name, corner, args.netlists, args.work) for name in order for corner in corners]
        with ProcessPoolExecutor(max_workers=cores) as pool:
            for name, corner, runs, seconds in pool.map(job, jobs):
                print(f"{name:14s} {corner:14s} {runs:5d} runs {seconds:7.1f} s", flush=True)
        print(f"characterised {len(jobs)} cell corners on {cores} cores "
              f"in {time.perf_counter() - started:.0f} s")
    libraries(args.cells, corners, args.work, args.lef, args.out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
