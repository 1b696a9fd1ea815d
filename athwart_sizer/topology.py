def device(name, kind, d, g, s, size, group, units=1, dummy=False):
    bulk = "VSS" if kind == "nfet" else "VDD"
    entry = {
        "name": name,
        "type": kind,
        "d": d,
        "g": g,
        "s": s,
        "b": bulk,
        "w": round(size[0], 3),
        "l": round(size[1], 3),
        "units": units,
        "group": group,
    }
    if dummy:
        entry["dummy"] = True
    return entry
