# Thurn: 5.9 GHz low-noise amplifier, IHP SG13G2

Thurn is the low-noise amplifier of a V2X receiver at 5.9 GHz, delivered as hard IP: a drawn core
(thurn_core, 462.5 x 160.8 um) that you place beside two on-chip spirals, Ls (1.0 nH) and Ld
(1.70 nH), with an off-chip inductor Lg and a shunt capacitor Csh on your board. It is built in
IHP SG13G2 with sg13_lv MOS on one 1.2 V supply and works from 1.08 to 1.32 V and -40 to 125 C.
At typical it gives 17.1 dB of gain and 2.10 dB of noise figure for 13.0 mW on the extraction
that is signed off, and 15.0 dB and 2.68 dB on the upper bound of that extraction (Lg and Ct for
both bounds of the extraction, below). A static pin, lowgain, switches in a gain step for strong
signals and nearby transmitters: 13.3 to 14.2 dB over the corners on the signed-off extraction,
while on the upper bound of that extraction the step falls under 12 dB at every corner, so the
step on silicon may be under 12 dB (The gain step, below). A tone at RFIN stronger than the
largest input that the transistors take within the kit's 1.6 V (The largest input, below) must be
limited ahead of the LNA; -10 dBm exceeds it in either mode. Every transistor that carries the
signal or sets its bias stays in saturation at every corner in both gain modes, with two bias
cascodes as the exceptions listed under Open items.

This page tells you how to connect it, what it needs around it (package, decoupling, reference,
Lg), what it does at each corner in either gain mode and how to simulate it, in your own netlist
or with its Verilog-A model. Unless a line names another run, a figure here is from the sign-off
run of 2026-12-25 on commit 402d475: `.ci/run` on a clean clone, which runs `make test` and with
it `signoff run` on every configuration in signoff/ (the LNA's table is
build/signoff/thurn/spec/table.md), on the extraction. The circuits, layouts and sign-off
configurations have not changed since that commit but for the enable bench's integration step
(Power-down, below), whose figures name their own run.

## Block diagram

```
 your board                      your chip
 50 ohm - Cdc -+- Lg ---- RFIN --+-- M1 (96 fingers) -- n1 -+- M2a (VCAS) ---------+-- tank -- M3 follower -- Cout -- RFOUT -- mixer
        10 pF  |  3.45 nH        |   gate fed from VB       +- M2b (VCASH) --------+   |       (supply switch)
              Csh 0.3 pF         |   through Riso           +- M2c (VCASL) -- Rdc2, Cdc2 to VDD
               |                src --- Ls 1.0 nH --- ground                           +-- Ct, Rp to VDD (on chip)
             ground              +-- Mb, Mn beside M1 (gate on src through Cfol)       +-- out --- Ld 1.70 nH --- VDD
 IREF 470 uA --> bias: Mb's cascode, the lift Ix Rx, VB, VCAS, VBB (the follower's sink)
 EN (static) --> bias and follower on; low: every current off but IREF (sunk to ground) and leakage
 lowgain (static) --> high gain (low): VCASH at VDD, VCASL at 0 V; low gain (high): VCASH at 0 V, VCASL at VDD
 VDD -- lna_decap (3.8 pF, and 7.6 pF behind 20.6 ohm) -- VSS
```

The blocks inside thurn_core, each a subcircuit in cells/ and a Magic script in layout/:

| block | holds |
|---|---|
| lna_core | M1, 16 RF cells of 6 fingers of 1 um / 0.13 um at 6 mA; the cascode M2 in three groups on n1, each of 12-finger cells and one 6-finger half cell (16 cells' width conducts in either mode): M2a 3.5 cells (gate VCAS, drain on the tank), M2b 12.5 cells (gate VCASH, drain on the tank), M2c 12.5 cells (gate VCASL, drain to VDD through Rdc2, rsil 8 ohm in all, with Cdc2, 5 pF of MIM, its own decoupling); the mirror's Mb (8 fingers) and Mn (3 fingers) in M1's cell type beside M1's centre, with dummies, sources on src; Cfol 1 pF (their gate to src); Riso (VB to M1's gate); Cvcas 1 pF, Cvcash 4 pF and Cvcasl 1 pF of MIM beside M2 |
| lna_load | Ct (MIM, 2.0 um) and Rp (rppd 1 x 6 um, 1.61 kohm with its heads) from the tank to VDD |
| lna_buf | follower M3 (96 fingers), sink M4 (32 fingers of 14 um at L 0.5 um, 4 mA), supply switch Mhd with 2 pF of decoupling, series Cout 2.2 pF |
| lna_bias | Mb's cascode Mbc, the lift Ix Rx below the mirror's gate, Rf-Cf to VB, VCAS switch and filter (10 kohm into 2 pF), the PMOS mirror on Mn's drain, VBB (Mbb under Mbf, a replica of M3), EN inverter and pull-downs; the gain step's static CMOS logic (lowgain's inverter and two NANDs with EN), VCASH's and VCASL's drivers (an inverter from VDD, then 10 kohm into their capacitors in lna_core) and Mpcs, the PMOS mirror's 15th finger into VBB, switched in at high gain only |
| lna_decap | Crf 3.8 pF of MIM across VDD and VSS; Cdamp 7.6 pF of MIM behind Rdamp (rppd, 20.6 ohm) |

## Pins

Positions are the labels' centres from the cell's lower-left corner (`make layout`,
build/gds/thurn_core.gds, read with KLayout's Python module on commit 402d475); each pin is a
labelled port on the metal named.

| pin | metal | x, y (um) | direction | what you connect |
|---|---|---|---|---|
| rfin | TopMetal1 | 265.84, 43.91 | in | the RFIN pad; DC sits at VB (0.7 to 0.9 V over the corners) through Riso, so AC-couple it (Cdc on the board) |
| src | Metal3 | 265.84, 39.91 | RF | Ls's upper end (M1's sources, and the mirror's) |
| out | Metal5 | 395.80, 50.12 | RF | Ld's lower end (the tank); Ld's other end to VDD |
| rfout | Metal5 | 427.92, 14.05 | out | the mixer's input; AC-coupled on chip (Cout) |
| iref | Metal4 | 131.30, 51.91 | in | the reference current, 470 uA sunk into the pin (376 to 564 uA, The reference current IREF); the pin sits 0.74 V above ground at tt, 0.82 V at ss_cold |
| en | Metal4 | 131.30, 59.11 | in | enable, static 1.2 V logic, high = on |
| lowgain | Metal4 | 131.30, 47.11 | in | gain mode, static 1.2 V logic, low = high gain (the specification's mode), high = low gain (The gain step) |
| vdd | Metal4 | 427.92, 70.16 | supply | 1.2 V (1.08 to 1.32 V) |
| vss | Metal3 | 128.20, 43.91 | ground | ground and substrate |

Also labelled in the top cell, for probes only (not ports): vb, vcas, vcash, vcasl, vbb, enb,
mirror (the nets between the blocks), damp (lna_decap's damped node), n1 (M1's drain) and sf (the
follower's source).

## Application circuit

What the benches put around the IP (benches/board.spice, benches/spec_fixture.spice,
cells/thurn.spice):

| part | value | where | note |
|---|---|---|---|
| Cdc | 10 pF, C0G 0402 | board, in series at the input | under 3 ohm at 5.9 GHz, absorbed in Lg |
| Csh | 0.3 pF, C0G 0402 | board, from Cdc's far end to the board's ground | with Lg an L-section that lifts the input's real part towards 50 ohm with RFOUT into the mixer alone (Into the mixer alone) |
| Lg | 3.45 nH, Q 30 | board, Cdc to the RFIN pad | set between the extraction's two bounds and for both gain modes' match (Lg and Ct for both bounds of the extraction); 2.8 nH in the package, whose bond wire takes the rest (Integration); a board change, not a chip change |
| RFIN pad | 80 fF | chip | the fixture's rf_pad |
| Ls | 1.0 nH, Q 10 | chip, beside the core | feed: about 100 um of 10 um TopMetal2 (60 pH, 10 fF, 0.15 ohm); ground return 50 um to the vss ring (0.06 ohm); its DC resistance may be anything from 0.5 to 3.7 ohm (Integration) |
| Ld | 1.70 nH, Q 10 | chip, beside the core | from VDD to out; feed as Ls's; set by the tank's capacitance with Ct at its least (362 fF at tt, thurn_core's row tank_c) |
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
| RFIN | 0.5 nH and 0.15 ohm | 0.5 mm of 25 um gold and its skin loss at 5.9 GHz; Lg on the board drops to 2.8 nH to absorb it |
| port 2 and the mixer | on the chip's ground | the mixer is on the chip |

In that package, on the extraction, at high gain (rows pkg_* of signoff/thurn.toml, 0.1 to
20 GHz for K and B1):

| corner | S21 at 5.9 GHz | worst S11, 5.85-5.925 GHz | NF at 5.9 GHz | least K | least B1 |
|---|---|---|---|---|---|
| tt | 15.61 dB | -13.59 dB | 2.10 dB | 4.19 | 0.510 |
| ss_hot | 12.07 dB | -14.57 dB | 3.34 dB | 6.96 | 0.447 |
| ss_cold | 16.50 dB | -11.24 dB | 1.58 dB | 3.34 | 0.510 |
| ff_cold | 17.80 dB | -13.73 dB | 1.45 dB | 2.77 | 0.547 |

and on the upper bound of the extraction in the same package (rows upper_pkg_*): S21 10.18 dB
at ss_hot (13.82 dB at tt), S11 -12.90 dB at ss_cold, NF 4.23 dB at ss_hot (2.73 dB at tt), K 3.05
or more. The package costs 1.5 dB of S21 at tt (17.13 dB without it): the 0.2 nH of ground in
Ls's return and vdd's 1 nH lower the gain. The tightest margin is the upper bound's S21 at ss_hot
(0.18 dB); the lower bound's S11 at ss_cold has 3.24 dB. The package's rows at low gain are under
The gain step, below.

With RFOUT into the mixer alone (port 2 at 1 Mohm beside the mixer's input, the way the IP is
used) the worst S11 over the band reads -12.07, -13.69, -9.81 and -11.49 dB on the extraction at
tt, ss_hot, ss_cold and ff_cold (row app_s11), and -11.60, -13.02, -9.49 and -9.74 dB on the upper
bound (row upper_app_s11): the board's Csh holds it (Into the mixer alone, below).

The shared ground inductance is the package's limit: sweeping it at tt (benches/package_ground.spice,
row pkg_ground_limit), the least K falls to 1 at 0.566 nH. At the other corners it fell to 1 at
0.811 nH (ss_hot), 0.667 nH (ss_cold) and 0.465 nH (ff_cold) on the core of commit df445f4
(`signoff sim signoff/thurn.toml package_ground`), before the gain step; not rerun on this core.
Keep the chip's ground well under 0.46 nH; the rows hold at 0.2 nH.

A test chip with RFOUT on a pad needs an output ground of its own. With RFOUT through a 0.5 nH
bond wire to port 2 on the board and no on-chip mixer, port 2's return on the board's ground
puts the output's RF current through the shared 0.2 nH and the LNA oscillates: K 0.387 at tt
(0.225 at ss_cold). With port 2's return through its own 0.5 nH wire to the chip's vss, K is 3.81
at tt and 2.76 or more at the other corners, with S21 14.82 dB and S11 -10.10 dB at tt. These are
from one run of a deck of that case, outside the project (benches/package.spice with the RFOUT
pad, its bond wire and the two returns, `signoff sim` at the four corners on commit df445f4, on
the core before M2's widening, Csh and the gain step; not rerun on this core); it is not a row.

### Decoupling

lna_decap, drawn above lna_core, holds 11.4 pF of MIM between vdd and vss in 9,517 um^2 (7,569 um^2
of MIM): Crf, 3.8 pF straight across (7 ohm at 5.9 GHz), which returns the tank's and the
follower's RF current on the chip; and Cdamp, 7.6 pF behind Rdamp (rppd, 20.6 ohm, near the
loop's characteristic impedance sqrt(1.2 nH / 3.8 pF)). A bare capacitor resonates with the
package's 1.2 nH supply and ground loop: 10 pF with 0.5 ohm gave K 0.32 at 1.45 GHz and 30 pF
K 0.03 at 0.87 GHz (doc/failures.md 33); Rdamp damps that resonance. lna_decap's own rows hold its
capacitance (11.44 pF at tt) and its impedance (6.73 ohm at most, ff_cold; signoff/lna_decap.toml).
lna_core's Cdc2 (5 pF) sits behind Rdc2 (8 ohm) on M2c's drains, damped as Cdamp is. Decouple
your supply on the board as usual; do not add undamped capacitance on the chip between vdd and
vss, or rerun the package rows with it.

### The reference current IREF

Give the pin IREF from 376 to 564 uA (470 uA, -20% to +20%) over your reference's own corners:
the specification's rows hold over that range. M1's current is IREF's copy (about 78 uA of IREF
per mA of M1) and M4's follows it, so the gain, the match and the noise move with IREF, and the
range's ends are held as rows of their own in signoff/thurn.toml, the sp and noise benches with
IREF set there at every corner and the power bench at tt (rows iref_ends_*, high gain):

| row at the range's ends | limit | worst | where |
|---|---|---|---|
| S21 at 5.9 GHz | >= 10 dB | 13.14 dB | ss_hot, 376 uA |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -9.87 dB | ss_cold, 564 uA |
| least K, least B1 | > 1, > 0 | 2.76, 0.422 | ff_cold 564 uA, ss_hot 376 uA |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 3.41 dB | ss_hot, 376 uA |
| NF at 5.9 GHz, tt | <= 3.5 dB | 2.19 dB | 376 uA |
| supply power, tt | <= 18 mW | 15.51 mW | 564 uA |

The power at 564 uA read 17.6 mW at ff_cold on commit 5a17a36's core (`signoff sim
signoff/thurn.toml power --at iref=564u`; not rerun on this core); the specification's power row
is typical. The project's own bias rows stay at 470 uA: M1's drain current 5.4 to 6.6 mA (5.98 to
6.09 mA over the corners, 5.45 to 6.58 mA over 30 mismatch samples at ss_cold at 3 sigma) and M4's
3.6 to 4.4 mA (3.80 to 4.34 mA), since both scale with IREF and a range of IREF moves them by its
own width. The pin's compliance (vdd less the pin, 0.2 V or more) holds: 0.258 V at ss_cold
(0.242 V at 3 sigma over the mismatch samples).

### Ls's DC resistance

The mirror's input devices Mb and Mn sit beside M1 with their sources on M1's source (src), so
M1's gate-source voltage is theirs whatever Ls's resistance; only their gates' RF is kept off src,
by Cfol. benches/bias_ls.spice writes Ls as the same 1.0 nH in series with a DC resistance rls
(the specification's benches keep the fixture's ind_chip, whose 3.7 ohm is its Q's loss kept at
DC): M1 reads 5.98 to 6.11 mA at the four corners with rls at 0.5 and at 3.7 ohm (row
core_current_ls; 6.045 and 6.040 mA at tt). A drawn spiral of 0.5 to 2 ohm at DC moves nothing.
The price is noise: Mb's and Mn's channel noise reaches M1's source, 0.072 of F - 1 at tt (NF
2.10 dB at tt; signoff/pending, nf_bias_cost). The headroom rows (Every device in saturation,
below) are run with rls at 2 ohm, a drawn spiral's.

### Lg and Ct for both bounds of the extraction

M1's gate charge is known between two bounds: the extraction that is signed off reads M1's gate
at 201.6 fF at tt (lna_core's gate bench), and the same extraction with the kit's overlap and
fringe estimate on every RF transistor (the upper bound) read 279.6 fF on the core of commit
df445f4 (M1 is drawn as it was there). The truth lies between, and so do the tank's and the
match's frequencies: at tt the transistors' S11 minimum sits at 6.14 GHz on the lower bound
(the model bench, same run). Lg (3.45 nH, with Csh 0.3 pF) and the tank (Ct at its least, 2.0 um,
with Ld 1.70 nH) are set so that the means of the two bounds sit at 5.81 GHz for S11's minimum
and 5.88 GHz for S21's peak at tt (rows s11_centre and s21_centre, bench centre, within 2% of
5.9 GHz), and so that low gain's match holds on the lower bound: low gain moves the input's
resonance up (the tank's swing, 14 dB smaller, reaches M1's gate less through M2 and Cgd;
doc/failures.md 54), and the board's Lg sits at 3.45 nH, not the 3.35 nH that centres high gain
alone, for low gain's worst S11 of -8.49 dB at ff_cold (row low_s11) against -7.7 dB at 3.35 nH
(benches/board.spice gives that study, on commit 7cc463b's core). The cost is high gain's S11
centre, 5.81 GHz against the row's floor of 5.782 GHz.

From `make centring`'s script (sizing/centring.tcl, both bounds at tt, ss_hot, ss_cold and
ff_cold, high gain), run as `tclsh sizing/centring.tcl -jobs 3 -lg "3.35n 3.4n 3.45n 3.5n 3.55n"
-ct "2.0u"` on commit e233a1e (the circuits and layout of the sign-off run):

| Lg | worst S11, signed off | worst S11, upper bound | worst S21, signed off | worst S21, upper bound | S11's minimum at tt, lower / upper bound |
|---|---|---|---|---|---|
| 3.35 nH | -9.55 dB | -14.78 dB | 13.68 dB | 11.59 dB | 6.21 / 5.53 GHz |
| 3.40 nH | -10.12 dB | -14.58 dB | 13.71 dB | 11.57 dB | 6.18 / 5.51 GHz |
| 3.45 nH (the board's) | -10.71 dB | -14.29 dB | 13.74 dB | 11.54 dB | 6.14 / 5.48 GHz |
| 3.50 nH | -11.31 dB | -13.82 dB | 13.76 dB | 11.51 dB | 6.11 / 5.45 GHz |
| 3.55 nH | -11.91 dB | -13.08 dB | 13.77 dB | 11.47 dB | 6.07 / 5.42 GHz |

At high gain every point holds S11 <= -8 dB and S21 >= 10 dB on both bounds at every corner, by
1.47 dB or more (the upper bound's S21 at ss_hot); S21's peak sits at 6.18 and 5.58 GHz at tt on
the two bounds whatever Lg. Low gain's match decides Lg: at 3.35 nH its lower bound read -7.7 dB
(benches/board.spice), so the board takes 3.45 nH. In the package the board's Lg is 2.8 nH (its
note in benches/package.spice gives the study: 2.7 to 2.85 nH on both bounds, in both modes).

### Into the mixer alone

Your RFOUT drives the mixer alone, not the fixture's 50 ohm beside it. benches/mixer_only.spice
takes the LNA's own two-port (port 2 at RFOUT, nothing beside it) and terminates it in the mixer
(500 ohm beside 200 fF). At high gain, at each corner, on the extraction (bench mixer_only of the
sign-off run):

| corner | gain into the mixer, 5.9 GHz | S22 in 50 ohm | output impedance | worst S11, mixer alone | least K | least B1 |
|---|---|---|---|---|---|---|
| tt | 20.56 dB | -10.16 dB | 26.3 - j0.3 ohm | -11.50 dB | 3.94 | 0.021 |
| ss_hot | 17.49 dB | -12.48 dB | 31.7 - j6.8 ohm | -13.46 dB | 6.61 | 0.029 |
| ss_cold | 21.17 dB | -8.11 dB | 21.8 + j1.2 ohm | -9.26 dB | 2.87 | 0.024 |
| ff_cold | 22.23 dB | -7.72 dB | 20.9 + j2.9 ohm | -10.60 dB | 2.70 | 0.015 |

The gain is RFOUT's voltage over the source's available voltage, the same measure as S21 in the
fixture, where 50 ohm beside the mixer takes 3.4 dB of it (17.13 dB at tt). K above 1 and B1
above 0 of the LNA's own two-port hold it stable into the mixer alone, or into any passive load;
B1's least is at 0.1 GHz, where Cout and Cdc leave both ports nearly lossless. Rows mixer_k and
mixer_b1 of signoff/thurn.toml hold K and B1 at every corner.

The output's load reaches the input through the cascode and Cgd: with the mixer alone the
input's real part falls (doc/failures.md 47), and the board's Csh lifts it. In the package, which
is how the IP is used, S11 with RFOUT into the mixer alone is held at every corner on both bounds
and in both gain modes (rows app_s11, upper_app_s11, low_app_s11 and low_upper_app_s11: -9.49 dB
at worst at high gain, upper bound at ss_cold, and -8.76 dB at low gain, lower bound at ff_cold).

### The largest input

Keep a tone at RFIN under the levels below: above them some transistor passes the 1.6 V that the
kit's sg13_lv cards allow between two of its terminals (VGS_MAX, VGD_MAX and VDS_MAX, and
VGB_MAX, VDB_MAX and VSB_MAX for the pairs with the substrate). The level is a CW tone's
available power at 5.9 GHz from 50 ohm through the application circuit, at every corner:

| gain mode | largest input, Vgs, Vgd and Vds within 1.6 V | worst device there | largest input, all six pairs within 1.6 V | worst there |
|---|---|---|---|---|
| high gain | -16 dBm | an M2b instance's Vds, 1.547 V at ss_cold (1.611 V at -15 dBm) | -27 dBm | out against the substrate (M2's drains' Vdb, M3's Vgb), 1.587 V at ff_cold (1.624 V at -26 dBm) |
| low gain | -13 dBm | the off M2b's Vgd, 1.596 V at ff_cold (1.630 V at -12 dBm) | -14 dBm | out against the substrate, 1.571 V at ff_cold (1.602 V at -13 dBm) |

A -10 dBm tone exceeds these in either mode: at ff_cold it takes M2b's Vds to 1.887 V and M3's
Vgs to 1.553 V at high gain, and the off M2b's Vgd to 1.709 V at low gain. Limit a stronger
signal ahead of the LNA. The tank swings about VDD and above it while n1 stays low, so M2's
drain-source voltage (at low gain, the off M2b's drain-gate voltage) takes the swing; against
the substrate, out's DC at VDD leaves only 0.28 V of swing at 1.32 V, so at high gain the
substrate pairs bind first.

The run: one transient run of 2026-12-25, outside the sign-off, on the extraction of commit
b8618f7 (`make layout`; its circuits and layout are those of commit 402d475): the two-tone
bench's circuit (benches/two_tone.tcl: the noiseless 50 ohm source, the board's input, the 80 fF
pad, thurn, the mixer model with the 50 ohm port beside it, EN at VDD, lowgain static) driven
by one tone at 5.9 GHz whose envelope rises over 2 ns, 10 ns at steps of 1 ps at most, with
the peak of each terminal pair's voltage of each of the extraction's 86 MOS instances taken from
5 to 10 ns. It ran at ff_cold from -40 to -10 dBm in both modes (1 dB steps near each level
above), and at tt, ss_hot and ss_cold at -15 and -27 dBm at high gain (-16 and -17 dBm too at
ss_cold) and -13 and -14 dBm at low gain; at tt and ss_hot -15 dBm reads 1.448 and 1.233 V on
Vgs, Vgd and Vds at high gain, under the limit, and the peaks grow with the level. Not run: the
upper bound of the extraction, the package, RFOUT into the mixer alone and mismatch.

## Power-down

EN low pulls VB, VCAS, VCASH and VCASL to ground, whatever lowgain is, sinks IREF to ground and
opens the follower's supply switch. The supply current then is the reference's own and at most
0.860 uA besides it at high gain and 0.871 uA at low gain (ff_cold at 125 C). The switch that sinks IREF also holds the pin, and through Rx the mirror's
gate, at 0.13 V or less at ss and 125 C, so the mirror's copy Mn stays off (doc/failures.md 50).
From EN rising, the supply current settles within 1% in at most 8.20 us at high gain and 8.25 us at low gain (ss_hot at 125 C). EN is a static pin: drive
it from your 1.2 V logic (the enable bench drives it with a 200 ns edge).
The figures of this section are from the CI run of commit 8656e1d (`.ci/run` on a clean clone, 2026-12-25; all 16 points of the enable bench: the four corners, -40 and 125 C, both modes), with the EN deck as it now stands (backward Euler at 0.25 ns steps; doc/failures.md 59), on the circuit and layout of commit 402d475.

## Layout

thurn_core is 462.5 x 160.8 um (74,372 um^2): lna_bias on the left, mirrored, its cascodes and the
lift facing lna_core; a channel of straps; lna_core, with M2's row above M1 (M2c's cells continue
it on both sides, Cvcash's, Cvcas's, Cvcasl's and Cdc2's MIMs beside and under it) and the
mirror's Mb and Mn under the source bus at M1's centre, in M1's cell type with dummies; lna_load
under the tank strap; lna_buf on the right; lna_decap above lna_core. It uses Metal1 to TopMetal1
and the MIM; TopMetal2 is free above it for your feeds and supplies. DRC (the kit's KLayout deck),
LVS and extraction are clean (`signoff run signoff/thurn_core.toml`, and each block's own, in the
sign-off run).

![thurn_core layout](plots/layout.png)

## Performance

All figures below are from the sign-off run (commit 402d475, 2026-12-25; the LNA's table,
build/signoff/thurn/spec/table.md): SIGNOFF PASS for the core (thurn_core.toml), lna_load,
lna_bias and lna_decap; SIGNOFF OPEN for lna_core on its row gate_cg and for lna_buf on its row
i_m4; SIGNOFF FAIL for the LNA (signoff/thurn.toml) on one row alone, low_i_off, which the EN bench did
not measure at ff_cold, -40 C, low gain ('timestep too small'; the bench has been damped since and
meets it at every point, Power-down). Every other row of the LNA is met or stands in
signoff/pending: two bias cascodes' saturation rows in either mode (sat_mbc, sat_mbf, low_sat_mbc,
low_sat_mbf) and the IIP3 stretch figures (Open items, below). Every row of the specification is
met. "Extracted" is the core drawn whole and
extracted (build/extracted_own/thurn_core.spice: Magic's capacitance, each RF transistor kept as
its drawn instance), with the top's spirals and feeds around it; "upper bound" is the same
netlist with the kit's overlap and fringe estimate on every RF transistor; "model" is the
Verilog-A model in the same fixture. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C,
worst-case passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C,
best-case passives). The specification's rows are taken at high gain (lowgain low).

### The specification

| row | limit | worst, extracted | where | margin | worst, upper bound |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical (290 K source) | <= 3.5 dB | 2.10 dB | tt | 1.40 dB | 2.68 dB |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 3.32 dB | ss_hot | 1.68 dB | 4.16 dB (ss_hot) |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.74 dB | ss_hot | 3.74 dB | 11.54 dB (ss_hot) |
| S11 over 5.85-5.925 GHz, every corner | <= -8 dB | -10.71 dB | ss_cold | 2.71 dB | -14.29 dB (ff_cold) |
| Rollett K, 0.1-20 GHz, every corner | > 1 | 2.89 | ff_cold | 1.89 | 3.09 (ff_cold) |
| B1, 0.1-20 GHz, every corner | > 0 | 0.447 | ss_hot | 0.447 | 0.425 (ss_hot) |
| supply power at 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW | tt | 4.98 mW | |
| model S21 against the transistors at 5.9 GHz, every corner | <= 0.5 dB | 0.047 dB | ss_cold | 0.453 dB | |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.88 dB | sample 4 | 6.88 dB | |
| supply power over 20 mismatch samples, tt | <= 18 mW | 14.41 mW | sample 19 | 3.59 mW | |
| NF, typical (stretch) | <= 3.0 dB | 2.10 dB | tt | 0.90 dB | 2.68 dB |
| IIP3 (stretch) | >= -10 dBm | -15.34 dBm | ff_cold | missed by 5.34 dB (-14.04 dBm at tt) | |

### At each corner

| corner | NF dB | S21 dB | worst S11 dB | least K | least B1 | model S21 error dB | model IIP3 dBm |
|---|---|---|---|---|---|---|---|
| tt | 2.10 | 17.13 | -13.02 | 4.30 | 0.510 | 0.044 | -14.04 |
| ss_hot | 3.32 | 13.74 | -14.19 | 7.24 | 0.447 | 0.042 | -12.10 |
| ss_cold | 1.56 | 18.15 | -10.71 | 3.13 | 0.510 | 0.047 | -15.16 |
| ff_cold | 1.45 | 19.25 | -12.89 | 2.89 | 0.547 | 0.044 | -15.34 |

On the upper bound (bench upper): NF 2.68, 4.16, 2.06, 1.94 dB; S21 14.97, 11.54, 16.86, 16.56 dB;
worst S11 -15.99, -17.05, -14.59, -14.29 dB; K 4.66, 7.89, 3.32, 3.09 (tt, ss_hot, ss_cold,
ff_cold).

![S21 at the four corners](plots/s21.png)
![S11 at the four corners](plots/s11.png)
![NF at the four corners](plots/nf.png)
![K and B1 at the four corners](plots/stability.png)

The curves are from `make plots` on commit e544ab6 (the sign-off run's circuits and
layout; plots/plots.toml), on the same extraction; at 5.9 GHz they read the table's figures.

### The gain step

Drive lowgain high to take 13.3 to 14.2 dB of gain out (on the signed-off extraction; on its
upper bound the step falls under 12 dB at every corner, so on silicon it may be under 12 dB) when
the wanted signal is strong or a transmitter nearby drives the input: low gain keeps the match, the stability and M1's operating
point, costs no power, and raises IIP3 to about -1.6 dBm (on the transistors at tt), but its
noise figure is 8 to 14 dB. Use low gain for signals above about -60 dBm at the input: there, in
a 10 MHz V2X channel, the noise floor at low gain's worst NF in the package (12.82 dB at ss_hot)
is -174 + 70 + 12.8 = -91.2 dBm, 31 dB under the signal; at high gain the LNA's IIP3 of -14.5 dBm
(tt, transistors) is the limit on strong neighbours. lowgain is a static pin: change it between
packets, not within one.

How it works: M2 is split into three groups on n1, and the same width conducts in either mode, so
M1's current, its drain voltage and the match stay put. M2a (3.5 of 16 cells, gate at VCAS) always
carries its share into the tank. At high gain M2b (12.5 cells, gate at VCASH) carries the rest
into the tank and M2c (12.5 cells, gate at VCASL) is off; at low gain M2b is off and M2c takes
M2b's share past the tank into VDD, through Rdc2 and its own decoupling Cdc2. The tank then sees
3.5/16 of M1's signal current, a step of 20 log(16/3.5) = 13.2 dB on paper (sizing/lna_size.tcl,
`make sizing`); the extraction reads 13.33 to 14.22 dB over the corners. lna_bias's static CMOS
logic drives VCASH and VCASL from VDD through their own 10 kohm filters into 4 pF and 1 pF beside
M2 in lna_core (not from VCAS, whose charge would be shared and would drop M1's current;
design review R33); one rises as the other falls, so n1 is held throughout an edge. Mpcs, a 15th
finger of the follower's bias mirror, is switched in at high gain only: at low gain the tank
carries only M2a's current, its DC sits nearer VDD and M4 would draw more; without Mpcs low gain
drew more than high gain.

The gain step's rows at every corner, on the extraction (signoff/thurn.toml; low gain is lowgain
at VDD):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain step, S21 high less S21 low, 5.9 GHz | 12 to 18 dB | 13.87 | 13.33 | 13.74 | 14.22 |
| S21 at low gain, 5.9 GHz (no row; high gain's less the step) | | 3.26 dB | 0.40 dB | 4.41 dB | 5.03 dB |
| worst S11 at low gain, 5.85-5.925 GHz | <= -8 dB | -8.68 | -9.72 | -8.59 | -8.49 |
| least K, least B1 at low gain, 0.1-20 GHz | > 1, > 0 | 39.5, 0.502 | 63.2, 0.447 | 28.4, 0.503 | 26.7, 0.538 |
| NF at low gain, 5.9 GHz | <= 14 dB | 9.65 | 11.94 | 8.60 | 8.11 |
| time from lowgain's rise until M1's current is within 1% | <= 1 us | 0.064 us | 0.084 us | 0.084 us | 0.053 us |
| time from lowgain's fall until M1's current is within 1% | <= 1 us | 0.179 us | 0.249 us | 0.243 us | 0.140 us |
| supply current with EN low at low gain, less IREF, the more of -40 and 125 C (the EN deck's run, Power-down) | <= 1 uA | 0.232 uA | 0.064 uA | 0.064 uA | 0.871 uA |
| model IIP3 at low gain | >= -5 dBm (stretch 0 dBm) | -1.18 dBm | -0.41 dBm | -2.50 dBm | -1.67 dBm |
| model S21 at low gain against the transistors, 5.9 GHz / band edges | <= 0.5 dB | 0.043 / 0.062 | 0.043 / 0.071 | 0.043 / 0.057 | 0.042 / 0.056 |

At tt: the transistors' two-tone IIP3 at low gain is -1.63 dBm (row low_iip3, at least -5 dBm;
-30 dBm a tone, IM3 rising 3.03 dB per dB; -1.95 dBm at -20 dBm a tone; +2.64 dBm at the tank),
missing the 0 dBm stretch aim by 1.63 dB; low gain's supply power is 12.77 mW, 0.25 mW under
high gain's (row gain_step_power).

In the package and on the upper bound, at low gain (rows low_pkg_*, low_app_s11, low_upper_*):

| row at low gain | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| package: worst S11 | <= -8 dB | -8.97 | -9.95 | -8.91 | -8.84 |
| package, RFOUT into the mixer alone: worst S11 | <= -8 dB | -8.90 | -9.90 | -8.81 | -8.76 |
| package: NF | <= 14 dB | 10.75 | 12.82 | 9.62 | 9.32 |
| package: least K, least B1 | > 1, > 0 | 10.5, 0.502 | 22.1, 0.447 | 12.2, 0.503 | 6.87, 0.538 |
| upper bound: worst S11 | <= -8 dB | -25.14 | -24.12 | -23.15 | -25.02 |
| upper bound: NF | <= 14 dB | 10.58 | 13.04 | 9.50 | 9.00 |
| upper bound: least K, least B1 | > 1, > 0 | 42.3, 0.473 | 68.3, 0.423 | 29.4, 0.475 | 27.8, 0.507 |
| upper bound, package: worst S11 | <= -8 dB | -26.06 | -21.37 | -21.51 | -26.63 |
| upper bound, package, RFOUT into the mixer alone: worst S11 | <= -8 dB | -25.50 | -20.73 | -20.17 | -25.84 |
| upper bound, package: NF | <= 14 dB | 11.67 | 13.88 | 10.52 | 10.21 |
| upper bound, package: least K, least B1 | > 1, > 0 | 13.1, 0.474 | 27.3, 0.423 | 15.1, 0.475 | 8.66, 0.507 |

The tightest margins at low gain are the upper bound's NF in the package at ss_hot (0.12 dB under
14 dB) and the lower bound's S11 at ff_cold (0.49 dB). Low gain's noise is high because M2a's
channel noise reaches the tank directly once M2c holds n1 (design review R30): at tt M2's share of
F - 1 is 5.82 of 8.23 at low gain against 0.165 of 0.620 at high gain (bench noise). The half cell
in each group (3.5 cells in M2a, not 3) and Cdc2 at 5 pF (not 1 pF) bring the package's low-gain NF
at ss_hot from 15.3 to 12.8 dB (doc/failures.md 56); the step then is 13.3 dB at its least on the
signed-off extraction, 1.3 dB inside the row's 12 dB floor.

![S21 at low gain](plots/s21_low.png)
![NF at low gain](plots/nf_low.png)

### The project's own rows

At high gain; the low-gain rows are under The gain step, above.

| row | limit | worst | where | margin | basis |
|---|---|---|---|---|---|
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.860 uA | ff_cold, 125 C | 0.140 uA | extracted, the EN deck's run (Power-down) |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 8.20 us | ss_hot, 125 C | 1.80 us | extracted, the EN deck's run (Power-down) |
| M1's drain current | 5.4 to 6.6 mA | 5.975 mA (least), 6.094 mA (most) | ss_cold, ff_cold | 0.506 mA | extracted |
| M1's drain current, Ls's DC resistance 0.5 and 3.7 ohm | 5.4 to 6.6 mA | 5.975 mA, 6.110 mA | ss_cold 3.7 ohm, ff_cold 0.5 ohm | 0.490 mA | extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.258 V | ss_cold | 58 mV | extracted |
| M1's drain current over 30 samples at 3 sigma, ss_cold | 5.4 to 6.6 mA | 5.446 mA, 6.585 mA | mean less and plus 3 sigma | 0.015 mA | extracted |
| IREF pin's compliance over 30 samples at 3 sigma, ss_cold | >= 0.2 V | 0.242 V | mean less 3 sigma | 42 mV | extracted |
| M4's drain current in the whole LNA | 3.6 to 4.4 mA | 3.797 mA (least), 4.336 mA (most) | ss_cold, ff_cold | 0.064 mA | extracted |
| M1's Vds less its Vdsat, Ls at 2 ohm DC | >= 30 mV | 41.2 mV | ss_cold | 11.2 mV | extracted |
| M4's Vds less its Vdsat | >= 30 mV | 47.7 mV | ss_hot | 17.7 mV | extracted |
| Mb, Mn, Mbb, M2a, M2b in saturation (Vds less Vdsat) | >= 0 | 31.4, 206.2, 38.0, 426.8, 426.8 mV | ss_hot | 31.4 mV | extracted |
| Mbc, Mbf in saturation (Vds less Vdsat) | >= 0 | -129.3, -363.7 mV | ff_cold | missed (Open items) | extracted |
| S11's minimum, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.81 GHz | tt | 28 MHz | both bounds |
| S21's peak, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.88 GHz | tt | 98 MHz | both bounds |
| package: K, B1, S11, S21, NF at every corner, NF at tt | as the specification's | 2.77, 0.447, -11.24 dB, 12.07 dB, 3.34 dB, 2.10 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 1.66 dB on NF | extracted, package |
| package, upper bound: K, B1, S11, S21, NF, NF at tt | as the specification's | 3.05, 0.425, -12.90 dB, 10.18 dB, 4.23 dB, 2.73 dB | ff_cold, ss_hot, ss_cold, ss_hot, ss_hot, tt | 0.18 dB on S21 | upper bound, package |
| package, RFOUT into the mixer alone: S11 | <= -8 dB | -9.81 dB | ss_cold | 1.81 dB | extracted, package |
| package, RFOUT into the mixer alone, upper bound: S11 | <= -8 dB | -9.49 dB | ss_cold | 1.49 dB | upper bound, package |
| shared ground inductance at which K falls to 1, tt | >= 0.3 nH | 0.566 nH | tt | 0.266 nH | extracted, package |
| into the mixer alone: K, B1 (0.1-20 GHz) | > 1, > 0 | 2.70, 0.015 | ff_cold | 0.015 on B1 | extracted |
| the IREF range's ends, 376 and 564 uA: the specification's rows | as the specification's | The reference current IREF, above | | 1.87 dB on S11 | extracted |
| transistors' IIP3 from two tones, tt (stretch) | >= -10 dBm | -14.46 dBm | tt | missed by 4.46 dB | extracted, transient |
| transistors' IIP3 from two tones, ss_cold (stretch) | >= -10 dBm | -15.77 dBm | ss_cold | missed by 5.77 dB | extracted, transient |
| the model's S21 at 5.85 and 5.925 GHz against the transistors' | <= 0.5 dB | 0.075 dB | ss_hot | 0.425 dB | model, extracted |
| the core's tank capacitance at out, tt (thurn_core.toml) | 340 to 369 fF | 362.1 fF | tt | 6.9 fF | extracted |
| one rppd of Riso's size against 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | one resistor |
| the sizing script against ngspice in ideal wiring: NF, f0, Rg | 0.5 dB, 2%, 10% | 0.11 dB, 0.76%, 0.008% | tt | | ideal wiring |

The drawn blocks' own rows (signoff/lna_*.toml, same run, at tt, ss_hot and ff_cold): M1's gate
resistance 7.57 to 8.02 ohm (1.6 to 16.6), M1's gate capacitance 194.2 to 208.2 fF against a floor
of 200 fF (missed at ss_hot on the extraction that the project signs off, which drops the gate's
overlap and fringe charge; signoff's own per-finger netlist read 246.6 to 259.1 fF on commit
df445f4; listed in signoff/pending), Ct and Rp 8.87 fF and 1612 ohm at tt, the follower's gain
-7.999 dB at ss_hot against -8 dB (a margin of 0.001 dB: M4's 14 um fingers load its source),
M4 4.11 to 4.50 mA with the bench's fixed 125 uA feed (4.50 mA at ff_cold over 4.4 mA, listed in
signoff/pending; 3.80 to 4.34 mA in the LNA drawn whole), the bias's headroom 0.334 V or more and
its current 348 to 352 uA, lna_decap's capacitance 11.44 pF and its impedance 6.73 ohm at most.

At the crossings outside the four corners (fast and slow with the other passives, the supply at
both ends, doc/crossings.md, `make crossings` on commit 5a17a36, before the gain step; not rerun
on this core), every LNA row that was run there held: S21 13.72 dB or more, S11 -9.31 dB or less,
NF 2.95 dB or less, K 2.56 or more, M1 5.97 to 6.10 mA, M4 3.80 to 4.34 mA.

### Every device in saturation

The headroom bench (benches/headroom.spice) prints PSP's Vds less its Vdsat for each device that
carries the signal or sets a bias, from a settled transient with Ls's DC resistance at 2 ohm (a
drawn spiral's), on the extraction (mV), high gain first, then low gain where a device's figure
moves:

| device | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| M1 (input) | 207.2 | 46.6 | 41.2 | 358.0 | sat_m1, 30 mV or more |
| M1 at low gain | 207.3 | 46.5 | 41.1 | 358.1 | low_sat_m1, 30 mV or more |
| M2a, M2b (cascode, high gain) | 455.9 | 426.8 | 546.6 | 460.5 | sat_m2a, sat_m2b |
| M2a, M2c (cascode, low gain) | 486.0, 447.4 | 468.3, 411.7 | 568.7, 533.6 | 483.0, 455.8 | low_sat_m2a, low_sat_m2c |
| M4 (follower's sink) | 242.8 | 47.7 | 104.9 | 409.8 | sat_m4, 30 mV or more |
| M4 at low gain | 278.3 | 94.1 | 133.4 | 438.3 | low_sat_m4, 30 mV or more |
| Mb (mirror, beside M1), both modes | 179.5 | 31.4 | 31.6 | 298.8 | sat_mb, low_sat_mb |
| Mn (mirror's copy), both modes | 376.9 | 206.2 | 213.0 | 551.3 | sat_mn, low_sat_mn |
| Mbb (M4's mirror) | 149.0 | 38.0 | 102.3 | 186.7 | sat_mbb |
| Mbb at low gain | 152.3 | 46.8 | 111.6 | 187.7 | low_sat_mbb |
| Mbc (Mb's cascode), both modes | 29.3 | 180.1 | 310.4 | -129.3 | sat_mbc, low_sat_mbc, missed |
| Mbf (VBB's cascode) | -240.4 | -129.6 | -8.8 | -363.7 | sat_mbf, missed |
| Mbf at low gain | -246.6 | -140.1 | -16.4 | -368.2 | low_sat_mbf, missed |
| M3 (follower), high and low gain | 395.0, 374.3 | 313.8, 289.0 | 440.2, 429.8 | 419.6, 403.4 | none (the bench prints it) |
| Mpd, Mpc, Mpx (the PMOS mirror), high gain | 344.7, 602.4, 236.3 | 316.3, 414.9, 16.6 | 431.8, 438.8, 57.3 | 337.2, 777.1, 433.6 | none (the bench prints them) |

Mpx, the lift's source, keeps the least margin of the PMOS mirror, 16.6 mV at ss_hot in both
modes. M1's margin comes from M2's width (16 x 12 fingers: its lower Vgs leaves M1 more of the
supply; 16 x 9 fingers gave 9 mV at ss_hot) and M4's from its 14 um fingers (5 um: -56 mV at
ss_hot); doc/failures.md 46. M2c's drain sits under VDD by Rdc2's drop, as M2b's does by Ld's, so
n1 stays where it is in either mode.

### Noise

The noise bench splits F - 1 by where the noise comes from (benches/noise_shares.tcl). At tt on
the extraction, high gain: M2 0.165, Lg 0.121 (with Csh's transform), M1 0.116, the bias 0.072
(Mb, Mn and Mpx through Cfol into M1's source), the tank 0.071, the follower 0.037, Ls and its
feeds 0.030, Riso 0.009, of F - 1 = 0.620 (2.10 dB). Three choices of this core cost noise for a
row each: M2 at 16 x 12 fingers for M1's headroom, the gain step's M2c, which adds its 12.5 cells'
capacitance to n1 (M2's share 0.102 before the gain step, commit 5a17a36, against 0.165 now), and
the board's Csh for the match with RFOUT into the mixer alone (0.18 dB at tt; doc/failures.md 47).

### Linearity

The two-tone transient on the extracted transistors (benches/two_tone.tcl, tones at 5.88 and
5.92 GHz, -40 and -30 dBm each) gives an IIP3 of -14.46 dBm at tt, with IM3 rising 3.09 dB per
dB, and -15.77 dBm at ss_cold, the highest-gain slow corner; at the tank, ahead of the follower,
-10.39 and -12.38 dBm. This misses the stretch figure of -10 dBm. The model reads -14.04 dBm at tt
(-10.21 dBm at its tank), within 0.42 dB of the transistors, and -15.34 to -12.10 dBm over the
corners, so the stretch row on the model misses too, at every corner:

| corner | model IIP3 | transistors' IIP3 (two tones) | the transistors' at the tank |
|---|---|---|---|
| tt | -14.04 dBm | -14.46 dBm | -10.39 dBm |
| ss_hot | -12.10 dBm | not run | |
| ss_cold | -15.16 dBm | -15.77 dBm | -12.38 dBm |
| ff_cold | -15.34 dBm | not run | |

Into the mixer alone (two_tone bench with -load mixer, bench two_tone_mixer) the IIP3 read
-12.91 dBm at tt and -14.24 dBm at ss_cold on commit 5a17a36's core (`signoff sim
signoff/thurn.toml two_tone_mixer --corner tt,ss_cold`), before the gain step; no row uses that
bench and it was not rerun on this core.

Most of the loss is in the follower: a class-A follower of 4 mA into about 45 ohm swings 0.18 V
at most, an output IP3 near +3 dBm; and this core's gain is 0.6 dB higher at tt than before the
gain step (17.13 against 16.51 dB, Rp larger for the package's S21 on the upper bound). Three
attempts are recorded in doc/failures.md 53: M1's headroom, the follower's sink at 6 mA (-11.77
dBm at tt on commit 5a17a36's core, but it cost the upper bound's package S21 at ss_hot and the
power at the IREF range's top), and a tank resistor of positive temperature coefficient for less
spread of the gain (within 0.3 dB). None reaches -10 dBm; the gain at the cold corners against
ss_hot's margin in the package is the limit. For strong signals, use low gain (The gain step):
-1.63 dBm at tt on the transistors.

![Two tones on the transistors](plots/im3.png)

## The model

model/thurn_lna.va is a behavioural model of the chip with its spirals (thurn, EN on), between
rfin, rfout and ground, with the gain step's pin lowgain as a logic input. It carries:
- the input network as the match sees it: Rg, Cgs, the gate's other capacitance Cp, Riso, and Ls
  with its loss, so that the real part wT Ls comes from the model's own gm;
- the core's current i = gm1 v + gm2 v^2 + gm3 v^3 of the gate-source voltage, lagged by tau;
- the tank (R, L, C at out), with a third-order current g3o vo^3 and charge c3o vo^3 at out, and
  the share alpha of the channel's current that reaches it;
- the follower (gain af (vo + f3 vo^3), Rout, Lout, Cout);
- white noise in Rg, Riso, Ls's loss, the drain (4kT gamma gm1), the follower, and at the tank
  (4kT gc: 0 at high gain; at low gain gc_lo carries M2a's channel noise, which reaches the tank
  directly, doc/failures.md 57).

Each parameter has a twin ending in _lo for low gain; lowgain above vth_lg (0.6 V) selects them.
The model bench (model/model_bench.tcl, `signoff sim signoff/thurn.toml model --corner C`) fits
both sets at each corner on the extracted core through its ports: the tank's impedance at out, the
input network's gate-source voltage and impedance at 5.9 GHz, a DC sweep of the core's current
from rfin to src for gm1 to gm3, the follower's gain into its load, two tones driven into out with
the gate and source held (for g3o, c3o and f3), and the transistors' NF, which sets gamma (high
gain) and gc_lo (low gain). It then runs the model in the sp fixture in each mode and prints the
model's S21 against the transistors' and the model's IIP3 from its own two-tone transient.

How well it agrees (the sign-off run): S21 at 5.9 GHz within 0.047 dB at every corner at high
gain and 0.043 dB at low gain; at the band's edges, 5.85 and 5.925 GHz, within 0.075 dB at high
gain and 0.071 dB at low gain (rows model_s21, model_s21_edges, model_s21_low and
model_s21_edges_low). Its NF equals the transistors' at 5.9 GHz in both modes by construction
(gamma and gc_lo are fitted to it), when its `.noise` runs as step 4 of To use it says. Its IIP3 is within 0.42 dB of the transistors' two-tone at tt
and 0.61 dB at ss_cold at high gain, and 0.45 dB at tt at low gain (-1.18 against -1.63 dBm); at
ss_hot and ff_cold the model's IIP3 stands unchecked against the transistors. Its S11 minimum sits
within 12 to 31 MHz of the transistors' at the four corners in either mode (6.169 against
6.145 GHz at tt, high gain; 6.526 against 6.557 GHz, low gain; the model bench's s11_min_*
figures), and its S11 at 5.9 GHz within 0.17 dB at tt (-14.77 against -14.59 dB).

Know what the agreement rests on. The model's S21 holds through one fitted scale a mode, alpha,
the tank's current over the channel's (0.919 at tt at high gain, 0.201 at low gain); with alpha
at 1 the design review found the model about 1.25 dB off at high gain (design review, R28; not
rerun here). Use the model for gain, match, noise and linearity in the band; off the band it is
flatter than the transistors (the plot below; the model bench's S21 sweeps in its run folder).

![The model's S21 against the transistors'](plots/s21_model.png)

To use it:
1. `make model` compiles it with OpenVAF into build/model/thurn_lna.osdi.
2. In ngspice, load it with `pre_osdi build/model/thurn_lna.osdi` in the deck's `.control`
   section (or an `osdi` line in a .spiceinit), and place it as `N1 rfin rfout lowgain 0 lna`,
   with lowgain at 0 V for high gain or at 1.2 V for low gain.
3. Take the parameter card of your corner from the model bench's run folder
   (build/signoff/thurn/spec/model/CORNER/model.spice), or print the fitted values with
   `signoff sim signoff/thurn.toml model --corner CORNER --samples 0`. At tt (the sign-off run):

```
.model lna thurn_lna ls=1.06e-09 rls=3.9170793 gamma=0.31742774 rg=21.38972 cgs=9.0774384e-14
+ cp=1.1761137e-13 gm1=0.036990985 gm2=0.056728317 gm3=-0.057909186 tau=8.3604685e-12
+ alpha=0.91923757 rt=379.27311 lt=1.8348096e-09 ct=3.5956699e-13 g3o=0.00036101859
+ c3o=3.6801048e-14 af=0.68140819 f3=-1.1561176 rout=26.317915 lout=3.2334175e-10 cout=2.2e-12
+ gc=0 rg_lo=27.728892 cgs_lo=6.7279158e-14 cp_lo=1.0444741e-13 gm1_lo=0.036960369
+ gm2_lo=0.056501568 gm3_lo=-0.058820775 tau_lo=5.7044949e-12 alpha_lo=0.20084425
+ rt_lo=360.92048 lt_lo=1.7961143e-09 ct_lo=3.5200198e-13 g3o_lo=0.00039012938
+ c3o_lo=3.4936015e-14 af_lo=0.66607582 f3_lo=-1.2495952 rout_lo=24.828805 lout_lo=2.4033159e-10
+ cout_lo=2.2e-12 gc_lo=0.0090845007
```

4. Run the model's `.noise` in a deck of its own, or from `.control`: in ngspice 45 a `.ac` card
   over the band (for example `.ac lin 21 5.85G 5.95G`) ahead of `.noise` in the same batch deck
   makes the compiled model's noise analysis read a gain twice its AC gain, and the model's NF
   then reads low in both modes, while the transistors' NF in that deck is unchanged.

The model stands for the chip between the RFIN pad and RFOUT: put your board (Cdc, Lg) and the
pad's capacitance in front of it, as benches/board.spice and the fixture's rf_pad do. Its
voltages are deviations from the operating point: it has no supply, bias or EN pin, and its
lowgain input switches the mode at once, with none of the 0.25 us that the chip's bias takes.

## Open items

signoff/pending lists what is not met, printed by CI:
- The gain step on the upper bound of the extraction: under the project's 12 dB floor at every
  corner there, against 13.3 to 14.2 dB on the signed-off extraction (The gain step). No row
  sets low gain's S21 on that bound against high gain's, and the cause is not traced.
- Two bias cascodes out of saturation, in both gain modes: Mbc (Mb's cascode, its drain the IREF
  pin) at ff_cold, -129 mV, and Mbf (VBB's cascode) at every corner, -8.8 to -368 mV. Both are
  analysed in doc/failures.md 46: Mbc's drain is fixed a Vgs above src while its source rises with
  vdd; Mbf's drain is Mbb's Vgs while its source must follow M4's drain. M1, M2, Mb, Mn, M3, M4
  and Mbb hold their margins at every corner, and the currents they set (M1's, M4's) meet their
  rows.
- lna_buf's M4 current on the block alone at ff_cold (4.50 mA against 4.4 mA, with a fixed feed),
  from Mbf's triode; 3.80 to 4.34 mA in the LNA drawn whole.
- The IIP3 stretch figure, on the transistors (tt and ss_cold) and on the model, after three
  attempts (Linearity); low gain's 0 dBm stretch aim (-1.63 dBm on the transistors at tt).
- M1's gate capacitance on the project's extraction (gate_cg); resistor bodies in LVS ('tool:');
  M2's noise share (0.165 of F - 1 at tt against an aim of 0.06) and the noise that the mirror on
  M1's source adds (nf_bias_cost), aims of the project's; the specification's 3.5 dB holds.
