"""Two labelled Metal2 lines."""

import sys
from pathlib import Path

import klayout.db as db

# Put this checkout first on the path, since the installed putra may be another checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from putra.coupling import CASE  # noqa: E402
from putra.kit import LAYERS  # noqa: E402


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("metal2_lines")
    metal = layout.layer(*LAYERS["Metal2"])
    text = layout.layer(*LAYERS["Metal2.text"])
    length, width, spacing = CASE["length"], CASE["width"], CASE["spacing"]

    # Draw A below B, one spacing apart
    for name, bottom in (("A", 0.0), ("B", width + spacing)):
        top.shapes(metal).insert(db.DBox(0.0, bottom, length, bottom + width))
        top.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(length / 2, bottom + width / 2))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/cases/metal2_lines.py OUTPUT.gds", file=sys.stderr)
        sys.exit(2)
    output = Path(sys.argv[1])
    draw(output)
    print(f"wrote {output}")
