# ----------------------------------------------------------------------------
# detector.py   Draws every cell of the sampling detector
# ----------------------------------------------------------------------------

import argparse
import importlib
import pathlib
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

CELLS = ["pulse_gen", "iso_buffer", "sampler"]


def main():
    parser = argparse.ArgumentParser(description="Draw every cell of the detector that has a layout script")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # A cell is drawn once its script exists
    for name in CELLS:
        if not (HERE / f"{name}.py").exists():
            print(f"{name}: no layout script yet")
            continue
        module = importlib.import_module(f"layout.{name}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = module.draw(library)
        library.write_gds(str(out / f"{cell.name}.gds"))
        x0, y0 = cell.bounding_box()[0]
        x1, y1 = cell.bounding_box()[1]
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out / (cell.name + '.gds')}")


if __name__ == "__main__":
    main()
