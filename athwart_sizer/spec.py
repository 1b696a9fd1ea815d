import argparse
import json
import math
import os
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from athwart_sizer import paths

KITS = ("sky130",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_SPEC = Path(__file__).resolve().parents[1] / "specs" / "dldo.toml"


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


def _number(value, path, signed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, f"must be a number, not {type(value).__name__} {value!r}")
    if not math.isfinite(value):
        raise SpecError(path, f"must be finite, not {value}")
    if not signed and value <= 0:
        raise SpecError(path, f"must be positive, not {value}")
    return float(value)


def _text(value, path):
    if not isinstance(value, str):
        raise SpecError(path, f"must be a string, not {type(value).__name__} {value!r}")
    if not value:
        raise SpecError(path, "must not be empty")
    return value


def _table(data, path, kind):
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
            values[item.name] = _number(data[item.name], member, item.metadata.get("signed", False))
    return kind(**values)


def _corners(data):
    if not isinstance(data, list) or not all(isinstance(entry, dict) for entry in data):
        raise SpecError("corner", "must be an array of tables ([[corner]])")
    if not data:
        raise SpecError("corner", "at least one corner is needed")
    corners = []
    for index, entry in enumerate(data):
        path = f"corner[{index}]"
        corner = _table(entry, path, Corner)
        if corner.process not in PROCESSES:
            raise SpecError(f"{path}.process", f"unknown process {corner.process!r}, expected one of {', '.join(PROCESSES)}")
        for earlier_index, earlier in enumerate(corners):
            if earlier.name == corner.name:
                raise SpecError(f"{path}.name", f"{corner.name!r} repeats corner[{earlier_index}].name")
        corners.append(corner)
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
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(str(path), "no such file") from None
    except OSError as error:
        raise SpecError(str(path), f"cannot read ({error.strerror})") from None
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
