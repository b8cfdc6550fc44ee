# rfregroup: Magic's flat extraction with each RF transistor as its drawn instance
# Each set of single-finger MOS devices on the same nets becomes the schematic's instances again
# (ng fingers each, rfmode and the other parameters kept), with the junction areas of each finger's
# own source and drain in Magic's .ext file, pre_layout=0 and every parasitic capacitor; the kit's
# RF model puts RGO on each instance. A set whose instances differ in ng (M2's cells of 12 fingers
# and its half cells of 6) is split into its drawn cells, runs of fingers at one pitch in a row.
# Other devices keep Magic's sizes and take the schematic's names; a hierarchical schematic is
# flattened as xinst.device on nets xinst.net, so that probes read the same in both.
# Usage: $PYTHON_EXE layout/rfregroup.py CELL FLAT.spice FLAT.ext SCHEMATIC.spice OUT.spice
import os
import re
import shlex
import sys

if len(sys.argv) != 6:
    sys.exit("usage: rfregroup.py CELL FLAT.spice FLAT.ext SCHEMATIC.spice OUT.spice")
cell, flat_path, ext_path, sch_path, out_path = sys.argv[1:]

# The kit's diffusion extension: z1 of sg13_lv_* and sg13_hv_* in the kit's MOS model library,
# the length of the source or drain region beyond a row's outer gate.
Z1 = 0.34e-6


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


def ext_fingers(path):
    """MOS fingers of Magic's .ext file as (nets, model, params, place): nets drain, gate, source,
    bulk as ext2spice writes them; w, l and each side's own diffusion area and perimeter; place the
    finger's corner (x, y) in m. A finger with
    both sides on one net has one terminal there, which holds one of its two regions only, and one
    with no length and no area: that area and perimeter go half to each side. ext2spice hands the
    empty side its node's whole area in a resistance class instead (the kit's deck gives ndiff
    none), so flat.spice's junctions are not used."""
    unit, sides, fingers = None, {}, []
    for line in open(path):
        if line.split(None, 1)[:1] not in (["scale"], ["parameters"], ["device"]):
            continue
        w = shlex.split(line)
        if w[0] == "scale":
            unit = float(w[3]) * 1e-8
        elif w[0] == "parameters" and is_mos(w[1]):
            sides[w[1]] = dict(p.split("=", 1) for p in w[2:])
        elif w[0] == "device" and is_mos(w[2]):
            model, params = w[2], {}
            if unit is None or [sides.get(model, {}).get(k) for k in ("a1", "p1", "a2", "p2")] \
                    != ["as", "ps", "ad", "pd"]:
                fail(f"{path} gives no scale, or no a1=as p1=ps a2=ad p2=pd for {model}")
            i = 7
            while "=" in w[i]:
                k, v = w[i].split("=", 1)
                params[k] = f"{int(v) * unit:.6g}"
                i += 1
            sub, gate, t1, t2 = w[i], w[i + 1], w[i + 4:i + 7], w[i + 7:i + 10]
            # Split a terminal that holds both sides of the finger evenly.
            attrs = [[int(x) for x in t[2].split(",")] if t[2] != "0" else None for t in (t1, t2)]
            if None in attrs:
                if t1[0] != t2[0] or attrs == [None, None]:
                    fail(f"a {model} at ({w[3]}, {w[4]}) in {path} has no diffusion area on {t1[0]}")
                attrs = [[x / 2 for x in attrs[0] or attrs[1]]] * 2
            for (a, p), ka, kp in zip(attrs, ("as", "ad"), ("ps", "pd")):
                params[ka], params[kp] = f"{a * unit ** 2:.6g}", f"{p * unit:.6g}"
            fingers.append(([t2[0], gate, t1[0], sub], model, params, (int(w[3]) * unit, int(w[4]) * unit)))
    return fingers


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


# Take the fingers from the .ext file; check them against flat.spice's by model, nets and size.
def size_key(nets, model, params):
    return model, tuple(nets), round(number(params["w"]) * 1e9), round(number(params["l"]) * 1e9)

ext_fing = ext_fingers(ext_path)
if sorted(size_key(*f[:3]) for f in ext_fing) != sorted(size_key(n, m, p) for _, n, m, p in ext_dev if is_mos(m)):
    fail(f"the MOS fingers of {ext_path} are not those of {flat_path}")
ext_groups = {}
for nets, model, params, place in ext_fing:
    ext_groups.setdefault(mos_key(nets, model), []).append((nets, params, place))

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
# A finger's width and length in nm
def finger_size(p):
    return (round(number(p["w"]) * 1e9), round(number(p["l"]) * 1e9))


# Pair a group only when one extracted group alone fits it, with as many fingers as it has, each
# of the schematic's finger size.
pairs = {}
changed = True
while changed:
    changed = False
    for skey in sch_groups:
        if skey in pairs:
            continue
        smodel, sg, sds, sb = skey
        nfing = sum(int(p.get("ng", "1")) for _, _, p in sch_groups[skey])
        p0 = sch_groups[skey][0][2]
        sch_finger = (round(number(p0["w"]) / int(p0.get("ng", "1")) * 1e9), round(number(p0["l"]) * 1e9))
        fits = []
        for ekey in ext_groups:
            if ekey in pairs.values():
                continue
            emodel, eg, eds, eb = ekey
            if emodel != smodel or len(ext_groups[ekey]) != nfing:
                continue
            # Skip a group whose fingers differ in size from the schematic's (two logic gates of
            # one gate net are told apart by their widths)
            if any(finger_size(fp) != sch_finger for _, fp, _ in ext_groups[ekey]):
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
            fits.append((ekey, list(zip(ue, us))))
        if len(fits) == 1:
            ekey, new = fits[0]
            netmap.update(new)
            pairs[skey] = ekey
            changed = True
for skey, group in sch_groups.items():
    if skey not in pairs:
        fail(f"no extracted devices match {group[0][0]} ({len(group)} instances)")
if len(pairs) != len(ext_groups):
    fail("extracted MOS devices that no schematic instance matches")


def net(n):
    return netmap.get(n, re.sub(r"[^A-Za-z0-9_]", "_", n))


def drawn_cells(fingers):
    """The fingers of a group in drawn cells: sorted by row (y) and place along it (x), a cell
    ends where the step to the next finger is more than the least step of the group."""
    fingers = sorted(fingers, key=lambda f: (round(f[2][1] * 1e9), f[2][0]))
    steps = [b[2][0] - a[2][0] for a, b in zip(fingers, fingers[1:])
             if round(a[2][1] * 1e9) == round(b[2][1] * 1e9)]
    pitch = min([d for d in steps if d > 0], default=0.0)
    cells = [[fingers[0]]]
    for a, b in zip(fingers, fingers[1:]):
        if round(a[2][1] * 1e9) == round(b[2][1] * 1e9) and abs(b[2][0] - a[2][0] - pitch) < 1e-9:
            cells[-1].append(b)
        else:
            cells.append([b])
    return cells


def junction(name0, nets0, fingers, n, w, ng):
    """as, ad, ps, pd of one of n instances of width w in ng fingers that share these fingers
    alike: each finger's drain side on the schematic's drain net."""
    area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for (d, g, s, b), p, _ in fingers:
        flip = net(d) != nets0[0]
        for k in area:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if flip else k
            area[k] += number(p[side])
    # Stop when as or ad exceeds what the fingers hold. Each side of a finger w/ng wide is a region
    # z1 long beyond a row's outer gate, or one z2 = 0.38 um long between two gates that Magic
    # halves between them (0.19 um each): at most w/ng * z1 a side, so at most w * z1 for as or ad
    # of ng fingers (a finger with both sides on one net, at most 2 * w/ng * z1, has half a side).
    for k in ("as", "ad"):
        if area[k] / n > w * Z1 * 1.001:
            fail(f"{name0} has {k}={area[k] / n * 1e12:.6g}p, more than the {w * Z1 * 1e12:.6g}p that its "
                 f"{ng} x {w / ng * 1e6:.6g} um of fingers hold with {Z1 * 1e6:.2f} um of diffusion a side")
    return (f"ad={area['ad'] / n * 1e12:.6g}p as={area['as'] / n * 1e12:.6g}p "
            f"pd={area['pd'] / n * 1e6:.6g}u ps={area['ps'] / n * 1e6:.6g}u")


out = [f"* {cell}, extracted by Magic (capacitance); RF MOS as the schematic's instances (layout/rfregroup.py)",
       f".subckt {cell} {' '.join(sch_ports)}"]
for skey, group in sch_groups.items():
    fingers = ext_groups[pairs[skey]]
    name0, nets0, p0 = group[0]
    nfing = sum(int(p.get("ng", "1")) for _, _, p in group)
    if len(fingers) != nfing:
        fail(f"{len(fingers)} fingers drawn for the {nfing} of {name0}'s group")
    wsum = sum(number(p["w"]) for _, p, _ in fingers)
    wsch = sum(number(p["w"]) for _, _, p in group)
    if abs(wsum - wsch) > 0.01 * wsch:
        fail(f"{wsum * 1e6:.3f} um drawn for the {wsch * 1e6:.3f} um of {name0}'s group")
    for _, p, _ in fingers:
        if abs(number(p["l"]) - number(p0["l"])) > 0.01 * number(p0["l"]):
            fail(f"a finger of {name0} is {p['l']} long, not {p0['l']}")
    # Instances of one size share their fingers' junctions alike; a group of several sizes takes
    # each size's from the drawn cells of that many fingers.
    sizes = {}
    for name, nets, p in group:
        sizes.setdefault((number(p["w"]), number(p["l"]), int(p.get("ng", "1"))), []).append(name)
    if len(sizes) == 1:
        share = {next(iter(sizes)): fingers}
    else:
        cells = drawn_cells(fingers)
        drawn = sorted(len(c) for c in cells)
        wanted = sorted(ng for (_, _, ng), names in sizes.items() for _ in names)
        if drawn != wanted:
            fail(f"{name0}'s group is drawn as cells of {drawn} fingers, not the schematic's {wanted}")
        share = {size: [f for c in cells if len(c) == size[2] for f in c] for size in sizes}
    junctions = {size: junction(names[0], nets0, share[size], len(names), size[0], size[2])
                 for size, names in sizes.items()}
    # pre_layout=0: the kit's drawn-device parameters (its overlap and fringe estimates give way
    # to the extracted capacitors), as signoff's own extraction sets them.
    for name, nets, p in group:
        size = (number(p["w"]), number(p["l"]), int(p.get("ng", "1")))
        params = " ".join(f"{k}={v}" for k, v in p.items() if k.lower() != "pre_layout")
        out.append(f"{name} {' '.join(nets)} {skey[0]} {params} {junctions[size]} pre_layout=0")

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
