import re
from dataclasses import dataclass

from athwart_sizer import paths
from athwart_sizer.checks.common import CheckError, finite, member, passed_row, prediction, read_json, text_sigma, within

# BAND
SIGMA_RATIO = (0.6, 1.35)  # measured sigma over predicted

# SIGNOFF REPORT
SIGMA_ROW = "comparator_offset_sigma"
SIGMA_SAMPLES = 40


@dataclass(frozen=True)
class SigmaResult:
    measured_mv: float
    predicted_mv: float
    samples: int
    band: tuple = SIGMA_RATIO

    @property
    def ratio(self):
        return self.measured_mv / self.predicted_mv

    @property
    def passed(self):
        return within(self.ratio, self.band)


def report_sigma(report):
    """Sigma in mV and sample count of the offset row"""
    spec, text, where = passed_row(report, SIGMA_ROW)
    match = re.search(r"\bsigma of (\d+) samples\b", text)
    if not match:
        raise CheckError(f"{where}.text names no sigma over samples: {text!r}")
    samples = int(match.group(1))
    if samples != SIGMA_SAMPLES:
        raise CheckError(f"{where} covers {samples} samples, not {SIGMA_SAMPLES}")
    written, tolerance = text_sigma(text, where)
    figures = member(spec, "figures", "report.checks.spec")
    figure = member(figures, f"spec.{SIGMA_ROW}", "report.checks.spec.figures")
    figure_where = f"report.checks.spec.figures.spec.{SIGMA_ROW}"
    sigma = finite(member(figure, "value", figure_where), f"{figure_where}.value")
    if sigma <= 0:
        raise CheckError(f"{figure_where}.value is not a positive sigma: {sigma!r}")
    # allow the rounding of the printed figure, and a little for binary fractions
    if abs(sigma - written) > tolerance * (1 + 1e-6):
        raise CheckError(f"{where}.text gives {written:g} mV but {figure_where}.value is {sigma!r}")
    return sigma, samples


def check_offset(report=paths.SIGNOFF_REPORT, sizing=paths.SIZING):
    measured, samples = report_sigma(read_json(report, "signoff report"))
    predicted = finite(member(prediction(sizing), "offset_sigma_mv", "prediction"), "prediction.offset_sigma_mv")
    if predicted <= 0:
        raise CheckError(f"prediction.offset_sigma_mv is not positive: {predicted!r}")
    return SigmaResult(measured, predicted, samples)


def sigma_table(result, name):
    verdict = "pass" if result.passed else f"ratio outside {result.band[0]:g} to {result.band[1]:g}"
    figure = f"{name} sigma, {result.samples} samples"
    return "\n".join([
        f"{'figure':26} {'measured mV':>11} {'predicted mV':>12} {'meas/pred':>9}  verdict",
        f"{figure:26} {result.measured_mv:11.3f} {result.predicted_mv:12.3f} {result.ratio:9.2f}  {verdict}",
    ])


def offset_table(result):
    return sigma_table(result, "offset")
