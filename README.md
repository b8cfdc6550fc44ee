# Thurn

Thurn is a 5.9 GHz low-noise amplifier, hard IP for the V2X receiver of an automotive telematics
chip, in IHP SG13G2 with sg13_lv MOS on one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). It is an
inductively source-degenerated cascode: an input device M1 and its cascode M2, an LC load, a bias
mirror fed from a reference current through an RC filter, and a source-follower buffer into the
mixer. Lg is on the board; Ls and the load inductor Ld are on-chip spirals outside the drawn core.
Enable is a static pin.

State: the four blocks are drawn from the kit's generators (one Magic script a block), DRC and
LVS clean, and every bench simulates their extractions; the LNA meets every row of the
specification that it can run, at the four corners and over 20 mismatch samples, on those
extractions. The core is not yet drawn whole (the wires between the blocks are still estimated
loads) and the Verilog-A model is not built: signoff/pending lists what is open. The verdict of
`signoff run signoff/thurn.toml` is SIGNOFF OPEN.

## Block diagram

```
 board                      chip (thurn): thurn_core = every on-chip device but the inductors
 50R - Cdc - Lg --+- RFIN -+- M1 gate (16 x 6 fingers) - M2 cascode (16 x 9, gate VCAS) - TANK - M3 follower - Cout - RFOUT -+- 50R
 (Lg 3.25 nH, Q 30)|       |   Riso 48k from VB       |                                  |       | (supply switch Mhd)   +- mixer
               rf_pad      |                          Ls 1.0 nH (Q 10) to Ls's ground    |       M4 sink (VBB)
               (80 fF)     |                                                             +- Ld 2.0 nH (Q 10) to vdd
                           |                                                             +- Ct, Rp to vdd (lna_load)
 IREF (220 uA) -> lna_bias: Mb (4 fingers) under a replica cascode, the pin at one Vgs; VB = pin + Ix Rx
                  (M1's DC source drop), Rf-Cf to VB; VCAS = switched vdd; PMOS mirror -> Mbb -> VBB;
                  EN inverter (enb to the buffer's switch) and pull-downs
```

| block | schematic | layout | holds | area |
|---|---|---|---|---|
| lna_core | cells/lna_core.spice | layout/lna_core.tcl | M1 (16 rfmode=1 instances of 6 x 1 um / 0.13 um), M2 (16 x 9 fingers) straight above M1, Riso 48 kohm, Cvcas 2 pF | 4721 um^2 |
| lna_load | cells/lna_load.spice | layout/lna_load.tcl | tuning MIM Ct (4.2 um) and damping rppd Rp, both to vdd | 47 um^2 |
| lna_buf | cells/lna_buf.spice | layout/lna_buf.tcl | supply switch Mhd with Cd 2 pF, follower M3 (4 x 24 fingers), sink M4 (L 0.5 um), series MIM Cout 2.2 pF | 5387 um^2 |
| lna_bias | cells/lna_bias.spice | layout/lna_bias.tcl | Mb under the replica cascode, the lift Ix Rx, Rf-Cf to VB, VCAS switch and filter, PMOS mirror, VBB, EN logic | 12461 um^2 |
| thurn_core | cells/thurn_core.spice | (not drawn yet) | the four blocks and estimated wire loads between them | |
| thurn | cells/thurn.spice | | thurn_core with Ls and Ld (the fixture's ind_chip) and their feeds' estimated L, C and series resistance | |

## Results

From `signoff run signoff/thurn.toml` on 2026-12-24 on commit c686320 (its
build/signoff/thurn/spec/table.md). "Extracted" is every block's extraction, lna_core and lna_buf
on the project's own extraction (below); "schematic" is `signoff sim signoff/thurn.toml BENCH
--schematic` at every corner on the same commit and day. The first rows are the specification's
(locked); the rest are the project's own.

| Row | Limit | Extracted, worst | Where | Margin | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| NF at 5.9 GHz, typical | <= 3.5 dB | 1.535 dB | tt | 1.97 dB | 1.819 dB | met, extracted |
| NF at 5.9 GHz, every corner | <= 5 dB | 2.639 dB | ss_hot | 2.36 dB | 3.024 dB | met, extracted |
| S21 at 5.9 GHz, every corner | >= 10 dB | 13.86 dB | ss_hot | 3.86 dB | 12.11 dB | met, extracted |
| worst S11, 5.85-5.925 GHz | <= -8 dB | -12.27 dB | ss_cold | 4.27 dB | -14.63 dB | met, extracted |
| least Rollett K, 0.1-20 GHz | >= 1 | 4.72 | ff_cold | 3.72 | 5.53 | met, extracted |
| least B1, 0.1-20 GHz | >= 0 | 0.641 | ss_hot | 0.641 | 0.667 | met, extracted |
| supply power, 1.2 V, 27 C, IREF included | <= 18 mW | 12.47 mW | tt | 5.53 mW | 12.47 mW | met, extracted |
| model S21 against the transistors | <= 0.5 dB | | | | | not built (pending) |
| S21 over 20 mismatch samples, tt | >= 10 dB | 17.31 dB | sample 15 | 7.31 dB | 14.96 dB | met, extracted |
| supply power over 20 samples, tt | <= 18 mW | 13.28 mW | sample 13 | 4.72 mW | 13.77 mW | met, extracted |
| NF, typical (stretch) | <= 3 dB | 1.535 dB | tt | 1.47 dB | 1.819 dB | met, extracted |
| IIP3 of the model (stretch) | >= -10 dBm | | | | | not built (pending) |
| sizing script's NF against ngspice, ideal wiring | <= 0.5 dB | 0.417 dB | tt | 0.08 dB | | met (ideal wiring) |
| sizing script's f0 against ngspice | <= 2 % | 1.03 % | tt | 0.97 % | | met (ideal wiring) |
| sizing script's Rg against the kit's | <= 10 % | 0.008 % | tt | 9.99 % | | met (ideal wiring) |
| supply current with EN low, less IREF (-40 and 125 C) | <= 1 uA | 0.656 uA | ff_cold, 125 C | 0.34 uA | 0.659 uA | met, extracted |
| EN rising to supply current within 1% (-40 and 125 C) | <= 10 us | 7.16 us | ss_hot, -40 C | 2.84 us | 7.16 us | met, extracted |
| rppd of Riso's size over 4kTR | 0.9 to 1.1 | 1.00 | every corner | 0.10 | | met (one resistor) |
| M1's drain current | 5.4 to 6.6 mA | 5.909 mA | ss_hot | 0.51 mA | 5.909 mA | met, extracted |
| IREF pin's compliance, vdd less the pin | >= 0.2 V | 0.2267 V | ss_cold | 26.7 mV | 0.2267 V | met, extracted |
| M1's drain current over 20 samples, ss_cold | 5.4 to 6.6 mA | 5.652 to 6.269 mA | samples 1, ... | 0.25 mA | 5.547 to 6.502 mA | met, extracted |
| IREF pin's compliance over 20 samples, ss_cold | >= 0.2 V | 0.2195 V | sample 5 | 19.5 mV | 0.2137 V | met, extracted |
| frequency of S11's minimum, tt | 5.782 to 6.018 GHz | 5.95 GHz | tt | 68 MHz | 5.76 GHz | met, extracted |
| frequency of S21's peak, tt | 5.782 to 6.018 GHz | 5.90 GHz | tt | 118 MHz | 6.25 GHz | met, extracted |

Lg and Ct are tuned on the extraction, so the schematic now sits off centre (S21's peak at
6.25 GHz). The schematic figures are not signed off; they show what the extraction moves.

Noise shares of F - 1 on the extraction at tt (the noise bench's post script, same run), beside
the budget: M1 0.136 (0.40), M2 0.070 (0.05), Lg 0.083 (0.09), tank 0.072 and buffer 0.036 (0.08
together), Ls and its feeds 0.019 (0.04), Riso 0.008 (0.015), bias 0.0003. At ss_hot: M1 0.258,
M2 0.141, Lg 0.152, tank 0.149, buffer 0.085.

The blocks' own configurations (`signoff run signoff/NAME.toml`, kind analog, corners tt, ss_hot
and ff_cold, same day and commit): lna_load, lna_buf and lna_bias SIGNOFF PASS; lna_core SIGNOFF
OPEN on its row gate_cg (below).

| block row | limit | worst | where | status |
|---|---|---|---|---|
| lna_core gate_rg: M1's series gate resistance at the pad | 1.6 to 16.6 ohm | 6.25 to 6.69 ohm | ff_cold, ss_hot | met |
| lna_core gate_cg: M1's gate capacitance | 200 to 270 fF | 196.0 fF | ss_hot | missed, pending ('tool:') |
| lna_load tank_c: C across out against the schematic's 27.4 fF | 26.8 to 32.4 fF | 29.4 fF | tt | met |
| lna_load tank_r: R across out against the schematic's 712 ohm | 676 to 748 ohm | 712 ohm | tt | met |
| lna_buf gain: in to out into 50 ohm and the mixer | >= -8 dB | -7.71 dB | ss_hot | met |
| lna_buf i_m4: M4's current | 3.6 to 4.4 mA | 3.644 mA | ss_hot | met |
| lna_bias iref_headroom: the pin, on the block alone | >= 0.2 V | 0.271 V | ss_hot | met |
| lna_bias i_bias: supply current less IREF | 255 to 311 uA | 272 uA | ss_hot | met |

### The extraction of the RF transistors

signoff simulates extracted RF transistors one finger at a time, each with the kit's 40 ohm RGO
and, below 3 fingers, 40 nm more dlq: that is not the drawn device, which is 16 RF cells of 6
fingers. lna_core and lna_buf are therefore signed off on the project's extraction
(`make build/extracted_own/NAME.spice`: Magic's flat extraction of the GDS with all its
capacitance, each RF transistor written back as its schematic instance by layout/rfregroup.py),
named by `extracted` in signoff/thurn.toml and the blocks' configurations. M1's gate at 5.9 GHz
(benches/lna_core_gate.spice, lna_core alone) and the LNA at tt on each netlist, from `signoff sim`
on 2026-12-24 on commit c686320:

| netlist | M1's Rg tt / ss_hot / ff_cold | M1's Cg tt / ss_hot / ff_cold | LNA NF, S21, S11 at tt | S11's minimum, S21's peak |
|---|---|---|---|---|
| schematic | 8.61 / 9.16 / 8.33 ohm | 220.5 / 211.1 / 229.8 fF | 1.82 dB, 15.32 dB, -18.6 dB | 5.76, 6.25 GHz |
| the project's extraction (signed off) | 6.40 / 6.69 / 6.25 ohm | 203.6 / 196.0 / 210.3 fF | 1.53 dB, 17.52 dB, -15.3 dB | 5.95, 5.90 GHz |
| signoff's per-finger extraction | 5.04 / 5.40 / 4.88 ohm | 251.4 / 246.2 / 258.7 fF | 1.70 dB, 17.42 dB, -15.4 dB | 5.50, 5.74 GHz |

The extracted devices run with the kit's post-layout setting (pre_layout=0), which drops the
model's own overlap and fringe estimate; Magic's extraction for this kit adds no gate-to-contact
coupling in its place, so the project's extraction reads M1's gate below the schematic's, and the
row gate_cg's floor (200 fF) stays as the flag of it (signoff/pending). `make gate-bound` runs the
LNA on the other bound, the kit's pre-layout estimate kept on top of Magic's capacitance: Lg would
retune to 2.6-2.7 nH and S11 stays at -15.0 to -20.9 dB, S21 at 12.0 dB (ss_hot) or more, with the
tank at 5.65 GHz (2026-12-24, commit c686320).

The crossings (doc/crossings.md, `make crossings`, outside CI) hold every LNA row; lna_buf's M4
reads 3.57 mA at ss, 1.08 V, -40 C with bcs passives, against its block row's 3.6 mA (pending).

The sizing script's choice (`make sizing`): M1 96 fingers (16 x 6 x 1 um) at Vod 0.31 V and
6 mA, Ls 1.00 nH, Lg 3.28 nH, F 1.247 (0.96 dB) for M1 and the input network alone.

## Commands

All run from the project's root.

- `make test`: the sizing tests (tcltest on tests/cases/), the layouts (`make layout`), the rules
  script with its tests (`make rules`), then `signoff run` on every configuration in signoff/ (the
  LNA and each drawn block). This is what CI runs (`.ci/run`).
- `make layout`: each layout/NAME.tcl drawn by Magic with the kit's generators into
  build/gds/NAME.gds (sizes read from cells/NAME.spice), and the project's extractions of lna_core
  and lna_buf into build/extracted_own/.
- `make rules`: layout/rules.py on every drawn block: the largest N+-to-substrate-tie distance
  (LU.b, at most 20 um) and the least space beside wide lines on Metal1-5 and TopMetal2, with its
  tests on two layouts that it draws (tests/rules_test.py).
- `make sim`: the typical figures of the sp, noise and power benches, as `signoff sim` prints them.
- `make crossings` and `make gate-bound`: the runs above, outside CI.
- `make sizing` (the script's choice) and `make sizing-data` (regenerates the device table).

The project needs **signoff** (`/usr/local/bin/signoff` on this kind of machine), the sign-off
tool, besides ngspice 45, Magic, tclsh 8.6 with tcllib, KLayout's Python module ($PYTHON_EXE) and
the IHP SG13G2 kit under $PDK_ROOT. signoff's last line is its verdict: only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that fails stands on signoff/pending.

## Pins

| pin | direction | what |
|---|---|---|
| rfin | in | RF input at M1's gate (the RFIN pad); DC at VB through Riso: AC-couple it (Cdc) |
| rfout | out | RF output, AC-coupled on chip (Cout), for a 50 ohm port beside the mixer's input |
| en | in | static enable, 1.2 V logic, high = on; low: bias pulled to vss, IREF sunk, the follower's supply switched off; supply current < 1 uA besides IREF |
| iref | in | reference current, 220 uA, sunk into the chip; the pin sits one Vgs above ground (0.76 V at tt, 0.85 V at ss_cold) and needs a source with >= 0.2 V of compliance below vdd |
| vdd | supply | 1.2 V (1.08 to 1.32 V); 12.5 mW at tt with IREF |
| vss | ground | ground and substrate; Ls's ground point also returns the bias reference (vsl inside) |

## Application circuit

benches/board.spice: a 10 pF C0G DC block Cdc in series, then Lg = 3.25 nH (Q 30), tuned on the
extracted blocks, from the 50 ohm source to the RFIN pad; the pad's 80 fF (the fixture's rf_pad)
is at the gate. The reference current is modelled by iref_source, a 220 uA source from vdd whose
current collapses within about 0.15 V of the supply. RFOUT drives a 50 ohm port beside the
mixer's input (200 fF with 500 ohm, the fixture's mixer_in).

## Where things are

- signoff/thurn.toml: the LNA's sign-off (includes the locked signoff/thurn.limits.toml);
  signoff/lna_core.toml, lna_load.toml, lna_buf.toml, lna_bias.toml: each drawn block's;
  signoff/pending: what is open.
- cells/: one block a file. layout/: one Magic script a block, sizes.tcl, extblock.py (the rppd
  marker that Magic leaves out of its GDS), rfregroup.py, rules.py.
- benches/: sp, noise (with noise_shares.tcl), power, enable, rnoise, sizing, the blocks' benches,
  board.spice and the locked spec_fixture.spice.
- crossings/: the configurations of the crossings. tests/: the sizing tests with tests/cases/, the
  rules script's tests, tests/faults/ (planted faults, applied by signoff's faults check).
- sizing/: lna_size.tcl (the sizing script), unit_device.sp and unit_device.tcl (generate
  sg13_lv_nmos.tcl, the device table).
- doc/design_review.rst (the review table), doc/failures.md (design failures met),
  doc/crossings.md (the crossings' figures).
