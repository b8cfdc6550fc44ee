# rules_test: layout/rules.py on a clean layout and one that breaks each rule, both drawn here
# Run: $PYTHON_EXE tests/rules_test.py (make rules-test); exit status 1 when any test fails.
import os
import sys
import tempfile
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import rules  # noqa: E402

LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "m1": (8, 0),
          "m2": (10, 0), "m5": (67, 0), "tm2": (134, 0)}


def draw(path, boxes):
    """A one-cell GDS with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for name, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def tie(x, y):
    """A substrate tie: p+ Activ with a contact."""
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


# Clean: N+ 14 to 16 um from a tie; every wide line with room beside it.
CLEAN = (tie(0, 0) + [("activ", 15, 0, 17, 1)] +
         [("m1", 0, 10, 0.5, 20), ("m1", 0.8, 10, 1.0, 20)] +          # 0.3 um beside 0.5 um wide
         [("m2", 0, 30, 0.5, 40), ("m2", 0.8, 30, 1.0, 40)] +          # 0.3 um beside 0.5 um wide
         [("m5", 0, 50, 12, 62), ("m5", 12.7, 50, 13, 62)] +           # 0.7 um beside 12 um wide
         [("tm2", 0, 70, 6, 130), ("tm2", 11.5, 70, 14, 130)] +        # 5.5 um beside 6 um wide
         [("m1", 5, 10, 5.2, 20), ("m1", 5.38, 10, 5.58, 20)])         # 0.18 um between narrow lines

# Broken: N+ 30 um from a tie; each wide-line rule broken once.
BROKEN = (tie(0, 0) + [("activ", 30, 0, 32, 1)] +
          [("m1", 0, 10, 0.5, 20), ("m1", 0.7, 10, 0.9, 20)] +         # 0.2 um beside 0.5 um wide
          [("m2", 0, 30, 0.5, 40), ("m2", 0.72, 30, 0.9, 40)] +        # 0.22 um beside 0.5 um wide
          [("m5", 0, 50, 12, 62), ("m5", 12.5, 50, 13, 62)] +          # 0.5 um beside 12 um wide
          [("tm2", 0, 70, 6, 130), ("tm2", 10, 70, 14, 130)])          # 4 um beside 6 um wide


def main():
    results = []

    def test(name, cond):
        results.append(cond)
        print(f"{'PASS' if cond else 'FAIL'} {name}")

    with tempfile.TemporaryDirectory() as tmp:
        clean, broken = os.path.join(tmp, "clean.gds"), os.path.join(tmp, "broken.gds")
        draw(clean, CLEAN)
        draw(broken, BROKEN)
        lines, bad = rules.check(clean)
        test("clean layout: no violation", bad == 0)
        lu = [float(l.split(" tie ")[1].split()[0]) for l in lines if "LU.b" in l]
        test("clean layout: LU.b distance 16 um (the far end of the N+ area)",
             len(lu) == 1 and abs(lu[0] - 16.0) <= 0.1)
        lines, bad = rules.check(broken)
        viol = [l for l in lines if l.endswith("VIOLATION")]
        test("broken layout: LU.b", any("LU.b" in l for l in viol))
        test("broken layout: Metal1 beside a wide line", any("Metal1" in l and "0.3 um" in l for l in viol))
        test("broken layout: Metal2 beside a wide line", any("Metal2" in l and "0.39 um" in l for l in viol))
        test("broken layout: Metal5 beside a line wider than 10 um", any("Metal5" in l and "10 um" in l for l in viol))
        test("broken layout: TopMetal2 beside a line wider than 5 um", any("TopMetal2" in l for l in viol))
        test("broken layout: no other violation", len(viol) == 5)
        test("broken layout: the script exits 1", rules.main([broken]) == 1)
        test("clean layout: the script exits 0", rules.main([clean]) == 0)
        missing = os.path.join(tmp, "missing.gds")
        test("missing layout: the script exits 1", rules.main([missing]) == 1)
        garbled = os.path.join(tmp, "garbled.gds")
        with open(garbled, "w") as fh:
            fh.write("not a layout\n")
        test("garbled layout: the script exits 1", rules.main([garbled]) == 1)
    passed = sum(results)
    print(f"rules tests: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
