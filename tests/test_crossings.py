import re
import shutil
import tomllib
from pathlib import Path

import pytest

from athwart_sizer import crossings
from athwart_sizer.crossings import CrossingError, Result, Row

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIGURATION = CASES / "crossings_configuration.toml"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # includes are relative to the project's root, as for signoff
    monkeypatch.chdir(ROOT)


def parse(name):
    return crossings.parse_log((CASES / name).read_text(), "offset", "sf")


def logs(tmp_path, **cases):
    folder = tmp_path / "logs"
    folder.mkdir()
    for corner, name in cases.items():
        shutil.copy(CASES / name, folder / f"offset.{corner}.log")
    return folder


def run(tmp_path, folder, configuration=CONFIGURATION):
    output = tmp_path / "crossings.rst"
    status = crossings.main(["table", "offset", "--configuration", str(configuration), "--logs", str(folder),
                             "--output", str(output)])
    return status, output.read_text() if output.exists() else None


def result_lines(text):
    """Corner and the rest of each results row"""
    body = text.split("Results\n-------", 1)[1]
    cells = re.findall(r"^   \* - (.*)\n((?:     - .*\n)+)", body, re.M)
    return {corner: re.findall(r"     - (.*)", rest) for corner, rest in cells[1:]}


# LOGS


def test_log_with_figure():
    assert parse("crossings_offset_figure.log") == {"offset_mv": pytest.approx(-0.30769)}


def test_log_without_figure_is_a_failure(tmp_path):
    assert "offset_mv" not in parse("crossings_offset_no_figure.log")
    status, text = run(tmp_path, logs(tmp_path, sf="crossings_offset_no_figure.log", fs="crossings_offset_figure.log"))
    assert status == 1
    assert result_lines(text)["sf"][1] == "FAILED: the figure was not printed"


def test_figure_that_is_no_number_is_a_failure(tmp_path):
    assert parse("crossings_offset_figure_none.log") == {"offset_mv": None}
    status, text = run(tmp_path, logs(tmp_path, sf="crossings_offset_figure_none.log", fs="crossings_offset_figure.log"))
    assert status == 1
    assert result_lines(text)["sf"][-1] == "FAILED"


@pytest.mark.parametrize(
    ("name", "reason"),
    [
        ("crossings_offset_garbled_value.log", "unparsed figure: 'offset_mv=-0.3O769'"),
        ("crossings_offset_stray_line.log", "unparsed line: 'Segmentation fault"),
        ("crossings_offset_cut_short.log", "does not end with its exit status"),
    ],
)
def test_garbled_log_fails(name, reason):
    with pytest.raises(CrossingError, match=re.escape(reason)):
        parse(name)


def test_failed_run_fails():
    with pytest.raises(CrossingError, match="exit status 1: ngspice stopped on an error"):
        parse("crossings_offset_failed.log")


def test_log_of_another_corner_fails():
    with pytest.raises(CrossingError, match="unparsed line: 'offset sf:"):
        crossings.parse_log((CASES / "crossings_offset_figure.log").read_text(), "offset", "fs")


def test_failed_and_missing_runs_stay_in_the_table(tmp_path):
    status, text = run(tmp_path, logs(tmp_path, sf="crossings_offset_failed.log"))
    assert status == 1
    lines = result_lines(text)
    assert list(lines) == ["sf", "fs"]
    assert lines["sf"][1].startswith("FAILED: the run failed with exit status 1")
    assert "offset.fs.log is missing" in lines["fs"][1]
    assert lines["sf"][-1] == lines["fs"][-1] == "FAILED"
    assert "2 failed to run or to read" in text


def test_good_runs_give_a_table(tmp_path):
    folder = logs(tmp_path, sf="crossings_offset_figure.log")
    text = (CASES / "crossings_offset_figure.log").read_text().replace("offset sf:", "offset fs:")
    (folder / "offset.fs.log").write_text(text)
    status, text = run(tmp_path, folder)
    assert status == 0
    assert result_lines(text)["sf"] == ["offset.offset_mv", "-0.3077 mV",
                                        "comparator_offset_sigma, comparator_offset_spread", "yes"]
    assert "``make crossings``" in text
    assert "nothing of the sigma over 40 samples" in text


# LIMITS


@pytest.mark.parametrize(
    ("name", "works"),
    [
        ("crossings_offset_inside.log", True),
        ("crossings_offset_above.log", False),
        ("crossings_offset_below.log", False),
    ],
)
def test_nominal_offset_against_spread_limit(name, works):
    rows = crossings.read_rows(CONFIGURATION)
    value = parse(name)["offset_mv"]
    assert crossings.works(Result("sf", "offset", "offset_mv", value, None), rows) is works


def test_sigma_row_alone_shows_nothing():
    sigma = [row for row in crossings.read_rows(CONFIGURATION) if row.statistic == "sigma"]
    assert crossings.works(Result("sf", "offset", "offset_mv", 50.0, None), sigma) is None


def row(name, low, high):
    return Row(name, "trip.vout_error_mv", "sense", "mV", low, high, 40, None)


@pytest.mark.parametrize("order", [1, -1])
def test_every_judged_row_must_hold_in_either_order(order):
    # 15 mV is inside +-20 mV and outside +-10 mV
    rows = [row("wide", -20.0, 20.0), row("narrow", -10.0, 10.0)][::order]
    assert crossings.works(Result("sf", "trip", "vout_error_mv", 15.0, None), rows) is False
    assert crossings.works(Result("sf", "trip", "vout_error_mv", 5.0, None), rows) is True


def test_failed_result_is_never_judged():
    rows = crossings.read_rows(CONFIGURATION)
    assert crossings.works(Result("sf", "offset", "offset_mv", None, "the run failed"), rows) is None


# CONFIGURATION


@pytest.mark.parametrize(
    ("name", "reason"),
    [
        ("crossings_no_corner.toml", "adds no corner"),
        ("crossings_garbled.toml", "is not valid TOML"),
        ("crossings_corner_text_temperature.toml", "corner 1.temp must be a number"),
        ("crossings_missing.toml", "is missing"),
    ],
)
def test_garbled_configuration_fails(tmp_path, name, reason, capsys):
    status, text = run(tmp_path, tmp_path, CASES / name)
    assert status == 1 and text is None
    assert reason in capsys.readouterr().err


def test_row_without_limit_fails():
    with pytest.raises(CrossingError, match="spec 1 has neither min nor max"):
        crossings.read_rows(CASES / "crossings_row_no_limit.toml")


def test_bench_without_row_fails(tmp_path, capsys):
    output = tmp_path / "crossings.rst"
    assert crossings.main(["table", "powerup", "--configuration", str(CONFIGURATION), "--logs", str(tmp_path),
                           "--output", str(output)]) == 1
    assert "no row names a figure of bench powerup" in capsys.readouterr().err
    assert not output.exists()


def test_corners_command_prints_added_corners(capsys):
    assert crossings.main(["corners", "--configuration", str(CONFIGURATION)]) == 0
    assert capsys.readouterr().out.split() == ["sf", "fs"]


# PROJECT FILES


def read(path):
    return tomllib.loads((ROOT / path).read_text())


def test_crossings_repeat_ci_cells_and_benches():
    ci, crossing = read("signoff/dldo.toml"), read("signoff/crossings.toml")
    assert crossing["include"] == ci["include"]
    for key in ("library", "cell", "bench", "spice"):
        assert crossing.get(key) == ci.get(key), f"signoff/crossings.toml must repeat [{key}] of signoff/dldo.toml"


def test_crossing_corners_are_new():
    limits = {corner["name"] for corner in read("signoff/dldo.limits.toml")["corner"]}
    added = [corner.name for corner in crossings.read_corners(ROOT / "signoff/crossings.toml")]
    assert len(added) == len(set(added)) == 7
    assert not limits & set(added)


def test_make_benches_are_configured():
    text = (ROOT / "Makefile").read_text()
    benches = re.search(r"^CROSSING_BENCHES \?= (.*)$", text, re.M).group(1).split()
    configured = {bench["name"] for bench in read("signoff/crossings.toml")["bench"]}
    assert benches and set(benches) <= configured


# BENCHES WITHOUT ROWS


def test_ring_figures_are_listed_and_not_judged(tmp_path):
    folder = tmp_path / "logs"
    folder.mkdir()
    shutil.copy(CASES / "crossings_ring_figures.log", folder / "ring.sf.log")
    shutil.copy(CASES / "crossings_ring_no_duty.log", folder / "ring.fs.log")
    output = tmp_path / "crossings.rst"
    status = crossings.main(["table", "ring", "--configuration", str(CONFIGURATION), "--logs", str(folder),
                             "--output", str(output)])
    text = output.read_text()
    assert status == 1
    assert "No row names the figures of ring" in text
    assert "     - ring.steady_mhz\n     - 8.1 MHz\n     - none\n     - not shown" in text
    assert "     - ring.high_ns\n     - 29.1 ns\n" in text
    assert "     - ring.duty\n     - FAILED: the figure was not printed\n" in text
    assert text.count("ring.") == 2 * len(crossings.UNJUDGED_BENCHES["ring"])
