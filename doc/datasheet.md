# Thurn: 5.9 GHz low-noise amplifier, IHP SG13G2

Thurn is the low-noise amplifier of a V2X receiver at 5.9 GHz, delivered as hard IP: a drawn core
(thurn_core, 329.8 x 120.7 um) that you place beside two on-chip spirals, Ls (1.0 nH) and Ld
(2.0 nH), with one off-chip inductor Lg on your board. It is built in IHP SG13G2 with sg13_lv MOS
on one 1.2 V supply and works from 1.08 to 1.32 V and -40 to 125 C. At typical it gives 17.6 dB of
gain and 1.53 dB of noise figure for 12.5 mW, after extraction.

This page tells you how to connect it, what it does at each corner and how to simulate it, in
your own netlist or with its Verilog-A model.

## Block diagram

```
 your board                  your chip
 50 ohm - Cdc - Lg -- RFIN --+-- M1 (96 fingers) -- M2 cascode -- tank -- M3 follower -- Cout -- RFOUT -- mixer
          10 pF  3.25 nH     |   gate fed from VB     (VCAS)        |       (supply switch)
                             |   through Riso                       +-- Ct, Rp to VDD (on chip)
                           src --- Ls 1.0 nH --- ground point       +-- out --- Ld 2.0 nH --- VDD
                                                  (vsl joins here)
 IREF 220 uA --> bias: Mb beside M1 under a replica cascode; VB, VCAS, VBB (the follower's sink)
 EN (static) --> bias and follower on; low: every current off but IREF (sunk to ground) and leakage
```

The blocks inside thurn_core, each a subcircuit in cells/ and a Magic script in layout/:

| block | holds |
|---|---|
| lna_core | M1, 16 RF cells of 6 fingers of 1 um / 0.13 um at 6 mA; M2, 16 x 9 fingers, gate on VCAS; Riso (VB to M1's gate); Cvcas 2 pF |
| lna_load | Ct (MIM, 5.0 um) and Rp (rppd, 0.71 kohm) from the tank to VDD |
| lna_buf | follower M3 (96 fingers), sink M4 (L 0.5 um, 4 mA), supply switch Mhd with 2 pF of decoupling, series Cout 2.2 pF |
| lna_bias | Mb and its replica cascode, the lift of VB by M1's source drop, Rf-Cf to VB, VCAS switch and filter, VBB mirror, EN inverter and pull-downs |

## Pins

Positions are the labels' centres from the cell's lower-left corner (`make layout`,
build/gds/thurn_core.gds); each pin is a labelled port on the metal named.

| pin | metal | x, y (um) | direction | what you connect |
|---|---|---|---|---|
| rfin | TopMetal1 | 195.56, 34.91 | in | the RFIN pad; DC sits at VB (0.7 to 0.9 V over the corners) through Riso, so AC-couple it (Cdc on the board) |
| src | Metal3 | 195.56, 30.91 | RF | Ls's upper end (M1's sources) |
| vsl | Metal4 | 131.30, 30.91 | in | Ls's ground point: Mb's source returns there, so that Mb sees M1's source drop |
| out | Metal5 | 263.07, 41.12 | RF | Ld's lower end (the tank); Ld's other end to VDD |
| rfout | Metal5 | 295.19, 14.05 | out | the mixer's input; AC-coupled on chip (Cout) |
| iref | Metal4 | 131.30, 42.91 | in | the reference current, 220 uA sunk into the pin; the pin sits one Vgs above ground (0.76 V at tt, 0.85 V at ss_cold) |
| en | Metal4 | 131.30, 50.11 | in | enable, static 1.2 V logic, high = on |
| vdd | Metal4 | 295.19, 61.16 | supply | 1.2 V (1.08 to 1.32 V) |
| vss | Metal3 | 128.20, 34.91 | ground | ground and substrate |

Also labelled in the top cell, for probes only (not ports): vb, vcas, vbb, enb (the nets between
the blocks), n1 (M1's drain) and sf (the follower's source).

## Application circuit

What the benches put around the IP (benches/board.spice, benches/spec_fixture.spice,
cells/thurn.spice):

| part | value | where | note |
|---|---|---|---|
| Cdc | 10 pF, C0G 0402 | board, in series at the input | under 3 ohm at 5.9 GHz, absorbed in Lg |
| Lg | 3.25 nH, Q 30 | board, Cdc to the RFIN pad | tuned on the extraction at tt; a board change, not a chip change; 2.4 to 3.25 nH hold both bounds of the extraction (Integration) |
| RFIN pad | 80 fF | chip | the fixture's rf_pad |
| Ls | 1.0 nH, Q 10 | chip, beside the core | feed: about 100 um of 10 um TopMetal2 (60 pH, 10 fF, 0.15 ohm); ground return 50 um to the vss ring (0.06 ohm), with vsl joined there |
| Ld | 2.0 nH, Q 10 | chip, beside the core | from VDD to out; feed as Ls's |
| reference | 220 uA into iref | chip, from VDD | needs 0.2 V or more of compliance below VDD; the pin sits 0.227 V or more below VDD at ss_cold |
| load | 50 ohm port beside the mixer's input (200 fF with 500 ohm) | chip | the fixture's load_50 and mixer_in |

Keep the feeds to Ls and Ld as short as the budget above: the tank was centred with Ld's 60 pH
feed, and 10 pH more moves S21's peak down by about 0.25%. If your feeds differ, retune Lg on
the board first (S11), then, for the tank, Ct in cells/lna_load.spice (`make layout` redraws it).

## Integration

What you need to hold around the IP so that its figures hold where you use it.

### The package and its limits

To be written: the application case's package (vdd through 1 nH, 0.2 nH of ground shared by
every ground, RFIN through a 0.5 nH bond wire that Lg absorbs, port 2 and the mixer on the chip's
ground), its rows at every corner, and the shared ground inductance at which K first falls to 1.

### Decoupling

To be written: the on-chip decoupling between vdd and vss drawn in the core, its damping against
the supply's inductance, and what you add outside it.

### The reference current IREF

M1's current follows IREF (about 37 uA of IREF per mA of M1), and the pin rises with it, so IREF's
accuracy sets two rows: M1's drain current (5.4 to 6.6 mA) and the reference's compliance (vdd
less the pin, 0.2 V or more). From `signoff sim signoff/thurn.toml power --corner C --samples 0
--at iref=X`, X from 190 to 250 uA in steps of 5 uA, on the extraction (2026-12-24, the power
bench of commit 096d524):

| IREF | M1's current, tt | compliance, tt | M1's current, ss_cold | compliance, ss_cold |
|---|---|---|---|---|
| 190 uA | 5.22 mA (under 5.4) | 0.463 V | 5.22 mA (under 5.4) | 0.250 V |
| 200 uA | 5.49 mA | 0.455 V | 5.48 mA | 0.242 V |
| 220 uA | 6.02 mA | 0.440 V | 6.00 mA | 0.227 V |
| 240 uA | 6.55 mA | 0.425 V | 6.48 mA | 0.213 V |
| 245 uA | 6.68 mA (over 6.6) | 0.421 V | 6.59 mA | 0.209 V |
| 250 uA | 6.81 mA (over 6.6) | 0.418 V | 6.70 mA (over 6.6) | 0.206 V |

Between the sweep's points, M1's current row holds for IREF from 197 to 242 uA at tt and from
197 to 245 uA at ss_cold, and the compliance row holds over the whole sweep; so at these two
corners IREF may be 220 uA -10% to +10%. The other corners and mismatch narrow this: M1 reads
5.909 mA at ss_hot and 6.078 mA at ff_cold at 220 uA, and the least of 20 mismatch samples at
ss_cold reads 5.498 mA (the sign-off runs under Performance); M1's current being nearly proportional to
IREF, these leave IREF -8.6% at ss_hot, +8.6% at ff_cold, and only -1.8% for that sample. Give
the pin 220 uA within -1.8% and +8.6% over your reference's own corners, or run M1's current rows
again with your reference's spread.

### Lg for both bounds of the extraction

M1's gate charge is known between two bounds: the extraction that is signed off reads M1's gate
at 204 fF at tt, and the same extraction with the kit's overlap and fringe estimate on every RF
transistor (the upper bound, bench upper of signoff/thurn.toml) reads 279 fF (lna_core's gate
bench on each, 2026-12-24; the upper bound's at commit 97dba19). The truth lies between. From `make centring` (sizing/centring.tcl, both bounds at tt, ss_hot, ss_cold and
ff_cold, 2026-12-24, commit 97dba19), with the drawn Ct (5.0 um):

| Lg | worst S11, signed off | worst S11, upper bound | worst S21, signed off | worst S21, upper bound |
|---|---|---|---|---|
| 2.40 nH | -8.59 dB | -18.64 dB | 13.76 dB | 10.84 dB |
| 2.70 nH | -10.85 dB | -18.94 dB | 13.95 dB | 10.79 dB |
| 3.00 nH | -12.54 dB | -13.81 dB | 13.99 dB | 10.61 dB |
| 3.25 nH (the board's) | -12.22 dB | -10.81 dB | 13.92 dB | 10.38 dB |

Every point from 2.4 to 3.25 nH holds S11 <= -8 dB and S21 >= 10 dB on both bounds at every
corner; the thinnest margins are the upper bound's S21 at ss_hot (0.38 to 0.84 dB) and, at
2.4 nH, the signed-off S11 at ss_cold (0.59 dB). With the drawn Ct, the upper bound puts S21's
peak at 5.37 GHz at tt and the signed-off extraction at 5.91 GHz, since the follower's gate loads
the tank as M1's loads the match. Lg of 3.0 nH with Ct of 2.0 um would centre both (a margin of
1.60 dB in the same study); Ct is drawn at 5.0 um today, so keep the board's 3.25 nH.

### Into the mixer alone

Your RFOUT drives the mixer alone, not the fixture's 50 ohm beside it. benches/mixer_only.spice
takes the LNA's own two-port (port 2 at RFOUT, nothing beside it) and terminates it in the mixer
(500 ohm beside 200 fF). From `signoff sim signoff/thurn.toml mixer_only --corner C --samples 0`
at each corner (2026-12-24, commit 096d524), on the extraction:

| corner | gain into the mixer, 5.9 GHz | S22 in 50 ohm | output impedance | worst S11, mixer alone | least K | least B1 |
|---|---|---|---|---|---|---|
| tt | 21.73 dB | -13.13 dB | 32.4 + j4.6 ohm | -12.63 dB | 5.73 | 0.022 |
| ss_hot | 18.33 dB | -17.54 dB | 38.6 - j2.8 ohm | -12.58 dB | 9.06 | 0.031 |
| ss_cold | 22.94 dB | -12.24 dB | 31.7 + j8.2 ohm | -10.00 dB | 4.59 | 0.026 |
| ff_cold | 22.93 dB | -10.41 dB | 27.5 + j6.5 ohm | -12.04 dB | 4.38 | 0.016 |

The gain is RFOUT's voltage over the source's available voltage, the same measure as S21 in the
fixture, where 50 ohm beside the mixer takes 4.2 dB of it (17.56 dB at tt). K above 1 and B1
above 0 of the LNA's own two-port hold it stable into the mixer alone, or into any passive load;
B1's least is at 0.1 GHz, where Cout and Cdc leave both ports nearly lossless. Rows mixer_k and
mixer_b1 of signoff/thurn.toml hold K and B1 at every corner.

## Power-down

EN low pulls VB and VCAS to ground, sinks IREF to ground and opens the follower's supply switch.
The supply current then is the reference's own and at most 0.66 uA besides it (ff_cold at 125 C).
From EN rising, the supply current settles within 1% in at most 7.2 us. EN is a static pin: drive
it from your 1.2 V logic (the enable bench drives it with a 200 ns edge).

## Layout

thurn_core is 329.8 x 120.7 um (39,805 um^2, signoff's figure): lna_bias on the left, mirrored so
that Mb's row faces M1's row at the same height; a channel of straps; lna_core; lna_load under the
tank strap; lna_buf on the right. It uses Metal1 to TopMetal1 and the MIM; TopMetal2 is free above
it for your feeds and supplies. DRC (the kit's KLayout deck), LVS and extraction are clean
(`signoff run signoff/thurn_core.toml`).

![thurn_core layout](plots/layout.png)

## Performance

All figures below are from `signoff run signoff/thurn.toml` on 2026-12-24 at commit 2fdd82a
(its table, build/signoff/thurn/spec/table.md) and from `make signoff`, `signoff run` of every
configuration in signoff/, on the same day at commit 95d5b73 (the blocks' and the core's figures;
the LNA's rows read the same in both runs but for the model's IIP3, which changed with the model
at 2fdd82a):
SIGNOFF PASS for the LNA (signoff/thurn.toml), the core (thurn_core.toml), lna_load, lna_buf and
lna_bias; SIGNOFF OPEN for lna_core on its row gate_cg (below). "Extracted" is the core drawn
whole and extracted (build/extracted_own/thurn_core.spice: Magic's capacitance, each RF transistor
kept as its drawn instance), with the top's spirals and feeds around it; "model" is the Verilog-A
model in the same fixture. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, worst-case
passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C, best-case
passives).

### The specification

| row | limit | worst | where | margin | basis |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical (290 K source) | <= 3.5 dB | 1.53 dB | tt | 1.97 dB | extracted, .noise |
| NF at 5.9 GHz, every corner | <= 5.0 dB | 2.63 dB | ss_hot | 2.37 dB | extracted, .noise |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.92 dB | ss_hot | 3.92 dB | extracted |
| S11 over 5.85-5.925 GHz, every corner | <= -8 dB | -12.22 dB | ss_cold | 4.22 dB | extracted |
| Rollett K, 0.1-20 GHz, every corner | > 1 | 4.68 | ff_cold | 3.68 | extracted |
| B1, 0.1-20 GHz, every corner | > 0 | 0.659 | ss_hot | 0.659 | extracted |
| supply power at 1.2 V, 27 C, IREF included | <= 18 mW | 12.47 mW | tt | 5.53 mW | extracted |
| model S21 against the transistors at 5.9 GHz, every corner | <= 0.5 dB | 0.032 dB | ss_hot | 0.468 dB | model against extracted |
| S21 over 20 mismatch samples, tt | >= 10 dB | 17.12 dB | sample 3 | 7.12 dB | extracted |
| supply power over 20 mismatch samples, tt | <= 18 mW | 13.01 mW | sample 15 | 4.99 mW | extracted |
| NF, typical (stretch) | <= 3.0 dB | 1.53 dB | tt | 1.47 dB | extracted, .noise |
| IIP3 (stretch) | >= -10 dBm | -16.14 dBm | ss_cold | missed by 6.14 dB (-13.25 dBm at tt) | model (see Linearity) |

### At each corner

| corner | NF dB | S21 dB | worst S11 dB | least K | least B1 | model S21 error dB | model IIP3 dBm |
|---|---|---|---|---|---|---|---|
| tt | 1.53 | 17.56 | -15.12 | 6.16 | 0.671 | 0.032 | -13.25 |
| ss_hot | 2.63 | 13.92 | -14.04 | 9.84 | 0.659 | 0.032 | -12.14 |
| ss_cold | 1.16 | 18.67 | -12.22 | 4.96 | 0.674 | 0.032 | -16.14 |
| ff_cold | 1.04 | 19.13 | -14.98 | 4.68 | 0.668 | 0.031 | -13.76 |

![S21 at the four corners](plots/s21.png)
![S11 at the four corners](plots/s11.png)
![NF at the four corners](plots/nf.png)
![K and B1 at the four corners](plots/stability.png)

The curves are from `make plots` on 2026-12-24 at commit 2fdd82a, on the same extraction
(plots/plots.toml); at 5.9 GHz they read the table's figures.

### The project's own rows

| row | limit | worst | where | margin | basis |
|---|---|---|---|---|---|
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.656 uA | ff_cold, 125 C | 0.344 uA | extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 7.17 us | ss_hot, -40 C | 2.83 us | extracted |
| M1's drain current | 5.4 to 6.6 mA | 5.909 mA (least), 6.078 mA (most) | ss_hot, ff_cold | 0.509 mA | extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.2267 V | ss_cold | 26.7 mV | extracted |
| M1's drain current over 20 samples, ss_cold | 5.4 to 6.6 mA | 5.498 mA | sample 3 | 0.098 mA | extracted |
| IREF pin's compliance over 20 samples, ss_cold | >= 0.2 V | 0.2209 V | sample 18 | 20.9 mV | extracted |
| frequency of S11's minimum, tt | 5.782 to 6.018 GHz | 5.93 GHz | tt | 88 MHz | extracted |
| frequency of S21's peak, tt | 5.782 to 6.018 GHz | 5.91 GHz | tt | 108 MHz | extracted |
| transistors' IIP3 from two tones, tt (stretch) | >= -10 dBm | -13.57 dBm | tt | missed by 3.57 dB | extracted, transient |
| the core's tank capacitance at out, tt (thurn_core.toml) | 318 to 348 fF | 331.7 fF | tt | 13.7 fF | extracted |
| one rppd of Riso's size against 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | one resistor |
| the sizing script against ngspice in ideal wiring: NF, f0, Rg | 0.5 dB, 2%, 10% | 0.42 dB, 1.03%, 0.008% | tt | | ideal wiring |

The drawn blocks' own rows (signoff/lna_*.toml, same run): M1's gate resistance 6.25 to 6.69 ohm
(1.6 to 16.6), M1's gate capacitance 196.0 to 210.3 fF against a floor of 200 fF (missed at
ss_hot on the extraction that the project signs off, which drops the gate's overlap and fringe
charge; signoff's own per-finger netlist reads 246.2 to 258.7 fF; listed in signoff/pending), Ct and Rp 40.7 fF and 712 ohm at tt, the follower's gain -7.71 dB or more, M4
3.64 to 4.12 mA, the bias's headroom 0.271 V or more and its current 272 to 289 uA.

At the crossings outside the four corners (fast and slow with the other passives, the supply
at both ends, doc/crossings.md, `make crossings` on commit 62a6d7c), every row above holds: S21
14.17 dB or more, S11 -12.37 dB or less, NF 2.48 dB or less.

### Noise

The noise bench splits F - 1 by where the noise comes from (benches/noise_shares.tcl). At tt on
the extraction: M1 0.136, Lg 0.083, the tank 0.071, M2 0.069, the follower 0.035, Ls and its feeds
0.019, Riso 0.008, the bias 0.0003, of F - 1 = 0.422 (1.53 dB).

### Linearity

The two-tone transient on the extracted transistors at tt (benches/two_tone.tcl, tones at 5.88
and 5.92 GHz, -40 and -30 dBm each) gives an IIP3 of -13.57 dBm, with IM3 rising 3.07 dB per dB;
at the tank, ahead of the follower, -8.98 dBm. This misses the stretch figure of -10 dBm. The
model reads -13.25 dBm at tt (-8.84 dBm at its tank), within 0.32 dB of the transistors, and -16.14
to -12.14 dBm over the corners, so the stretch row on the model misses too, at every corner. Most
of the loss is at the tank, where M2's drain and the follower's input add a third-order charge,
and in the follower (doc/failures.md 31 and 32); M1's own third-order term alone would give
+5.4 dBm.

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

How well it agrees (the run above): S21 at 5.9 GHz within 0.032 dB at every corner; at tt,
within 0.15 dB over the 5.8-6.0 GHz band, 0.35 dB over 5.6-6.2 GHz, and 1.6 dB at most from 3
to 9 GHz (the model is flatter off the band; the plot below). Its NF equals
the transistors' at 5.9 GHz by construction (gamma is fitted to it). Its IIP3 is within 0.32 dB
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
.model lna thurn_lna rg=10.026735 cgs=1.6038154e-13 cp=8.5280463e-14 ls=1.06e-09 rls=3.9170793
+ gm1=0.036447648 gm2=0.052990115 gm3=-0.072436437 tau=1.0165804e-11 alpha=1.1546468
+ rt=296.52341 lt=2.2194744e-09 ct=3.1983605e-13 g3o=0.0001980852 c3o=3.3127268e-14
+ af=0.78135398 f3=-0.90874366 rout=32.396414 lout=4.5591865e-10 cout=2.2e-12 gamma=0.30636722
```

The model stands for the chip between the RFIN pad and RFOUT: put your board (Cdc, Lg) and the
pad's capacitance in front of it, as benches/board.spice and the fixture's rf_pad do. Its
voltages are deviations from the operating point: it has no supply, bias or EN pin.

## Open items

signoff/pending lists what is not met, printed by CI: the IIP3 stretch figure, on the transistors
and on the model; M1's gate capacitance on the project's extraction (gate_cg); resistor bodies in LVS ('tool:'); M2's
noise share (0.069 of F - 1 against an aim of 0.06); lna_buf's M4 current at one crossing
(3.569 mA against its block row's 3.6 mA, where the LNA holds every row).
