import csv
import math
import re
import statistics
from pathlib import Path

from athwart_sizer import paths
from athwart_sizer.checks.common import CheckError, finite, member, passed_row, positive, prediction, read_json
from athwart_sizer.checks.offset import SigmaResult, sigma_table
from athwart_sizer.simulate import number_text

# BAND
# upper end twice the lower, so a factor of 2 moves every passing ratio out
TRIP_SIGMA_RATIO = (0.7, 1.4)  # measured trip sigma over predicted

# SIGNOFF REPORT
TRIP_ROW = "vout_accuracy_mc"
TRIP_SAMPLES = 40
VALUES = Path("spec") / "values.csv"  # beside report.json


def read_values(path, row):
    """Values of row in signoff's values.csv, by place"""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise CheckError(f"signoff values {path} are missing") from None
    except OSError as error:
        raise CheckError(f"signoff values {path} cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise CheckError(f"signoff values {path} are not UTF-8 text (byte {error.start})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CheckError(f"signoff values {path} do not begin with row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise CheckError(f"signoff values {path} line {number} has {len(line)} fields, not 5")
        if line[0] != row:
            continue
        where = f"signoff values {path} line {number}"
        if line[3] != "mV":
            raise CheckError(f"{where} is in {line[3]!r}, not mV")
        if line[1] in values:
            raise CheckError(f"{where} repeats {line[1]!r}")
        values[line[1]] = number_text(line[2], f"{where} value")
    return values


def report_trip_values(report, values_path):
    """The trip row's sample values in mV, held against the row's text and figure"""
    spec, text, where = passed_row(report, TRIP_ROW)
    match = re.search(r";\s*(\d+) values from (\S+) to (\S+?)(?:,|$)", text)
    if not match:
        raise CheckError(f"{where}.text names no values over samples: {text!r}")
    count = int(match.group(1))
    if count != TRIP_SAMPLES:
        raise CheckError(f"{where} covers {count} samples, not {TRIP_SAMPLES}")
    least = number_text(match.group(2), f"{where}.text least value")
    greatest = number_text(match.group(3), f"{where}.text greatest value")
    figure_where = f"report.checks.spec.figures.spec.{TRIP_ROW}"
    figure = member(member(spec, "figures", "report.checks.spec"), f"spec.{TRIP_ROW}", "report.checks.spec.figures")
    worst = finite(member(figure, "value", figure_where), f"{figure_where}.value")
    values = list(read_values(values_path, TRIP_ROW).values())
    if len(values) != count:
        raise CheckError(f"signoff values {values_path} hold {len(values)} values of {TRIP_ROW}, "
                         f"but {where}.text counts {count}")
    # the text prints five significant digits
    for name, found, written in (("least", min(values), least), ("greatest", max(values), greatest)):
        if float(f"{found:.5g}") != written:
            raise CheckError(f"{where}.text gives {written:g} mV as the {name} value, "
                             f"but {values_path} holds {found:.7g} mV")
    if not any(math.isclose(value, worst, rel_tol=1e-9, abs_tol=1e-12) for value in values):
        raise CheckError(f"{figure_where}.value {worst!r} is not among the values in {values_path}")
    return values


def check_trip(report=paths.SIGNOFF_REPORT, sizing=paths.SIZING):
    report = Path(report)
    values = report_trip_values(read_json(report, "signoff report"), report.parent / VALUES)
    predicted = positive(prediction(sizing), "trip_sigma_mv", "prediction")
    return SigmaResult(statistics.stdev(values), predicted, len(values), TRIP_SIGMA_RATIO)


def trip_table(result):
    return sigma_table(result, "trip")
