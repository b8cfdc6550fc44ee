# Thurn

Thurn is a 5.9 GHz low-noise amplifier, hard IP for the V2X receiver of an automotive telematics
chip, in IHP SG13G2 with sg13_lv MOS on one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). It is an
inductively source-degenerated cascode: an input device M1 and its cascode M2, an LC load, a bias
mirror fed from a reference current through an RC filter, and a source-follower buffer into the
mixer. Lg is on your board; Ls and the load inductor Ld are on-chip spirals outside the drawn core.
Enable is a static pin. If you integrate it, read doc/datasheet.md: pins, application circuit,
integration, power-down, layout, the figures at every corner and the Verilog-A model.

## Block diagram

```
 board                        chip: thurn = thurn_core (drawn whole) with the spirals Ls and Ld
 50 ohm -- Cdc -+- Lg -- RFIN --+-- M1 --- n1 --- M2 --- out --- M3 follower --- Cout --- RFOUT --> mixer
          10 pF |  3.35 nH  pad |   |            (VCAS)   |      (M4 sink, Mhd switch)
          Csh 0.3 pF to gnd     |  src -- Ls 1.0 nH -- gnd  +-- Ct, Rp and Ld 1.75 nH to VDD
                                |   +-- Mb, Mn (the mirror, beside M1; gate to src through Cfol)
                                +-- Riso -- VB
 IREF 470 uA --> lna_bias: Mb's cascode and the lift, VB, VCAS, VBB; EN (static) switches it all
 VDD -- lna_decap (3.8 pF, and 7.6 pF behind 20.6 ohm) -- VSS
```

## Results

The specification's rows (locked), worst over the four corners tt, ss_hot, ss_cold and ff_cold,
from `signoff run` on every configuration in signoff/ (what `make signoff` runs) on 2026-12-24 on
commit 5a17a36. "Extracted" is the signed-off netlist: the core drawn whole, extracted by the
project (build/extracted_own/thurn_core.spice). "Upper bound" is the same extraction with the
kit's overlap and fringe estimate on every RF transistor (pre_layout=1; bench upper,
benches/upper_bound.tcl); the truth lies between the two (The extraction of the RF transistors,
below), and Lg and the tank are centred between them.

| row | limit | extracted, worst | upper bound, worst | status |
|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 1.93 dB (tt) | 2.40 dB (tt) | met on both |
| NF at 5.9 GHz, every corner | <= 5 dB | 3.06 dB (ss_hot) | 3.75 dB (ss_hot) | met on both |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.41 dB (ss_hot) | 11.95 dB (ss_hot) | met on both |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -8.94 dB (ss_cold) | -13.54 dB (ss_cold) | met on both |
| least Rollett K, 0.1-20 GHz | >= 1 | 2.88 (ff_cold) | 2.94 (ff_cold) | met on both |
| least B1, 0.1-20 GHz | >= 0 | 0.442 (ss_hot) | 0.421 (ss_hot) | met on both |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW (tt) | | met |
| model S21 against the transistors | <= 0.5 dB | 0.046 dB (ss_cold) | | met |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.20 dB (sample 14) | | met |
| supply power over 20 samples, tt | <= 18 mW | 13.75 mW (sample 12) | | met |
| NF, typical (stretch) | <= 3 dB | 1.93 dB (tt) | 2.40 dB (tt) | met |
| IIP3 of the model (stretch) | >= -10 dBm | -14.14 dBm (ff_cold) | | missed (pending); -13.17 dBm at tt |

The same rows hold in the project's package (vdd through 1 nH, 0.2 nH of shared ground, a 0.5 nH
RFIN bond wire) on both bounds, and there with RFOUT into the mixer alone (S11 -8.62 dB and
-8.48 dB at worst); K falls to 1 only at 0.61 nH of shared ground (tt); M1's current holds with
Ls's DC resistance anywhere from 0.5 to 3.7 ohm and over 30 mismatch samples at 3 sigma; the
specification's rows hold for IREF from 376 to 564 uA; M1 and M4 keep 41 and 46 mV of Vds over
Vdsat at worst. These and every other row of the project's own are under Every row, below.

## Two commands

From the project's root, with the kit and a Python that has KLayout's module:

```
export PDK_ROOT=/opt/pdk                   # the IHP SG13G2 kit is $PDK_ROOT/ihp-sg13g2
export PYTHON_EXE=/opt/eda/bin/python3     # a Python with KLayout's module (import klayout.db)
make sim     # the main job: layouts and extractions, then the sp, noise and power benches at tt
make test    # the tests: sizing, layouts, rules, the model's tests, then every sign-off (as CI)
```

On a fresh clone of commit f853d82 with an empty HOME, `make sim` took 35 s and printed its 18
rows at tt, all met. On a fresh clone of commit 3b97ffc with an empty HOME on this machine (8 cores, 2026-12-24),
`.ci/run`, which runs `make test`, took 628 s with shared/ beside it and printed "12 passed, 0 failed":
SIGNOFF PASS on thurn_core, lna_load, lna_bias and lna_decap, SIGNOFF OPEN on thurn (sat_mbc and
sat_mbf), lna_core (gate_cg) and lna_buf (i_m4), each open row listed in signoff/pending.

State: the core (thurn_core) is drawn whole from five blocks, DRC and LVS clean, and every bench
simulates its extraction; the LNA meets every row of the specification at the four corners and
over the mismatch samples on the extraction, on its upper bound too, in the project's package on
both, and there with RFOUT into the mixer alone; the Verilog-A model holds S21 within 0.046 dB of
the transistors at every corner. M1, M2, M3, M4 and the mirror's Mb, Mn and Mbb are in
saturation at every corner (M1 and M4 with 30 mV or more over Vdsat, Ls at 2 ohm DC). `signoff
run` gives SIGNOFF PASS on signoff/thurn_core.toml, lna_load.toml, lna_bias.toml and
lna_decap.toml, and SIGNOFF OPEN on thurn.toml, lna_core.toml and lna_buf.toml. Open, in
signoff/pending: two bias cascodes out of saturation (Mbc -129 mV at ff_cold, Mbf at every
corner, analysed in doc/failures.md 46), lna_buf's M4 current on the block alone at ff_cold (4.50
mA with a fixed feed; 3.80 to 4.34 mA in the LNA), the IIP3 stretch figure after three recorded
attempts (-13.62 dBm on the transistors at tt and -14.81 dBm at ss_cold, -13.17 to -14.14 dBm on
the model, against -10 dBm; doc/failures.md 53), gate_cg, one 'tool:' row, two aims of the
project's own (M2's noise share and the noise that the mirror on M1's source adds) and the gain
step, not built.

## The project

| block | schematic | layout | holds | area |
|---|---|---|---|---|
| lna_core | cells/lna_core.spice | layout/lna_core.tcl | M1 (16 rfmode=1 instances of 6 x 1 um / 0.13 um), M2 (16 x 12 fingers) straight above M1, the mirror's Mb and Mn beside M1's centre with dummies, Cfol, Riso, Cvcas 2 pF | 10071 um^2 |
| lna_load | cells/lna_load.spice | layout/lna_load.tcl | tuning MIM Ct (2.0 um) and damping rppd Rp (1.36 kohm), both to vdd | 47 um^2 |
| lna_buf | cells/lna_buf.spice | layout/lna_buf.tcl | supply switch Mhd with Cd 2 pF, follower M3 (4 x 24 fingers), sink M4 (32 x 14 um, L 0.5 um), series MIM Cout 2.2 pF | 5967 um^2 |
| lna_bias | cells/lna_bias.spice | layout/lna_bias.tcl | Mb's cascode Mbc, the lift Ix Rx, Rf-Cf to VB, VCAS switch and filter, PMOS mirror on Mn's drain (y), VBB (Mbb under Mbf, a replica of M3), EN logic | 12461 um^2 |
| lna_decap | cells/lna_decap.spice | layout/lna_decap.tcl | supply decoupling: Crf 3.8 pF MIM across vdd and vss, Cdamp 7.6 pF MIM behind Rdamp (rppd, 20.6 ohm) | 9517 um^2 |
| thurn_core | cells/thurn_core.spice | layout/thurn_core.tcl | the blocks and the straps between them, lna_decap above lna_core; extracted whole | 56965 um^2 |
| thurn | cells/thurn.spice | | thurn_core with Ls (1.0 nH) and Ld (1.75 nH) as the fixture's ind_chip, with their feeds' estimated L, C and series resistance | |

The model: model/thurn_lna.va (OpenVAF), fitted at each corner by model/model_bench.tcl on the
extracted core. The sizing: sizing/lna_size.tcl (fixed-power noise optimisation of M1, Ls and Lg;
M2's width from M1's headroom, with M2's noise and its capacitance on n1 in F).

## Every row

From `signoff run` on every configuration on 2026-12-24 on commit 5a17a36
(build/signoff/thurn/spec/table.md and each configuration's report). "Extracted" is the core drawn whole and extracted (layout/rfregroup.py:
Magic's capacitance, each RF transistor kept as its drawn instance); "upper bound" the same with
pre_layout=1 on every RF transistor. The first rows are the specification's (locked); the rest
are the project's own. The schematic is not signed off and not run for this table.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 1.931 dB | tt | 1.57 dB | met, extracted |
| NF at 5.9 GHz, every corner | <= 5 dB | 3.057 dB | ss_hot | 1.94 dB | met, extracted |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.41 dB | ss_hot | 3.41 dB | met, extracted |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -8.942 dB | ss_cold | 0.94 dB | met, extracted |
| least Rollett K, 0.1-20 GHz | >= 1 | 2.88 | ff_cold | 1.88 | met, extracted |
| least B1, 0.1-20 GHz | >= 0 | 0.442 | ss_hot | 0.442 | met, extracted |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW | tt | 4.98 mW | met, extracted |
| model S21 against the transistors | <= 0.5 dB | 0.046 dB | ss_cold | 0.454 dB | met, model on the extraction |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.20 dB | sample 14 | 6.20 dB | met, extracted |
| supply power over 20 samples, tt | <= 18 mW | 13.75 mW | sample 12 | 4.25 mW | met, extracted |
| NF, typical (stretch) | <= 3 dB | 1.931 dB | tt | 1.07 dB | met, extracted |
| IIP3 of the model (stretch) | >= -10 dBm | -14.14 dBm | ff_cold | -4.14 dB | missed (pending); -13.17 dBm at tt |
| transistors' IIP3, two tones (stretch) | >= -10 dBm | -13.62 dBm | tt | -3.62 dB | missed (pending) |
| transistors' IIP3, two tones, ss_cold (stretch) | >= -10 dBm | -14.81 dBm | ss_cold | -4.81 dB | missed (pending) |
| sizing script's NF against ngspice, ideal wiring | <= 0.5 dB | 0.206 dB | tt | 0.29 dB | met (ideal wiring) |
| sizing script's f0 against ngspice | <= 2 % | 0.755 % | tt | 1.25 % | met (ideal wiring) |
| sizing script's Rg against the kit's | <= 10 % | 0.008 % | tt | 9.99 % | met (ideal wiring) |
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.772 uA | ff_cold, 125 C | 0.23 uA | met, extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 8.19 us | ss_hot, 125 C | 1.81 us | met, extracted |
| rppd of Riso's size over 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | met (one resistor) |
| M1's drain current | 5.4 to 6.6 mA | 5.975 mA | ss_cold | 0.51 mA | met, extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.258 V | ss_cold | 58 mV | met, extracted |
| M1's drain current over 30 samples, ss_cold, 3 sigma | 5.4 to 6.6 mA | 5.512 mA | mean less 3 sigma | 0.112 mA | met, extracted |
| IREF pin's compliance over 30 samples, ss_cold, 3 sigma | >= 0.2 V | 0.249 V | mean less 3 sigma | 49 mV | met, extracted |
| M1's drain current, Ls's DC resistance 0.5 and 3.7 ohm | 5.4 to 6.6 mA | 6.110 mA | ff_cold, 0.5 ohm | 0.49 mA | met, extracted |
| M4's drain current in the whole LNA | 3.6 to 4.4 mA | 4.338 mA | ff_cold | 0.062 mA | met, extracted |
| S11's minimum, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.895 GHz | tt | 113 MHz | met, both bounds |
| S21's peak, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.945 GHz | tt | 73 MHz | met, both bounds |
| package: least K | >= 1 | 2.52 | ff_cold | 1.52 | met, extracted |
| package: least B1 | >= 0 | 0.443 | ss_hot | 0.443 | met, extracted |
| package: worst S11 | <= -8 dB | -9.65 dB | ss_cold | 1.65 dB | met, extracted |
| package: S21 | >= 10 dB | 11.54 dB | ss_hot | 1.54 dB | met, extracted |
| package: NF, every corner | <= 5 dB | 3.11 dB | ss_hot | 1.89 dB | met, extracted |
| package: NF, typical | <= 3.5 dB | 1.97 dB | tt | 1.53 dB | met, extracted |
| package: shared ground at which K falls to 1 | >= 0.3 nH | 0.614 nH | tt | 0.314 nH | met, extracted |
| package, RFOUT into the mixer alone: worst S11 | <= -8 dB | -8.62 dB | ss_cold | 0.62 dB | met, extracted |
| package on the upper bound: least K | >= 1 | 2.72 | ff_cold | 1.72 | met, upper bound |
| package on the upper bound: least B1 | >= 0 | 0.421 | ss_hot | 0.421 | met, upper bound |
| package on the upper bound: worst S11 | <= -8 dB | -11.41 dB | ss_cold | 3.41 dB | met, upper bound |
| package on the upper bound: S21 | >= 10 dB | 10.43 dB | ss_hot | 0.43 dB | met, upper bound |
| package on the upper bound: NF, every corner | <= 5 dB | 3.84 dB | ss_hot | 1.16 dB | met, upper bound |
| package on the upper bound: NF, typical | <= 3.5 dB | 2.49 dB | tt | 1.01 dB | met, upper bound |
| package on the upper bound, RFOUT into the mixer alone: worst S11 | <= -8 dB | -8.48 dB | ss_cold | 0.48 dB | met, upper bound |
| upper bound: worst S11 | <= -8 dB | -13.54 dB | ss_cold | 5.54 dB | met, upper bound |
| upper bound: S21 | >= 10 dB | 11.95 dB | ss_hot | 1.95 dB | met, upper bound |
| upper bound: NF, every corner | <= 5 dB | 3.75 dB | ss_hot | 1.25 dB | met, upper bound |
| upper bound: NF, typical | <= 3.5 dB | 2.40 dB | tt | 1.10 dB | met, upper bound |
| upper bound: least K | >= 1 | 2.94 | ff_cold | 1.94 | met, upper bound |
| upper bound: least B1 | >= 0 | 0.421 | ss_hot | 0.421 | met, upper bound |
| into the mixer alone: least K | >= 1 | 2.68 | ff_cold | 1.68 | met, extracted |
| into the mixer alone: least B1 | >= 0 | 0.015 | ff_cold | 0.015 | met, extracted |
| M1's Vds less Vdsat, Ls at 2 ohm DC | >= 30 mV | 41.2 mV | ss_cold | 11.2 mV | met, extracted |
| M4's Vds less Vdsat | >= 30 mV | 46.4 mV | ss_hot | 16.4 mV | met, extracted |
| Mb, Mn, Mbb: Vds less Vdsat | >= 0 | 31.4 mV (Mb) | ss_hot | 31.4 mV | met, extracted |
| Mbc: Vds less Vdsat | >= 0 | -129.3 mV | ff_cold | -129.3 mV | missed (pending) |
| Mbf: Vds less Vdsat | >= 0 | -363.6 mV | ff_cold | -363.6 mV | missed (pending) |
| IREF at 376 and 564 uA: S21, every corner | >= 10 dB | 12.90 dB | ss_hot, 376 uA | 2.90 dB | met, extracted |
| IREF at 376 and 564 uA: worst S11 | <= -8 dB | -8.31 dB | ss_cold, 564 uA | 0.31 dB | met, extracted |
| IREF at 376 and 564 uA: least K, B1 | >= 1, >= 0 | 2.78, 0.418 | ff_cold, ss_hot | 0.418 on B1 | met, extracted |
| IREF at 376 and 564 uA: NF, every corner, and tt | <= 5, <= 3.5 dB | 3.11 dB, 2.00 dB | ss_hot, tt (376 uA) | 1.50 dB | met, extracted |
| IREF at 376 and 564 uA: supply power, tt | <= 18 mW | 15.51 mW | 564 uA | 2.49 mW | met, extracted |

The drawn blocks' configurations (kind analog, corners tt, ss_hot and ff_cold, same run):

| row | limit | worst | where | status |
|---|---|---|---|---|
| thurn_core tank_c: C at out of the biased core, drawn whole | 330 to 359 fF | 341.9 fF | tt | met |
| lna_core gate_rg: M1's series gate resistance at the pad | 1.6 to 16.6 ohm | 6.08 to 6.46 ohm | ff_cold, ss_hot | met |
| lna_core gate_cg: M1's gate capacitance | 200 to 270 fF | 194.9 fF | ss_hot | missed on the project's extraction, pending |
| lna_load tank_c: C across out against the schematic's 6.73 fF | 6.60 to 11.73 fF | 8.73 fF | tt | met |
| lna_load tank_r: R across out against the schematic's 1355 ohm | 1287 to 1422 ohm | 1355 ohm | tt | met |
| lna_buf gain: in to out into 50 ohm and the mixer | >= -8 dB | -7.999 dB | ss_hot | met, by 0.001 dB |
| lna_buf i_m4: M4's current, the bench's feed fixed at 125 uA | 3.6 to 4.4 mA | 4.50 mA | ff_cold | missed on the block alone, pending |
| lna_bias iref_headroom: the pin, on the block alone | >= 0.2 V | 0.334 V | ss_hot | met |
| lna_bias i_bias: supply current less IREF | 292 to 357 uA | 352 uA | ff_cold | met |
| lna_decap decap_c: its capacitance | 11.16 to 11.96 pF | 11.44 pF | tt | met |
| lna_decap decap_z: its impedance | <= 7.5 ohm | 6.73 ohm | ff_cold | met |

Noise shares of F - 1 at tt on the extraction (the noise bench's post script, same run): Lg
0.117, M1 0.116, M2 0.102, bias 0.074, tank 0.071, buffer 0.039, Ls and its feeds 0.032, Riso
0.008.

### The extraction of the RF transistors

signoff simulates extracted RF transistors one finger at a time, each with the kit's 40 ohm RGO
and, below 3 fingers, 40 nm more dlq: that is not the drawn device, which is 16 RF cells of 6
fingers. The core, lna_core and lna_buf are therefore signed off on the project's extraction
(`make build/extracted_own/NAME.spice`: Magic's flat extraction of the GDS with all its
capacitance, each RF transistor written back as its schematic instance by layout/rfregroup.py
with the junction areas of its fingers' own source and drain regions in Magic's .ext file,
inner nets named as in the schematic, xcore.n1 for n1 in lna_core), named by `extracted` in
signoff/thurn.toml and the blocks' configurations. M1's gate at 5.9 GHz (benches/lna_core_gate.spice,
lna_core alone, `signoff sim` at tt, ss_hot and ff_cold on 2026-12-24 on commit df445f4; signoff's
per-finger netlist through a copy of signoff/lna_core.toml without the `extracted` key, the upper
bound through a copy that names lna_core's extraction with pre_layout=1 on every rfmode=1 line):

| netlist | M1's Rg tt / ss_hot / ff_cold | M1's Cg tt / ss_hot / ff_cold |
|---|---|---|
| the project's extraction (signed off, the lower bound), commit 5a17a36 | 6.21 / 6.46 / 6.08 ohm | 202.3 / 194.9 / 208.7 fF |
| the same with pre_layout=1 (the upper bound) | 6.66 / 6.98 / 6.51 ohm | 279.6 / 269.4 / 289.3 fF |
| signoff's per-finger extraction | 5.03 / 5.38 / 4.87 ohm | 251.8 / 246.6 / 259.1 fF |

The extracted devices run with the kit's post-layout setting (pre_layout=0), which drops the
model's own overlap and fringe estimate; Magic's extraction for this kit adds no gate-to-contact
coupling in its place, so the project's extraction reads M1's gate below the schematic's and
misses gate_cg's floor of 200 fF (signoff/pending), where signoff's per-finger netlist meets it.
That extraction is the lower bound. The upper bound keeps the kit's estimate on top of Magic's
capacitance, pre_layout=1 on every RF transistor (M1, M2, the mirror's Mb and Mn, and the follower
M3). Benches upper, upper_package and centre of signoff/thurn.toml (benches/upper_bound.tcl) run
the sp, noise and package decks on that bound at every corner, and their rows hold the
specification's limits there. At tt, S11's minimum sits at 6.24 GHz on the lower bound and
5.55 GHz on the upper, S21's peak at 6.26 and 5.63 GHz: Lg (3.35 nH with Csh 0.3 pF, board) and
the tank (Ct at its least, 2.0 um, with Ld 1.75 nH) are centred so that the means sit at 5.895
and 5.945 GHz (rows s11_centre and s21_centre).

`make centring` (sizing/centring.tcl) runs both bounds at tt, ss_hot, ss_cold and ff_cold over a
list of Lg and Ct (set on the extraction's MIM, the wiring as drawn), and prints each point's
worst S11, S21 and NF on each bound and its least margin to the specification's S11 and S21.
On the core as drawn at commit 5a17a36 (run with `-lg "3.25n 3.3n 3.35n 3.4n 3.45n" -ct "2.0u"`),
the board's 3.35 nH holds both bounds by 0.94 dB (the lower bound's S11 at ss_cold, -8.94 dB); the
upper bound's S21 at ss_hot reads 11.95 dB. The datasheet's Integration section has the table.

The crossings (doc/crossings.md, `make crossings` on the whole extraction at commit 5a17a36,
outside CI) hold every LNA row run there: S21 13.72 dB or more, S11 -9.31 dB or less, NF 2.95 dB
or less, K 2.56 or more; lna_buf's M4 on the block alone reads 4.50 mA at ff, 1.32 V, -40 C with
wcs passives, over its 4.4 mA as at ff_cold (signoff/pending).

The sizing script's choice (`make sizing`): M1 96 fingers (16 x 6 x 1 um) at Vod 0.31 V and
6 mA, Ls 1.00 nH, Lg 3.28 nH, F 1.247 (0.96 dB) for M1 and the input network under an equal
cascode; M2 16 x 12 fingers, the drawn width, as the fewest that leave M1 30 mV over its vdss at
1.08 V: 39 mV at ss_cold, the binding corner, and 59 mV at ss_hot by `make sizing-corner`'s
offsets (11 fingers leave 28.5 mV). M2's noise and its capacitance on n1 (220.7 fF with M1's
drain) add 0.080 to F: 1.327 (1.23 dB). The headroom bench on the schematic reads 41.2 and 46.5 mV
there, as Ls's DC path follows temperature and the tank holds M2's drain under vdd. On this choice
the sizing bench (`signoff sim signoff/thurn.toml sizing --corner tt`) reads NF 1.433 dB, a gap of
0.206 dB (M2's share of F 0.116), and an f0 gap of 0.755 %.


## Commands

All run from the project's root.

- `make test`: the sizing tests (tcltest on tests/cases/), the layouts (`make layout`), the rules
  script with its tests (`make rules`), rfregroup's tests (`make rfregroup-test`:
  tests/rfregroup_test.py, the junction areas and their bound on tests/cases/rfregroup_*), the
  model's tests (`make model-test`), then `signoff run` on every configuration in signoff/ (the
  LNA, the core and each drawn block). This is what CI runs (`.ci/run`).
- `make layout`: each layout/NAME.tcl drawn by Magic with the kit's generators into
  build/gds/NAME.gds (sizes read from cells/NAME.spice; thurn_core draws the four blocks in its own
  session and places them), and the project's extractions of lna_core, lna_buf and thurn_core into
  build/extracted_own/.
- `make rules`: layout/rules.py on every layout: the largest N+-to-substrate-tie distance (LU.b,
  at most 20 um) and the least space beside wide lines on Metal1-5 and TopMetal2, with its tests on
  two layouts that it draws (tests/rules_test.py).
- `make model`: model/thurn_lna.va compiled by OpenVAF into build/model/thurn_lna.osdi (the model
  bench compiles its own copy in its run folder). `make model-test`: tests/model.test, the fits and
  the IIP3 measurement on hand-worked cases (tests/cases/model_*): both sides of unequal IM3
  products, a waveform with a NaN row, IM3's slope and a cubic's IIP3.
- `make plots`: the datasheet's PNGs in doc/plots/ (needs the Debian packages gnuplot-nox and
  pngquant; outside CI).
- `make sim`: `make layout`, then the typical figures of the sp, noise and power benches, as
  `signoff sim` prints them.
- `make crossings` and `make centring`: the runs above, outside CI (`make centring` runs
  sizing/centring.tcl's default grid, Lg 3.2 to 3.5 nH and Ct 2.0 to 3.0 um, two runs at once;
  pass -lg, -ct and -jobs to the script for another).
- `make sizing` (the script's choice), `make sizing-data` (regenerates the device table) and
  `make sizing-corner` (M1 under M2 in ngspice at each corner: the script's corner offsets for M2).

The project needs **signoff** (`/usr/local/bin/signoff` on this kind of machine), the sign-off
tool, besides ngspice 45, Magic, OpenVAF, tclsh 8.6 with tcllib, KLayout's Python module
($PYTHON_EXE) and the IHP SG13G2 kit under $PDK_ROOT. signoff's last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands on
signoff/pending.

## Where things are

- signoff/thurn.toml: the LNA's sign-off (includes the locked signoff/thurn.limits.toml), with the
  model's and the transistors' two-tone benches, the package, the upper bound and two planted
  faults; signoff/thurn_core.toml: the core drawn whole; signoff/lna_core.toml, lna_load.toml,
  lna_buf.toml, lna_bias.toml, lna_decap.toml: each block's (lna_buf.toml holds the third planted
  fault); signoff/pending: what is open.
- cells/: one block a file. layout/: one Magic script a block and thurn_core.tcl, sizes.tcl,
  extblock.py (the rppd marker that Magic leaves out of its GDS), rfregroup.py, rules.py.
- model/: thurn_lna.va, model_bench.tcl (the model bench), fit.tcl, iip3.tcl, spice.tcl.
- benches/: sp, noise (with noise_shares.tcl), power, enable, rnoise, sizing, two_tone.tcl (-load
  mixer for RFOUT into the mixer alone), bias_ls (M1's current against Ls's DC resistance),
  headroom (each DC device's Vds over its Vdsat, Ls at 2 ohm DC), package, package_noise and package_ground
  (with package_model.spice), mixer_only, upper_bound.tcl (the sp, noise and package decks on
  either bound of the extraction, or both with their centre), the blocks' and the core's benches,
  board.spice and the locked spec_fixture.spice.
- crossings/: the configurations of the crossings. plots/: make plots' benches, configuration and
  gnuplot scripts. tests/: the sizing and model tests with tests/cases/, the rules script's and
  rfregroup's tests, tests/faults/ (planted faults, applied by signoff's faults check).
- sizing/: lna_size.tcl (the sizing script), unit_device.sp and unit_device.tcl (generate
  sg13_lv_nmos.tcl, the device table), cascode_corner.tcl (make sizing-corner: M2's Vgs and M1's
  margin at each corner), centring.tcl (make centring: Lg and Ct on both bounds).
- doc/datasheet.md (for the integrator, with doc/plots/), doc/design_review.rst (the review
  table), doc/failures.md (design failures met), doc/crossings.md (the crossings' figures).
