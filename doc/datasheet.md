# Thurn: 5.9 GHz low-noise amplifier, IHP SG13G2

Thurn is the low-noise amplifier of a V2X receiver at 5.9 GHz, delivered as hard IP: a drawn core
(thurn_core, 329.8 x 157.2 um) that you place beside two on-chip spirals, Ls (1.0 nH) and Ld
(2.0 nH), with one off-chip inductor Lg on your board. It is built in IHP SG13G2 with sg13_lv MOS
on one 1.2 V supply and works from 1.08 to 1.32 V and -40 to 125 C. At typical it gives 16.8 dB of
gain and 1.73 dB of noise figure for 13.0 mW on the extraction that is signed off, and 15.3 dB and
2.32 dB on the upper bound of that extraction (The extraction's two bounds, below).

This page tells you how to connect it, what it needs around it (package, decoupling, reference,
Lg), what it does at each corner and how to simulate it, in your own netlist or with its
Verilog-A model. Unless a line names another run, a figure here is from `make signoff` (`signoff
run` on every configuration in signoff/) on 2026-12-24 at commit df445f4, on the extraction, or
from `signoff sim` of the bench named beside it on the same commit and day.

## Block diagram

```
 your board                  your chip
 50 ohm - Cdc - Lg -- RFIN --+-- M1 (96 fingers) -- M2 cascode -- tank -- M3 follower -- Cout -- RFOUT -- mixer
          10 pF  3.1 nH      |   gate fed from VB     (VCAS)        |       (supply switch)
                             |   through Riso                       +-- Ct, Rp to VDD (on chip)
                           src --- Ls 1.0 nH --- ground             +-- out --- Ld 2.0 nH --- VDD
                             +-- Mb, Mn beside M1 (gate on src through Cfol)
 IREF 470 uA --> bias: Mb's cascode, the lift Ix Rx, VB, VCAS, VBB (the follower's sink)
 EN (static) --> bias and follower on; low: every current off but IREF (sunk to ground) and leakage
 VDD -- lna_decap (3.8 pF, and 7.6 pF behind 20.6 ohm) -- VSS
```

The blocks inside thurn_core, each a subcircuit in cells/ and a Magic script in layout/:

| block | holds |
|---|---|
| lna_core | M1, 16 RF cells of 6 fingers of 1 um / 0.13 um at 6 mA; M2, 16 x 9 fingers, gate on VCAS; the mirror's Mb (8 fingers) and Mn (3 fingers) in M1's cell type beside M1's centre, with dummies, sources on src; Cfol 1 pF (their gate to src); Riso (VB to M1's gate); Cvcas 2 pF |
| lna_load | Ct (MIM, 2.0 um) and Rp (rppd, 0.84 kohm) from the tank to VDD |
| lna_buf | follower M3 (96 fingers), sink M4 (L 0.5 um, 4 mA), supply switch Mhd with 2 pF of decoupling, series Cout 2.2 pF |
| lna_bias | Mb's and Mn's cascodes, the lift Ix Rx below the mirror's gate, Rf-Cf to VB, VCAS switch and filter, the PMOS mirror, VBB (Mbb under Mbf, a replica of M3), EN inverter and pull-downs |
| lna_decap | Crf 3.8 pF of MIM across VDD and VSS; Cdamp 7.6 pF of MIM behind Rdamp (rppd, 20.6 ohm) |

## Pins

Positions are the labels' centres from the cell's lower-left corner (`make layout`,
build/gds/thurn_core.gds); each pin is a labelled port on the metal named.

| pin | metal | x, y (um) | direction | what you connect |
|---|---|---|---|---|
| rfin | TopMetal1 | 195.56, 40.32 | in | the RFIN pad; DC sits at VB (0.7 to 0.9 V over the corners) through Riso, so AC-couple it (Cdc on the board) |
| src | Metal3 | 195.56, 36.32 | RF | Ls's upper end (M1's sources, and the mirror's) |
| out | Metal5 | 263.07, 46.53 | RF | Ld's lower end (the tank); Ld's other end to VDD |
| rfout | Metal5 | 295.19, 19.46 | out | the mixer's input; AC-coupled on chip (Cout) |
| iref | Metal4 | 131.30, 48.32 | in | the reference current, 470 uA sunk into the pin; the pin sits 0.74 V above ground at tt, 0.83 V at ss_cold |
| en | Metal4 | 131.30, 55.52 | in | enable, static 1.2 V logic, high = on |
| vdd | Metal4 | 295.19, 66.57 | supply | 1.2 V (1.08 to 1.32 V) |
| vss | Metal3 | 128.20, 40.32 | ground | ground and substrate |

Also labelled in the top cell, for probes only (not ports): vb, vcas, vbb, enb, mirror (the nets
between the blocks), damp (lna_decap's damped node), n1 (M1's drain) and sf (the follower's
source).

## Application circuit

What the benches put around the IP (benches/board.spice, benches/spec_fixture.spice,
cells/thurn.spice):

| part | value | where | note |
|---|---|---|---|
| Cdc | 10 pF, C0G 0402 | board, in series at the input | under 3 ohm at 5.9 GHz, absorbed in Lg |
| Lg | 3.1 nH, Q 30 | board, Cdc to the RFIN pad | centred between the extraction's two bounds; 2.4 nH in the package, whose bond wire takes the rest (Integration); a board change, not a chip change |
| RFIN pad | 80 fF | chip | the fixture's rf_pad |
| Ls | 1.0 nH, Q 10 | chip, beside the core | feed: about 100 um of 10 um TopMetal2 (60 pH, 10 fF, 0.15 ohm); ground return 50 um to the vss ring (0.06 ohm); its DC resistance may be anything from 0.5 to 3.7 ohm (Integration) |
| Ld | 2.0 nH, Q 10 | chip, beside the core | from VDD to out; feed as Ls's |
| reference | 470 uA into iref | chip, from VDD | needs 0.2 V or more of compliance below VDD; the pin sits 0.252 V or more below VDD at ss_cold |
| load | 50 ohm port beside the mixer's input (200 fF with 500 ohm) | chip | the fixture's load_50 and mixer_in |

Keep the feeds to Ls and Ld as short as the budget above: the tank was centred with Ld's 60 pH
feed, and 10 pH more moves S21's peak down by about 0.25%. If your feeds differ, retune Lg on
the board first (S11), then, for the tank, Ct in cells/lna_load.spice (`make layout` redraws it).

## Integration

What you need to hold around the IP so that its figures hold where you use it.

### The package and its limits

The IP drives an on-chip mixer, so its output and the mixer share the chip's ground. The package
the project holds it to (benches/package_model.spice, benches/package.spice):

| element | value | basis |
|---|---|---|
| vdd | 1 nH from the board's supply | the supply pin's bond wires, lead and the board's via |
| ground | 0.2 nH from the chip's one ground to the board's, shared by every ground of the IP (the core's vss, Ls's return, the pad's return, the reference's and the mixer's) | the ground pins' bond wires and the exposed pad |
| RFIN | 0.5 nH and 0.15 ohm | 0.5 mm of 25 um gold and its skin loss at 5.9 GHz; Lg on the board drops to 2.4 nH to absorb it |
| port 2 and the mixer | on the chip's ground | the mixer is on the chip |

In that package, on the extraction (rows pkg_* of signoff/thurn.toml, 0.1 to 20 GHz for K and B1):

| corner | S21 at 5.9 GHz | worst S11, 5.85-5.925 GHz | NF at 5.9 GHz | least K | least B1 |
|---|---|---|---|---|---|
| tt | 15.33 dB | -10.34 dB | 1.78 dB | 4.07 | 0.671 |
| ss_hot | 11.82 dB | -10.16 dB | 2.92 dB | 6.87 | 0.658 |
| ss_cold | 15.84 dB | -8.68 dB | 1.38 dB | 3.50 | 0.673 |
| ff_cold | 16.92 dB | -10.59 dB | 1.25 dB | 2.90 | 0.668 |

and on the upper bound of the extraction in the same package (rows upper_pkg_*): S21 10.20 dB
at ss_hot (14.04 dB at tt), S11 -9.88 dB at ss_cold, NF 3.83 dB at ss_hot (2.39 dB at tt), K 2.98
or more. The package costs 1.5 dB of S21 at tt (16.85 dB without it): the 0.2 nH of ground in
Ls's return and vdd's 1 nH lower the gain. The tightest margins are the lower bound's S11
at ss_cold (0.68 dB) and the upper bound's S21 at ss_hot (0.20 dB).

The shared ground inductance is the package's limit: sweeping it at tt (benches/package_ground.spice,
row pkg_ground_limit), the least K falls to 1 at 0.600 nH (0.811 nH at ss_hot, 0.667 nH at
ss_cold, 0.465 nH at ff_cold, from `signoff sim signoff/thurn.toml package_ground`). Keep the
chip's ground under 0.46 nH to hold K above 1 at every corner; the rows hold at 0.2 nH.

A test chip with RFOUT on a pad needs an output ground of its own. With RFOUT through a 0.5 nH
bond wire to port 2 on the board and no on-chip mixer, port 2's return on the board's ground
puts the output's RF current through the shared 0.2 nH and the LNA oscillates: K 0.387 at tt
(0.225 at ss_cold). With port 2's return through its own 0.5 nH wire to the chip's vss, K is 3.81
at tt and 2.76 or more at the other corners, with S21 14.82 dB and S11 -10.10 dB at tt. These are
from one run of a deck of that case, outside the project (benches/package.spice with the RFOUT
pad, its bond wire and the two returns, `signoff sim` at the four corners on commit df445f4); it
is not a row.

### Decoupling

lna_decap, drawn above lna_core, holds 11.4 pF of MIM between vdd and vss in 9,517 um^2 (7,569 um^2
of MIM): Crf, 3.8 pF straight across (7 ohm at 5.9 GHz), which returns the tank's and the
follower's RF current on the chip; and Cdamp, 7.6 pF behind Rdamp (rppd, 20.6 ohm, near the
loop's characteristic impedance sqrt(1.2 nH / 3.8 pF)). A bare capacitor resonates with the
package's 1.2 nH supply and ground loop: 10 pF with 0.5 ohm gave K 0.32 at 1.45 GHz and 30 pF
K 0.03 at 0.87 GHz (doc/failures.md 33); Rdamp damps that resonance. lna_decap's own rows hold its
capacitance (11.44 pF at tt) and its impedance (6.73 ohm at most, ff_cold; signoff/lna_decap.toml).
Decouple your supply on the board as usual; do not add undamped capacitance on the chip between
vdd and vss, or rerun the package rows with it.

### The reference current IREF

M1's current follows IREF (about 78 uA of IREF per mA of M1), and the pin rises with it, so IREF's
accuracy sets two rows: M1's drain current (5.4 to 6.6 mA) and the reference's compliance (vdd
less the pin, 0.2 V or more). From `signoff sim signoff/thurn.toml power --corner tt,ss_cold
--samples 0 --at iref=X`, X from 420 to 520 uA in steps of 10 uA, on the extraction:

| IREF | M1's current, tt | compliance, tt | M1's current, ss_cold | compliance, ss_cold |
|---|---|---|---|---|
| 420 uA | 5.395 mA (under 5.4) | 0.476 V | 5.33 mA (under 5.4) | 0.268 V |
| 430 uA | 5.52 mA | 0.472 V | 5.46 mA | 0.265 V |
| 470 uA | 6.03 mA | 0.460 V | 5.97 mA | 0.252 V |
| 510 uA | 6.54 mA | 0.447 V | 6.47 mA | 0.239 V |
| 520 uA | 6.67 mA (over 6.6) | 0.444 V | 6.60 mA | 0.236 V |

Between the sweep's points, M1's current row holds for IREF from 421 to 514 uA at tt and from
426 uA to the sweep's end (520 uA) at ss_cold, and the compliance row holds over the whole sweep:
at these two corners IREF may be 470 uA -9.4% to +9.4%. M1 reads 6.02 mA at ss_hot and 6.08 mA at ff_cold at 470 uA,
and over 30 mismatch samples at ss_cold 5.53 to 6.40 mA at 3 sigma (rows core_current_mismatch,
iref_headroom_mismatch); M1's current being nearly proportional to IREF, that spread leaves IREF
-2.3% and +3.1%. Give the pin 470 uA within -2.3% and +3.1% over your reference's own corners,
or run M1's current rows again with your reference's spread.

### Ls's DC resistance

The mirror's input devices Mb and Mn sit beside M1 with their sources on M1's source (src), so
M1's gate-source voltage is theirs whatever Ls's resistance; only their gates' RF is kept off src,
by Cfol. benches/bias_ls.spice writes Ls as the same 1.0 nH in series with a DC resistance rls
(the specification's benches keep the fixture's ind_chip, whose 3.7 ohm is its Q's loss kept at
DC): M1 reads 5.97 to 6.09 mA at the four corners with rls at 0.5 and at 3.7 ohm (row
core_current_ls; 6.038 and 6.033 mA at tt). A drawn spiral of 0.5 to 2 ohm at DC moves nothing.
The price is noise: Mb's and Mn's channel noise reaches M1's source, 0.057 of F - 1 at tt (NF
1.73 dB at tt, against 1.53 dB on the core before the mirror moved, commit 95d5b73, at that
core's Lg and Ct; signoff/pending, nf_bias_cost).

### Lg for both bounds of the extraction

M1's gate charge is known between two bounds: the extraction that is signed off reads M1's gate
at 204.0 fF at tt, and the same extraction with the kit's overlap and fringe estimate on every RF
transistor (the upper bound) reads 279.6 fF (lna_core's gate bench on each). The truth lies
between, and so do the tank's and the match's frequencies: at tt S11's minimum sits at 6.37 GHz on
the lower bound and 5.46 GHz on the upper, S21's peak at 6.22 and 5.61 GHz. Lg (3.1 nH) and Ct
(2.0 um) are centred between the bounds: the means are 5.915 GHz for both (rows s11_centre and
s21_centre, bench centre). From `make centring` (sizing/centring.tcl, both bounds at tt, ss_hot,
ss_cold and ff_cold, run as `tclsh sizing/centring.tcl -jobs 6 -lg "3.0n 3.05n 3.1n 3.15n" -ct
"1.5u 2.0u"` on the working tree that became commit df445f4, the core as drawn there), with Ct
2.0 um:

| Lg | worst S11, signed off | worst S11, upper bound | worst S21, signed off | worst S21, upper bound |
|---|---|---|---|---|
| 3.00 nH | -8.65 dB | -11.84 dB | 13.33 dB | 11.50 dB |
| 3.05 nH | -8.82 dB | -11.32 dB | 13.33 dB | 11.45 dB |
| 3.10 nH (the board's) | -8.95 dB | -10.82 dB | 13.33 dB | 11.41 dB |
| 3.15 nH | -9.06 dB | -10.35 dB | 13.32 dB | 11.36 dB |

Every point from 3.0 to 3.15 nH holds S11 <= -8 dB and S21 >= 10 dB on both bounds at every
corner; at the board's 3.1 nH the margins are 0.95 dB (the lower bound's S11 at ss_cold) and
1.41 dB (the upper bound's S21 at ss_hot). Lower Lg favours the upper bound's S11 and costs the
lower bound's. The wider study on the core before Rp's change (Lg 2.4 to 3.25 nH, Ct 1.5 to
5.0 um, doc/failures.md 42) found no point with more than 1.05 dB on both bounds; Lg of 3.25 nH
with Ct 5.0 um, the earlier board, missed S21 on the upper bound at ss_hot.

### Into the mixer alone

Your RFOUT drives the mixer alone, not the fixture's 50 ohm beside it. benches/mixer_only.spice
takes the LNA's own two-port (port 2 at RFOUT, nothing beside it) and terminates it in the mixer
(500 ohm beside 200 fF). From `signoff sim signoff/thurn.toml mixer_only --corner C --samples 0`
at each corner, on the extraction:

| corner | gain into the mixer, 5.9 GHz | S22 in 50 ohm | output impedance | worst S11, mixer alone | least K | least B1 |
|---|---|---|---|---|---|---|
| tt | 20.18 dB | -9.19 dB | 24.3 + j2.7 ohm | -9.54 dB | 4.43 | 0.021 |
| ss_hot | 16.95 dB | -11.52 dB | 29.2 - j3.0 ohm | -10.02 dB | 7.34 | 0.028 |
| ss_cold | 20.56 dB | -7.72 dB | 21.0 + j3.2 ohm | -7.98 dB | 3.54 | 0.025 |
| ff_cold | 21.33 dB | -7.39 dB | 20.2 + j3.8 ohm | -9.22 dB | 3.36 | 0.016 |

The gain is RFOUT's voltage over the source's available voltage, the same measure as S21 in the
fixture, where 50 ohm beside the mixer takes 3.3 dB of it (16.85 dB at tt). K above 1 and B1
above 0 of the LNA's own two-port hold it stable into the mixer alone, or into any passive load;
B1's least is at 0.1 GHz, where Cout and Cdc leave both ports nearly lossless. Rows mixer_k and
mixer_b1 of signoff/thurn.toml hold K and B1 at every corner. S11 with the mixer alone is not a
row: it reads -7.98 dB at ss_cold, 0.02 dB over the specification's -8 dB, since the output's
load reaches the input through Cgd; the specification's S11 row is held in its fixture, 50 ohm
beside the mixer.

## Power-down

EN low pulls VB and VCAS to ground, sinks IREF to ground and opens the follower's supply switch.
The supply current then is the reference's own and at most 0.72 uA besides it (ff_cold at 125 C).
From EN rising, the supply current settles within 1% in at most 7.8 us (ss_hot at 125 C). EN is
a static pin: drive it from your 1.2 V logic (the enable bench drives it with a 200 ns edge).

## Layout

thurn_core is 329.8 x 157.2 um (51,846 um^2, signoff's figure): lna_bias on the left, mirrored, its
cascodes and the lift facing lna_core; a channel of straps; lna_core, with the mirror's Mb and Mn
under the source bus at M1's centre, in M1's cell type with dummies; lna_load under the tank
strap; lna_buf on the right; lna_decap above lna_core and lna_load. It uses Metal1 to TopMetal1
and the MIM; TopMetal2 is free above it for your feeds and supplies. DRC (the kit's KLayout deck),
LVS and extraction are clean (`signoff run signoff/thurn_core.toml`, and each block's own).

![thurn_core layout](plots/layout.png)

## Performance

All figures below are from `make signoff` (`signoff run` on every configuration in signoff/) on
2026-12-24 at commit df445f4 (the LNA's table, build/signoff/thurn/spec/table.md): SIGNOFF PASS for
the LNA (signoff/thurn.toml), the core (thurn_core.toml), lna_load, lna_buf, lna_bias and
lna_decap; SIGNOFF OPEN for lna_core on its row gate_cg (below). "Extracted" is the core drawn
whole and extracted (build/extracted_own/thurn_core.spice: Magic's capacitance, each RF transistor
kept as its drawn instance), with the top's spirals and feeds around it; "upper bound" is the same
netlist with the kit's overlap and fringe estimate on every RF transistor; "model" is the
Verilog-A model in the same fixture. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
worst-case passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C,
best-case passives).

### The specification

| row | limit | worst, extracted | where | margin | worst, upper bound |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical (290 K source) | <= 3.5 dB | 1.73 dB | tt | 1.77 dB | 2.32 dB |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 2.86 dB | ss_hot | 2.14 dB | 3.77 dB (ss_hot) |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.33 dB | ss_hot | 3.33 dB | 11.41 dB (ss_hot) |
| S11 over 5.85-5.925 GHz, every corner | <= -8 dB | -8.95 dB | ss_cold | 0.95 dB | -10.82 dB (ss_cold) |
| Rollett K, 0.1-20 GHz, every corner | > 1 | 3.61 | ff_cold | 2.61 | 3.47 (ff_cold) |
| B1, 0.1-20 GHz, every corner | > 0 | 0.657 | ss_hot | 0.657 | 0.622 (ss_hot) |
| supply power at 1.2 V, 27 C, IREF included | <= 18 mW | 12.96 mW | tt | 5.04 mW | |
| model S21 against the transistors at 5.9 GHz, every corner | <= 0.5 dB | 0.037 dB | ss_cold | 0.463 dB | |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.63 dB | sample 14 | 6.63 dB | |
| supply power over 20 mismatch samples, tt | <= 18 mW | 13.73 mW | sample 12 | 4.27 mW | |
| NF, typical (stretch) | <= 3.0 dB | 1.73 dB | tt | 1.27 dB | 2.32 dB |
| IIP3 (stretch) | >= -10 dBm | -14.02 dBm | ss_cold | missed by 4.02 dB (-11.76 dBm at tt) | |

### At each corner

| corner | NF dB | S21 dB | worst S11 dB | least K | least B1 | model S21 error dB | model IIP3 dBm |
|---|---|---|---|---|---|---|---|
| tt | 1.73 | 16.85 | -10.84 | 4.76 | 0.671 | 0.036 | -11.76 |
| ss_hot | 2.86 | 13.33 | -10.92 | 7.92 | 0.657 | 0.035 | -10.71 |
| ss_cold | 1.33 | 17.57 | -8.95 | 3.80 | 0.673 | 0.037 | -14.02 |
| ff_cold | 1.20 | 18.40 | -10.73 | 3.61 | 0.668 | 0.035 | -12.43 |

On the upper bound (bench upper): NF 2.32, 3.77, 1.87, 1.68 dB; S21 15.34, 11.41, 16.50, 16.74 dB;
worst S11 -13.17, -11.48, -10.82, -13.72 dB; K 4.79, 8.17, 3.73, 3.47 (tt, ss_hot, ss_cold,
ff_cold).

![S21 at the four corners](plots/s21.png)
![S11 at the four corners](plots/s11.png)
![NF at the four corners](plots/nf.png)
![K and B1 at the four corners](plots/stability.png)

The curves are from `make plots` on 2026-12-24 at commit df445f4, on the same extraction
(plots/plots.toml); at 5.9 GHz they read the table's figures.

### The project's own rows

| row | limit | worst | where | margin | basis |
|---|---|---|---|---|---|
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.719 uA | ff_cold, 125 C | 0.281 uA | extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 7.78 us | ss_hot, 125 C | 2.22 us | extracted |
| M1's drain current | 5.4 to 6.6 mA | 5.968 mA (least), 6.080 mA (most) | ss_cold, ff_cold | 0.520 mA | extracted |
| M1's drain current, Ls's DC resistance 0.5 and 3.7 ohm | 5.4 to 6.6 mA | 5.968 mA, 6.095 mA | ss_cold 3.7 ohm, ff_cold 0.5 ohm | 0.505 mA | extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.252 V | ss_cold | 52 mV | extracted |
| M1's drain current over 30 samples at 3 sigma, ss_cold | 5.4 to 6.6 mA | 5.526 mA, 6.403 mA | mean less and plus 3 sigma | 0.126 mA | extracted |
| IREF pin's compliance over 30 samples at 3 sigma, ss_cold | >= 0.2 V | 0.242 V | mean less 3 sigma | 42 mV | extracted |
| M4's drain current in the whole LNA | 3.6 to 4.4 mA | 3.788 mA (least), 4.193 mA (most) | ss_hot, ff_cold | 0.188 mA | extracted |
| S11's minimum, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.915 GHz | tt | 103 MHz | both bounds |
| S21's peak, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.915 GHz | tt | 103 MHz | both bounds |
| package: K, B1, S11, S21, NF at every corner, NF at tt | as the specification's | 2.90, 0.658, -8.68 dB, 11.82 dB, 2.92 dB, 1.78 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 0.68 dB on S11 | extracted, package |
| package, upper bound: K, B1, S11, S21, NF, NF at tt | as the specification's | 2.98, 0.623, -9.88 dB, 10.20 dB, 3.83 dB, 2.39 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 0.20 dB on S21 | upper bound, package |
| shared ground inductance at which K falls to 1, tt | >= 0.3 nH | 0.600 nH | tt | 0.300 nH | extracted, package |
| into the mixer alone: K, B1 (0.1-20 GHz) | > 1, > 0 | 3.36, 0.016 | ff_cold | 0.016 on B1 | extracted |
| transistors' IIP3 from two tones, tt (stretch) | >= -10 dBm | -12.16 dBm | tt | missed by 2.16 dB | extracted, transient |
| the core's tank capacitance at out, tt (thurn_core.toml) | 284 to 314 fF | 299.2 fF | tt | 14.8 fF | extracted |
| one rppd of Riso's size against 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | one resistor |
| the sizing script against ngspice in ideal wiring: NF, f0, Rg | 0.5 dB, 2%, 10% | 0.42 dB, 1.03%, 0.008% | tt | | ideal wiring |

The drawn blocks' own rows (signoff/lna_*.toml, same run, at tt, ss_hot and ff_cold): M1's gate
resistance 6.23 to 6.67 ohm (1.6 to 16.6), M1's gate capacitance 196.4 to 210.7 fF against a floor
of 200 fF (missed at ss_hot on the extraction that the project signs off, which drops the gate's
overlap and fringe charge; signoff's own per-finger netlist reads 246.6 to 259.1 fF; listed in
signoff/pending), Ct and Rp 8.42 fF and 841 ohm at tt, the follower's gain -7.64 dB or more, M4
4.05 to 4.20 mA, the bias's headroom 0.327 V or more and its current 339 to 345 uA, lna_decap's
capacitance 11.44 pF and its impedance 6.73 ohm at most.

At the crossings outside the four corners (fast and slow with the other passives, the supply at
both ends, doc/crossings.md, `make crossings` on commit df445f4, the signed-off extraction only),
every row above that was run there holds: S21 13.98 dB or more, S11 -9.32 dB or less, NF 2.68 dB
or less, K 3.11 or more, M1 5.96 to 6.09 mA, M4 3.82 to 4.20 mA.

### Noise

The noise bench splits F - 1 by where the noise comes from (benches/noise_shares.tcl). At tt on
the extraction: M1 0.133, Lg 0.079, the tank 0.076, M2 0.076, the bias 0.057 (Mb, Mn and Mpx
through Cfol into M1's source), the follower 0.035, Ls and its feeds 0.026, Riso 0.008, of
F - 1 = 0.490 (1.73 dB).

### Linearity

The two-tone transient on the extracted transistors at tt (benches/two_tone.tcl, tones at 5.88
and 5.92 GHz, -40 and -30 dBm each) gives an IIP3 of -12.16 dBm, with IM3 rising 3.10 dB per dB;
at the tank, ahead of the follower, -8.12 dBm. This misses the stretch figure of -10 dBm. The
model reads -11.76 dBm at tt (-7.94 dBm at its tank), within 0.40 dB of the transistors, and
-14.02 to -10.71 dBm over the corners, so the stretch row on the model misses too, at every
corner. Most of the loss is at the tank, where M2's drain and the follower's input add a
third-order charge, and in the follower (doc/failures.md 31 and 32); M1's own third-order term
alone would give +4.4 dBm at tt.

![Two tones on the transistors](plots/im3.png)

## The model

model/thurn_lna.va is a behavioural model of the chip with its spirals (thurn, EN on), between
rfin, rfout and ground. It carries:
- the input network as the match sees it: Rg, Cgs, the gate's other capacitance Cp, Riso, and Ls
  with its loss, so that the real part wT Ls comes from the model's own gm;
- the core's current i = gm1 v + gm2 v^2 + gm3 v^3 of the gate-source voltage, lagged by tau;
- the tank (R, L, C at out), with a third-order current g3o vo^3 and charge c3o vo^3 at out;
- the follower (gain af (vo + f3 vo^3), Rout, Lout, Cout);
- white noise in Rg, Riso, Ls's loss, the drain (4kT gamma gm1) and the follower.

The model bench (model/model_bench.tcl, `signoff sim signoff/thurn.toml model --corner C`) fits
it at each corner on the extracted core through its ports: the tank's impedance at out, the input
network's gate-source voltage and impedance at 5.9 GHz, a DC sweep of the core's current from
rfin to src for gm1 to gm3, the follower's gain into its load, two tones driven into out with the
gate and source held (for g3o, c3o and f3), and the transistors' NF, which sets gamma. It then runs the model in the sp fixture and prints the model's S21 against the
transistors' and the model's IIP3 from its own two-tone transient.

How well it agrees (the sign-off run): S21 at 5.9 GHz within 0.037 dB at every corner; at tt,
within 0.14 dB over the 5.8-6.0 GHz band, 0.36 dB over 5.6-6.2 GHz, and 1.28 dB at most from 3
to 9 GHz (the model is flatter off the band; the plot below; the model bench's S21 sweeps in its
run folder). Its NF equals
the transistors' at 5.9 GHz by construction (gamma is fitted to it). Its IIP3 is within 0.40 dB
of the transistors' two-tone at tt (Linearity, above); the transistors' two-tone runs at tt only,
so at the other corners the model's IIP3 stands unchecked against them.

![The model's S21 against the transistors'](plots/s21_model.png)

To use it:
1. `make model` compiles it with OpenVAF into build/model/thurn_lna.osdi.
2. In ngspice, load it with `pre_osdi build/model/thurn_lna.osdi` in the deck's `.control`
   section (or an `osdi` line in a .spiceinit), and place it as `N1 rfin rfout 0 lna`.
3. Take the parameter card of your corner from the model bench's run folder
   (build/signoff/thurn/spec/model/CORNER/model.spice), or print the fitted values with
   `signoff sim signoff/thurn.toml model --corner CORNER --samples 0`. At tt:

```
.model lna thurn_lna rg=20.330425 cgs=9.2570251e-14 cp=1.1502508e-13 ls=1.06e-09 rls=3.9170793
+ gm1=0.03646251 gm2=0.052619251 gm3=-0.073847068 tau=8.9376116e-12 alpha=0.97181217
+ rt=326.00656 lt=2.1917618e-09 ct=2.9154505e-13 af=0.70371897 rout=24.321103 lout=4.0306333e-10
+ cout=2.2e-12 g3o=0.00019056481 c3o=3.2499917e-14 f3=-0.87791865 gamma=0.28348882
```

The model stands for the chip between the RFIN pad and RFOUT: put your board (Cdc, Lg) and the
pad's capacitance in front of it, as benches/board.spice and the fixture's rf_pad do. Its
voltages are deviations from the operating point: it has no supply, bias or EN pin.

## Open items

signoff/pending lists what is not met, printed by CI: the IIP3 stretch figure, on the transistors
and on the model; M1's gate capacitance on the project's extraction (gate_cg); resistor bodies in
LVS ('tool:'); M2's noise share (0.076 of F - 1 at tt against an aim of 0.06); the noise that the
mirror on M1's source adds (nf_bias_cost: 1.73 dB at tt against 1.53 dB before it moved, an aim of
the project's; the specification's 3.5 dB holds).
