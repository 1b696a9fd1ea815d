import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from athwart_sizer.benches import RING_FIGURES

CONFIGURATION = Path("signoff/crossings.toml")
LOGS = Path("build/crossings")
TABLE = Path("doc/crossings.rst")
COMMAND = "make crossings"

EXIT_STATUS = re.compile(r"exit status (-?\d+)")
FIGURE = re.compile(r"(\w+)=(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# other lines that signoff sim prints
KNOWN_LINES = ("row ", "Not a sign-off.")

# statistics that a nominal figure cannot judge
SPREAD_STATISTICS = ("sigma", "sigma/mean")

# benches that no row of the specification names, listed with their figures
UNJUDGED_BENCHES = {"ring": RING_FIGURES}
UNITS = {"_mhz": "MHz", "_ns": "ns", "_ua": "uA", "_mv": "mV"}


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    passives: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    unit: str
    low: float | None
    high: float | None
    samples: int
    statistic: str | None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}"
        return f"at least {self.low:g} {self.unit}"

    @property
    def judged(self):
        """a nominal figure bears on the row's limits"""
        return self.statistic not in SPREAD_STATISTICS

    def within(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def shows(self):
        """what a nominal figure can and cannot show of this row"""
        if not self.samples:
            return "the row itself"
        if self.statistic in SPREAD_STATISTICS:
            return f"nothing of the {self.statistic} over {self.samples} samples, since a nominal run has no mismatch"
        if self.statistic == "3sigma":
            return (f"the corner's systematic figure, which must lie within the limit for the mean to, "
                    f"not the 3 sigma spread over {self.samples} samples")
        if self.statistic == "mean":
            return f"one outcome, not the yield over {self.samples} samples"
        return f"one point that every one of {self.samples} samples must meet, not the spread of the samples"


@dataclass(frozen=True)
class Result:
    corner: str
    bench: str
    figure: str
    value: float | None
    failure: str | None

    @property
    def failed(self):
        return self.failure is not None


# CONFIGURATION


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path} cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path} is not valid TOML ({error})") from None


def included(document, path):
    include = document.get("include", [])
    names = [include] if isinstance(include, str) else include
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise CrossingError(f"{path}: include must be a path or a list of paths")
    return [Path(name) for name in names]


def documents(path, seen=()):
    """the configuration, then every file it includes"""
    path = Path(path)
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    document = read_toml(path)
    found = [(path, document)]
    for name in included(document, path):
        found += documents(name, (*seen, path))
    return found


def number(table, key, where, required=True):
    value = table.get(key)
    if value is None and not required:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{where}.{key} must be a number, not {value!r}")
    return float(value)


def word(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise CrossingError(f"{where}.{key} must be a name, not {value!r}")
    return value


def read_corners(path):
    """corners of the configuration itself, which its includes do not run"""
    document = read_toml(path)
    corners = []
    for index, table in enumerate(document.get("corner", [])):
        where = f"{path}: corner {index + 1}"
        res, cap = table.get("res", "typical"), table.get("cap", "typical")
        corners.append(Corner(word(table, "name", where), word(table, "process", where),
                              number(table, "temp", where), number(table, "vdd", where),
                              res if res == cap else f"res {res}, cap {cap}"))
    if not corners:
        raise CrossingError(f"{path} adds no corner")
    return corners


def read_rows(path):
    rows = []
    for source, document in documents(path):
        for index, table in enumerate(document.get("spec", [])):
            where = f"{source}: spec {index + 1}"
            figure = word(table, "figure", where)
            if "." not in figure:
                raise CrossingError(f"{where}.figure must be BENCH.NAME, not {figure!r}")
            low, high = number(table, "min", where, False), number(table, "max", where, False)
            if low is None and high is None:
                raise CrossingError(f"{where} has neither min nor max")
            rows.append(Row(word(table, "name", where), figure, table.get("cell", ""), table.get("unit", ""),
                            low, high, int(number(table, "samples", where, False) or 0), table.get("statistic")))
    return rows


def bench_rows(rows, bench):
    found = [row for row in rows if row.bench == bench]
    if not found and bench not in UNJUDGED_BENCHES:
        raise CrossingError(f"no row names a figure of bench {bench}")
    return found


def bench_figures(rows, bench):
    found = list(dict.fromkeys(row.measure for row in bench_rows(rows, bench)))
    return found or list(UNJUDGED_BENCHES[bench])


def figure_unit(name, rows):
    unit = next((row.unit for row in rows if row.figure == name), None)
    if unit is not None:
        return unit
    return next((unit for suffix, unit in UNITS.items() if name.endswith(suffix)), "")


# LOGS


def log_path(logs, bench, corner):
    return Path(logs) / f"{bench}.{corner}.log"


def parse_log(text, bench, corner):
    """figures of one run of signoff sim, its output followed by the line 'exit status N'"""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not (status := EXIT_STATUS.fullmatch(lines[-1])):
        raise CrossingError("the log does not end with its exit status, so the run was cut short")
    label = f"{bench} {corner}:"
    summaries = [line for line in lines[:-1] if line.startswith(label)]
    if int(status.group(1)) != 0:
        reason = summaries[0][len(label):].strip() if summaries else (lines[-2] if len(lines) > 1 else "no output")
        raise CrossingError(f"the run failed with exit status {status.group(1)}: {reason}")
    for line in lines[:-1]:
        if not line.startswith((label, *KNOWN_LINES)):
            raise CrossingError(f"unparsed line: {line!r}")
    if len(summaries) != 1:
        raise CrossingError(f"{len(summaries)} lines begin with {label!r}, not one")
    figures = {}
    for item in summaries[0][len(label):].split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise CrossingError(f"unparsed figure: {item.strip()!r}")
        name, value = match.groups()
        if value == "none":
            figures[name] = None
        elif NUMBER.fullmatch(value):
            figures[name] = float(value)
        else:
            raise CrossingError(f"unparsed figure: {item.strip()!r}")
    return figures


def read_log(logs, bench, corner):
    path = log_path(logs, bench, corner)
    try:
        return parse_log(path.read_text(encoding="utf-8"), bench, corner)
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing, so the run did not take place") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path} cannot be read ({error})") from None


def results(corners, rows, benches, logs):
    found = []
    for bench in benches:
        measures = bench_figures(rows, bench)
        for corner in corners:
            try:
                figures = read_log(logs, bench, corner.name)
            except CrossingError as error:
                found += [Result(corner.name, bench, name, None, str(error)) for name in measures]
                continue
            for name in measures:
                if name not in figures:
                    found.append(Result(corner.name, bench, name, None, "the figure was not printed"))
                elif figures[name] is None:
                    found.append(Result(corner.name, bench, name, None, "the figure is not a number"))
                else:
                    found.append(Result(corner.name, bench, name, figures[name], None))
    return found


def works(result, rows):
    """yes or no from the rows that a nominal figure bears on, None when none does"""
    judged = [row for row in rows if row.figure == f"{result.bench}.{result.figure}" and row.judged]
    if result.failed or not judged:
        return None
    return all(row.within(result.value) for row in judged)


# TABLE


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def page(corners, rows, benches, found, configuration, command):
    used = [row for bench in benches for row in bench_rows(rows, bench)]
    lines = title("Crossings", "=")
    lines += [
        f"We run the shortest bench of each drawn cell once, without mismatch, at each corner of {configuration} "
        "that CI's configuration does not hold. These corners combine the ends of the specification's process, "
        "temperature, passive and supply ranges in ways that CI does not run. The configuration includes the "
        "same locked limits and the same cells and benches as CI's. The figures are from the extracted netlists.",
        "",
        f"This page is written by ``{command}``, which runs ``signoff sim {configuration} BENCH --corner CORNER "
        "--samples 0`` for each bench and corner and then ``python -m athwart_sizer.crossings table``. "
        "A run that failed, a log that could not be read and a figure that was not printed are marked FAILED.",
        "",
    ]
    lines += title("Corners", "-")
    lines += list_table(("Corner", "Process", "Temperature", "VIN", "Resistors and capacitors"),
                        [(corner.name, corner.process, f"{corner.temperature:g} C", f"{corner.vdd:g} V",
                          corner.passives) for corner in corners])
    lines += title("Rows", "-")
    lines += ["A nominal run has no mismatch, so it shows the figure of a cell whose devices all sit at the "
              "corner's mean. A row over samples is judged on those samples, which only a run with mismatch "
              "can show.", ""]
    lines += list_table(("Row", "Cell", "Figure", "Limit", "Samples", "A nominal figure shows"),
                        [(row.name, row.cell, row.figure, row.limit, f"{row.samples} ({row.statistic})"
                          if row.statistic else str(row.samples or "none"), row.shows()) for row in used])
    lines += title("Results", "-")
    lines += ["The cell works at a corner when its figure meets every row that a nominal figure bears on. "
              "Where no row can judge a nominal figure, the table says not shown.", ""]
    unjudged = [bench for bench in benches if not bench_rows(rows, bench)]
    if unjudged:
        lines += [f"No row names the figures of {', '.join(unjudged)}, so they are listed for reading and "
                  "not judged.", ""]
    body = []
    for result in found:
        verdict = works(result, rows)
        names = ", ".join(row.name for row in used if row.figure == f"{result.bench}.{result.figure}") or "none"
        unit = figure_unit(f"{result.bench}.{result.figure}", used)
        value = f"FAILED: {result.failure}" if result.failed else f"{result.value:.4g} {unit}".strip()
        cell = "FAILED" if result.failed else "not shown" if verdict is None else "yes" if verdict else "no"
        body.append((result.corner, f"{result.bench}.{result.figure}", value, names, cell))
    lines += list_table(("Corner", "Figure", "Value", "Rows it bears on", "Cell works"), body)
    failed = sum(result.failed for result in found)
    broken = sum(works(result, rows) is False for result in found)
    lines += [f"Of {len(found)} figures, {failed} failed to run or to read and {broken} show a cell that "
              "no longer works.", ""]
    return "\n".join(lines)


# COMMAND


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer.crossings",
                                     description="Table of the shortest benches at the crossing corners.")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="print the corners that the configuration adds")
    corners.add_argument("--configuration", type=Path, default=CONFIGURATION)
    write = commands.add_parser("table", help="read the run logs and write the table")
    write.add_argument("benches", nargs="+")
    write.add_argument("--configuration", type=Path, default=CONFIGURATION)
    write.add_argument("--logs", type=Path, default=LOGS)
    write.add_argument("--output", type=Path, default=TABLE)
    options = parser.parse_args(argv)

    try:
        added = read_corners(options.configuration)
        if options.command == "corners":
            print(" ".join(corner.name for corner in added))
            return 0
        rows = read_rows(options.configuration)
        found = results(added, rows, options.benches, options.logs)
        text = page(added, rows, options.benches, found, options.configuration, COMMAND)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text, encoding="utf-8")
    failed = [result for result in found if result.failed or works(result, rows) is False]
    for result in failed:
        print(f"crossings: {result.bench} at {result.corner}: {result.failure or 'the cell no longer works'}",
              file=sys.stderr)
    print(f"crossings: {options.output} written, {len(failed)} of {len(found)} figures failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
