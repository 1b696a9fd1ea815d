import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from athwart_sizer import technology

# the start-up lines that signoff gives ngspice for this kit
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

RUN_TIMEOUT_S = 300
BATCH_TIMEOUT_S = 1800
NO_BIN = "could not find a valid modelname"


class SimulationError(RuntimeError):
    pass


# CORNERS


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    passives: str = "typ"


CORNERS = (
    Corner("tt", "tt", 27.0),
    Corner("ss_cold", "ss", -40.0, "high"),
    Corner("ff_hot", "ff", 85.0, "low"),
    Corner("sf", "sf", 27.0),
    Corner("fs", "fs", 27.0),
)


# FILES


def read_text(path, what):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SimulationError(f"{what} {path} is missing") from None
    except OSError as error:
        raise SimulationError(f"{what} {path} cannot be read ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SimulationError(f"{what} {path} is not UTF-8 text (byte {error.start})") from None


# MODEL HEADER


def kit_library():
    try:
        return technology.model_library()
    except technology.KitError as error:
        raise SimulationError(str(error)) from None


def library_section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimulationError(f"{path}: no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def model_header(corner, seed=None):
    """The model cards as signoff loads them: a section of combined/sky130.lib.spice, _mm for a mismatch sample,
    with the passive corner swapped in, then the seed and the temperature."""
    section = corner.process + ("_mm" if seed is not None else "")
    lines = library_section(kit_library(), section)
    if corner.passives != "typ":
        swapped = []
        for line in lines:
            line = line.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
            swapped.append(line.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}"))
        lines = swapped
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}"]
    return lines


def corner_header(name):
    """Model cards as signoff loads them at the named corner, its resistor and capacitor corner included"""
    corners = {corner.name: corner for corner in CORNERS}
    if name not in corners:
        raise SimulationError(f"corner {name}: no model header of that name, only {', '.join(corners)}")
    return model_header(corners[name])


# ONE RUN


def run_ngspice(deck, timeout=RUN_TIMEOUT_S, prefix="ngspice_", init=()):
    """Printed output of one batch run in a folder of its own"""
    with tempfile.TemporaryDirectory(prefix=prefix) as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        if init:
            (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=folder,
                capture_output=True,
                text=True,
                timeout=timeout,
                env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish within {timeout} s") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise SimulationError(f"ngspice exited with {result.returncode}\n{tail}")
    return output


# RAW TRACES


class KitNgspice(NGspiceSimulator):
    _compatibility_mode = "hsa"


def runner(folder, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return SimRunner(simulator=KitNgspice, parallel_sims=jobs, output_folder=folder, cwd=folder,
                     timeout=BATCH_TIMEOUT_S)


def check_log(log):
    if log is None or not Path(log).is_file():
        raise SimulationError(f"ngspice left no log for {log}")
    text = Path(log).read_text(errors="replace")
    if NO_BIN in text:
        raise SimulationError(f"{log}: a device size has no model bin ({NO_BIN})")
    bad = [line.strip() for line in text.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if bad:
        raise SimulationError(f"{log}: {bad[0]}")


def run_decks(decks, folder, jobs):
    """Run each (name, lines) deck through spicelib; returns {name: {trace: array}}."""
    batch = runner(folder, jobs)
    source = folder / "decks"
    source.mkdir(exist_ok=True)
    tasks = {}
    for name, lines in decks:
        path = source / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n.end\n")
        tasks[name] = batch.run(path, run_filename=f"{name}.sp", exe_log=True)
    batch.wait_completion()
    results = {}
    for name, task in tasks.items():
        if task is None or task.retcode != 0:
            logs = [folder / f"{name}{suffix}" for suffix in (".exe.log", ".fail")]
            if any(log.is_file() and NO_BIN in log.read_text(errors="replace") for log in logs):
                raise SimulationError(f"ngspice failed on {folder / name}.sp: "
                                      f"a device size has no model bin ({NO_BIN})")
            raise SimulationError(f"ngspice failed on {folder / name}.sp; see {logs[0]} and .fail")
        raw, log = task.get_results()
        check_log(log)
        results[name] = read_raw(raw)
    return results


def read_raw(path):
    """Every trace of a raw file as its own array."""
    # Read all traces in one pass: spicelib rereads the whole data section for each trace fetched alone
    raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    return {name.lower(): np.array(raw.get_wave(name)) for name in raw.get_trace_names()}


# PRINTED FIGURES


def number_text(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where} is not finite: {text!r}")
    return value


def single_measure(output, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} failed or is missing")
    return number_text(match.group(1), f"measure {name}")


def measures(output, name):
    """Printed text of NAME_<cycle>, by cycle"""
    pattern = rf"^\s*{name}_(\d+)\s*=\s*(\S+)"
    return {int(match.group(1)): match.group(2) for match in re.finditer(pattern, output, re.MULTILINE)}


def measured_value(found, name, cycle):
    if cycle not in found:
        raise SimulationError(f"measure {name}_{cycle} failed or is missing")
    return number_text(found[cycle], f"measure {name}_{cycle}")


def measured_window(output, name):
    """Printed FROM and TO of NAME, in s"""
    match = re.search(rf"^\s*{name}\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} names no window")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SimulationError(f"measure {name} window is not a number: {match.group(1)!r} to "
                              f"{match.group(2)!r}") from None


def echoed(output, name):
    """Every printed value of name"""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    return [number_text(text, name) for text in found]
