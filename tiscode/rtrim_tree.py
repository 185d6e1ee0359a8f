"""The charge-per-chip bench on the earlier tap-tree string, for the record of what the tap switches changed.

Takes a run folder of benches/rtrim.sp left by signoff sim, drops the decodes, gives each string the trim pins in place
of the 16 selects, and includes the tree string in place of the cells. The new folder is run with ngspice -b run.sp.
"""

import argparse
import pathlib
import re
import sys

SELECTS = " ".join(f"sel{tap}" for tap in range(16))
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def tree_deck(text, tree):
    """The run deck with the tree string, which takes trim0 to trim3 itself."""
    if ".include cells.spice" not in text or f"tovcm_b {SELECTS} vdda 0 rtrim" not in text:
        raise ValueError("not a run deck of benches/rtrim.sp")
    text = re.sub(r"(?m)^xdecode .*\n", "", text)
    text = text.replace(f"tovcm_b {SELECTS} vdda 0 rtrim", "tovcm_b trim0 trim1 trim2 trim3 vdda 0 rtrim")
    return text.replace(".include cells.spice", f'.include "{tree}"')


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder with the run.sp of benches/rtrim.sp")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--tree", type=pathlib.Path, required=True, help="the tap-tree rtrim.spice")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "run.sp").write_text(tree_deck((args.run / "run.sp").read_text(), args.tree.resolve()))
    (args.out / ".spiceinit").write_text(SPICEINIT)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"rtrim tree failed: {error}", file=sys.stderr)
        sys.exit(1)
