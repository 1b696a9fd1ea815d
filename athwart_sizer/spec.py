import argparse
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from athwart_sizer import paths

KITS = ("sky130",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
BYTE_ORDER_MARK = b"\xef\xbb\xbf"
CORNER_NAME = re.compile(r"[a-z][a-z0-9_]*")
NOMINAL_CORNER = "tt"

# PLAUSIBLE RANGES
# (lowest, highest) that the reader accepts for each number, both included.
# A corner's numbers are listed under corner.
RANGES = {
    "supply.vin_v": (0.5, 1.95),  # where the 1.8 V devices' models hold
    "supply.vout_v": (0.2, 1.9),
    "load.min_ma": (0.001, 100),
    "load.max_ma": (0.001, 100),
    "output.capacitance_pf": (1, 10000),
    "targets.vout_accuracy_mv": (0.1, 500),
    "targets.vout_accuracy_mc_mv": (0.1, 500),
    "targets.quiescent_current_ua": (0.01, 10000),
    "targets.ripple_mv": (0.1, 500),
    "targets.startup_time_us": (0.001, 10000),
    "targets.step_recovery_us": (0.001, 10000),
    "targets.comparator_offset_sigma_mv": (0.01, 100),
    "targets.comparator_offset_spread_mv": (0.01, 300),
    "targets.undershoot_mv": (0.1, 1000),
    "targets.powerdown_current_na": (0.001, 1e6),
    "targets.area_um2": (1, 1e7),
    "accuracy.comparator_sigma_mv": (0.01, 100),
    "accuracy.ladder_sigma_mv": (0.01, 100),
    "accuracy.half_ripple_mv": (0.01, 250),
    "accuracy.systematic_mv": (0.01, 250),
    "quiescent.ladder_ua": (0.001, 10000),
    "quiescent.comparators_ua": (0.001, 10000),
    "quiescent.ring_and_mirror_ua": (0.001, 10000),
    "quiescent.registers_and_logic_ua": (0.001, 10000),
    "quiescent.margin_ua": (0.001, 10000),
    "ladder.tap_ratio": (0.1, 1),
    "ladder.window_half_width_mv": (1, 200),
    "clock.steady_mhz": (0.1, 1000),
    "comparator.decision_input_mv": (0.01, 100),
    "corner.temperature_c": (-55, 150),
    "corner.clock_ceiling_mhz": (0.1, 1000),
}
UNITS = {"v": "V", "mv": "mV", "ma": "mA", "pf": "pF", "ua": "uA", "na": "nA", "us": "us", "um2": "um2",
         "mhz": "MHz", "c": "C"}


class SpecError(ValueError):
    def __init__(self, field_path, problem, source=None):
        self.field = field_path
        self.problem = problem
        self.source = source
        text = f"{field_path}: {problem}"
        super().__init__(f"{source}: {text}" if source else text)


# SECTIONS


@dataclass(frozen=True)
class Supply:
    vin_v: float
    vout_v: float


@dataclass(frozen=True)
class Load:
    min_ma: float
    max_ma: float


@dataclass(frozen=True)
class Output:
    capacitance_pf: float


@dataclass(frozen=True)
class Targets:
    vout_accuracy_mv: float
    vout_accuracy_mc_mv: float
    quiescent_current_ua: float
    ripple_mv: float
    startup_time_us: float
    step_recovery_us: float
    comparator_offset_sigma_mv: float
    comparator_offset_spread_mv: float
    undershoot_mv: float
    powerdown_current_na: float
    area_um2: float


@dataclass(frozen=True)
class AccuracyShares:
    comparator_sigma_mv: float
    ladder_sigma_mv: float
    half_ripple_mv: float
    systematic_mv: float


@dataclass(frozen=True)
class QuiescentShares:
    ladder_ua: float
    comparators_ua: float
    ring_and_mirror_ua: float
    registers_and_logic_ua: float
    margin_ua: float

    @property
    def total_ua(self):
        return sum(getattr(self, item.name) for item in fields(self))


@dataclass(frozen=True)
class Ladder:
    tap_ratio: float
    window_half_width_mv: float


@dataclass(frozen=True)
class Clock:
    steady_mhz: float


@dataclass(frozen=True)
class Comparator:
    decision_input_mv: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature_c: float = field(metadata={"signed": True})
    clock_ceiling_mhz: float


@dataclass(frozen=True)
class Spec:
    kit: str
    supply: Supply
    load: Load
    output: Output
    targets: Targets
    accuracy: AccuracyShares
    quiescent: QuiescentShares
    ladder: Ladder
    clock: Clock
    comparator: Comparator
    corners: tuple[Corner, ...]

    # SI units

    @property
    def vin(self):
        return self.supply.vin_v

    @property
    def vout(self):
        return self.supply.vout_v

    @property
    def vref(self):
        return self.ladder.tap_ratio * self.supply.vout_v

    @property
    def steady_clock_hz(self):
        return self.clock.steady_mhz * 1e6

    @property
    def clock_ceiling_hz(self):
        return {corner.name: corner.clock_ceiling_mhz * 1e6 for corner in self.corners}

    @property
    def decision_input(self):
        return self.comparator.decision_input_mv * 1e-3

    @property
    def accuracy_budget_mv(self):
        """Three sigma of the comparator and ladder at VOUT, plus half the ripple and the systematic share."""
        comparator_at_vout = self.accuracy.comparator_sigma_mv / self.ladder.tap_ratio
        random = math.hypot(comparator_at_vout, self.accuracy.ladder_sigma_mv)
        return 3 * random + self.accuracy.half_ripple_mv + self.accuracy.systematic_mv

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(name)


SECTIONS = {
    "supply": Supply,
    "load": Load,
    "output": Output,
    "targets": Targets,
    "accuracy": AccuracyShares,
    "quiescent": QuiescentShares,
    "ladder": Ladder,
    "clock": Clock,
    "comparator": Comparator,
}


# READER


def _number(value, path, signed=False, limits=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, f"must be a number, not {type(value).__name__} {value!r}")
    try:
        number = float(value)
    except OverflowError:
        number = math.inf if value > 0 else -math.inf
    if isinstance(value, float) and not math.isfinite(value):
        raise SpecError(path, f"must be finite, not {value}")
    if not signed and number <= 0:
        raise SpecError(path, f"must be positive, not {number:g}")
    if limits is not None:
        low, high = limits
        if not low <= number <= high:
            unit = _unit(path)
            raise SpecError(path, f"{number:g}{unit} lies outside the plausible range {low:g} to {high:g}{unit}")
    return number


def _unit(path):
    suffix = path.rsplit(".", 1)[-1].rsplit("_", 1)[-1]
    return f" {UNITS[suffix]}" if suffix in UNITS else ""


def _text(value, path):
    if not isinstance(value, str):
        raise SpecError(path, f"must be a string, not {type(value).__name__} {value!r}")
    if not value:
        raise SpecError(path, "must not be empty")
    return value


def _table(data, path, kind, ranges_under=None):
    if not isinstance(data, dict):
        raise SpecError(path, f"must be a table, not {type(data).__name__}")
    names = [item.name for item in fields(kind)]
    for key in data:
        if key not in names:
            raise SpecError(f"{path}.{key}", f"unknown field in {path}")
    values = {}
    for item in fields(kind):
        member = f"{path}.{item.name}"
        if item.name not in data:
            raise SpecError(member, "missing")
        if item.type is str:
            values[item.name] = _text(data[item.name], member)
        else:
            limits = RANGES[f"{ranges_under or path}.{item.name}"]
            values[item.name] = _number(data[item.name], member, item.metadata.get("signed", False), limits)
    return kind(**values)


def _corners(data):
    if not isinstance(data, list) or not all(isinstance(entry, dict) for entry in data):
        raise SpecError("corner", "must be an array of tables ([[corner]])")
    if not data:
        raise SpecError("corner", "at least one corner is needed")
    corners = []
    for index, entry in enumerate(data):
        path = f"corner[{index}]"
        corner = _table(entry, path, Corner, ranges_under="corner")
        if not CORNER_NAME.fullmatch(corner.name):
            raise SpecError(f"{path}.name", f"{corner.name!r} is not a corner name "
                            "(a lower-case letter, then lower-case letters, digits or underscores)")
        if corner.process not in PROCESSES:
            raise SpecError(f"{path}.process", f"unknown process {corner.process!r}, expected one of {', '.join(PROCESSES)}")
        for earlier_index, earlier in enumerate(corners):
            if earlier.name == corner.name:
                raise SpecError(f"{path}.name", f"{corner.name!r} repeats corner[{earlier_index}].name")
        corners.append(corner)
    if not any(corner.name == NOMINAL_CORNER for corner in corners):
        raise SpecError("corner", f"needs a corner named {NOMINAL_CORNER}, where the offset and supply are predicted")
    return tuple(corners)


def _check_relations(spec):
    if spec.supply.vout_v >= spec.supply.vin_v:
        raise SpecError("supply.vout_v", "must be less than supply.vin_v")
    if spec.load.max_ma <= spec.load.min_ma:
        raise SpecError("load.max_ma", "must be greater than load.min_ma")
    if spec.ladder.tap_ratio >= 1:
        raise SpecError("ladder.tap_ratio", f"must be less than 1, not {spec.ladder.tap_ratio}")
    for index, corner in enumerate(spec.corners):
        if corner.clock_ceiling_mhz <= spec.clock.steady_mhz:
            raise SpecError(f"corner[{index}].clock_ceiling_mhz", "must be greater than clock.steady_mhz")
    if spec.accuracy.comparator_sigma_mv > spec.targets.comparator_offset_sigma_mv:
        raise SpecError("accuracy.comparator_sigma_mv", "must not exceed targets.comparator_offset_sigma_mv")
    if spec.accuracy_budget_mv > spec.targets.vout_accuracy_mv:
        raise SpecError(
            "accuracy",
            f"shares come to {spec.accuracy_budget_mv:.2f} mV at VOUT, more than targets.vout_accuracy_mv",
        )
    if spec.quiescent.total_ua > spec.targets.quiescent_current_ua:
        raise SpecError(
            "quiescent",
            f"shares sum to {spec.quiescent.total_ua:g} uA, more than targets.quiescent_current_ua",
        )


def spec_from_dict(data):
    if not isinstance(data, dict):
        raise SpecError("spec", "must be a table")
    known = {"kit", "corner", *SECTIONS}
    for key in data:
        if key not in known:
            raise SpecError(key, "unknown field")
    for key in ("kit", *SECTIONS, "corner"):
        if key not in data:
            raise SpecError(key, "missing")

    kit = _text(data["kit"], "kit")
    if kit not in KITS:
        raise SpecError("kit", f"unknown kit {kit!r}, expected {' or '.join(KITS)}")
    sections = {name: _table(data[name], name, kind) for name, kind in SECTIONS.items()}
    spec = Spec(kit=kit, corners=_corners(data["corner"]), **sections)
    _check_relations(spec)
    return spec


def load_spec(path):
    path = Path(path)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise SpecError(str(path), "no such file") from None
    except OSError as error:
        raise SpecError(str(path), f"cannot read ({error.strerror})") from None
    if text.startswith(BYTE_ORDER_MARK):
        raise SpecError(str(path), "starts with a UTF-8 byte-order mark, which the TOML reader refuses "
                        "(save the file as UTF-8 without one)")
    try:
        data = tomllib.loads(text.decode("utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(str(path), f"not valid TOML ({error})") from None
    try:
        return spec_from_dict(data)
    except SpecError as error:
        raise SpecError(error.field, error.problem, source=path) from None


# WRITER


def write_atomically(path, text):
    """Replace path with text in one step, so a failed run leaves the old file or none."""
    path = Path(path)
    mode = path.stat().st_mode & 0o7777 if path.exists() else 0o644
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".partial")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# COMMAND

FILE_NAMES = {"corners": "corner"}


def field_lines(value, name=""):
    """name = value for every field read, with its dotted name as in the file."""
    if isinstance(value, tuple):
        return [line for index, entry in enumerate(value) for line in field_lines(entry, f"{name}[{index}]")]
    if isinstance(value, (Spec, *SECTIONS.values(), Corner)):
        prefix = f"{name}." if name else ""
        return [line for item in fields(value)
                for line in field_lines(getattr(value, item.name), prefix + FILE_NAMES.get(item.name, item.name))]
    return [f"{name} = {json.dumps(value)}"]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m athwart_sizer spec",
                                     description="Read and check a specification file and print its fields.")
    parser.add_argument("path", nargs="?", default=paths.SPEC)
    arguments = parser.parse_args(argv)
    try:
        spec = load_spec(arguments.path)
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 1
    print("\n".join(field_lines(spec)))
    return 0
