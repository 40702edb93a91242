# ----------------------------------------------------------------------------
# build.py   GDS of every drawn Birlo cell
# ----------------------------------------------------------------------------

import importlib
import sys
from pathlib import Path

CELLS = ["lo_quad", "if_amplifier", "transconductor", "lo_input", "output_buffer", "bias_generator", "birlo", "birlo_iq"]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    abstracts = Path(argv[2] if len(argv) > 2 else folder.parent / "lef")
    folder.mkdir(parents=True, exist_ok=True)
    abstracts.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        sheet = importlib.import_module(name).draw()
        if sheet.cell.name != name:
            print(f"build: layout/{name}.py draws {sheet.cell.name}", file=sys.stderr)
            return 1
        sheet.write(folder / f"{name}.gds")
        sheet.write_lef(abstracts / f"{name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
