#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py   Oscillator bands, slope, pushing and amplitude
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from dentil import measure, oscillator, spice

ROOT = Path(__file__).resolve().parent.parent


def main():
    corner = spice.Corner.from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/osc" / corner.name)
    for name, value in oscillator.run(corner, folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
