# Thurn: 5.9 GHz low-noise amplifier, IHP SG13G2

Thurn is the low-noise amplifier of a V2X receiver at 5.9 GHz, delivered as hard IP: a drawn core
(thurn_core, 354.3 x 160.8 um) that you place beside two on-chip spirals, Ls (1.0 nH) and Ld
(1.75 nH), with an off-chip inductor Lg and a shunt capacitor Csh on your board. It is built in
IHP SG13G2 with sg13_lv MOS on one 1.2 V supply and works from 1.08 to 1.32 V and -40 to 125 C.
At typical it gives 16.5 dB of gain and 1.93 dB of noise figure for 13.0 mW on the extraction
that is signed off, and 15.3 dB and 2.40 dB on the upper bound of that extraction (Lg and Ct for
both bounds of the extraction, below). Every transistor that carries the signal or sets its bias
stays in saturation at every corner, with two bias cascodes as the exceptions listed under Open
items.

This page tells you how to connect it, what it needs around it (package, decoupling, reference,
Lg), what it does at each corner and how to simulate it, in your own netlist or with its
Verilog-A model. Unless a line names another run, a figure here is from `signoff run` on every
configuration in signoff/ (what `make signoff` runs) on 2026-12-24 at commit 5a17a36, on the extraction, or
from `signoff sim` of the bench named beside it on the same commit and day.

## Block diagram

```
 your board                      your chip
 50 ohm - Cdc -+- Lg ---- RFIN --+-- M1 (96 fingers) -- M2 cascode -- tank -- M3 follower -- Cout -- RFOUT -- mixer
        10 pF  |  3.35 nH        |   gate fed from VB     (VCAS)        |       (supply switch)
              Csh 0.3 pF         |   through Riso                       +-- Ct, Rp to VDD (on chip)
               |                src --- Ls 1.0 nH --- ground            +-- out --- Ld 1.75 nH --- VDD
             ground              +-- Mb, Mn beside M1 (gate on src through Cfol)
 IREF 470 uA --> bias: Mb's cascode, the lift Ix Rx, VB, VCAS, VBB (the follower's sink)
 EN (static) --> bias and follower on; low: every current off but IREF (sunk to ground) and leakage
 VDD -- lna_decap (3.8 pF, and 7.6 pF behind 20.6 ohm) -- VSS
```

The blocks inside thurn_core, each a subcircuit in cells/ and a Magic script in layout/:

| block | holds |
|---|---|
| lna_core | M1, 16 RF cells of 6 fingers of 1 um / 0.13 um at 6 mA; M2, 16 x 12 fingers (sparse, for M1's headroom), gate on VCAS; the mirror's Mb (8 fingers) and Mn (3 fingers) in M1's cell type beside M1's centre, with dummies, sources on src; Cfol 1 pF (their gate to src); Riso (VB to M1's gate); Cvcas 2 pF |
| lna_load | Ct (MIM, 2.0 um) and Rp (rppd, 1.36 kohm) from the tank to VDD |
| lna_buf | follower M3 (96 fingers), sink M4 (32 fingers of 14 um at L 0.5 um, 4 mA), supply switch Mhd with 2 pF of decoupling, series Cout 2.2 pF |
| lna_bias | Mb's cascode Mbc, the lift Ix Rx below the mirror's gate, Rf-Cf to VB, VCAS switch and filter, the PMOS mirror on Mn's drain, VBB (Mbb under Mbf, a replica of M3), EN inverter and pull-downs |
| lna_decap | Crf 3.8 pF of MIM across VDD and VSS; Cdamp 7.6 pF of MIM behind Rdamp (rppd, 20.6 ohm) |

## Pins

Positions are the labels' centres from the cell's lower-left corner (`make layout`,
build/gds/thurn_core.gds); each pin is a labelled port on the metal named.

| pin | metal | x, y (um) | direction | what you connect |
|---|---|---|---|---|
| rfin | TopMetal1 | 208.05, 43.91 | in | the RFIN pad; DC sits at VB (0.7 to 0.9 V over the corners) through Riso, so AC-couple it (Cdc on the board) |
| src | Metal3 | 208.05, 39.91 | RF | Ls's upper end (M1's sources, and the mirror's) |
| out | Metal5 | 287.55, 50.12 | RF | Ld's lower end (the tank); Ld's other end to VDD |
| rfout | Metal5 | 319.67, 14.05 | out | the mixer's input; AC-coupled on chip (Cout) |
| iref | Metal4 | 131.30, 51.91 | in | the reference current, 470 uA sunk into the pin (376 to 564 uA, The reference current IREF); the pin sits 0.74 V above ground at tt, 0.82 V at ss_cold |
| en | Metal4 | 131.30, 59.11 | in | enable, static 1.2 V logic, high = on |
| vdd | Metal4 | 319.67, 70.16 | supply | 1.2 V (1.08 to 1.32 V) |
| vss | Metal3 | 128.20, 43.91 | ground | ground and substrate |

Also labelled in the top cell, for probes only (not ports): vb, vcas, vbb, enb, mirror (the nets
between the blocks), damp (lna_decap's damped node), n1 (M1's drain) and sf (the follower's
source).

## Application circuit

What the benches put around the IP (benches/board.spice, benches/spec_fixture.spice,
cells/thurn.spice):

| part | value | where | note |
|---|---|---|---|
| Cdc | 10 pF, C0G 0402 | board, in series at the input | under 3 ohm at 5.9 GHz, absorbed in Lg |
| Csh | 0.3 pF, C0G 0402 | board, from Cdc's far end to the board's ground | with Lg an L-section that lifts the input's real part (21 ohm at ss_cold with RFOUT into the mixer alone) towards 50 ohm (Into the mixer alone) |
| Lg | 3.35 nH, Q 30 | board, Cdc to the RFIN pad | centred between the extraction's two bounds; 2.7 nH in the package, whose bond wire takes the rest (Integration); a board change, not a chip change |
| RFIN pad | 80 fF | chip | the fixture's rf_pad |
| Ls | 1.0 nH, Q 10 | chip, beside the core | feed: about 100 um of 10 um TopMetal2 (60 pH, 10 fF, 0.15 ohm); ground return 50 um to the vss ring (0.06 ohm); its DC resistance may be anything from 0.5 to 3.7 ohm (Integration) |
| Ld | 1.75 nH, Q 10 | chip, beside the core | from VDD to out; feed as Ls's; set by the tank's capacitance with Ct at its least |
| reference | 470 uA into iref | chip, from VDD | 376 to 564 uA holds the specification; needs 0.2 V or more of compliance below VDD; the pin sits 0.258 V or more below VDD at ss_cold |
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
| RFIN | 0.5 nH and 0.15 ohm | 0.5 mm of 25 um gold and its skin loss at 5.9 GHz; Lg on the board drops to 2.7 nH to absorb it |
| port 2 and the mixer | on the chip's ground | the mixer is on the chip |

In that package, on the extraction (rows pkg_* of signoff/thurn.toml, 0.1 to 20 GHz for K and B1):

| corner | S21 at 5.9 GHz | worst S11, 5.85-5.925 GHz | NF at 5.9 GHz | least K | least B1 |
|---|---|---|---|---|---|
| tt | 14.60 dB | -11.27 dB | 1.97 dB | 3.75 | 0.506 |
| ss_hot | 11.54 dB | -12.04 dB | 3.11 dB | 6.00 | 0.443 |
| ss_cold | 15.22 dB | -9.65 dB | 1.47 dB | 3.12 | 0.506 |
| ff_cold | 16.44 dB | -11.41 dB | 1.37 dB | 2.52 | 0.543 |

and on the upper bound of the extraction in the same package (rows upper_pkg_*): S21 10.43 dB
at ss_hot (13.78 dB at tt), S11 -11.41 dB at ss_cold, NF 3.84 dB at ss_hot (2.49 dB at tt), K 2.72
or more. The package costs 1.9 dB of S21 at tt (16.51 dB without it): the 0.2 nH of ground in
Ls's return and vdd's 1 nH lower the gain. The tightest margin is the upper bound's S21 at ss_hot
(0.43 dB); the lower bound's S11 at ss_cold has 1.65 dB.

With RFOUT into the mixer alone (port 2 at 1 Mohm beside the mixer's input, the way the IP is
used) the worst S11 over the band reads -10.11, -11.21, -8.62 and -9.87 dB on the extraction at
tt, ss_hot, ss_cold and ff_cold (row app_s11), and -10.51, -11.71, -8.48 and -8.80 dB on the upper
bound (row upper_app_s11): the board's Csh holds it (Into the mixer alone, below).

The shared ground inductance is the package's limit: sweeping it at tt (benches/package_ground.spice,
row pkg_ground_limit), the least K falls to 1 at 0.614 nH. At the other corners it fell to 1 at
0.811 nH (ss_hot), 0.667 nH (ss_cold) and 0.465 nH (ff_cold) on the core of commit df445f4
(`signoff sim signoff/thurn.toml package_ground`), not rerun on this core. Keep the chip's ground
under 0.46 nH to hold K above 1 at every corner; the rows hold at 0.2 nH.

A test chip with RFOUT on a pad needs an output ground of its own. With RFOUT through a 0.5 nH
bond wire to port 2 on the board and no on-chip mixer, port 2's return on the board's ground
puts the output's RF current through the shared 0.2 nH and the LNA oscillates: K 0.387 at tt
(0.225 at ss_cold). With port 2's return through its own 0.5 nH wire to the chip's vss, K is 3.81
at tt and 2.76 or more at the other corners, with S21 14.82 dB and S11 -10.10 dB at tt. These are
from one run of a deck of that case, outside the project (benches/package.spice with the RFOUT
pad, its bond wire and the two returns, `signoff sim` at the four corners on commit df445f4, on
the core before M2's widening and Csh; not rerun on this core); it is not a row.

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

Give the pin IREF from 376 to 564 uA (470 uA, -20% to +20%) over your reference's own corners:
the specification's rows hold over that range. M1's current is IREF's copy (about 78 uA of IREF
per mA of M1) and M4's follows it, so the gain, the match and the noise move with IREF, and the
range's ends are held as rows of their own in signoff/thurn.toml, the sp and noise benches with
IREF set there at every corner and the power bench at tt (rows iref_ends_*):

| row at the range's ends | limit | worst | where |
|---|---|---|---|
| S21 at 5.9 GHz | >= 10 dB | 12.90 dB | ss_hot, 376 uA |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -8.31 dB | ss_cold, 564 uA |
| least K, least B1 | > 1, > 0 | 2.78, 0.418 | ff_cold 564 uA, ss_hot 376 uA |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 3.11 dB | ss_hot, 376 uA |
| NF at 5.9 GHz, tt | <= 3.5 dB | 2.00 dB | 376 uA |
| supply power, tt | <= 18 mW | 15.51 mW | 564 uA |

The power at 564 uA reads 17.6 mW at ff_cold (`signoff sim signoff/thurn.toml power --at
iref=564u`); the specification's power row is typical. The project's own bias rows stay at
470 uA: M1's drain current 5.4 to 6.6 mA (5.98 to 6.09 mA over the corners, 5.51 to 6.43 mA
over 30 mismatch samples at ss_cold at 3 sigma) and M4's 3.6 to 4.4 mA, since both scale with
IREF and a range of IREF moves them by its own width (M1 4.78 to 4.91 mA at 376 uA and 7.15 to
7.28 mA at 564 uA). The pin's compliance (vdd less the pin, 0.2 V or more) holds over the range:
0.258 V at 470 uA and 0.230 V at 564 uA at ss_cold.

### Ls's DC resistance

The mirror's input devices Mb and Mn sit beside M1 with their sources on M1's source (src), so
M1's gate-source voltage is theirs whatever Ls's resistance; only their gates' RF is kept off src,
by Cfol. benches/bias_ls.spice writes Ls as the same 1.0 nH in series with a DC resistance rls
(the specification's benches keep the fixture's ind_chip, whose 3.7 ohm is its Q's loss kept at
DC): M1 reads 5.98 to 6.11 mA at the four corners with rls at 0.5 and at 3.7 ohm (row
core_current_ls; 6.045 and 6.040 mA at tt). A drawn spiral of 0.5 to 2 ohm at DC moves nothing.
The price is noise: Mb's and Mn's channel noise reaches M1's source, 0.074 of F - 1 at tt (NF
1.93 dB at tt; signoff/pending, nf_bias_cost). The headroom rows (Every device in saturation,
below) are run with rls at 2 ohm, a drawn spiral's.

### Lg and Ct for both bounds of the extraction

M1's gate charge is known between two bounds: the extraction that is signed off reads M1's gate
at 202.3 fF at tt (lna_core's gate bench), and the same extraction with the kit's overlap and
fringe estimate on every RF transistor (the upper bound) read 279.6 fF on the core of commit
df445f4 (M1 is drawn as it was there). The truth lies between, and so do the tank's and the
match's frequencies: at tt S11's minimum sits at 6.24 GHz on the lower bound and 5.55 GHz on the
upper, S21's peak at 6.26 and 5.63 GHz. Lg (3.35 nH, with Csh 0.3 pF) and the tank (Ct at its
least, 2.0 um, with Ld 1.75 nH) are centred between the bounds: the means are 5.895 and
5.945 GHz (rows s11_centre and s21_centre, bench centre). From `make centring`'s script
(sizing/centring.tcl, both bounds at tt, ss_hot, ss_cold and ff_cold), run as `tclsh
sizing/centring.tcl -jobs 4 -lg "3.25n 3.3n 3.35n 3.4n 3.45n" -ct "2.0u"` on commit 5a17a36:

| Lg | worst S11, signed off | worst S11, upper bound | worst S21, signed off | worst S21, upper bound |
|---|---|---|---|---|
| 3.25 nH | -7.99 dB | -14.63 dB | 13.32 dB | 12.02 dB |
| 3.30 nH | -8.45 dB | -14.13 dB | 13.37 dB | 11.98 dB |
| 3.35 nH (the board's) | -8.94 dB | -13.54 dB | 13.41 dB | 11.95 dB |
| 3.40 nH | -9.45 dB | -12.73 dB | 13.44 dB | 11.91 dB |
| 3.45 nH | -9.97 dB | -11.99 dB | 13.46 dB | 11.86 dB |

From 3.30 to 3.45 nH every point holds S11 <= -8 dB and S21 >= 10 dB on both bounds at every
corner; at the board's 3.35 nH the margins are 0.94 dB (the lower bound's S11 at ss_cold) and
1.95 dB (the upper bound's S21 at ss_hot). 3.45 nH has more margin in the fixture (1.86 dB) but
moves S11's centre to 5.82 GHz, near the row's 5.782 GHz; 3.35 nH is the centred choice. In the
package the board's Lg is 2.7 nH (its note in benches/package.spice gives the study: 2.6 to
2.8 nH on both bounds with RFOUT into the mixer alone).

### Into the mixer alone

Your RFOUT drives the mixer alone, not the fixture's 50 ohm beside it. benches/mixer_only.spice
takes the LNA's own two-port (port 2 at RFOUT, nothing beside it) and terminates it in the mixer
(500 ohm beside 200 fF). From `signoff sim signoff/thurn.toml mixer_only --corner C --samples 0`
at each corner, on the extraction:

| corner | gain into the mixer, 5.9 GHz | S22 in 50 ohm | output impedance | worst S11, mixer alone | least K | least B1 |
|---|---|---|---|---|---|---|
| tt | 19.76 dB | -9.53 dB | 25.0 - j2.1 ohm | -9.40 dB | 3.78 | 0.021 |
| ss_hot | 17.00 dB | -11.50 dB | 30.0 - j7.6 ohm | -10.84 dB | 5.99 | 0.029 |
| ss_cold | 20.25 dB | -7.95 dB | 21.4 - j1.0 ohm | -7.87 dB | 2.91 | 0.024 |
| ff_cold | 21.23 dB | -7.50 dB | 20.3 + j0.4 ohm | -8.84 dB | 2.68 | 0.015 |

The gain is RFOUT's voltage over the source's available voltage, the same measure as S21 in the
fixture, where 50 ohm beside the mixer takes 3.3 dB of it (16.51 dB at tt). K above 1 and B1
above 0 of the LNA's own two-port hold it stable into the mixer alone, or into any passive load;
B1's least is at 0.1 GHz, where Cout and Cdc leave both ports nearly lossless. Rows mixer_k and
mixer_b1 of signoff/thurn.toml hold K and B1 at every corner.

The output's load reaches the input through the cascode and Cgd: with the mixer alone the
input's real part falls, to about 21 ohm at the board's side of the bond wire at ss_cold, where
50 ohm beside the mixer gives 24 ohm (doc/failures.md 47). The board's Csh lifts it. In the
package, which is how the IP is used, S11 with RFOUT into the mixer alone is held at every corner
on both bounds (rows app_s11 and upper_app_s11, The package and its limits: -8.62 dB and
-8.48 dB at worst, at ss_cold). This table has no package: on the board's fixture Lg of 3.35 nH
the mixer-alone S11 reads -7.87 dB at ss_cold, 0.13 dB over -8 dB; it is not a row, and a
package-free assembly would take its own Lg (a longer Lg favours the lower bound's S11, Lg and
Ct for both bounds, above).

## Power-down

EN low pulls VB and VCAS to ground, sinks IREF to ground and opens the follower's supply switch.
The supply current then is the reference's own and at most 0.77 uA besides it (ff_cold at 125 C).
The switch that sinks IREF also holds the pin, and through Rx the mirror's gate, at 0.13 V or
less at ss and 125 C, so the mirror's copy Mn stays off (doc/failures.md 50). From EN rising, the
supply current settles within 1% in at most 8.2 us (ss_hot at 125 C). EN is
a static pin: drive it from your 1.2 V logic (the enable bench drives it with a 200 ns edge).

## Layout

thurn_core is 354.3 x 160.8 um (56,965 um^2, signoff's figure): lna_bias on the left, mirrored, its
cascodes and the lift facing lna_core; a channel of straps; lna_core, with the mirror's Mb and Mn
under the source bus at M1's centre, in M1's cell type with dummies; lna_load under the tank
strap; lna_buf on the right; lna_decap above lna_core and lna_load. It uses Metal1 to TopMetal1
and the MIM; TopMetal2 is free above it for your feeds and supplies. DRC (the kit's KLayout deck),
LVS and extraction are clean (`signoff run signoff/thurn_core.toml`, and each block's own).

![thurn_core layout](plots/layout.png)

## Performance

All figures below are from `signoff run` on every configuration in signoff/ (what `make
signoff` runs) on 2026-12-24 at commit 5a17a36 (the LNA's table, build/signoff/thurn/spec/
table.md): SIGNOFF PASS for the core (thurn_core.toml), lna_load, lna_bias and lna_decap;
SIGNOFF OPEN for the LNA (signoff/thurn.toml, on two bias cascodes' saturation rows, sat_mbc and
sat_mbf), for lna_core on its row gate_cg and for lna_buf on its row i_m4 (Open items, below);
every row of the specification is met. "Extracted" is the core drawn
whole and extracted (build/extracted_own/thurn_core.spice: Magic's capacitance, each RF transistor
kept as its drawn instance), with the top's spirals and feeds around it; "upper bound" is the same
netlist with the kit's overlap and fringe estimate on every RF transistor; "model" is the
Verilog-A model in the same fixture. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
worst-case passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C,
best-case passives).

### The specification

| row | limit | worst, extracted | where | margin | worst, upper bound |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical (290 K source) | <= 3.5 dB | 1.93 dB | tt | 1.57 dB | 2.40 dB |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 3.06 dB | ss_hot | 1.94 dB | 3.75 dB (ss_hot) |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.41 dB | ss_hot | 3.41 dB | 11.95 dB (ss_hot) |
| S11 over 5.85-5.925 GHz, every corner | <= -8 dB | -8.94 dB | ss_cold | 0.94 dB | -13.54 dB (ss_cold) |
| Rollett K, 0.1-20 GHz, every corner | > 1 | 2.88 | ff_cold | 1.88 | 2.94 (ff_cold) |
| B1, 0.1-20 GHz, every corner | > 0 | 0.442 | ss_hot | 0.442 | 0.421 (ss_hot) |
| supply power at 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW | tt | 4.98 mW | |
| model S21 against the transistors at 5.9 GHz, every corner | <= 0.5 dB | 0.046 dB | ss_cold | 0.454 dB | |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.20 dB | sample 14 | 6.20 dB | |
| supply power over 20 mismatch samples, tt | <= 18 mW | 13.75 mW | sample 12 | 4.25 mW | |
| NF, typical (stretch) | <= 3.0 dB | 1.93 dB | tt | 1.07 dB | 2.40 dB |
| IIP3 (stretch) | >= -10 dBm | -14.14 dBm | ff_cold | missed by 4.14 dB (-13.17 dBm at tt) | |

### At each corner

| corner | NF dB | S21 dB | worst S11 dB | least K | least B1 | model S21 error dB | model IIP3 dBm |
|---|---|---|---|---|---|---|---|
| tt | 1.93 | 16.51 | -10.62 | 4.10 | 0.506 | 0.044 | -13.17 |
| ss_hot | 3.06 | 13.41 | -11.62 | 6.57 | 0.442 | 0.043 | -11.61 |
| ss_cold | 1.42 | 17.34 | -8.94 | 3.16 | 0.506 | 0.046 | -14.12 |
| ff_cold | 1.34 | 18.40 | -10.47 | 2.88 | 0.543 | 0.045 | -14.14 |

On the upper bound (bench upper): NF 2.40, 3.75, 1.83, 1.73 dB; S21 15.28, 11.95, 16.98, 16.83 dB;
worst S11 -15.26, -16.07, -13.54, -13.61 dB; K 4.26, 6.94, 3.17, 2.94 (tt, ss_hot, ss_cold,
ff_cold).

![S21 at the four corners](plots/s21.png)
![S11 at the four corners](plots/s11.png)
![NF at the four corners](plots/nf.png)
![K and B1 at the four corners](plots/stability.png)

The curves are from `make plots` on 2026-12-24 at commit 5a17a36, on the same extraction
(plots/plots.toml); at 5.9 GHz they read the table's figures.

### The project's own rows

| row | limit | worst | where | margin | basis |
|---|---|---|---|---|---|
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.772 uA | ff_cold, 125 C | 0.228 uA | extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 8.19 us | ss_hot, 125 C | 1.81 us | extracted |
| M1's drain current | 5.4 to 6.6 mA | 5.975 mA (least), 6.093 mA (most) | ss_cold, ff_cold | 0.507 mA | extracted |
| M1's drain current, Ls's DC resistance 0.5 and 3.7 ohm | 5.4 to 6.6 mA | 5.975 mA, 6.110 mA | ss_cold 3.7 ohm, ff_cold 0.5 ohm | 0.490 mA | extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.258 V | ss_cold | 58 mV | extracted |
| M1's drain current over 30 samples at 3 sigma, ss_cold | 5.4 to 6.6 mA | 5.512 mA, 6.432 mA | mean less and plus 3 sigma | 0.112 mA | extracted |
| IREF pin's compliance over 30 samples at 3 sigma, ss_cold | >= 0.2 V | 0.249 V | mean less 3 sigma | 49 mV | extracted |
| M4's drain current in the whole LNA | 3.6 to 4.4 mA | 3.801 mA (least), 4.338 mA (most) | ss_cold, ff_cold | 0.062 mA | extracted |
| M1's Vds less its Vdsat, Ls at 2 ohm DC | >= 30 mV | 41.2 mV | ss_cold | 11.2 mV | extracted |
| M4's Vds less its Vdsat | >= 30 mV | 46.4 mV | ss_hot | 16.4 mV | extracted |
| Mb, Mn, Mbb in saturation (Vds less Vdsat) | >= 0 | 31.4, 206.2, 37.9 mV | ss_hot | 31.4 mV | extracted |
| Mbc, Mbf in saturation (Vds less Vdsat) | >= 0 | -129.3, -363.6 mV | ff_cold | missed (Open items) | extracted |
| S11's minimum, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.895 GHz | tt | 113 MHz | both bounds |
| S21's peak, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.945 GHz | tt | 73 MHz | both bounds |
| package: K, B1, S11, S21, NF at every corner, NF at tt | as the specification's | 2.52, 0.443, -9.65 dB, 11.54 dB, 3.11 dB, 1.97 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 1.54 dB on S21 | extracted, package |
| package, upper bound: K, B1, S11, S21, NF, NF at tt | as the specification's | 2.72, 0.421, -11.41 dB, 10.43 dB, 3.84 dB, 2.49 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 0.43 dB on S21 | upper bound, package |
| package, RFOUT into the mixer alone: S11 | <= -8 dB | -8.62 dB | ss_cold | 0.62 dB | extracted, package |
| package, RFOUT into the mixer alone, upper bound: S11 | <= -8 dB | -8.48 dB | ss_cold | 0.48 dB | upper bound, package |
| shared ground inductance at which K falls to 1, tt | >= 0.3 nH | 0.614 nH | tt | 0.314 nH | extracted, package |
| into the mixer alone: K, B1 (0.1-20 GHz) | > 1, > 0 | 2.68, 0.015 | ff_cold | 0.015 on B1 | extracted |
| the IREF range's ends, 376 and 564 uA: the specification's rows | as the specification's | The reference current IREF, above | | 0.31 dB on S11 | extracted |
| transistors' IIP3 from two tones, tt (stretch) | >= -10 dBm | -13.62 dBm | tt | missed by 3.62 dB | extracted, transient |
| transistors' IIP3 from two tones, ss_cold (stretch) | >= -10 dBm | -14.81 dBm | ss_cold | missed by 4.81 dB | extracted, transient |
| the core's tank capacitance at out, tt (thurn_core.toml) | 330 to 359 fF | 341.9 fF | tt | 11.9 fF | extracted |
| one rppd of Riso's size against 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | one resistor |
| the sizing script against ngspice in ideal wiring: NF, f0, Rg | 0.5 dB, 2%, 10% | 0.21 dB, 0.76%, 0.008% | tt | | ideal wiring |

The drawn blocks' own rows (signoff/lna_*.toml, same run, at tt, ss_hot and ff_cold): M1's gate
resistance 6.08 to 6.46 ohm (1.6 to 16.6), M1's gate capacitance 194.9 to 208.7 fF against a floor
of 200 fF (missed at ss_hot on the extraction that the project signs off, which drops the gate's
overlap and fringe charge; signoff's own per-finger netlist read 246.6 to 259.1 fF on commit
df445f4; listed in signoff/pending), Ct and Rp 8.73 fF and 1355 ohm at tt, the follower's gain
-8.00 dB at ss_hot against -8 dB (a margin of 0.001 dB: M4's 14 um fingers load its source),
M4 4.11 to 4.50 mA with the bench's fixed 125 uA feed (4.50 mA at ff_cold over 4.4 mA, listed in
signoff/pending; 3.80 to 4.34 mA in the LNA drawn whole), the bias's headroom 0.334 V or more and
its current 348 to 352 uA, lna_decap's capacitance 11.44 pF and its impedance 6.73 ohm at most.

At the crossings outside the four corners (fast and slow with the other passives, the supply at
both ends, doc/crossings.md, `make crossings` on commit 5a17a36, the signed-off extraction only),
every LNA row that was run there holds: S21 13.72 dB or more, S11 -9.31 dB or less, NF 2.95 dB
or less, K 2.56 or more, M1 5.97 to 6.10 mA, M4 3.80 to 4.34 mA.

### Every device in saturation

The headroom bench (benches/headroom.spice) prints PSP's Vds less its Vdsat for each device that
carries the signal or sets a bias, from a settled transient with Ls's DC resistance at 2 ohm (a
drawn spiral's), on the extraction (mV):

| device | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| M1 (input) | 207.2 | 46.5 | 41.2 | 358.0 | sat_m1, 30 mV or more |
| M4 (follower's sink) | 241.8 | 46.4 | 104.0 | 409.0 | sat_m4, 30 mV or more |
| Mb (mirror, beside M1) | 179.5 | 31.4 | 31.6 | 298.8 | sat_mb, 0 or more |
| Mn (mirror's copy) | 376.9 | 206.2 | 213.0 | 551.3 | sat_mn |
| Mbb (M4's mirror) | 149.0 | 37.9 | 102.1 | 186.7 | sat_mbb |
| Mbc (Mb's cascode) | 29.3 | 180.0 | 310.4 | -129.3 | sat_mbc, missed |
| Mbf (VBB's cascode) | -240.3 | -129.5 | -8.6 | -363.6 | sat_mbf, missed |
| Mpd, Mpc, Mpx (the PMOS mirror) | 344.7, 602.4, 236.3 | 316.3, 414.8, 16.6 | 431.8, 438.7, 57.3 | 337.2, 777.0, 433.6 | none (the bench prints them) |

M2 holds 425 mV or more and M3 315 mV or more. Mpx, the lift's source, keeps the least margin of
the PMOS mirror, 16.6 mV at ss_hot. M1's margin comes from M2's width (16 x 12
fingers: its lower Vgs leaves M1 more of the supply; 16 x 9 fingers gave 9 mV at ss_hot) and M4's
from its 14 um fingers (5 um: -56 mV at ss_hot); doc/failures.md 46.

### Noise

The noise bench splits F - 1 by where the noise comes from (benches/noise_shares.tcl). At tt on
the extraction: Lg 0.117 (with Csh's transform), M1 0.116, M2 0.102, the bias 0.074 (Mb, Mn and
Mpx through Cfol into M1's source), the tank 0.071, the follower 0.039, Ls and its feeds 0.032,
Riso 0.008, of F - 1 = 0.560 (1.93 dB). Two choices of this core cost noise for a row each: M2
at 16 x 12 fingers for M1's headroom (its capacitance on n1 takes M2's share from 0.076 to 0.102)
and the board's Csh for the match with RFOUT into the mixer alone (0.18 dB at tt; doc/failures.md
47).

### Linearity

The two-tone transient on the extracted transistors (benches/two_tone.tcl, tones at 5.88 and
5.92 GHz, -40 and -30 dBm each) gives an IIP3 of -13.62 dBm at tt, with IM3 rising 3.09 dB per
dB, and -14.81 dBm at ss_cold, the highest-gain slow corner; at the tank, ahead of the follower,
-9.26 and -11.06 dBm. This misses the stretch figure of -10 dBm. The model reads -13.17 dBm at tt
(-8.96 dBm at its tank), within 0.45 dB of the transistors, and -14.14 to -11.61 dBm over the
corners, so the stretch row on the model misses too, at every corner:

| corner | model IIP3 | transistors' IIP3 (two tones) | the transistors' at the tank |
|---|---|---|---|
| tt | -13.17 dBm | -13.62 dBm | -9.26 dBm |
| ss_hot | -11.61 dBm | not run | |
| ss_cold | -14.12 dBm | -14.81 dBm | -11.06 dBm |
| ff_cold | -14.14 dBm | not run | |

Into the mixer alone (two_tone bench with -load mixer, bench two_tone_mixer, `signoff sim
signoff/thurn.toml two_tone_mixer --corner tt,ss_cold` on commit 5a17a36): -12.91 dBm at tt and
-14.24 dBm at ss_cold, with 19.8 and 20.3 dB of voltage gain into the mixer.

Most of the loss is in the follower: a class-A follower of 4 mA into about 45 ohm swings 0.18 V
at most, an output IP3 near +3 dBm. Three attempts are recorded in doc/failures.md 53: M1's
headroom (the core as drawn, above), the follower's sink at 6 mA (-11.77 dBm at tt, but it costs
the upper bound's package S21 at ss_hot and the power at the IREF range's top), and a tank
resistor of positive temperature coefficient for less spread of the gain (within 0.3 dB). None
reaches -10 dBm; the gain at the cold corners (17.3 to 18.4 dB) against ss_hot's margin in the
package is the limit.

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

How well it agrees (the sign-off run): S21 at 5.9 GHz within 0.046 dB at every corner; at tt,
within 0.13 dB over the 5.8-6.0 GHz band, 0.32 dB over 5.6-6.2 GHz, and 2.26 dB at most from 3
to 9 GHz (the model is flatter off the band; the plot below; the model bench's S21 sweeps in its
run folder). Its NF equals the transistors' at 5.9 GHz by construction (gamma is fitted to it),
except at ff_cold, where the other sources already exceed the transistors' noise, gamma stops at
0 and the model reads 0.006 dB high. Its IIP3 is within 0.45 dB of the transistors' two-tone at
tt and 0.69 dB at ss_cold (Linearity, above); at ss_hot and ff_cold the model's IIP3 stands
unchecked against the transistors.

Know what the agreement rests on. The model's S21 at 5.9 GHz holds through one fitted scale,
alpha, the tank's current over the channel's (1.155 at tt, thurn_lna.va's default); with alpha at
1 the design review found the model about 1.25 dB off (design review, R28; not rerun here). Off
5.9 GHz, at the band's edges 5.85 and 5.925 GHz, the model's S21 lies within 0.059 to 0.070 dB of
the transistors' at the four corners (row model_s21_edges; `signoff sim signoff/thurn.toml model`
at the four corners on commit c576476). The model is not fitted to the match: the
design review put its S11 minimum at 5.67 GHz against the transistors' 5.93 GHz (R28; not rerun
here), so use it for gain, noise and linearity in the band, not for the input match.

![The model's S21 against the transistors'](plots/s21_model.png)

To use it:
1. `make model` compiles it with OpenVAF into build/model/thurn_lna.osdi.
2. In ngspice, load it with `pre_osdi build/model/thurn_lna.osdi` in the deck's `.control`
   section (or an `osdi` line in a .spiceinit), and place it as `N1 rfin rfout 0 lna`.
3. Take the parameter card of your corner from the model bench's run folder
   (build/signoff/thurn/spec/model/CORNER/model.spice), or print the fitted values with
   `signoff sim signoff/thurn.toml model --corner CORNER --samples 0`. At tt:

```
.model lna thurn_lna rg=20.080832 cgs=8.0264782e-14 cp=1.2261296e-13 ls=1.06e-09 rls=3.9170793
+ gm1=0.036990141 gm2=0.056724986 gm3=-0.057921712 tau=8.6518097e-12 alpha=0.91134576
+ rt=363.6864 lt=1.8680793e-09 ct=3.434549e-13 af=0.67298235 rout=25.024779 lout=2.7318922e-10
+ cout=2.2e-12 g3o=0.00033703388 c3o=3.5379095e-14 f3=-1.1555723 gamma=0.097262101
```

The model stands for the chip between the RFIN pad and RFOUT: put your board (Cdc, Lg) and the
pad's capacitance in front of it, as benches/board.spice and the fixture's rf_pad do. Its
voltages are deviations from the operating point: it has no supply, bias or EN pin.

## Open items

signoff/pending lists what is not met, printed by CI:
- Two bias cascodes out of saturation: Mbc (Mb's cascode, its drain the IREF pin) at ff_cold,
  -129 mV, and Mbf (VBB's cascode) at every corner, -8.6 to -364 mV. Both are analysed in
  doc/failures.md 46: Mbc's drain is fixed a Vgs above src while its source rises with vdd; Mbf's
  drain is Mbb's Vgs while its source must follow M4's drain. M1, M2, Mb, Mn, M3, M4 and Mbb hold
  their margins at every corner, and the currents they set (M1's, M4's) meet their rows.
- lna_buf's M4 current on the block alone at ff_cold (4.50 mA against 4.4 mA, with a fixed feed),
  from Mbf's triode; 3.80 to 4.34 mA in the LNA drawn whole.
- The IIP3 stretch figure, on the transistors (tt and ss_cold) and on the model, after three
  attempts (Linearity).
- M1's gate capacitance on the project's extraction (gate_cg); resistor bodies in LVS ('tool:');
  M2's noise share (0.102 of F - 1 at tt against an aim of 0.06) and the noise that the mirror on
  M1's source adds (nf_bias_cost), aims of the project's; the specification's 3.5 dB holds.
- The switched gain step of the specification's later release (gain_step), not built.
