# Thurn

Thurn is a 5.9 GHz low-noise amplifier, hard IP for the V2X receiver of an automotive telematics
chip, in IHP SG13G2 with sg13_lv MOS on one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). It is an
inductively source-degenerated cascode: an input device M1 and its cascode M2, an LC load, a bias
mirror fed from a reference current through an RC filter, and a source-follower buffer into the
mixer. M2 is split into three groups on M1's drain for a switched gain step: a static pin,
lowgain (1.2 V logic, high selects low gain), steers most of M1's signal current past the tank to
vdd, 13.3 to 14.2 dB less gain over the corners on the signed-off extraction and under 12 dB on
its upper bound (Results). Lg is on your board; Ls and the load inductor Ld are on-chip spirals
outside the drawn core. Enable is a static pin. If you integrate it, read doc/datasheet.md: pins,
application circuit, integration (the largest input among it), power-down, layout, the figures
at every corner and the Verilog-A model.

## Block diagram

```
 board                        chip: thurn = thurn_core (drawn whole) with the spirals Ls and Ld
 50 ohm -- Cdc -+- Lg -- RFIN --+-- M1 --- n1 -+- M2a (VCAS) ---+-- out --- M3 follower --- Cout --- RFOUT --> mixer
          10 pF |  3.45 nH  pad |   |          +- M2b (VCASH) --+    |     (M4 sink, Mhd switch)
          Csh 0.3 pF to gnd     |   |          |                     +-- Ct, Rp and Ld 1.70 nH to VDD
                                |   |          +- M2c (VCASL) -- Rdc2 8 ohm -- VDD (Cdc2 5 pF to VSS)
                                |  src -- Ls 1.0 nH -- gnd
                                |   +-- Mb, Mn (the mirror, beside M1; gate to src through Cfol)
                                +-- Riso -- VB
 IREF 470 uA --> lna_bias: Mb's cascode and the lift, VB, VCAS, VBB; EN (static) switches it all
 lowgain (static) --> lna_bias's logic: low (high gain) puts VCASH at vdd and VCASL at 0 V, high
                      (low gain) the reverse, each through 10 kohm into its MIM beside M2
 VDD -- lna_decap (3.8 pF, and 7.6 pF behind 20.6 ohm) -- VSS
```

M2a is 3.5 of M2's 16 instances, M2b and M2c 12.5 each: the same width conducts in either mode,
so M1's current and the match stay, and at low gain 3.5/16 of the signal current reaches the tank.
In the package the board's Lg is 2.8 nH, its 0.5 nH bond wire taking the rest.

## Results

The specification's rows (locked), worst over the four corners tt, ss_hot, ss_cold and ff_cold,
from `.ci/run` on a clean clone of commit 402d475 on 2026-12-25 (it runs `make test`, which runs
`signoff run` on every configuration in signoff/). "Extracted" is the signed-off netlist: the core
drawn whole, extracted by the project (build/extracted_own/thurn_core.spice). "Upper bound" is
the same extraction with the kit's overlap and fringe estimate on every RF transistor
(pre_layout=1; bench upper, benches/upper_bound.tcl); the truth lies between the two (The
extraction of the RF transistors, below), and Lg and the tank are centred between them. These are
high gain's figures (lowgain low).

| row | limit | extracted, worst | upper bound, worst | status |
|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 2.10 dB (tt) | 2.68 dB (tt) | met on both |
| NF at 5.9 GHz, every corner | <= 5 dB | 3.32 dB (ss_hot) | 4.16 dB (ss_hot) | met on both |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.74 dB (ss_hot) | 11.54 dB (ss_hot) | met on both |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -10.71 dB (ss_cold) | -14.29 dB (ff_cold) | met on both |
| least Rollett K, 0.1-20 GHz | >= 1 | 2.89 (ff_cold) | 3.09 (ff_cold) | met on both |
| least B1, 0.1-20 GHz | >= 0 | 0.447 (ss_hot) | 0.425 (ss_hot) | met on both |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW (tt) | | met |
| model S21 against the transistors | <= 0.5 dB | 0.047 dB (ss_cold) | | met |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.88 dB (sample 4) | | met |
| supply power over 20 samples, tt | <= 18 mW | 14.41 mW (sample 19) | | met |
| NF, typical (stretch) | <= 3 dB | 2.10 dB (tt) | 2.68 dB (tt) | met on both |
| IIP3 of the model (stretch) | >= -10 dBm | -15.34 dBm (ff_cold) | | missed (pending); -14.04 dBm at tt |

The same rows hold in the project's package (vdd through 1 nH, 0.2 nH of shared ground, a 0.5 nH
RFIN bond wire) on both bounds, and there with RFOUT into the mixer alone (S11 -9.81 dB and
-9.49 dB at worst); K falls to 1 only at 0.566 nH of shared ground (tt); M1's current holds with
Ls's DC resistance anywhere from 0.5 to 3.7 ohm and over 30 mismatch samples at 3 sigma (6.585 mA
at the mean plus 3 sigma, 0.015 mA under its 6.6 mA); the specification's rows hold for IREF from
376 to 564 uA; M1 and M4 keep 41 and 48 mV of Vds over Vdsat at worst. These and every other row
of the project's own are under Every row, below.

The gain step, from the same run (commit 402d475, 2026-12-25), on the extraction unless named: S21
at high gain less S21 at low gain is 13.33 dB (ss_hot) to 14.22 dB (ff_cold), against the project's
window of 12 to 18 dB. At low gain NF is 9.65 dB at tt and 11.94 dB at worst (ss_hot), against
14 dB; the worst S11 is -8.49 dB (ff_cold), K 26.7 or more and B1 0.447 or more; IIP3 on the
transistors (two tones) is -1.63 dBm at tt and on the model -2.50 dBm (ss_cold) to -0.41 dBm
(ss_hot), against -5 dBm (the stretch figure of 0 dBm missed, pending), and the model holds S21 to 0.043 dB of the transistors at
5.9 GHz and 0.071 dB at the band's edges. Low gain draws 0.25 mW less than high gain at tt (the
row's limit: no more than high gain). After either edge of lowgain, M1's current settles within 1%
in 0.25 us at most (0.084 us after a rise, 0.249 us after a fall, against 1 us). In the package at
low gain: S11 -8.84 dB at worst (-8.76 dB with RFOUT into the mixer alone, both at ff_cold), K 6.87
or more, B1 0.447 or more, NF 12.82 dB at worst (ss_hot). On the upper bound at low gain: S11
-23.15 dB at worst, K 27.8 or more, B1 0.423 or more, NF 13.04 dB at worst (ss_hot); there in the
package, NF 13.88 dB at ss_hot (0.12 dB inside 14 dB), S11 -21.37 dB (-20.17 dB into the mixer
alone), K 8.66 or more, B1 0.423 or more. The supply current with EN low at low gain is 0.871 uA
at most (ff_cold, 125 C; the CI run of commit 8656e1d, whose circuit and layout are this run's).

## Two commands

From the project's root, with the kit and a Python that has KLayout's module:

```
export PDK_ROOT=/opt/pdk                   # the IHP SG13G2 kit is $PDK_ROOT/ihp-sg13g2
export PYTHON_EXE=/opt/eda/bin/python3     # a Python with KLayout's module (import klayout.db)
make sim     # the main job: layouts and extractions, then the sp, noise and power benches at tt
make test    # the tests: sizing, layouts, rules, the model's tests, then every sign-off (as CI)
```

On a fresh clone of commit d93f1ba with an empty HOME, `make sim` took 46 s and printed its 22 rows
at tt, all met. On a fresh clone of commit 8656e1d with an empty HOME on this machine (8 cores,
2026-12-25), `.ci/run`, which runs `make test`, took 61 min with shared/ beside it (a `signoff sim`
of the EN bench, at lower priority, shared the machine for about 30 of them) and printed "12
passed, 0 failed": SIGNOFF PASS on thurn_core, lna_load, lna_bias and lna_decap, SIGNOFF OPEN on
thurn (sat_mbc, sat_mbf, low_sat_mbc and low_sat_mbf), lna_core (gate_cg) and lna_buf (i_m4), each
open row listed in signoff/pending. The rows of its table set beside the run of commit 402d475
below (NF, S21, S11, K, B1, power, the IIP3 rows, the gain step, low gain's S11, the package's
upper-bound S21, M1's current over mismatch) read the same, on that commit's circuit and layout;
its EN bench measured all 16 points: off current at most 0.860 uA at high gain and 0.871 uA at low
gain (ff_cold, 125 C), t_on at most 8.20 us at high gain and 8.25 us at low gain (ss_hot, 125 C).

State, from the run of commit 402d475 (`.ci/run` on a clean clone, 2026-12-25): the core
(thurn_core) is drawn whole from five blocks with the gain step, DRC and LVS clean, and every bench
simulates its extraction; the LNA meets every row of the specification at the four corners and over
the mismatch samples on the extraction, on its upper bound too, in the project's package on both,
and there with RFOUT into the mixer alone; the Verilog-A model, with its lowgain pin fitted in both
modes, holds S21 within 0.047 dB of the transistors at every corner (0.043 dB at low gain). The
gain step is built, drawn and modelled, and its rows (the step, low gain's match, stability, NF and
IIP3, the power against high gain, the settling after lowgain's edges, the headroom of M1, M4 and
M2's groups) are met at every corner on the signed-off extraction, save the two bias cascodes'
low-gain saturation rows low_sat_mbc and low_sat_mbf, open in signoff/pending for the reasons of
sat_mbc and sat_mbf. On the upper bound of the extraction the step itself falls under 12 dB at
every corner (no row sets S21 at low gain there against S21 at high gain; signoff/pending), so the
step on silicon may be under 12 dB, while low gain's S11, K, B1 and NF hold there and in the
package; low_i_off, which this run did not measure, reads 0.871 uA at most on the EN
deck as it now stands (backward Euler at 0.25 ns steps, design failures' entry 'The damped EN bench
stopped at -40 C, on another extraction ordering'; the CI run of commit 8656e1d above, whose
circuit and layout are this run's). M1, the conducting groups of M2, M4 and the mirror's Mb, Mn and
Mbb are in saturation at every corner in both modes (rows sat_* and low_sat_*; M1 and M4 with 30 mV
or more over Vdsat, Ls at 2 ohm DC); the headroom bench prints M3 at 289 mV or more, with no row.
In that run `signoff run` gave SIGNOFF PASS on signoff/thurn_core.toml, lna_load.toml,
lna_bias.toml and lna_decap.toml, SIGNOFF OPEN on lna_core.toml (gate_cg) and lna_buf.toml (i_m4),
and SIGNOFF FAIL on thurn.toml, for one reason alone: row low_i_off gave no value at ff_cold, -40
C, low gain, where ngspice stopped on 'timestep too small'; the EN deck has been damped since
(above). Open, in signoff/pending, with this run's figures: the two bias cascodes out of saturation
in both modes (Mbc -129.3 mV at ff_cold; Mbf -363.7 mV at ff_cold at high gain and -368.2 mV at low
gain, under 0 at every corner; analysed in the design failures' entry 'M1, Mb, M4 and the bias
cascodes leave saturation at some corner'); lna_buf's M4 current on the block alone at ff_cold
(4.50 mA with a fixed feed against 4.4 mA; 3.80 to 4.34 mA in the LNA); the IIP3 stretch figures
after three recorded attempts (the transistors' -14.46 dBm at tt and -15.77 dBm at ss_cold, the
model's -12.10 to -15.34 dBm, against -10 dBm; the design failures' entry 'The high-gain IIP3
misses -10 dBm after three attempts'); low gain's IIP3 stretch figure of 0 dBm (the transistors'
-1.63 dBm at tt, the model's -2.50 to -0.41 dBm; no attempt recorded); gate_cg (M1's gate 194.2 fF
at ss_hot on the project's extraction against 200 fF); the gain step on the upper bound of the
extraction (under 12 dB at every corner, above); one 'tool:' row (resistor bodies in LVS);
and two aims of the project's own: M2's noise share (0.165 of F - 1 at tt, against 0.06) and the
noise that the mirror on M1's source adds (the bias share 0.072 at tt).

## The project

| block | schematic | layout | holds | area |
|---|---|---|---|---|
| lna_core | cells/lna_core.spice | layout/lna_core.tcl | M1 (16 rfmode=1 instances of 6 x 1 um / 0.13 um); M2 in three groups on n1, each of 12-finger cells and one 6-finger half cell: M2a (3.5 instances, gate VCAS) and M2b (12.5, gate VCASH), drains on the tank, in one row over M1, and M2c (12.5, gate VCASL) continuing the row, 7 cells left and 5.5 right, drains to vdd through Rdc2 (rsil, 8 ohm in all) with Cdc2 (5 pF of MIM), its own decoupling; the mirror's Mb and Mn beside M1's centre with dummies; Cfol 1 pF; Riso (rppd, 46 kohm at tt); Cvcas 1 pF, Cvcash 4 x 1 pF, Cvcasl 1 pF | 18377 um^2 (239.5 x 76.7 um) |
| lna_load | cells/lna_load.spice | layout/lna_load.tcl | tuning MIM Ct (2.0 um) and damping rppd Rp (1 x 6 um, about 1.6 kohm), both to vdd | 54 um^2 |
| lna_buf | cells/lna_buf.spice | layout/lna_buf.tcl | supply switch Mhd with Cd 2 pF, follower M3 (4 x 24 fingers), sink M4 (32 x 14 um, L 0.5 um), series MIM Cout 2.2 pF | 5967 um^2 |
| lna_bias | cells/lna_bias.spice | layout/lna_bias.tcl | Mb's cascode Mbc, the lift Ix Rx, Rf-Cf to VB, VCAS switch and filter (2 pF), PMOS mirror on Mn's drain (y) with Mpcs (Mpc's 15th finger, switched in at high gain only), VBB (Mbb under Mbf, a replica of M3), EN logic; the gain step's static CMOS logic (lowgain's inverter, two NANDs with EN) and VCASH's and VCASL's drivers (an inverter from vdd each, then 10 kohm rppd into its capacitor in lna_core) | 12461 um^2 |
| lna_decap | cells/lna_decap.spice | layout/lna_decap.tcl | supply decoupling: Crf 3.8 pF MIM across vdd and vss, Cdamp 7.6 pF MIM behind Rdamp (rppd, 20.6 ohm) | 9517 um^2 |
| thurn_core | cells/thurn_core.spice | layout/thurn_core.tcl | the blocks and the straps between them, from the left lna_bias, lna_core, lna_load under the tank strap and lna_buf, with lna_decap above lna_core and lna_load; extracted whole | 74372 um^2 (462.5 x 160.8 um) |
| thurn | cells/thurn.spice | | thurn_core with Ls (1.0 nH) and Ld (1.70 nH) as the fixture's ind_chip, with their feeds' estimated L, C and series resistance | |

Each area is the top cell's bounding box in build/gds/NAME.gds, read with KLayout's Python module,
after `make layout` on commit e544ab6, whose cells/ and layout/ are 402d475's (the CI run's
build/gds gives the same boxes); thurn_core's agrees with the area that `signoff run
signoff/thurn_core.toml` printed in that CI run (thurn_core.area_um2=74372).

The model: model/thurn_lna.va (OpenVAF), with the lowgain pin, fitted at each corner in both
modes by model/model_bench.tcl on the extracted core. The sizing: sizing/lna_size.tcl
(fixed-power noise optimisation of M1, Ls and Lg; M2's width from M1's headroom, with M2's noise
and its capacitance on n1 in F; M2's groups for the gain step, in half instances).

## Every row

From `.ci/run` on a clean clone of commit 402d475 on 2026-12-25 (`make test`, which runs `signoff
run` on every configuration; build/signoff/thurn/spec/table.md and each configuration's report).
"Extracted" is the core drawn whole and extracted (layout/rfregroup.py: Magic's capacitance, each
RF transistor kept as its drawn instance); "upper bound" the same with pre_layout=1 on every RF
transistor. "Low gain" is lowgain at vdd (the benches' lowgain=1); every other row is at high
gain. The first rows are the specification's (locked); the rest are the project's own. The
schematic is not signed off and not run for this table.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 2.096 dB | tt | 1.40 dB | met, extracted |
| NF at 5.9 GHz, every corner | <= 5 dB | 3.316 dB | ss_hot | 1.68 dB | met, extracted |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.74 dB | ss_hot | 3.74 dB | met, extracted |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -10.71 dB | ss_cold | 2.71 dB | met, extracted |
| least Rollett K, 0.1-20 GHz | >= 1 | 2.89 | ff_cold | 1.89 | met, extracted |
| least B1, 0.1-20 GHz | >= 0 | 0.447 | ss_hot | 0.447 | met, extracted |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 13.02 mW | tt | 4.98 mW | met, extracted |
| model S21 against the transistors | <= 0.5 dB | 0.047 dB | ss_cold | 0.453 dB | met, model on the extraction |
| S21 over 20 mismatch samples, tt | >= 10 dB | 16.88 dB | sample 4 | 6.88 dB | met, extracted |
| supply power over 20 samples, tt | <= 18 mW | 14.41 mW | sample 19 | 3.59 mW | met, extracted |
| NF, typical (stretch) | <= 3 dB | 2.096 dB | tt | 0.90 dB | met, extracted |
| IIP3 of the model (stretch) | >= -10 dBm | -15.34 dBm | ff_cold | -5.34 dB | missed (pending); -14.04 dBm at tt |
| sizing script's NF against ngspice, ideal wiring | <= 0.5 dB | 0.113 dB | tt | 0.387 dB | met (ideal wiring) |
| sizing script's f0 against ngspice | <= 2 % | 0.755 % | tt | 1.25 % | met (ideal wiring) |
| sizing script's Rg against the kit's | <= 10 % | 0.008 % | tt | 9.99 % | met (ideal wiring) |
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.860 uA | ff_cold, 125 C | 0.140 uA | met, extracted (the CI run of 8656e1d) |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 8.20 us | ss_hot, 125 C | 1.80 us | met, extracted (the CI run of 8656e1d) |
| rppd of Riso's size over 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | met (one resistor) |
| M1's drain current | 5.4 to 6.6 mA | 6.094 mA | ff_cold | 0.51 mA | met, extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.258 V | ss_cold | 58 mV | met, extracted |
| M1's drain current over 30 samples, ss_cold, 3 sigma | 5.4 to 6.6 mA | 6.585 mA | mean plus 3 sigma | 0.015 mA | met, extracted |
| IREF pin's compliance over 30 samples, ss_cold, 3 sigma | >= 0.2 V | 0.242 V | mean less 3 sigma | 42 mV | met, extracted |
| M1's drain current, Ls's DC resistance 0.5 and 3.7 ohm | 5.4 to 6.6 mA | 6.110 mA | ff_cold, 0.5 ohm | 0.49 mA | met, extracted |
| M4's drain current in the whole LNA | 3.6 to 4.4 mA | 4.336 mA | ff_cold | 0.064 mA | met, extracted |
| S11's minimum, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.81 GHz | tt | 28 MHz | met, both bounds |
| S21's peak, mean of the two bounds, tt | 5.782 to 6.018 GHz | 5.88 GHz | tt | 98 MHz | met, both bounds |
| model S21 against the transistors, 5.85 and 5.925 GHz | <= 0.5 dB | 0.075 dB | ss_hot | 0.425 dB | met, model on the extraction |
| low gain: model S21 against the transistors | <= 0.5 dB | 0.043 dB | ss_cold | 0.457 dB | met, model on the extraction |
| low gain: model S21 against the transistors, 5.85 and 5.925 GHz | <= 0.5 dB | 0.071 dB | ss_hot | 0.429 dB | met, model on the extraction |
| low gain: IIP3 of the model (aim 0 dBm) | >= -5 dBm | -2.50 dBm | ss_cold | 2.50 dB | met, model on the extraction |
| low gain: IIP3 of the model (stretch) | >= 0 dBm | -2.50 dBm | ss_cold | -2.50 dB | missed (pending, row model_iip3_low_stretch, added after the run) |
| transistors' IIP3, two tones (stretch) | >= -10 dBm | -14.46 dBm | tt | -4.46 dB | missed (pending) |
| transistors' IIP3, two tones, ss_cold (stretch) | >= -10 dBm | -15.77 dBm | ss_cold | -5.77 dB | missed (pending) |
| package: least K | >= 1 | 2.77 | ff_cold | 1.77 | met, extracted |
| package: least B1 | >= 0 | 0.447 | ss_hot | 0.447 | met, extracted |
| package: worst S11 | <= -8 dB | -11.24 dB | ss_cold | 3.24 dB | met, extracted |
| package: S21 | >= 10 dB | 12.07 dB | ss_hot | 2.07 dB | met, extracted |
| package: NF, every corner | <= 5 dB | 3.34 dB | ss_hot | 1.66 dB | met, extracted |
| package: NF, typical | <= 3.5 dB | 2.10 dB | tt | 1.40 dB | met, extracted |
| package: shared ground at which K falls to 1 | >= 0.3 nH | 0.566 nH | tt | 0.266 nH | met, extracted |
| package on the upper bound: least K | >= 1 | 3.05 | ff_cold | 2.05 | met, upper bound |
| package on the upper bound: least B1 | >= 0 | 0.425 | ss_hot | 0.425 | met, upper bound |
| package on the upper bound: worst S11 | <= -8 dB | -12.90 dB | ss_cold | 4.90 dB | met, upper bound |
| package on the upper bound: S21 | >= 10 dB | 10.18 dB | ss_hot | 0.18 dB | met, upper bound |
| package on the upper bound: NF, every corner | <= 5 dB | 4.23 dB | ss_hot | 0.77 dB | met, upper bound |
| package on the upper bound: NF, typical | <= 3.5 dB | 2.73 dB | tt | 0.77 dB | met, upper bound |
| package on the upper bound, RFOUT into the mixer alone: worst S11 | <= -8 dB | -9.49 dB | ss_cold | 1.49 dB | met, upper bound |
| upper bound: worst S11 | <= -8 dB | -14.29 dB | ff_cold | 6.29 dB | met, upper bound |
| upper bound: S21 | >= 10 dB | 11.54 dB | ss_hot | 1.54 dB | met, upper bound |
| upper bound: NF, every corner | <= 5 dB | 4.16 dB | ss_hot | 0.84 dB | met, upper bound |
| upper bound: NF, typical | <= 3.5 dB | 2.68 dB | tt | 0.82 dB | met, upper bound |
| upper bound: least K | >= 1 | 3.09 | ff_cold | 2.09 | met, upper bound |
| upper bound: least B1 | >= 0 | 0.425 | ss_hot | 0.425 | met, upper bound |
| into the mixer alone: least K | >= 1 | 2.70 | ff_cold | 1.70 | met, extracted |
| into the mixer alone: least B1 | >= 0 | 0.015 | ff_cold | 0.015 | met, extracted |
| M1's Vds less Vdsat, Ls at 2 ohm DC | >= 30 mV | 41.2 mV | ss_cold | 11.2 mV | met, extracted |
| M4's Vds less Vdsat | >= 30 mV | 47.7 mV | ss_hot | 17.7 mV | met, extracted |
| Mb: Vds less Vdsat | >= 0 | 31.4 mV | ss_hot | 31.4 mV | met, extracted |
| Mn: Vds less Vdsat | >= 0 | 206.2 mV | ss_hot | 206.2 mV | met, extracted |
| Mbb: Vds less Vdsat | >= 0 | 38.0 mV | ss_hot | 38.0 mV | met, extracted |
| Mbc: Vds less Vdsat | >= 0 | -129.3 mV | ff_cold | -129.3 mV | missed (pending) |
| Mbf: Vds less Vdsat | >= 0 | -363.7 mV | ff_cold | -363.7 mV | missed (pending) |
| package, RFOUT into the mixer alone: worst S11 | <= -8 dB | -9.81 dB | ss_cold | 1.81 dB | met, extracted |
| IREF at 376 and 564 uA: S21, every corner | >= 10 dB | 13.14 dB | ss_hot, 376 uA | 3.14 dB | met, extracted |
| IREF at 376 and 564 uA: worst S11 | <= -8 dB | -9.87 dB | ss_cold, 564 uA | 1.87 dB | met, extracted |
| IREF at 376 and 564 uA: least K | >= 1 | 2.76 | ff_cold, 564 uA | 1.76 | met, extracted |
| IREF at 376 and 564 uA: least B1 | >= 0 | 0.422 | ss_hot, 376 uA | 0.422 | met, extracted |
| IREF at 376 and 564 uA: NF, every corner | <= 5 dB | 3.41 dB | ss_hot, 376 uA | 1.59 dB | met, extracted |
| IREF at 376 and 564 uA: NF, typical | <= 3.5 dB | 2.19 dB | tt, 376 uA | 1.31 dB | met, extracted |
| IREF at 376 and 564 uA: supply power, tt | <= 18 mW | 15.51 mW | tt, 564 uA | 2.49 mW | met, extracted |
| the gain step: S21 at high gain less at low gain | 12 to 18 dB | 13.33 dB | ss_hot | 1.33 dB | met, extracted |
| low gain's supply power less high gain's, tt | <= 0 mW | -0.250 mW | tt | 0.250 mW | met, extracted |
| low gain: worst S11 | <= -8 dB | -8.49 dB | ff_cold | 0.49 dB | met, extracted |
| low gain: least K | >= 1 | 26.7 | ff_cold | 25.7 | met, extracted |
| low gain: least B1 | >= 0 | 0.447 | ss_hot | 0.447 | met, extracted |
| low gain: NF, every corner | <= 14 dB | 11.94 dB | ss_hot | 2.06 dB | met, extracted |
| low gain: transistors' IIP3, two tones (aim 0 dBm) | >= -5 dBm | -1.63 dBm | tt | 3.38 dB | met, extracted |
| low gain: transistors' IIP3, two tones (stretch) | >= 0 dBm | -1.63 dBm | tt | -1.63 dB | missed (pending, row low_iip3_stretch, added after the run) |
| lowgain rising: M1's current within 1% of its low-gain value | <= 1 us | 0.084 us | ss_cold | 0.916 us | met, extracted |
| lowgain falling: M1's current within 1% of its high-gain value | <= 1 us | 0.249 us | ss_hot | 0.751 us | met, extracted |
| low gain: supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.871 uA | ff_cold, 125 C | 0.129 uA | met, extracted (the CI run of 8656e1d); not measured in the sign-off run |
| low gain: M1's Vds less Vdsat, Ls at 2 ohm DC | >= 30 mV | 41.1 mV | ss_cold | 11.1 mV | met, extracted |
| low gain: M4's Vds less Vdsat | >= 30 mV | 94.1 mV | ss_hot | 64.1 mV | met, extracted |
| low gain: an M2c instance's Vds less Vdsat | >= 0 | 411.7 mV | ss_hot | 411.7 mV | met, extracted |
| an M2a instance's Vds less Vdsat | >= 0 | 426.8 mV | ss_hot | 426.8 mV | met, extracted |
| low gain: an M2a instance's Vds less Vdsat | >= 0 | 468.3 mV | ss_hot | 468.3 mV | met, extracted |
| low gain: Mb: Vds less Vdsat | >= 0 | 31.4 mV | ss_hot | 31.4 mV | met, extracted |
| low gain: Mn: Vds less Vdsat | >= 0 | 206.2 mV | ss_hot | 206.2 mV | met, extracted |
| low gain: Mbb: Vds less Vdsat | >= 0 | 46.8 mV | ss_hot | 46.8 mV | met, extracted |
| low gain: Mbc: Vds less Vdsat | >= 0 | -129.3 mV | ff_cold | -129.3 mV | missed (pending) |
| low gain: Mbf: Vds less Vdsat | >= 0 | -368.2 mV | ff_cold | -368.2 mV | missed (pending) |
| an M2b instance's Vds less Vdsat | >= 0 | 426.8 mV | ss_hot | 426.8 mV | met, extracted |
| low gain, package: least K | >= 1 | 6.87 | ff_cold | 5.87 | met, extracted |
| low gain, package: least B1 | >= 0 | 0.447 | ss_hot | 0.447 | met, extracted |
| low gain, package: worst S11 | <= -8 dB | -8.84 dB | ff_cold | 0.84 dB | met, extracted |
| low gain, package, RFOUT into the mixer alone: worst S11 | <= -8 dB | -8.76 dB | ff_cold | 0.76 dB | met, extracted |
| low gain, package: NF, every corner | <= 14 dB | 12.82 dB | ss_hot | 1.18 dB | met, extracted |
| low gain, upper bound: worst S11 | <= -8 dB | -23.15 dB | ss_cold | 15.15 dB | met, upper bound |
| low gain, upper bound: least K | >= 1 | 27.8 | ff_cold | 26.8 | met, upper bound |
| low gain, upper bound: least B1 | >= 0 | 0.423 | ss_hot | 0.423 | met, upper bound |
| low gain, upper bound: NF, every corner | <= 14 dB | 13.04 dB | ss_hot | 0.96 dB | met, upper bound |
| low gain, package on the upper bound: least K | >= 1 | 8.66 | ff_cold | 7.66 | met, upper bound |
| low gain, package on the upper bound: least B1 | >= 0 | 0.423 | ss_hot | 0.423 | met, upper bound |
| low gain, package on the upper bound: worst S11 | <= -8 dB | -21.37 dB | ss_hot | 13.37 dB | met, upper bound |
| low gain, package on the upper bound: NF, every corner | <= 14 dB | 13.88 dB | ss_hot | 0.12 dB | met, upper bound |
| low gain, package on the upper bound, RFOUT into the mixer alone: worst S11 | <= -8 dB | -20.17 dB | ss_cold | 12.17 dB | met, upper bound |

The drawn blocks' configurations (kind analog, corners tt, ss_hot and ff_cold, same run):

| row | limit | worst | where | status |
|---|---|---|---|---|
| thurn_core tank_c: C at out of the biased core, drawn whole | 340 to 369 fF | 362.1 fF | tt | met |
| lna_core gate_rg: M1's series gate resistance at the pad | 1.6 to 16.6 ohm | 7.57 to 8.02 ohm | ff_cold, ss_hot | met |
| lna_core gate_cg: M1's gate capacitance | 200 to 270 fF | 194.2 fF | ss_hot | missed on the project's extraction, pending |
| lna_load tank_c: C across out against the schematic's 6.80 fF | 6.66 to 11.8 fF | 8.87 fF | tt | met |
| lna_load tank_r: R across out against the schematic's 1611 ohm | 1531 to 1692 ohm | 1611.5 ohm | tt | met |
| lna_buf gain: in to out into 50 ohm and the mixer | >= -8 dB | -7.999 dB | ss_hot | met, by 0.001 dB |
| lna_buf i_m4: M4's current, the bench's feed fixed at 125 uA | 3.6 to 4.4 mA | 4.50 mA | ff_cold | missed on the block alone, pending |
| lna_bias iref_headroom: the pin, on the block alone | >= 0.2 V | 0.334 V | ss_hot | met |
| lna_bias i_bias: supply current less IREF | 292 to 357 uA | 352.3 uA | ff_cold | met |
| lna_decap decap_c: its capacitance | 11.16 to 11.96 pF | 11.44 pF | tt | met |
| lna_decap decap_z: its impedance | <= 7.5 ohm | 6.73 ohm | ff_cold | met |

Noise shares of F - 1 at tt on the extraction at high gain (the noise bench's post script, same
run): M2 (its three groups and Rdc2) 0.165, Lg 0.121, M1 0.116, bias 0.072, tank 0.071, buffer
0.037, Ls and its feeds 0.030, Riso 0.009; F - 1 is 0.620 (NF 2.10 dB). At ss_hot M2's share is
0.311 of 1.146. At low gain (tt) F - 1 is 8.23, M2's share 5.82 of it (M2a's channel noise reaches the
tank once M2c holds n1), the tank's 1.28 and the buffer's 0.78.

### The extraction of the RF transistors

signoff simulates extracted RF transistors one finger at a time, each with the kit's 40 ohm RGO and,
below 3 fingers, 40 nm more dlq: that is not the drawn device, which is 16 RF cells of 6 fingers.
The core, lna_core and lna_buf are therefore signed off on the project's extraction (`make
build/extracted_own/NAME.spice`: Magic's flat extraction of the GDS with all its capacitance, each
RF transistor written back as its schematic instance by layout/rfregroup.py with the junction areas
of its fingers' own source and drain regions in Magic's .ext file, inner nets named as in the
schematic, xcore.n1 for n1 in lna_core), named by `extracted` in signoff/thurn.toml and the blocks'
configurations. M1's gate at 5.9 GHz (benches/lna_core_gate.spice, lna_core alone, at tt, ss_hot and
ff_cold): the first row is the run above, on the gain step's lna_core; the other three are lna_core
before the gain step (`signoff sim` on 2026-12-24: signoff's per-finger netlist through a copy of
signoff/lna_core.toml without the `extracted` key, the upper bound through a copy that names
lna_core's extraction with pre_layout=1 on every rfmode=1 line). The upper bound and the per-finger
netlist were not run through this bench on the gain step's lna_core.

| netlist | commit | M1's Rg tt / ss_hot / ff_cold | M1's Cg tt / ss_hot / ff_cold |
|---|---|---|---|
| the project's extraction (signed off, the lower bound) | 402d475, the run above | 7.76 / 8.02 / 7.57 ohm | 201.6 / 194.2 / 208.2 fF |
| the same, before the gain step | 5a17a36 | 6.21 / 6.46 / 6.08 ohm | 202.3 / 194.9 / 208.7 fF |
| the same with pre_layout=1 (the upper bound), before the gain step | df445f4 | 6.66 / 6.98 / 6.51 ohm | 279.6 / 269.4 / 289.3 fF |
| signoff's per-finger extraction, before the gain step | df445f4 | 5.03 / 5.38 / 4.87 ohm | 251.8 / 246.6 / 259.1 fF |

The extracted devices run with the kit's post-layout setting (pre_layout=0), which drops the model's
own overlap and fringe estimate; Magic's extraction for this kit adds no gate-to-contact coupling in
its place, so the project's extraction reads M1's gate below the schematic's and misses gate_cg's
floor of 200 fF (signoff/pending), where signoff's per-finger netlist met it. That extraction is the
lower bound. The upper bound keeps the kit's estimate on top of Magic's capacitance, pre_layout=1 on
every RF transistor (M1, M2's three groups, the mirror's Mb and Mn with their dummies, and the
follower M3: 54 instances in the run above). Benches upper, upper_package, upper_application and
centre of signoff/thurn.toml, and at low gain upper_low, upper_package_low and upper_application_low
(benches/upper_bound.tcl), run the sp, noise and package decks on that bound at every corner, and
their rows hold the limits there. At tt (bench centre of the run above), S11's minimum sits at
6.14 GHz on the lower bound and 5.48 GHz on the upper, S21's peak at 6.18 and 5.58 GHz: Lg (3.45 nH
with Csh 0.3 pF, board) and the tank (Ct at its least, 2.0 um, with Ld 1.70 nH) are centred so that
the means sit at 5.81 and 5.88 GHz (rows s11_centre and s21_centre, 5.782 to 6.018 GHz). Lg sits
there, not lower, for low gain's match: at low gain the input's resonance moves up, and the board's
former 3.35 nH left low gain's worst S11 at about -7.7 dB on the lower bound, with Cvcash at 1 pF
(the design failures' entry 'The gain step's first cut: low gain's match, its power and the
transients').

`make centring` (sizing/centring.tcl) runs both bounds at tt, ss_hot, ss_cold and ff_cold over a
list of Lg and Ct (set on the extraction's MIM, the wiring as drawn), and prints each point's worst
S11, S21 and NF on each bound and its least margin to the specification's S11 and S21, at high gain.
Run as `tclsh sizing/centring.tcl -jobs 3 -lg "3.35n 3.4n 3.45n 3.5n 3.55n" -ct "2.0u"` on
commit e233a1e (the circuits and layout of the run above), every point from 3.35 to 3.55 nH holds
both bounds at every corner by 1.47 dB or more (the upper bound's S21 at ss_hot); at the board's
3.45 nH the worst S11 reads -10.71 dB on the lower bound and -14.29 dB on the upper. The
datasheet's Integration section has the table. The
gain step's Lg, Ld and Rp were chosen on commit 7cc463b's extraction with the sp, package and
application decks, both bounds, both modes and the four corners (the design failures' entry above);
with them the run above meets every row of the match, the gain, the noise and stability, on both
bounds and in both modes.

The crossings (doc/crossings.md, `make crossings` on the whole extraction at commit 5a17a36,
outside CI) are also from the core before the gain step and were not rerun on this core. There
they held every LNA row run: S21 13.72 dB or more, S11 -9.31 dB or less, NF 2.95 dB or less, K
2.56 or more; lna_buf's M4 on the block alone read 4.50 mA at ff, 1.32 V, -40 C with wcs
passives, over its 4.4 mA as at ff_cold (signoff/pending).

The sizing script's choice (`make sizing` on commit e544ab6, whose sizing/ is 402d475's): M1 96
fingers (16 x 6 x 1 um) at Vod 0.31 V and 6 mA, Ls 1.00 nH, Lg 3.28 nH, F 1.247 (0.96 dB) for M1 and
the input network under an equal cascode; M2 16 x 12 fingers, the drawn width, as the fewest that
leave M1 30 mV over its vdss at 1.08 V: 39 mV at ss_cold, the binding corner, and 59 mV at ss_hot by
`make sizing-corner`'s offsets (11 fingers leave 28.5 mV: `tclsh sizing/lna_size.tcl -ng2max 11`,
same commit). For the gain step it splits M2's 16 instances into groups, in half instances, for the
13 dB step asked (-step 13, within -stepmin 12 and -stepmax 18): M2a 3.5 on VCAS, M2b 12.5 and M2c
12.5, a step of 20 log(16/3.5) = 13.2 dB. M2's noise and its capacitance on n1 (335.9 fF with M1's
drain, 115.2 fF of it the group that is off at high gain) add 0.108 to F: 1.355 (1.32 dB). The
headroom bench on the extraction reads 41.2 mV at ss_cold and 46.6 mV at ss_hot (the run above), as
Ls's DC path follows temperature and the tank holds M2's drain under vdd. On this choice the sizing
bench (bench sizing of signoff/thurn.toml, ideal wiring, the run above) reads NF 1.433 dB against
the script's 1.320 dB, a gap of 0.113 dB (M2's share of F 0.116), and f0 5.9445 GHz, a gap of
0.755 %.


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
  products, a waveform with a NaN row, IM3's slope, a cubic's IIP3, and the lowgain pin's
  threshold selecting a known step.
- `make plots`: the datasheet's PNGs in doc/plots/: S21, S11, NF, K and B1 at the four corners at
  high gain, s21_low.png and nf_low.png at low gain, the model's S21 against the transistors, the
  two tones and the core's layout, each title naming the commit of its runs (needs the Debian
  packages gnuplot-nox and pngquant; outside CI).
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
  model's and the transistors' two-tone benches, the package, the upper bound, the gain step's
  benches and rows in both modes, and planted faults; signoff/thurn_core.toml: the core drawn
  whole; signoff/lna_core.toml, lna_load.toml, lna_buf.toml, lna_bias.toml, lna_decap.toml: each
  block's (lna_buf.toml holds a planted fault too); signoff/pending: what is open.
- cells/: one block a file. layout/: one Magic script a block and thurn_core.tcl, sizes.tcl,
  extblock.py (the rppd marker that Magic leaves out of its GDS), rfregroup.py, rules.py.
- model/: thurn_lna.va, model_bench.tcl (the model bench, both modes), fit.tcl, iip3.tcl,
  spice.tcl.
- benches/: sp, noise (with noise_shares.tcl), power, enable, rnoise, sizing, two_tone.tcl (-load
  mixer for RFOUT into the mixer alone, -lowgain 1 for low gain), bias_ls (M1's current against
  Ls's DC resistance), headroom (each DC device's Vds over its Vdsat, M2's groups included, Ls at
  2 ohm DC), package, package_noise and package_ground (with package_model.spice), mixer_only,
  upper_bound.tcl (the sp, noise and package decks on either bound of the extraction, or both with
  their centre, in either mode with -lowgain), gain_step.spice (S21 and supply power in both modes
  side by side: the step), gain_switch.spice (M1's current after each edge of lowgain), the blocks'
  and the core's benches, board.spice and the locked spec_fixture.spice. The decks take the mode
  as the parameter lowgain (0 or 1), which a row of signoff/thurn.toml selects with `at`; the
  low-gain benches upper_low, upper_package_low and upper_application_low (upper_bound.tcl
  -lowgain 1) and two_tone_low (two_tone.tcl -lowgain 1) are signoff/thurn.toml's.
- crossings/: the configurations of the crossings. plots/: make plots' benches, configuration and
  gnuplot scripts. tests/: the sizing and model tests with tests/cases/, the rules script's and
  rfregroup's tests, tests/faults/ (planted faults, applied by signoff's faults check).
- sizing/: lna_size.tcl (the sizing script), unit_device.sp and unit_device.tcl (generate
  sg13_lv_nmos.tcl, the device table), cascode_corner.tcl (make sizing-corner: M2's Vgs and M1's
  margin at each corner), centring.tcl (make centring: Lg and Ct on both bounds).
- doc/datasheet.md (for the integrator, with doc/plots/), doc/design_review.rst (the review
  table), doc/failures.md (design failures met), doc/crossings.md (the crossings' figures).
