import math
from pathlib import Path

from athwart_sizer.characterise import read_drive, read_pelgrom


class Tables:
    """Characterised kit data in SI units (V, A, S, F, metres given in um where named)."""

    def __init__(self, pelgrom_rows, drive_rows):
        self.pelgrom = [row for row in pelgrom_rows if row["w_um"] != "fit"]
        self.drive = drive_rows

    @classmethod
    def load(cls, folder):
        folder = Path(folder)
        return cls(read_pelgrom(folder / "pelgrom.csv"), read_drive(folder / "drive.csv"))

    # MISMATCH

    def _nearest_length(self, rows, length):
        if not rows:
            raise ValueError("kit tables: no rows for this device type")
        return min({row["l_um"] for row in rows}, key=lambda value: abs(math.log(value / length)))

    def sigma_vt(self, kind, width, length):
        """Sigma of the threshold difference of a pair, in volts."""
        rows = [row for row in self.pelgrom if row["type"] == kind]
        for row in rows:
            if math.isclose(row["w_um"], width) and math.isclose(row["l_um"], length):
                return row["sigma_dvt_mv"] * 1e-3
        return self.a_vt(kind, length) / math.sqrt(width * length)

    def a_vt(self, kind, length):
        """Pelgrom threshold coefficient at the nearest characterised length, in V*um."""
        rows = [row for row in self.pelgrom if row["type"] == kind]
        nearest = self._nearest_length(rows, length)
        values = [row["a_vt_mv_um"] for row in rows if row["l_um"] == nearest]
        return sum(values) / len(values) * 1e-3

    def a_beta(self, kind, length):
        """Pelgrom current-factor coefficient at the nearest characterised length, in um."""
        rows = [row for row in self.pelgrom if row["type"] == kind]
        nearest = self._nearest_length(rows, length)
        values = [row["a_beta_pct_um"] for row in rows if row["l_um"] == nearest]
        return sum(values) / len(values) * 1e-2

    # DRIVE

    def _drive(self, corner, kind, length, quantity, vgs=None, vds=None, vsb=0.0):
        rows = [
            row
            for row in self.drive
            if row["corner"] == corner and row["type"] == kind and row["quantity"] == quantity
            and (vgs is None or (row["vgs_v"] is not None and math.isclose(row["vgs_v"], vgs)))
            and (vds is None or math.isclose(row["vds_v"], vds))
            and math.isclose(row["vsb_v"], vsb)
        ]
        if not rows:
            raise ValueError(f"kit tables: no {quantity} of {kind} at corner {corner}")
        nearest = self._nearest_length(rows, length)
        return next(row["value"] for row in rows if row["l_um"] == nearest), nearest

    def vt(self, corner, kind, length):
        return self._drive(corner, kind, length, "vt")[0]

    def id_per_um(self, corner, kind, length):
        """Saturation current at |VGS| = |VDS| = 1.2 V, scaled as 1/L from the nearest length, A/um."""
        value, nearest = self._drive(corner, kind, length, "id", vgs=1.2, vds=1.2)
        return value * 1e-6 * nearest / length

    def gm_per_um(self, corner, kind, length, vgs=0.8):
        return self._drive(corner, kind, length, "gm", vgs=vgs, vds=0.6)[0] * 1e-6

    def cgg_per_um2(self, corner, kind, length=0.15):
        return self._drive(corner, kind, length, "cgg", vgs=1.2, vds=0.0)[0] * 1e-15

    def gate_voltage(self, corner, kind, length, current_per_um):
        """|VGS| that carries current_per_um (A/um) at |VDS| 0.6 V, by log interpolation."""
        points = sorted(
            (row["vgs_v"], row["value"] * 1e-6)
            for row in self.drive
            if row["corner"] == corner and row["type"] == kind and row["quantity"] == "id"
            and math.isclose(row["vds_v"], 0.6) and math.isclose(row["vsb_v"], 0.0)
            and row["l_um"] == self._nearest_length([r for r in self.drive if r["type"] == kind], length)
        )
        if len(points) < 2:
            raise ValueError(f"kit tables: too few current points of {kind} at corner {corner}")
        for (v0, i0), (v1, i1) in zip(points, points[1:]):
            if current_per_um <= i1 or (v1, i1) == points[-1]:
                slope = (math.log(i1) - math.log(i0)) / (v1 - v0)
                return v0 + (math.log(current_per_um) - math.log(i0)) / slope
        raise ValueError("kit tables: current outside the table")
