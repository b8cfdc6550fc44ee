# rfregroup_test: layout/rfregroup.py's junction areas and its bound on hand-written cases
# Run: $PYTHON_EXE tests/rfregroup_test.py (make rfregroup-test); exit status 1 when any test fails.
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def regroup(ext, out, cell="pair"):
    """rfregroup.py on CELL's schematic and ext2spice netlist with the .ext file EXT."""
    args = [sys.executable, os.path.join(ROOT, "layout", "rfregroup.py"), cell,
            os.path.join(CASES, f"rfregroup_{cell}_flat.spice"), os.path.join(CASES, ext),
            os.path.join(CASES, f"rfregroup_{cell}.spice"), out]
    return subprocess.run(args, capture_output=True, text=True)


def junctions(path, name):
    """as, ad, ps, pd of instance NAME in an output netlist, in pm2 and um."""
    for line in open(path):
        if line.split()[:1] == [name]:
            p = dict(re.findall(r"\b(as|ad|ps|pd)=([0-9.e+-]+)[pu]", line))
            return {k: float(v) for k, v in p.items()}
    return {}


def main():
    results = []

    def test(name, cond):
        results.append(cond)
        print(f"{'PASS' if cond else 'FAIL'} {name}")

    def near(got, want):
        return got.keys() == want.keys() and all(abs(got[k] - want[k]) <= 1e-6 for k in want)

    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "pair.spice")
        run = regroup("rfregroup_pair_ext.txt", out)
        test("pair: the script exits 0", run.returncode == 0)
        test("pair: M1 sums its fingers' own regions (as 0.53, ad 0.38 pm2, ps 4.06, pd 2.76 um)",
             run.returncode == 0 and near(junctions(out, "XM1"), {"as": 0.53, "ad": 0.38, "ps": 4.06, "pd": 2.76}))
        test("pair: the dummy takes its own region, half a side, not s's Metal1 (0.17 pm2, 1.34 um)",
             run.returncode == 0 and near(junctions(out, "XMd"), {"as": 0.17, "ad": 0.17, "ps": 1.34, "pd": 1.34}))
        wide = os.path.join(tmp, "wide.spice")
        run = regroup("rfregroup_pair_wide_ext.txt", wide)
        test("wide: the script exits 1", run.returncode == 1)
        test("wide: the message names XMd, its as and the bound of 0.34 pm2",
             "XMd has as=8.2732p" in run.stderr and "0.34p" in run.stderr)
        test("wide: no netlist written", not os.path.exists(wide))
        mixed = os.path.join(tmp, "mixed.spice")
        run = regroup("rfregroup_mixed_ext.txt", mixed, "mixed")
        test("mixed: the script exits 0", run.returncode == 0)
        test("mixed: Ma takes its own cell's regions (as 0.68, ad 0.38 pm2, ps 5.36, pd 2.76 um)",
             run.returncode == 0 and near(junctions(mixed, "XMa"), {"as": 0.68, "ad": 0.38, "ps": 5.36, "pd": 2.76}))
        test("mixed: Mb takes its own cell's regions (as 0.34, ad 0.34 pm2, ps 2.68, pd 2.68 um)",
             run.returncode == 0 and near(junctions(mixed, "XMb"), {"as": 0.34, "ad": 0.34, "ps": 2.68, "pd": 2.68}))
        one = os.path.join(tmp, "one.spice")
        run = regroup("rfregroup_mixed_one_ext.txt", one, "mixed")
        test("mixed, one cell of 3: the script exits 1", run.returncode == 1)
        test("mixed, one cell of 3: the message names the cells drawn and the schematic's",
             "cells of [3] fingers, not the schematic's [1, 2]" in run.stderr)
        test("mixed, one cell of 3: no netlist written", not os.path.exists(one))
    passed = sum(results)
    print(f"rfregroup tests: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
