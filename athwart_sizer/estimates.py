import math

# Two figures closer than this are the same, in volts or degrees
TOLERANCE = 1e-6

SHORT = 0.15
JUNCTION_SHARE = 0.5  # drain capacitance per um of width as a share of the gate's at L 0.15


class SizingError(ValueError):
    """A refusal of the specification, its message beginning with the field to change."""


def ceil_to(value, grid=0.01):
    return round(math.ceil(round(value / grid, 6)) * grid, 3)


# DEVICE ESTIMATES


def gate_cap(tables, corner, kind, size):
    w, l = size
    return tables.cgg_per_um2(corner, kind) * w * l


def drain_cap(tables, corner, kind, size):
    return JUNCTION_SHARE * tables.cgg_per_um2(corner, kind) * size[0] * SHORT


def triode_current(spec, tables, corner, kind, size, drain_voltage):
    """Square law below saturation, from the full-on current"""
    overdrive = spec.vin - tables.vt(corner, kind, size[1])
    share = min(drain_voltage / overdrive, 1.0)
    return tables.id_per_um(corner, kind, size[1]) * size[0] * share * (2 - share)


# REFUSALS


def refuse_corners(spec, tables):
    """Each corner of the specification must have kit-table rows of its name at its process and temperature."""
    characterised = tables.corners()
    for index, corner in enumerate(spec.corners):
        if corner.name not in characterised:
            raise SizingError(f"corner[{index}].name: the kit tables hold no rows of corner {corner.name!r}, "
                              f"only of {', '.join(characterised)}")
        process, temperature = characterised[corner.name]
        if corner.process != process:
            raise SizingError(f"corner[{index}].process: {corner.process} differs from {process}, "
                              f"the process of the kit tables' rows of {corner.name}")
        if not math.isclose(corner.temperature_c, temperature, abs_tol=TOLERANCE):
            raise SizingError(f"corner[{index}].temperature_c: {corner.temperature_c:g} C differs from "
                              f"{temperature:g} C, the temperature of the kit tables' rows of {corner.name}")


def refuse_supply(spec, tables):
    """VIN within the characterised supplies."""
    low, high = tables.supply_range([corner.name for corner in spec.corners])
    if not low - TOLERANCE <= spec.vin <= high + TOLERANCE:
        raise SizingError(f"supply.vin_v: {spec.vin:g} V lies outside {low:g} to {high:g} V, "
                          f"the supplies of the kit tables")


def bound_tables(spec, tables):
    """The tables at the specification's VIN, once its corners and supply are within them."""
    refuse_corners(spec, tables)
    refuse_supply(spec, tables)
    return tables.at(spec.vin)
