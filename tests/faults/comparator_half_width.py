import difflib
import json
from pathlib import Path

from athwart_sizer.sizing_file import SIZING_ROW, digest
from athwart_sizer.technology import on_grid

ROOT = Path(__file__).resolve().parents[2]
SIZING = "design/sizing.json"
REPORT = "design/sizing_report.md"
HEADER = """Deliberate test bug: the INN input device M2 of the main comparator is drawn
at half the width of M1, which must fail the nominal offset row (offset_nominal).
Written by python tests/faults/comparator_half_width.py from design/sizing.json,
with the report's sha256 of the sizing file following the change.

"""


def unified(path, before, after):
    return "".join(difflib.unified_diff(
        before.splitlines(keepends=True),
        after.splitlines(keepends=True),
        fromfile="a/" + path,
        tofile="b/" + path,
        n=3,
    ))


def patch_text(root=ROOT):
    text = (root / SIZING).read_text()
    document = json.loads(text)
    devices = document["cells"]["double_tail"]["devices"]
    device = next(entry for entry in devices if entry["name"] == "M2")
    device["w"] = on_grid(device["w"] / 2)
    patched = json.dumps(document, indent=1) + "\n"
    # every reader refuses a sizing file whose report names another sha256
    report = (root / REPORT).read_text()
    row = SIZING_ROW.search(report)
    patched_report = report[:row.start(1)] + digest(patched.encode()) + report[row.end(1):]
    return HEADER + unified(SIZING, text, patched) + unified(REPORT, report, patched_report)


if __name__ == "__main__":
    Path(__file__).with_suffix(".patch").write_text(patch_text())
