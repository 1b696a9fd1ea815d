from athwart_sizer.cells import double_tail, ladder, main_comparator, ring_clock, sense

# CELL INTERFACE
# Each cell module gives NAME, PORTS and three functions.
#   size(spec, tables, sized) returns (sizes, prediction, section). tables are
#     bound to the specification's VIN. sized holds {"sizes", "prediction"} of
#     every cell before it, by name. prediction joins the sizing file's
#     prediction, and section, a report section or None, the sizing report.
#   topology(sizes) returns the cell's entry of the sizing file.
#   floorplan(layout, cell, devices, plans, cells) draws the cell into layout and
#     returns its placement.CellPlan. Its subcells are already in plans.

# children before parents
ORDER = [double_tail, main_comparator, ladder, ring_clock, sense]
BY_NAME = {cell.NAME: cell for cell in ORDER}


class OrderError(RuntimeError):
    pass


def topologies(sized, order=ORDER):
    """Sizing-file entries by cell name, in order, refusing a cell listed before a subcell of it."""
    entries = {}
    for cell in order:
        entry = cell.topology(sized[cell.NAME]["sizes"])
        for instance in entry.get("instances", []):
            if instance["cell"] not in entries:
                raise OrderError(f"cell order: {cell.NAME} comes before its subcell {instance['cell']}, "
                                 "or the order lacks it")
        entries[cell.NAME] = entry
    return entries
