#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py   Reset test of the logic in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from dentil import icarus

HERE = Path(__file__).resolve().parent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count unknown outputs of dentil_logic after reset")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or icarus.ROOT / "build/logic_reset")
    text = icarus.run(HERE / "reset_tb.sv", folder)
    found = icarus.figures(text, ["unknown_outputs", "sampled_cycles"])
    print(f"unknown_outputs = {found['unknown_outputs']}")
    print(f"sampled_cycles = {found['sampled_cycles']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.IcarusError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
