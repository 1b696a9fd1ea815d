import contextlib
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from athwart_sizer import benches, checks, devices, layout, paths, sizing, sizing_file, views
from athwart_sizer.sizing_file import SizingError
from athwart_sizer.benches import render_offset
from athwart_sizer.spec import load_spec
from athwart_sizer.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("specs", "kit"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "design").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_committed_sizing_is_what_the_sizer_writes(project):
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert (project / "design/sizing.json").read_text() == (ROOT / "design/sizing.json").read_text()
    assert (project / "design/sizing_report.md").read_text() == (ROOT / "design/sizing_report.md").read_text()


def test_pair_meets_the_sigma_share():
    spec = load_spec(ROOT / "specs/dldo.toml")
    sizes, prediction = sizing.size(spec, Tables.load(ROOT / "kit"))
    assert prediction["offset_sigma_mv"] <= spec.accuracy.comparator_sigma_mv
    assert sizes["input_pair"][0] >= 0.42
    for corner, value in prediction["delay_ns"].items():
        assert value <= sizing.DELAY_MARGIN * prediction["high_phase_ns"][corner]


def test_tighter_share_is_met(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
    Path("specs/tight.toml").write_text(text)
    _, prediction = sizing.size(load_spec("specs/tight.toml"), Tables.load("kit"))
    assert prediction["offset_sigma_mv"] <= 1.8


def test_pair_is_the_fixed_point_of_its_own_overdrive():
    spec = load_spec(ROOT / "specs/dldo.toml")
    tables = Tables.load(ROOT / "kit")
    sizes, _ = sizing.size(spec, tables)
    width = sizes["input_pair"][0]
    assert sizing.required_width(spec, tables, sizes, width) <= width
    assert sizing.required_width(spec, tables, sizes, width - 0.05) > width - 0.05


def test_unreachable_share_names_the_field(project):
    text = Path("specs/dldo.toml").read_text().replace("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 0.2")
    Path("specs/bad.toml").write_text(text)
    with pytest.raises(sizing.SizingError, match="comparator_sigma_mv|clock_ceiling_mhz"):
        sizing.size(load_spec("specs/bad.toml"), Tables.load("kit"))


@pytest.mark.parametrize("case", ["spec_missing_field.toml", "spec_garbled.toml", "spec_vout_equal_vin.toml"])
def test_bad_specification_writes_nothing(project, case, capsys):
    shutil.copy(CASES / case, "specs/bad.toml")
    assert sizing.main(["specs/bad.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert not Path("design/sizing_report.md").exists()
    assert "athwart_sizer size:" in capsys.readouterr().out


def test_missing_table_writes_nothing(project, capsys):
    os.remove("kit/drive.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "drive.csv" in capsys.readouterr().out


def test_garbled_table_writes_nothing(project, capsys):
    Path("kit/pelgrom.csv").write_text("type,w_um\nnfet,abc\n")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert not Path("design/sizing.json").exists()
    assert "pelgrom.csv" in capsys.readouterr().out


def test_failed_run_keeps_the_old_sizing(project):
    Path("design/sizing.json").write_text('{"old": true}\n')
    os.remove("kit/pelgrom.csv")
    assert sizing.main(["specs/dldo.toml"]) == 1
    assert json.loads(Path("design/sizing.json").read_text()) == {"old": True}


def test_offset_bench_is_deterministic_and_spans_the_search():
    first = render_offset(0.88, 50e6, 1.2)
    assert first == render_offset(0.88, 50e6, 1.2)
    assert ".param span = 0.25" in first
    assert "print offset_mv" in first
    assert "XDUT VDD VSS CLK INP INN Q QB main_comparator" in first


# SIZING FILE AND REPORT

REPEATS = 6
TIGHT = ("comparator_sigma_mv = 2.0", "comparator_sigma_mv = 1.8")
# a sizer that waits between its writes for the given seconds, as on a slow disk
SLOW_SIZER = """
import sys, time
from athwart_sizer import sizing
write = sizing.write_atomically
def slow(path, text):
    write(path, text)
    time.sleep(float(sys.argv[1]))
sizing.write_atomically = slow
sys.exit(sizing.main(sys.argv[2:]))
"""
WAITS = ("0.2", "0.02")


def tight_spec():
    Path("specs/tight.toml").write_text(Path("specs/dldo.toml").read_text().replace(*TIGHT))
    return "specs/tight.toml"


def report_specification():
    """Path and sha256 of the specification row of the report."""
    text = Path("design/sizing_report.md").read_text()
    return re.findall(r"(?m)^\| Specification \| (\S+) \| ([0-9a-f]{64}) \|$", text)


def test_sizing_file_records_its_specification(project):
    assert sizing.main([str(project / "specs/dldo.toml")]) == 0
    document = json.loads(Path("design/sizing.json").read_text())
    digest = hashlib.sha256(Path("specs/dldo.toml").read_bytes()).hexdigest()
    assert document["specification"] == {"path": "specs/dldo.toml", "sha256": digest}
    assert document["report"] == "sizing_report.md"
    assert report_specification() == [("specs/dldo.toml", digest)]


def test_two_sizes_at_once_leave_a_whole_pair(project):
    tight = tight_spec()
    pairs = [sizing.size(load_spec(name), Tables.load("kit"))[0]["input_pair"] for name in ("specs/dldo.toml", tight)]
    assert pairs[0] != pairs[1]
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    for repeat in range(REPEATS):
        # the slower writer alternates, so that either run may start its writes first and end them last
        waits = WAITS if repeat % 2 else WAITS[::-1]
        runs = [subprocess.Popen([sys.executable, "-c", SLOW_SIZER, wait, name], env=environment,
                                 stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
                for wait, name in zip(waits, ("specs/dldo.toml", tight))]
        while any(run.poll() is None for run in runs):
            # a reader meanwhile takes a whole pair or refuses, and never crashes
            with contextlib.suppress(SizingError):
                sizing_file.read_document("design/sizing.json")
        assert [run.returncode for run in runs] == [0, 0]
        document = sizing_file.read_document("design/sizing.json")
        assert report_specification() == [(document["specification"]["path"], document["specification"]["sha256"])]
    assert not list(Path("design").glob("*.partial"))


def readers_refuse(capsys, words):
    with pytest.raises(SizingError, match=words):
        sizing_file.load_sizing("design/sizing.json")
    with pytest.raises(SizingError, match=words):
        checks.prediction(Path("design/sizing.json"))
    assert views.main(["--out", "build"]) == 1
    assert devices.main(["--out", "build/devices"]) == 1
    assert layout.main(["--devices", "build/devices", "--out", "build/gds"]) == 1
    assert benches.main(["specs/dldo.toml"]) == 1
    assert checks.main(["delay", "--spec", "specs/dldo.toml"]) == 1
    assert checks.main(["supply", "--spec", "specs/dldo.toml"]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 6 and all(re.search(words, line) and "run make size" in line for line in errors)
    assert not Path("build").exists()


def test_size_killed_between_the_writes_is_refused_until_the_next(project, monkeypatch, capsys):
    assert sizing.main(["specs/dldo.toml"]) == 0
    write = sizing.write_atomically

    def killed(path, text):
        if Path(path) == paths.SIZING_REPORT:
            Path(f"design/.{Path(path).name}.killed.partial").write_text(text[:100])
            raise KeyboardInterrupt
        write(path, text)

    with monkeypatch.context() as patch:
        patch.setattr(sizing, "write_atomically", killed)
        with pytest.raises(KeyboardInterrupt):
            sizing.main([tight_spec()])
    assert list(Path("design").glob("*.partial"))
    readers_refuse(capsys, "design/sizing_report.md describes another sizing file than design/sizing.json")
    assert sizing.main(["specs/dldo.toml"]) == 0
    assert sizing_file.load_sizing("design/sizing.json")
    assert checks.prediction(Path("design/sizing.json"))
    assert not list(Path("design").glob("*.partial"))


def without_row(report):
    report.write_text(re.sub(r"(?m)^\| Sizing file .*\n", "", report.read_text()))


def with_two_rows(report):
    text = report.read_text()
    report.write_text(text + text.splitlines()[-1] + "\n")


def with_another_digest(report):
    report.write_text(re.sub(r"(?m)^(\| Sizing file \| \S+ \| )[0-9a-f]{64}", r"\g<1>" + "0" * 64, report.read_text()))


@pytest.mark.parametrize("edit_sizing, edit_report, words", [
    pytest.param(None, Path.unlink, "its report design/sizing_report.md is missing", id="no_report"),
    pytest.param(None, without_row, "no single sizing file row", id="no_row"),
    pytest.param(None, with_two_rows, "no single sizing file row", id="two_rows"),
    pytest.param(None, with_another_digest, "describes another sizing file", id="another_digest"),
    pytest.param(lambda document: document.pop("report"), None, "report: missing", id="no_report_field"),
    pytest.param(lambda document: document.pop("specification"), None, "specification: missing", id="no_record"),
    pytest.param(lambda document: document["specification"].update(sha256="0" * 63), None,
                 "specification: missing", id="short_digest"),
])
def test_sizer_file_without_a_whole_report_is_refused(project, edit_sizing, edit_report, words, capsys):
    assert sizing.main(["specs/dldo.toml"]) == 0
    document = json.loads(Path("design/sizing.json").read_text())
    if edit_sizing:
        edit_sizing(document)
    text = json.dumps(document, indent=1) + "\n"
    Path("design/sizing.json").write_text(text)
    # name the edited file's sha256, so that only the change under test is refused
    report = Path("design/sizing_report.md")
    digest = hashlib.sha256(text.encode()).hexdigest()
    report.write_text(re.sub(r"(?m)^(\| Sizing file \| \S+ \| )[0-9a-f]{64}", r"\g<1>" + digest, report.read_text()))
    if edit_report:
        edit_report(report)
    readers_refuse(capsys, re.escape(words))


def test_hand_written_sizing_needs_no_report():
    assert sizing_file.load_sizing(CASES / "layout_inverter.json")
    sizing_file.check_specification(CASES / "checks_sizing.json", ROOT / "specs/dldo.toml")


def test_partial_and_lock_files_are_ignored_by_git():
    patterns = [line for line in (ROOT / ".gitignore").read_text().splitlines() if line and not line.startswith("#")]
    for name in (".sizing.json.x1y2.partial", ".sizing_report.md.x1y2.partial", sizing_file.LOCK):
        assert any(fnmatch.fnmatch(name, pattern) for pattern in patterns), name
