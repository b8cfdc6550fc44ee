# rules: the kit's LU.b and wide-line space, measured on drawn blocks
# LU.b: every part of N+ Activ outside NWell within 20 um of a substrate tie (pSD Activ with Cont).
# Wide-line space: beside lines wider than 0.3 um (Metal1) or 0.39 um (Metal2-5) over runs above
# 1 um, 0.22 um (Metal1) or 0.24 um; width and run above 10 um, 0.6 um; TopMetal2 wider than 5 um
# over runs above 50 um, 5 um.
# Usage: $PYTHON_EXE layout/rules.py FILE.gds [FILE.gds ...]
# Exits 1 on a violation, an unreadable layout, or one with no N+ and no metal. Distances by
# octagonal sizing, within 1% of Euclidean at the search's 0.05 um steps.
import sys
import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LU_MAX_UM = 20.0

# Wide-line rules: layer, name, lines wider than, runs above, least space, search (um)
WIDE_RULES = []
for lp, name, width, space in [((8, 0), "Metal1", 0.30, 0.22), ((10, 0), "Metal2", 0.39, 0.24),
                               ((30, 0), "Metal3", 0.39, 0.24), ((50, 0), "Metal4", 0.39, 0.24),
                               ((67, 0), "Metal5", 0.39, 0.24)]:
    WIDE_RULES.append((lp, name, width, 1.0, space, 1.0))
    WIDE_RULES.append((lp, name, 10.0, 10.0, 0.60, 2.0))   # width and run above 10 um
WIDE_RULES.append(((134, 0), "TopMetal2", 5.0, 50.0, 5.0, 10.0))


def region(layout, top, lp):
    """All shapes of layer lp under top, flattened and merged."""
    index = layout.find_layer(lp[0], lp[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def wide_part(metal, width_um, dbu):
    """The parts of metal wider than width_um (an opening by half of it)."""
    half = int(round(width_um / 2 / dbu)) + 1
    return metal.sized(-half).sized(half) & metal


def least_space(metal, wide, run_um, search_um, dbu):
    """Least space beside a wide part, to any metal (a notch of the same line too), over a
    parallel run above run_um, looked for up to search_um; None when there is none that close."""
    if wide.is_empty():
        return None
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(search_um / dbu)), False, db.Metrics.Projection,
                              None, int(round(run_um / dbu)))
    least = None
    for pair in pairs.each():
        beside = db.Edges([pair.first, pair.second]) & wide_edges
        if beside.is_empty():
            continue
        d = pair.distance() * dbu
        if least is None or d < least:
            least = d
    return least


def lu_distance(nplus, ties, dbu):
    """Largest distance from any part of nplus to the nearest tie (um), by bisection on sizing."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    lo, hi = 0.0, 200.0
    if not (nplus - ties.sized(int(round(hi / dbu)))).is_empty():
        return float("inf")
    while hi - lo > 0.05:
        mid = (lo + hi) / 2
        if (nplus - ties.sized(int(round(mid / dbu)))).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def check(path):
    """Measures one layout; returns (lines, violations)."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    lines, bad = [], 0

    activ, psd, nwell, cont = (region(layout, top, lp) for lp in (ACTIV, PSD, NWELL, CONT))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    d = lu_distance(nplus, ties, dbu)
    ok = d <= LU_MAX_UM
    bad += not ok
    shown = ("no N+ area" if nplus.is_empty() else
             "no tie" if d == float("inf") else f"{d:.2f} um")
    lines.append(f"{top.name}: LU.b largest N+ to substrate tie {shown} (at most {LU_MAX_UM:g}) "
                 f"{'ok' if ok else 'VIOLATION'}")

    drawn = not nplus.is_empty()
    for lp, name, width, run, space, search in WIDE_RULES:
        metal = region(layout, top, lp)
        drawn = drawn or not metal.is_empty()
        s = least_space(metal, wide_part(metal, width, dbu), run, search, dbu)
        ok = s is None or s >= space - 1e-6
        bad += not ok
        shown = f"none under {search:g} um" if s is None else f"{s:.3f} um"
        lines.append(f"{top.name}: {name} least space beside lines wider than {width:g} um over "
                     f"runs above {run:g} um: {shown} (at least {space:g}) {'ok' if ok else 'VIOLATION'}")
    if not drawn:
        raise RuntimeError(f"{path}: no N+ area and no metal: not a drawn block")
    return lines, bad


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 1
    failed = 0
    for path in paths:
        print(f"rules: {path}")
        try:
            lines, bad = check(path)
        except Exception as err:  # an unreadable layout fails, never passes
            print(f"rules: cannot check {path}: {err}")
            failed += 1
            continue
        for line in lines:
            print("  " + line)
        failed += bad > 0
    print(f"rules: {len(paths) - failed} of {len(paths)} layouts clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
