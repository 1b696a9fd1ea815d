import math
from pathlib import Path

from athwart_sizer.characterise import (SATURATION_VDS, read_drive, read_mos_capacitance, read_pelgrom,
                                        read_resistor, read_ring_current, read_ring_stage)

# Two bias voltages closer than this are the same point
SAME_VOLTAGE = 1e-6
# Two drawn sizes closer than this (um) are the same size
SAME_LENGTH = 1e-6
# Two currents whose ratio is closer to 1 than this are the same current
SAME_CURRENT = 1e-6


class Tables:
    """Characterised kit data in SI units (V, A, S, F, metres given in um where named).

    The full-on current is read at the supply that at() binds, which the sizer
    sets to the specification's VIN.
    """

    def __init__(self, pelgrom_rows, drive_rows, supply=None, resistor_rows=(), mos_capacitance_rows=(),
                 ring_stage_rows=(), ring_current_rows=()):
        self.pelgrom = [row for row in pelgrom_rows if row["w_um"] != "fit"]
        self.drive = drive_rows
        self.supply = supply
        self.resistors = list(resistor_rows)
        self.mos_capacitances = list(mos_capacitance_rows)
        self.ring_stages = list(ring_stage_rows)
        self.ring_currents = list(ring_current_rows)

    @classmethod
    def load(cls, folder):
        folder = Path(folder)
        return cls(read_pelgrom(folder / "pelgrom.csv"), read_drive(folder / "drive.csv"),
                   resistor_rows=read_resistor(folder / "resistor.csv"),
                   mos_capacitance_rows=read_mos_capacitance(folder / "mos_capacitance.csv"),
                   ring_stage_rows=read_ring_stage(folder / "ring_stage.csv"),
                   ring_current_rows=read_ring_current(folder / "ring_current.csv"))

    def at(self, supply):
        """The same tables with the full-on current read at supply (V)."""
        low, high = self.supply_range()
        if not low - SAME_VOLTAGE <= supply <= high + SAME_VOLTAGE:
            raise ValueError(f"kit tables: supply {supply:g} V outside the characterised {low:g} to {high:g} V")
        return Tables(self.pelgrom, self.drive, supply, self.resistors, self.mos_capacitances, self.ring_stages,
                      self.ring_currents)

    # CORNERS

    def corners(self):
        """{corner name: (process, temperature in C)} of the drive rows."""
        found = {}
        for row in self.drive:
            entry = (row["process"], row["temp_c"])
            if found.setdefault(row["corner"], entry) != entry:
                raise ValueError(f"kit tables: corner {row['corner']} has rows at two processes or temperatures")
        return found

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
        def keep(row):
            return ((vgs is None or (row["vgs_v"] is not None and math.isclose(row["vgs_v"], vgs)))
                    and (vds is None or math.isclose(row["vds_v"], vds))
                    and math.isclose(row["vsb_v"], vsb))

        rows, nearest = self._rows(corner, kind, length, quantity, keep)
        return rows[0]["value"], nearest

    def _rows(self, corner, kind, length, quantity, keep):
        """Rows of one quantity at the nearest characterised length that keep(row) admits."""
        rows = [row for row in self.drive
                if row["corner"] == corner and row["type"] == kind and row["quantity"] == quantity and keep(row)]
        if not rows:
            raise ValueError(f"kit tables: no {quantity} of {kind} at corner {corner}")
        nearest = self._nearest_length(rows, length)
        return [row for row in rows if row["l_um"] == nearest], nearest

    def vt(self, corner, kind, length, vsb=0.0):
        """Threshold at source-body voltage vsb, linear between the characterised VSB."""
        rows, _ = self._rows(corner, kind, length, "vt", lambda row: True)
        points = sorted((row["vsb_v"], row["value"]) for row in rows)
        return interpolate(points, vsb, f"VSB of the {kind} threshold at corner {corner}")

    def id_per_um(self, corner, kind, length):
        """Saturation current at |VGS| = |VDS| = the bound supply, linear between the characterised supplies,
        scaled as 1/L from the nearest length, A/um."""
        if self.supply is None:
            raise ValueError("kit tables: no supply bound for the full-on current (Tables.at)")
        rows, nearest = self._rows(corner, kind, length, "id", full_on)
        points = sorted((row["vds_v"], row["value"]) for row in rows)
        value = interpolate(points, self.supply, f"supply of the {kind} full-on current at corner {corner}")
        return value * 1e-6 * nearest / length

    def gm_per_um(self, corner, kind, length, vgs=0.8):
        return self._drive(corner, kind, length, "gm", vgs=vgs, vds=0.6)[0] * 1e-6

    def cgg_per_um2(self, corner, kind, length=0.15):
        return self._drive(corner, kind, length, "cgg", vgs=1.2, vds=0.0)[0] * 1e-15

    # PASSIVES

    def _passive_rows(self, rows, table, corner, keep, what):
        """Rows of one passive table at corner that keep(row) admits; what names the value refused."""
        corners = sorted({row["corner"] for row in rows})
        if corner not in corners:
            listed = ", ".join(corners) or "empty"
            raise ValueError(f"kit tables: corner {corner} is not in the {table} table ({listed})")
        found = [row for row in rows if row["corner"] == corner and keep(row)]
        if not found:
            raise ValueError(f"kit tables: {what} is not in the {table} table at corner {corner}")
        return found

    def resistor(self, corner, width):
        """The res_xhigh_po row at corner and drawn width (um), its figures in the units that its columns name.
        A resistor of length L (um) has nominal resistance sheet_ohm * (L - length_shrink_um) / width_um + head_ohm."""
        (row,) = self._passive_rows(self.resistors, "resistor", corner,
                                    lambda row: abs(row["width_um"] - width) < SAME_LENGTH,
                                    f"res_xhigh_po width {width:g} um")
        return dict(row)

    def resistor_widths(self):
        """Drawn widths (um) of the res_xhigh_po rows"""
        return sorted({row["width_um"] for row in self.resistors})

    def mos_capacitance(self, corner, gate_voltage, length):
        """Gate capacitance of an nfet_01v8 with drain, source and body at ground, per um2 of drawn W L (F/um2),
        linear in gate voltage between the characterised points at the characterised length (um)."""
        rows = self._passive_rows(self.mos_capacitances, "mos_capacitance", corner,
                                  lambda row: abs(row["length_um"] - length) < SAME_LENGTH,
                                  f"nfet length {length:g} um")
        points = sorted((row["gate_v"], row["capacitance_ff_per_um2"]) for row in rows)
        what = f"gate voltage of the nfet MOS capacitance at corner {corner} and L {length:g} um"
        return interpolate(points, gate_voltage, what) * 1e-15

    # RING CLOCK

    def ring_stage(self, corner, pull_up_ua, pull_down_ua, pull_down_units):
        """(t_pu, t_pd) in ns of one stage of the ring_clock unit in a ring of its own kind, at the pull-up and
        stage pull-down currents in uA. The logarithm of each delay is bilinear in the logarithms of the currents.
        A bound supply must be the table's VDD."""
        rows = self._passive_rows(self.ring_stages, "ring_stage", corner,
                                  lambda row: row["pull_down_units"] == pull_down_units,
                                  f"a stage of {pull_down_units} pull-down units")
        supplies = sorted({row["supply_v"] for row in rows})
        if len(supplies) != 1:
            raise ValueError(f"kit tables: the ring_stage table holds corner {corner} at more than one VDD")
        if self.supply is not None and abs(self.supply - supplies[0]) > SAME_VOLTAGE:
            raise ValueError(f"kit tables: the ring_stage table holds VDD {supplies[0]:g} V, not the bound "
                             f"{self.supply:g} V")
        grid = {(row["pull_up_ua"], row["pull_down_ua"]): row for row in rows}
        ups, downs = sorted({key[0] for key in grid}), sorted({key[1] for key in grid})
        where = f"at corner {corner} with {pull_down_units} pull-down units"
        for up in ups:
            for down in downs:
                if (up, down) not in grid:
                    raise ValueError(f"kit tables: the ring_stage table {where} has no row at pull-up {up:g} uA "
                                     f"and pull-down {down:g} uA")
        up_weights = log_weights(ups, pull_up_ua, f"ring pull-up current {where}")
        down_weights = log_weights(downs, pull_down_ua, f"ring pull-down current {where}")
        cell = [(grid[(up, down)], up_weight * down_weight) for up, up_weight in up_weights
                for down, down_weight in down_weights if up_weight * down_weight > 0]
        for row, _ in cell:
            point = f"ring pull-up {row['pull_up_ua']:g} uA and pull-down {row['pull_down_ua']:g} uA {where}"
            if row["pull_up_gate_v"] < 0 or row["pull_down_gate_v"] > row["supply_v"]:
                raise ValueError(f"kit tables: {point} need PB {row['pull_up_gate_v']:.3f} V and "
                                 f"NB {row['pull_down_gate_v']:.3f} V, outside the rails")
            if min(row["t_pu_ns"], row["t_pd_ns"]) <= 0:
                raise ValueError(f"kit tables: {point} give t_pu {row['t_pu_ns']:g} ns and t_pd {row['t_pd_ns']:g} ns, "
                                 f"a delay that is not positive")
        return tuple(math.exp(sum(weight * math.log(row[delay]) for row, weight in cell))
                     for delay in ("t_pu_ns", "t_pd_ns"))

    def ring_unit_current(self, corner, vgs, vds):
        """Drain current in uA of one ring_clock CURRENT_UNIT nfet, source and body at ground. The logarithm of the
        current is linear in VGS on each characterised VDS, and the current is linear between them."""
        rows = self._passive_rows(self.ring_currents, "ring_current", corner, lambda row: True, "the current unit")
        lines = {}
        for row in rows:
            lines.setdefault(row["vds_v"], []).append((row["vgs_v"], math.log(row["current_ua"])))
        points = [(drain, math.exp(interpolate(sorted(line), vgs, f"VGS of the ring current unit at corner {corner}")))
                  for drain, line in sorted(lines.items())]
        return interpolate(points, vds, f"VDS of the ring current unit at corner {corner}")

    # BIAS RANGE

    def _groups(self, quantity, keep, axis):
        """Sorted axis values of the rows that keep(row) admits, per corner, type and length."""
        groups = {}
        for row in self.drive:
            if row["quantity"] == quantity and keep(row):
                groups.setdefault((row["corner"], row["type"], row["l_um"]), set()).add(axis(row))
        return {key: sorted(values) for key, values in groups.items()}

    def supply_range(self, corners=None):
        """(lowest, highest) full-on supply that every type and length holds at the corners, in V."""
        return common_range(self._groups("id", full_on, lambda row: row["vds_v"]), corners, "full-on supply")

    def common_mode_range(self, corners=None):
        """(lowest, highest) input-pair common mode that every length holds at the corners, in V."""
        groups = self._groups("id", pair_bias, common_mode_of)
        return common_range({key: values for key, values in groups.items() if key[1] == "nfet"}, corners,
                            "input-pair common mode")

    def pair_gate_voltage(self, corner, length, current_per_um, common_mode):
        """|VGS| of an nfet whose gate sits at common_mode and whose source is at common_mode - |VGS|,
        body at ground and |VDS| 0.6 V, carrying current_per_um (A/um).

        On each characterised common mode the gate voltage comes by log interpolation of the current,
        the end segments extended. Between common modes it is linear.
        """
        rows, _ = self._rows(corner, "nfet", length, "id", lambda row: math.isclose(row["vds_v"], SATURATION_VDS))
        lines = {}
        for row in rows:
            lines.setdefault(common_mode_of(row), []).append((row["vgs_v"], row["value"] * 1e-6))
        modes = sorted({common_mode_of(row) for row in rows if pair_bias(row)})
        points = [(mode, gate_on_line(sorted(lines[mode]), current_per_um)) for mode in modes]
        return interpolate(points, common_mode, f"input-pair common mode at corner {corner}")


def full_on(row):
    return row["vgs_v"] is not None and math.isclose(row["vgs_v"], row["vds_v"]) and row["vds_v"] > SATURATION_VDS


def pair_bias(row):
    """An nfet row at the input pair's bias, its source above ground."""
    return (row["vgs_v"] is not None and math.isclose(row["vds_v"], SATURATION_VDS) and row["vsb_v"] > SAME_VOLTAGE)


def common_mode_of(row):
    return round(row["vgs_v"] + row["vsb_v"], 6)


def common_range(groups, corners, what):
    chosen = [values for key, values in groups.items() if corners is None or key[0] in corners]
    if not chosen:
        raise ValueError(f"kit tables: no {what} rows")
    low, high = max(values[0] for values in chosen), min(values[-1] for values in chosen)
    if low > high:
        raise ValueError(f"kit tables: no {what} common to every corner, type and length")
    return low, high


def interpolate(points, x, what):
    """Linear interpolation on sorted (x, y) points; x must lie within them."""
    if not points:
        raise ValueError(f"kit tables: no points of the {what}")
    low, high = points[0][0], points[-1][0]
    if not low - SAME_VOLTAGE <= x <= high + SAME_VOLTAGE:
        raise ValueError(f"kit tables: {what}, {x:g} V lies outside the characterised {low:g} to {high:g} V")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 + SAME_VOLTAGE:
            if x1 - x0 < SAME_VOLTAGE:
                return y1
            return y0 + (y1 - y0) * (min(max(x, x0), x1) - x0) / (x1 - x0)
    return points[-1][1]


def log_weights(axis, value, what):
    """(axis value, weight) of the two sorted axis values about value, linear in their logarithms."""
    low, high = axis[0], axis[-1]
    if not low * (1 - SAME_CURRENT) <= value <= high * (1 + SAME_CURRENT):
        raise ValueError(f"kit tables: {what}, {value:g} uA lies outside the characterised {low:g} to {high:g} uA")
    if len(axis) == 1:
        return [(low, 1.0)]
    for below, above in zip(axis, axis[1:]):
        if value <= above * (1 + SAME_CURRENT):
            share = min(max(math.log(value / below) / math.log(above / below), 0.0), 1.0)
            return [(below, 1 - share), (above, share)]
    raise ValueError(f"kit tables: {what}, {value:g} uA is not on the axis")


def gate_on_line(points, current):
    """|VGS| that carries current on sorted (|VGS|, A/um) points, by log interpolation, end segments extended."""
    if len(points) < 2:
        raise ValueError("kit tables: too few current points on an input-pair common mode")
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if current <= i1 or (v1, i1) == points[-1]:
            slope = (math.log(i1) - math.log(i0)) / (v1 - v0)
            return v0 + (math.log(current) - math.log(i0)) / slope
    raise ValueError("kit tables: current outside the table")
