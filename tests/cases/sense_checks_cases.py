import csv
import io
import json
import statistics
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
GENERATOR = "tests/cases/sense_checks_cases.py"
RESISTOR = "sky130_fd_pr__res_xhigh_po_2p85"
CAPACITOR = "sky130_fd_pr__nfet_01v8"
COMPARATOR = "../fixtures/main_comparator.spice"

# LADDER CASES
LADDER_PORTS = "VOUT VH VFB VL VSS"
LADDER_LENGTH = 3.3
SEGMENTS = (("R1", "VOUT", "VH", 8), ("R2", "VH", "VFB", 1), ("R3", "VFB", "VL", 1), ("R4", "VL", "VSS", 35))

# STAND-IN SENSE
SENSE_PORTS = "VDD VSS CLK VOUT VREF Q QB"
SENSE_LENGTH = 4.0
REFERENCE_UNITS = 7
DECOUPLING_UNITS = 3
DECOUPLING_SIDE_UM = 6.0

# TRIP REPORTS
TRIP_ROW = "vout_accuracy_mc"
TRIP_SAMPLES = 40
TRIP_MEAN_MV = -1.2
PREDICTED_SIGMA_MV = 2.5


def header():
    return [f"* Written by {GENERATOR}, do not edit."]


def series(name, positive, negative, units, length):
    nets = [positive, *(f"{name}_{index}" for index in range(1, units)), negative]
    return [f"X{name}_{index} {nets[index]} {nets[index + 1]} VSS {RESISTOR} l={length:g}" for index in range(units)]


def dummies(length):
    return [f"XRD_{index} VSS VSS VSS {RESISTOR} l={length:g}" for index in range(2)]


def ladder(segments=SEGMENTS, ports=LADDER_PORTS):
    lines = header() + [f".subckt ladder {ports}"]
    for name, positive, negative, units in segments:
        lines += series(name, positive, negative, units, LADDER_LENGTH)
    lines += dummies(LADDER_LENGTH) + [".ends"]
    return "\n".join(lines) + "\n"


def decoupling(name, net, units):
    side = f"{DECOUPLING_SIDE_UM:g}"
    return [f"X{name}_{index} VSS {net} VSS VSS {CAPACITOR} L={side} W={side}" for index in range(units)]


def stand_in(feedback_units=DECOUPLING_UNITS, reference_units=DECOUPLING_UNITS):
    lines = header() + [f".subckt sense {SENSE_PORTS}"]
    for name, positive, negative, units in SEGMENTS:
        lines += series(name, positive, negative, units, SENSE_LENGTH)
    lines += dummies(SENSE_LENGTH)
    lines += series("RREF", "VREF", "VREFC", REFERENCE_UNITS, SENSE_LENGTH)
    lines += decoupling("MCF", "VFB", feedback_units) + decoupling("MCR", "VREFC", reference_units)
    lines += ["XCMP VDD VSS CLK VFB VREFC Q QB main_comparator", ".ends", "", f".include {COMPARATOR}"]
    return "\n".join(lines) + "\n"


def netlists():
    swapped = [(name, {"VH": "VL", "VL": "VH"}.get(positive, positive), {"VH": "VL", "VL": "VH"}.get(negative, negative),
                units) for name, positive, negative, units in SEGMENTS]
    unit_short = SEGMENTS[:3] + (("R4", "VL", "VSS", 34),)
    renamed = [(name, positive.replace("VFB", "VMID"), negative.replace("VFB", "VMID"), units)
               for name, positive, negative, units in SEGMENTS]
    return {
        "sense_checks_ladder.spice": ladder(),
        "sense_checks_ladder_swapped.spice": ladder(swapped),
        "sense_checks_ladder_unit_short.spice": ladder(unit_short),
        "sense_checks_ladder_no_vfb.spice": ladder(renamed, LADDER_PORTS.replace("VFB", "VMID")),
        "sense_checks_stand_in.spice": stand_in(),
        "sense_checks_stand_in_bare_vfb.spice": stand_in(feedback_units=0),
        "sense_checks_stand_in_heavy.spice": stand_in(10 * DECOUPLING_UNITS, 10 * DECOUPLING_UNITS),
    }


def samples(sigma_mv, count=TRIP_SAMPLES):
    """count values about TRIP_MEAN_MV whose sample sigma is exactly sigma_mv"""
    normal = statistics.NormalDist()
    points = [normal.inv_cdf((index + 0.5) / count) for index in range(count)]
    # interleave the two tails, so the file reads like a sample
    points = [points[(index * 17) % count] for index in range(count)]
    mean, spread = statistics.fmean(points), statistics.stdev(points)
    return [round(TRIP_MEAN_MV + sigma_mv * (point - mean) / spread, 6) for point in points]


def report(values, verdict="OPEN", status="pass", with_row=True):
    worst = max(values, key=lambda value: abs(value))
    where = f"tt sample {values.index(worst) + 1}"
    items = [{"name": "comparator_offset_sigma", "status": "pass",
              "text": "1.719241 mV (at most 4) at tt, sigma of 40 samples"}]
    figures = {"spec.comparator_offset_sigma": {"value": 1.7192405629375935, "recorded": False, "scale": None}}
    if with_row:
        items.insert(0, {"name": TRIP_ROW, "status": status,
                         "text": f"{worst:.7g} mV (at least -20, at most 20) at {where}; "
                                 f"{len(values)} values from {min(values):.5g} to {max(values):.5g}"})
        figures[f"spec.{TRIP_ROW}"] = {"value": worst, "recorded": False, "scale": None}
    document = {"written_by": GENERATOR, "name": "dldo", "verdict": verdict,
                "checks": {"spec": {"status": "open", "items": items, "figures": figures}}}
    return json.dumps(document, indent=1) + "\n"


def table(values):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    writer.writerows([TRIP_ROW, f"tt sample {index}", value, "mV", "layout"]
                     for index, value in enumerate(values, start=1))
    writer.writerow(["comparator_offset_sigma", "tt, sigma of 40 samples", 1.7192405629375935, "mV", "layout"])
    return stream.getvalue()


def trip_reports():
    """report.json and spec/values.csv, by case folder"""
    good = samples(0.88 * PREDICTED_SIGMA_MV)
    stretched = list(good)
    stretched[good.index(max(good))] += 0.5
    cases = {
        "good": (report(good), table(good)),
        "below_band": (report(samples(0.69 * PREDICTED_SIGMA_MV)), table(samples(0.69 * PREDICTED_SIGMA_MV))),
        "above_band": (report(samples(1.41 * PREDICTED_SIGMA_MV)), table(samples(1.41 * PREDICTED_SIGMA_MV))),
        "twice": (report(samples(2 * PREDICTED_SIGMA_MV)), table(samples(2 * PREDICTED_SIGMA_MV))),
        "half": (report(samples(0.5 * PREDICTED_SIGMA_MV)), table(samples(0.5 * PREDICTED_SIGMA_MV))),
        "short": (report(good[:-1]), table(good[:-1])),
        "verdict_error": (report(good, verdict="ERROR"), table(good)),
        "row_failed": (report(good, status="fail"), table(good)),
        "no_row": (report(good, with_row=False), table(good)),
        "garbled": (report(good)[:200], table(good)),
        "values_missing": (report(good), None),
        "values_garbled": (report(good), table(good[:7] + ["garbled"] + good[8:])),
        "values_disagree": (report(good), table(stretched)),
    }
    files = {}
    for case, (report_text, values_text) in cases.items():
        folder = f"sense_checks_trip_{case}"
        files[f"{folder}/report.json"] = report_text
        if values_text is not None:
            files[f"{folder}/spec/values.csv"] = values_text
    return files


def write(folder=CASES):
    for name, text in {**netlists(), **trip_reports()}.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else CASES)
