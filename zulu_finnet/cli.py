import os

# Single-threaded BLAS before numpy loads, so that a fit repeats to rounding.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse  # noqa: E402
import sys  # noqa: E402

from . import plan, stages  # noqa: E402

STAGES = {
    "sweep": stages.sweep,
    "select": stages.select,
    "train": stages.train,
    "freeze": stages.freeze,
    "verify": stages.verify,
    "veriloga": stages.veriloga,
    "device-bench": stages.device_bench,
    "export-check": stages.export_check,
    "refit": stages.refit,
    "netlist": stages.netlists,
    "characterise": stages.characterise,
    "liberty": stages.liberty,
    "merged": stages.merged,
    "mapping": stages.mapping,
    "borrow": stages.borrow,
    "gated": stages.gated,
    "compare": stages.compare,
    "sample": stages.sample,
    "pending": stages.pending,
    "rounding": stages.rounding,
    "ci": stages.ci,
    "all": stages.main_job,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zulu-finnet")
    parser.add_argument("stage", choices=sorted(STAGES))
    parser.add_argument("--model", choices=("bsimcmg", "ann"), action="append",
                        help="device model of the cell stages (default: both)")
    parser.add_argument("--manifest", help="compare: judge exactly the arcs of this manifest")
    parser.add_argument("--every-arc", action="store_true",
                        help="compare --manifest: simulate every arc, not only up to the first that misses")
    parser.add_argument("--scope", choices=("full", "ci"),
                        help="cell stages: the full constraint index, or the CI sample's cut one (default: full)")
    parser.add_argument("--cell", action="append", help="cell stages: only this cell of the scope")
    parser.add_argument("--corner", choices=plan.CORNERS, help="refit, export-check: the corner of the classes")
    parser.add_argument("--flavour", choices=plan.FLAVOURS, action="append", help="refit: a flavour to retrain")
    args = parser.parse_args(argv)
    try:
        return STAGES[args.stage](args) or 0
    except stages.StageFailure as failure:
        print(f"zulu-finnet {args.stage}: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
