import difflib
import json
from pathlib import Path

from athwart_sizer.technology import on_grid

ROOT = Path(__file__).resolve().parents[2]
SIZING = "design/sizing.json"
HEADER = """Deliberate test bug: the INN input device M2 of the main comparator is drawn
at half the width of M1, which must fail comparator_offset_spread.
Written by python tests/faults/comparator_half_width.py from design/sizing.json.

"""


def patch_text(root=ROOT):
    text = (root / SIZING).read_text()
    document = json.loads(text)
    devices = document["cells"]["double_tail"]["devices"]
    device = next(entry for entry in devices if entry["name"] == "M2")
    device["w"] = on_grid(device["w"] / 2)
    patched = json.dumps(document, indent=1) + "\n"
    diff = difflib.unified_diff(
        text.splitlines(keepends=True),
        patched.splitlines(keepends=True),
        fromfile="a/" + SIZING,
        tofile="b/" + SIZING,
        n=3,
    )
    return HEADER + "".join(diff)


if __name__ == "__main__":
    Path(__file__).with_suffix(".patch").write_text(patch_text())
