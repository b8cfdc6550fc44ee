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
 50 ohm -- Cdc -- Lg -- RFIN --+-- M1 --- n1 --- M2 --- out --- M3 follower --- Cout --- RFOUT --> mixer
          10 pF  3.25 nH  pad  |   |            (VCAS)   |      (M4 sink, Mhd switch)
                               |  src -- Ls 1.0 nH -- gnd  +-- Ct, Rp and Ld 2.0 nH to VDD
                               +-- Riso -- VB
 IREF 220 uA --> lna_bias: Mb under a replica cascode, VB, VCAS, VBB; EN (static) switches it all
```

## Results

The specification's rows (locked), worst over the four corners tt, ss_hot, ss_cold and ff_cold.
"Extracted" is the signed-off netlist: the core drawn whole, extracted by the project
(build/extracted_own/thurn_core.spice), from `make signoff` on 2026-12-24 on commit 95d5b73 and
`signoff run signoff/thurn.toml` on commit 2fdd82a. "Upper bound" is the same extraction with the
kit's overlap and fringe estimate on every RF transistor (pre_layout=1; bench upper,
benches/upper_bound.tcl), from `signoff sim signoff/thurn.toml upper --samples 0` on 2026-12-24 on
commit 97dba19; the truth lies between the two (The extraction of the RF transistors, below).

| row | limit | extracted, worst | upper bound, worst | status |
|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 1.53 dB (tt) | 2.27 dB (tt) | met on both |
| NF at 5.9 GHz, every corner | <= 5 dB | 2.63 dB (ss_hot) | 3.74 dB (ss_hot) | met on both |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.92 dB (ss_hot) | 10.38 dB (ss_hot) | met on both |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -12.22 dB (ss_cold) | -10.81 dB (ss_hot) | met on both |
| least Rollett K, 0.1-20 GHz | >= 1 | 4.68 (ff_cold) | 4.40 (ff_cold) | met on both |
| least B1, 0.1-20 GHz | >= 0 | 0.659 (ss_hot) | 0.621 (ss_hot) | met on both |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 12.47 mW (tt) | | met |
| model S21 against the transistors | <= 0.5 dB | 0.032 dB (ss_hot) | | met |
| S21 over 20 mismatch samples, tt | >= 10 dB | 17.12 dB (sample 3) | | met |
| supply power over 20 samples, tt | <= 18 mW | 13.01 mW (sample 15) | | met |
| NF, typical (stretch) | <= 3 dB | 1.53 dB (tt) | | met |
| IIP3 of the model (stretch) | >= -10 dBm | -16.14 dBm (ss_cold) | | missed (pending); -13.25 dBm at tt |

Every row of the project's own, the blocks' rows and the schematic's figures are under Every row,
below.

## Two commands

From the project's root, with the kit and a Python that has KLayout's module:

```
export PDK_ROOT=/opt/pdk                   # the IHP SG13G2 kit is $PDK_ROOT/ihp-sg13g2
export PYTHON_EXE=/opt/eda/bin/python3     # a Python with KLayout's module (import klayout.db)
make sim     # the main job: layouts and extractions, then the sp, noise and power benches at tt
make test    # the tests: sizing, layouts, rules, the model's tests, then every sign-off (as CI)
```

On a fresh clone with an empty HOME on this machine (8 cores, 2026-12-24), `make sim` took 18 s
at commit 97dba19 and printed the three benches' rows, all met; `make test` took 311 s at commit
389fd48 and exited 0: SIGNOFF PASS on thurn, thurn_core, lna_load, lna_buf and lna_bias, SIGNOFF
OPEN on lna_core (gate_cg, in signoff/pending).

State: the core (thurn_core) is drawn whole from the four blocks, DRC and LVS clean, and every
bench simulates its extraction; the LNA meets every row of the specification at the four corners
and over 20 mismatch samples on the extraction, its NF, S21, S11, K and B1 rows on the
extraction's upper bound too, and the Verilog-A model
holds S21 within 0.032 dB of the transistors at every corner. `signoff run` gives SIGNOFF PASS on
signoff/thurn.toml, thurn_core.toml, lna_load.toml, lna_buf.toml and lna_bias.toml, and SIGNOFF
OPEN on lna_core.toml (its row gate_cg, missed on the project's extraction). Open, in
signoff/pending: the IIP3 stretch figure (-13.57 dBm on the transistors and -13.25 dBm on the
model at tt, against -10 dBm), gate_cg, one 'tool:' row, M2's noise share and one crossing of
lna_buf's own row.

## The project

| block | schematic | layout | holds | area |
|---|---|---|---|---|
| lna_core | cells/lna_core.spice | layout/lna_core.tcl | M1 (16 rfmode=1 instances of 6 x 1 um / 0.13 um), M2 (16 x 9 fingers) straight above M1, Riso, Cvcas 2 pF | 4721 um^2 |
| lna_load | cells/lna_load.spice | layout/lna_load.tcl | tuning MIM Ct (5.0 um) and damping rppd Rp, both to vdd | 47 um^2 |
| lna_buf | cells/lna_buf.spice | layout/lna_buf.tcl | supply switch Mhd with Cd 2 pF, follower M3 (4 x 24 fingers), sink M4 (L 0.5 um), series MIM Cout 2.2 pF | 5387 um^2 |
| lna_bias | cells/lna_bias.spice | layout/lna_bias.tcl | Mb under the replica cascode, the lift Ix Rx, Rf-Cf to VB, VCAS switch and filter, PMOS mirror, VBB, EN logic | 12461 um^2 |
| lna_decap | cells/lna_decap.spice | layout/lna_decap.tcl | supply decoupling: Crf 3.8 pF MIM across vdd and vss, Cdamp 7.6 pF MIM behind Rdamp (rppd, 20.6 ohm) | 9517 um^2 |
| thurn_core | cells/thurn_core.spice | layout/thurn_core.tcl | the blocks and the straps between them, lna_decap above lna_core; extracted whole | 50061 um^2 |
| thurn | cells/thurn.spice | | thurn_core with Ls (1.0 nH) and Ld (2.0 nH) as the fixture's ind_chip, with their feeds' estimated L, C and series resistance | |

The model: model/thurn_lna.va (OpenVAF), fitted at each corner by model/model_bench.tcl on the
extracted core. The sizing: sizing/lna_size.tcl (fixed-power noise optimisation of M1, Ls and Lg).

## Every row

From `make signoff` (`signoff run` on every configuration in signoff/) on 2026-12-24 on commit
95d5b73, and `signoff run signoff/thurn.toml` on the same day on commit 2fdd82a, whose model added
the output side's third-order terms (build/signoff/thurn/spec/table.md): every row of the LNA reads
the same in both but the model's IIP3, taken from the later run. "Extracted" is the core drawn whole and extracted
(layout/rfregroup.py: Magic's capacitance, each RF transistor kept as its drawn instance);
"schematic" is `signoff sim signoff/thurn.toml BENCH --schematic --samples 0` at every corner on
the same commit and day (no mismatch samples run on the schematic). The first rows are the
specification's (locked); the rest are the project's own.

| Row | Limit | Extracted, worst | Where | Margin | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 1.528 dB | tt | 1.97 dB | 1.813 dB | met, extracted |
| NF at 5.9 GHz, every corner | <= 5 dB | 2.629 dB | ss_hot | 2.37 dB | 3.015 dB | met, extracted |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.92 dB | ss_hot | 3.92 dB | 12.09 dB | met, extracted |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -12.22 dB | ss_cold | 4.22 dB | -14.45 dB | met, extracted |
| least Rollett K, 0.1-20 GHz | >= 1 | 4.68 | ff_cold | 3.68 | 5.49 | met, extracted |
| least B1, 0.1-20 GHz | >= 0 | 0.659 | ss_hot | 0.659 | 0.667 | met, extracted |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 12.47 mW | tt | 5.53 mW | 12.47 mW | met, extracted |
| model S21 against the transistors | <= 0.5 dB | 0.032 dB | ss_hot | 0.468 dB | | met, model on the extraction |
| S21 over 20 mismatch samples, tt | >= 10 dB | 17.12 dB | sample 3 | 7.12 dB | | met, extracted |
| supply power over 20 samples, tt | <= 18 mW | 13.01 mW | sample 15 | 4.99 mW | | met, extracted |
| NF, typical (stretch) | <= 3 dB | 1.528 dB | tt | 1.47 dB | 1.813 dB | met, extracted |
| IIP3 of the model (stretch) | >= -10 dBm | -16.14 dBm | ss_cold | -6.14 dB | | missed (pending); -13.25 dBm at tt |
| transistors' IIP3, two tones (stretch) | >= -10 dBm | -13.57 dBm | tt | -3.57 dB | | missed (pending) |
| sizing script's NF against ngspice, ideal wiring | <= 0.5 dB | 0.417 dB | tt | 0.08 dB | | met (ideal wiring) |
| sizing script's f0 against ngspice | <= 2 % | 1.03 % | tt | 0.97 % | | met (ideal wiring) |
| sizing script's Rg against the kit's | <= 10 % | 0.008 % | tt | 9.99 % | | met (ideal wiring) |
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.656 uA | ff_cold, 125 C | 0.34 uA | | met, extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 7.17 us | ss_hot, -40 C | 2.83 us | | met, extracted |
| rppd of Riso's size over 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | | met (one resistor) |
| M1's drain current | 5.4 to 6.6 mA | 5.909 mA | ss_hot | 0.51 mA | 5.909 mA | met, extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.2267 V | ss_cold | 26.7 mV | 0.2267 V | met, extracted |
| M1's drain current over 20 samples, ss_cold | 5.4 to 6.6 mA | 5.498 mA | sample 3 | 0.098 mA | | met, extracted |
| IREF pin's compliance over 20 samples, ss_cold | >= 0.2 V | 0.2209 V | sample 18 | 20.9 mV | | met, extracted |
| frequency of S11's minimum, tt | 5.782 to 6.018 GHz | 5.93 GHz | tt | 88 MHz | 5.75 GHz | met, extracted |
| frequency of S21's peak, tt | 5.782 to 6.018 GHz | 5.91 GHz | tt | 108 MHz | 6.29 GHz | met, extracted |

Lg (3.25 nH) and Ct (5.0 um) are tuned on the whole extraction, so the schematic sits off centre
(S21's peak at 6.29 GHz). The schematic figures are not signed off; they show what the extraction
moves.

The drawn blocks' configurations (kind analog, corners tt, ss_hot and ff_cold, same run):

| row | limit | worst | where | status |
|---|---|---|---|---|
| thurn_core tank_c: C at out of the biased core, drawn whole | 318 to 348 fF | 331.7 fF | tt | met |
| lna_core gate_rg: M1's series gate resistance at the pad | 1.6 to 16.6 ohm | 6.25 to 6.69 ohm | ff_cold, ss_hot | met |
| lna_core gate_cg: M1's gate capacitance | 200 to 270 fF | 196.0 fF | ss_hot | missed on the project's extraction, pending |
| lna_load tank_c: C across out against the schematic's 38.5 fF | 37.8 to 43.5 fF | 40.7 fF | tt | met |
| lna_load tank_r: R across out against the schematic's 712 ohm | 676 to 748 ohm | 712 ohm | tt | met |
| lna_buf gain: in to out into 50 ohm and the mixer | >= -8 dB | -7.71 dB | ss_hot | met |
| lna_buf i_m4: M4's current | 3.6 to 4.4 mA | 3.644 mA | ss_hot | met |
| lna_bias iref_headroom: the pin, on the block alone | >= 0.2 V | 0.271 V | ss_hot | met |
| lna_bias i_bias: supply current less IREF | 255 to 311 uA | 272 uA | ss_hot | met |

Noise shares of F - 1 at tt on the extraction (the noise bench's post script, same run): M1
0.136, Lg 0.083, tank 0.071, M2 0.069, buffer 0.035, Ls and its feeds 0.019, Riso 0.008, bias
0.0003.

### The extraction of the RF transistors

signoff simulates extracted RF transistors one finger at a time, each with the kit's 40 ohm RGO
and, below 3 fingers, 40 nm more dlq: that is not the drawn device, which is 16 RF cells of 6
fingers. The core, lna_core and lna_buf are therefore signed off on the project's extraction
(`make build/extracted_own/NAME.spice`: Magic's flat extraction of the GDS with all its
capacitance, each RF transistor written back as its schematic instance by layout/rfregroup.py,
inner nets named as in the schematic, xcore.n1 for n1 in lna_core), named by `extracted` in
signoff/thurn.toml and the blocks' configurations. M1's gate at 5.9 GHz
(benches/lna_core_gate.spice, lna_core alone, from `signoff sim` on 2026-12-24 on commit c686320,
the blocks being unchanged since) and the LNA at tt on each netlist of the whole core (`signoff
sim` on 2026-12-24 on commit 95d5b73; signoff's per-finger netlist through a copy of
signoff/thurn.toml without the `extracted` key):

| netlist | M1's Rg tt / ss_hot / ff_cold | M1's Cg tt / ss_hot / ff_cold | LNA NF, S21, S11 at tt | S11's minimum, S21's peak |
|---|---|---|---|---|
| schematic | 8.61 / 9.16 / 8.33 ohm | 220.5 / 211.1 / 229.8 fF | 1.81 dB, 15.24 dB, -18.2 dB | 5.75, 6.29 GHz |
| the project's extraction (signed off) | 6.40 / 6.69 / 6.25 ohm | 203.6 / 196.0 / 210.3 fF | 1.53 dB, 17.56 dB, -15.1 dB | 5.93, 5.91 GHz |
| signoff's per-finger extraction | 5.04 / 5.40 / 4.88 ohm | 251.4 / 246.2 / 258.7 fF | 1.69 dB, 17.47 dB, -15.1 dB | 5.48, 5.75 GHz |

The extracted devices run with the kit's post-layout setting (pre_layout=0), which drops the
model's own overlap and fringe estimate; Magic's extraction for this kit adds no gate-to-contact
coupling in its place, so the project's extraction reads M1's gate below the schematic's and
misses gate_cg's floor of 200 fF (signoff/pending), where signoff's per-finger netlist meets it.
That extraction is the lower bound. The upper bound keeps the kit's estimate on top of Magic's
capacitance, pre_layout=1 on every RF transistor (M1, M2 and the follower M3): M1's gate reads
279.2 fF at tt and 269.0 fF at ss_hot (lna_core's gate bench on lna_core's extraction so set,
outside CI, 2026-12-24, commit 97dba19). Bench upper of signoff/thurn.toml (benches/upper_bound.tcl)
runs the sp and noise decks on that bound at every corner, and its rows hold the specification's
limits there (Results, above). On it, at the board's Lg (3.25 nH) and the drawn Ct (5.0 um), S11's
minimum sits at 5.19 GHz and S21's peak at 5.37 GHz at tt, against 5.93 and 5.91 GHz on the lower
bound; pre_layout=1 on M1 and M2 alone gives 5.19 and 5.64 GHz, so M3's gate on the tank moves the
peak as much again.

`make centring` (sizing/centring.tcl) runs both bounds at tt, ss_hot, ss_cold and ff_cold over a
list of Lg (2.4 to 3.25 nH) and Ct (1.5 to 5.0 um, set on the extraction's MIM, the wiring as
drawn), and prints each point's worst S11, S21 and NF on each bound and its least margin to the
specification's S11 and S21. On this extraction (2026-12-24, commit 97dba19) the board's 3.25 nH
with Ct 5.0 um holds both bounds by 0.38 dB (the upper bound's S21 at ss_hot, 10.38 dB); Lg 3.0 nH
with Ct 2.0 um is the centre: worst S11 -10.12 dB and S21 13.51 dB on the lower bound, -11.53 dB
and 11.60 dB on the upper (ss_cold and ss_hot), a margin of 1.60 dB, with S21's peak at 6.21 and
5.60 GHz at tt on the two bounds. That pair is not yet drawn: Lg and Ct stay at 3.25 nH and 5.0 um
until the centring is run on the core as it will be drawn, and the project's rows s11_centre and
s21_centre (the lower bound's frequencies at tt) would then need to name the centre of the bounds.

The crossings (doc/crossings.md, `make crossings` on the whole extraction, outside CI) hold every
LNA row; lna_buf's M4 reads 3.57 mA at ss, 1.08 V, -40 C with bcs passives, against its block row's
3.6 mA (pending).

The sizing script's choice (`make sizing`): M1 96 fingers (16 x 6 x 1 um) at Vod 0.31 V and
6 mA, Ls 1.00 nH, Lg 3.28 nH, F 1.247 (0.96 dB) for M1 and the input network alone.


## Commands

All run from the project's root.

- `make test`: the sizing tests (tcltest on tests/cases/), the layouts (`make layout`), the rules
  script with its tests (`make rules`), the model's tests (`make model-test`), then `signoff run`
  on every configuration in signoff/ (the LNA, the core and each drawn block). This is what CI
  runs (`.ci/run`).
- `make layout`: each layout/NAME.tcl drawn by Magic with the kit's generators into
  build/gds/NAME.gds (sizes read from cells/NAME.spice; thurn_core draws the four blocks in its own
  session and places them), and the project's extractions of lna_core, lna_buf and thurn_core into
  build/extracted_own/.
- `make rules`: layout/rules.py on every layout: the largest N+-to-substrate-tie distance (LU.b,
  at most 20 um) and the least space beside wide lines on Metal1-5 and TopMetal2, with its tests on
  two layouts that it draws (tests/rules_test.py).
- `make model`: model/thurn_lna.va compiled by OpenVAF into build/model/thurn_lna.osdi (the model
  bench compiles its own copy in its run folder). `make model-test`: tests/model.test, the fits and
  the IIP3 measurement on hand-worked cases (tests/cases/model_*).
- `make plots`: the datasheet's PNGs in doc/plots/ (needs the Debian packages gnuplot-nox and
  pngquant; outside CI).
- `make sim`: `make layout`, then the typical figures of the sp, noise and power benches, as
  `signoff sim` prints them.
- `make crossings` and `make centring`: the runs above, outside CI.
- `make sizing` (the script's choice) and `make sizing-data` (regenerates the device table).

The project needs **signoff** (`/usr/local/bin/signoff` on this kind of machine), the sign-off
tool, besides ngspice 45, Magic, OpenVAF, tclsh 8.6 with tcllib, KLayout's Python module
($PYTHON_EXE) and the IHP SG13G2 kit under $PDK_ROOT. signoff's last line is its verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails stands on
signoff/pending.

## Where things are

- signoff/thurn.toml: the LNA's sign-off (includes the locked signoff/thurn.limits.toml), with the
  model's and the transistors' two-tone benches and three planted faults; signoff/thurn_core.toml:
  the core drawn whole; signoff/lna_core.toml, lna_load.toml, lna_buf.toml, lna_bias.toml: each
  block's; signoff/pending: what is open.
- cells/: one block a file. layout/: one Magic script a block and thurn_core.tcl, sizes.tcl,
  extblock.py (the rppd marker that Magic leaves out of its GDS), rfregroup.py, rules.py.
- model/: thurn_lna.va, model_bench.tcl (the model bench), fit.tcl, iip3.tcl, spice.tcl.
- benches/: sp, noise (with noise_shares.tcl), power, enable, rnoise, sizing, two_tone.tcl,
  upper_bound.tcl (the sp and noise decks on either bound of the extraction), the blocks' and the
  core's benches, board.spice and the locked spec_fixture.spice.
- crossings/: the configurations of the crossings. plots/: make plots' benches, configuration and
  gnuplot scripts. tests/: the sizing and model tests with tests/cases/, the rules script's tests,
  tests/faults/ (planted faults, applied by signoff's faults check).
- sizing/: lna_size.tcl (the sizing script), unit_device.sp and unit_device.tcl (generate
  sg13_lv_nmos.tcl, the device table), centring.tcl (make centring: Lg and Ct on both bounds).
- doc/datasheet.md (for the integrator, with doc/plots/), doc/design_review.rst (the review
  table), doc/failures.md (design failures met), doc/crossings.md (the crossings' figures).
