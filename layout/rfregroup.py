# rfregroup: Magic's flat extraction with each RF transistor as its drawn instance
# Each set of single-finger MOS devices on the same nets becomes the schematic's instances again
# (ng fingers each, rfmode and the other parameters kept), with Magic's junction areas,
# pre_layout=0 and every parasitic capacitor; the kit's RF model puts RGO on each instance.
# Other devices keep Magic's sizes and take the schematic's names; a hierarchical schematic is
# flattened as xinst.device on nets xinst.net, so that probes read the same in both.
# Usage: $PYTHON_EXE layout/rfregroup.py CELL FLAT.spice SCHEMATIC.spice OUT.spice
import os
import re
import sys

if len(sys.argv) != 5:
    sys.exit("usage: rfregroup.py CELL FLAT.spice SCHEMATIC.spice OUT.spice")
cell, flat_path, sch_path, out_path = sys.argv[1:]


def fail(msg):
    sys.exit(f"rfregroup: {msg}")


def cards(path):
    """SPICE cards of a file and the files it includes, continuations joined, comments dropped."""
    lines = []
    for raw in open(path):
        raw = raw.split(" $ ")[0].rstrip()
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.split()[0].lower() == ".include":
            lines += [" ".join(c) for c in cards(os.path.join(os.path.dirname(path), raw.split()[1].strip("'\"")))]
        else:
            lines.append(raw)
    return [l.split() for l in lines]


def subckt(path, name):
    """Ports and cards of subcircuit NAME (or of the only one when name is None); the instances of
    other subcircuits of the file are flattened, as xinst.device on nets xinst.net."""
    defs, inside = {}, None
    for c in cards(path):
        key = c[0].lower()
        if key == ".subckt":
            inside = c[1]
            defs[inside] = (c[2:], [])
        elif key == ".ends":
            inside = None
        elif inside:
            defs[inside][1].append(c)
    if name is None and len(defs) == 1:
        name = next(iter(defs))
    if name not in defs:
        fail(f"no subcircuit {name or ''} in {path}")

    def flat(cell, prefix, nets):
        body = []
        for c in defs[cell][1]:
            words = [w for w in c[1:] if "=" not in w]
            if c[0][0] in "xX" and words and words[-1] in defs:
                inner = dict(zip(defs[words[-1]][0], [nets.get(n, prefix + n) for n in words[:-1]]))
                body += flat(words[-1], prefix + c[0].lower() + ".", inner)
            else:
                body.append([prefix + c[0]] + [nets.get(w, prefix + w) if "=" not in w and i < len(words) - 1
                                              else w for i, w in enumerate(c[1:])])
        return body

    ports = defs[name][0]
    return ports, flat(name, "", {p: p for p in ports})


def number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        fail(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def device(c):
    """(name, nets, model, params) of an X card."""
    words = [w for w in c[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in c[1:] if "=" in w)
    return c[0], words[:-1], words[-1], params


def is_mos(model):
    return re.search(r"_(n|p)mos$", model) is not None


sch_ports, sch_body = subckt(sch_path, cell)
ext_ports, ext_body = subckt(flat_path, None)
if not set(sch_ports) <= set(ext_ports):
    fail(f"ports {ext_ports} of the extraction are not the schematic's {sch_ports}")

sch_dev = [device(c) for c in sch_body if c[0][0] in "xX"]
ext_dev = [device(c) for c in ext_body if c[0][0] in "xX"]
ext_cap = [c for c in ext_body if c[0][0] in "cC"]
other = [c for c in ext_body if c[0][0] not in "xXcC"]
if other:
    fail(f"unexpected cards in the extraction: {other[0]}")

# Schematic MOS in groups of equal nets and sizes; extracted fingers in groups of equal nets.
def mos_key(nets, model):
    d, g, s, b = nets
    return model, g, frozenset((d, s)), b

sch_groups = {}
for name, nets, model, params in sch_dev:
    if is_mos(model):
        sch_groups.setdefault(mos_key(nets, model), []).append((name, nets, params))
ext_groups = {}
for name, nets, model, params in ext_dev:
    if is_mos(model):
        ext_groups.setdefault(mos_key(nets, model), []).append((nets, params))

# Net names: ports are themselves; each inner net takes the schematic's name through the
# groups (the only unknown net of a group whose other nets agree).
netmap = {p: p for p in sch_ports}
# Labelled inner nets (probes in the top cell): the schematic's net of that name, or the one net
# of a block instance that bears it (n1 is xcore.n1).
sch_nets = {w for c in sch_body for w in c[1:] if "=" not in w}
for label in set(ext_ports) - set(sch_ports):
    named = [n for n in sch_nets if n == label or n.endswith("." + label)]
    if len(named) != 1:
        fail(f"the label {label} names {len(named)} nets of the schematic")
    netmap[label] = named[0]
pairs = {}
changed = True
while changed:
    changed = False
    for skey in sch_groups:
        if skey in pairs:
            continue
        smodel, sg, sds, sb = skey
        for ekey in ext_groups:
            if ekey in pairs.values():
                continue
            emodel, eg, eds, eb = ekey
            if emodel != smodel:
                continue
            known = [(e, s) for e, s in ((eg, sg), (eb, sb)) if e in netmap]
            if any(netmap[e] != s for e, s in known):
                continue
            ue = [n for n in eds if n not in netmap]
            us = [n for n in sds if n not in netmap.values()]
            if sorted(netmap[n] for n in eds if n in netmap) != sorted(n for n in sds if n in netmap.values()):
                continue
            if len(ue) != len(us) or len(ue) > 1 or eg not in netmap or eb not in netmap:
                continue
            for e, s in zip(ue, us):
                netmap[e] = s
            pairs[skey] = ekey
            changed = True
            break
for skey, group in sch_groups.items():
    if skey not in pairs:
        fail(f"no extracted devices match {group[0][0]} ({len(group)} instances)")
if len(pairs) != len(ext_groups):
    fail("extracted MOS devices that no schematic instance matches")


def net(n):
    return netmap.get(n, re.sub(r"[^A-Za-z0-9_]", "_", n))


out = [f"* {cell}, extracted by Magic (capacitance); RF MOS as the schematic's instances (layout/rfregroup.py)",
       f".subckt {cell} {' '.join(sch_ports)}"]
for skey, group in sch_groups.items():
    fingers = ext_groups[pairs[skey]]
    n = len(group)
    name0, nets0, p0 = group[0]
    ng = int(p0.get("ng", "1"))
    w, l = number(p0["w"]), number(p0["l"])
    for name, nets, p in group:
        if (number(p["w"]), number(p["l"]), p.get("ng", "1")) != (w, l, p0.get("ng", "1")):
            fail(f"{name} differs in size from {name0}: group them apart")
    if len(fingers) != n * ng:
        fail(f"{len(fingers)} fingers drawn for {n} x {ng} of {name0}")
    wsum = sum(number(p["w"]) for _, p in fingers)
    if abs(wsum - n * w) > 0.01 * n * w:
        fail(f"{wsum * 1e6:.3f} um drawn for {n} x {w * 1e6:.3f} um of {name0}")
    for _, p in fingers:
        if abs(number(p["l"]) - l) > 0.01 * l:
            fail(f"a finger of {name0} is {p['l']} long, not {p0['l']}")
    # Junctions: each finger's drain side on the schematic's drain net.
    area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for (d, g, s, b), p in fingers:
        flip = net(d) != nets0[0]
        for k in area:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if flip else k
            area[k] += number(p.get(side, "0"))
    junction = (f"ad={area['ad'] / n * 1e12:.6g}p as={area['as'] / n * 1e12:.6g}p "
                f"pd={area['pd'] / n * 1e6:.6g}u ps={area['ps'] / n * 1e6:.6g}u")
    # pre_layout=0: the kit's drawn-device parameters (its overlap and fringe estimates give way
    # to the extracted capacitors), as signoff's own extraction sets them.
    for name, nets, p in group:
        params = " ".join(f"{k}={v}" for k, v in p.items() if k.lower() != "pre_layout")
        out.append(f"{name} {' '.join(nets)} {skey[0]} {params} {junction} pre_layout=0")

# Other devices: the schematic's names, in order, for equal model and nets.
free = [d for d in sch_dev if not is_mos(d[2])]
for name, nets, model, params in ext_dev:
    if is_mos(model):
        continue
    mapped = [net(n) for n in nets]
    for i, (sname, snets, smodel, _) in enumerate(free):
        swapped = mapped[1::-1] + mapped[2:]
        if smodel == model and (snets == mapped or (model in ("rppd", "rsil", "rhigh") and snets == swapped)):
            break
    else:
        fail(f"extracted {model} {' '.join(mapped)} is not in the schematic")
    sname, snets = free.pop(i)[:2]
    out.append(f"{sname} {' '.join(snets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items()))
if free:
    fail(f"{free[0][0]} is not in the extraction")

for c in ext_cap:
    out.append(f"{c[0]} {net(c[1])} {net(c[2])} {c[3]}")
# A net on capacitors alone (a resistor's body) gets a DC path, as in signoff's own extraction.
on_devices = {n for _, nets, _, _ in ext_dev for n in nets}
floating = sorted({net(n) for c in ext_cap for n in c[1:3] if n not in on_devices})
for i, n in enumerate(floating):
    out.append(f"Rfloat{i} {n} 0 1e15")
out.append(f".ends {cell}")
with open(out_path, "w") as fh:
    fh.write("\n".join(out) + "\n")
print(f"rfregroup: {sum(len(g) for g in sch_groups.values())} MOS instances from "
      f"{sum(len(g) for g in ext_groups.values())} fingers, {len(ext_cap)} capacitors in {out_path}")
