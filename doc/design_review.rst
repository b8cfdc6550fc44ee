Thurn design review
===================

The findings of the design reviews of Thurn (R1 to R20, the two cases C1 and C2 of the review
of the plan that followed R10, R21 to R29 and R32 of the review of the core drawn whole, and R22, R31 and R34 to R37 of the review of the core in its package, whose failing cases were run on the extraction of commit 186de37 and whose states name the run of commit 5a17a36, and R30 and R33 of the review of the gain step, whose states, with R28's, name the sign-off run of commit 402d475), each with the case that fails without a fix, its severity, the fix,
the test or run that covers it, and its state. "Run" names a bench or a row of a configuration in
signoff/; `make test` runs them all in CI. Figures are from `make signoff` (`signoff run` of every
configuration) on 2026-12-24 at commit df445f4, the run that the README's Results name, on the
extraction of the core drawn whole unless marked "schematic"; rows closed before that commit keep
the figures of the run that closed them, where they name one. Severity: high, a specification row fails or a figure is false; medium, a margin or
a project row; low, documentation or process.

.. list-table::
   :header-rows: 1
   :widths: 4 18 20 6 22 18 12

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The kit adds a fixed 40 ohm gate resistance per rfmode=1 instance
     - One M1 instance: RGO 40 ohm whatever its fingers; NF about 4 dB
     - high
     - M1 as 16 instances of 6 fingers (RGO/16 = 2.5 ohm); the sizing script's Rg is the kit's formula
     - sizing bench, row sizing_rg_gap
     - closed: 0.008% at tt
   * - R2
     - The match ignored the 80 fF pad
     - Re(Zin) 17-20 ohm, S11 about -2 dB
     - high
     - The sizing script solves the match with the pad and Cgd's Miller load at the gate
     - sizing bench (f0, S11 of the script's network beside ngspice's); rows s11, s11_centre
     - closed: f0 gap 1.03% (row sizing_f0_gap)
   * - R3
     - Cgs and wT need the kit's capacitances; overlap and Cgd were missing
     - Effective fT near 40 GHz, not 80
     - high
     - sizing/unit_device.sp writes the device table; wT = gm / (Cgs + (1 + gm1/gm2) Cgd)
     - row sizing_f0_gap, sizing_nf_gap
     - closed: NF gap 0.42 dB, f0 gap 1.03%
   * - R4
     - The M1 noise share was optimistic
     - 0.45-0.5 of F - 1, not 0.34
     - medium
     - Shares and targets revised; the noise bench prints its shares by block
     - noise bench's post script (benches/noise_shares.tcl), which classes extracted fingers by gate net
     - closed: shares in the README
   * - R5
     - Riso of 10 kohm is too noisy
     - 0.05 of F through Lg
     - medium
     - Riso 48 kohm of rppd; rppd checked for 4kTR alone
     - share_riso in the noise bench (budget 0.015); row rppd_noise
     - closed: share_riso 0.008 at tt
   * - R6
     - Wiring between blocks and the inductor feeds are never extracted
     - 30-60 fF of tank route pulls f0 2.5-5% low; every "extracted" row on ideal top wiring
     - high
     - thurn_core drawn whole (layout/thurn_core.tcl) and extracted with its straps; the estimated
       wire loads gone; feeds to Ls and Ld estimated with geometry and resistance (cells/thurn.spice);
       Ct retuned from 4.2 to 5.0 um on it
     - every bench on the extraction of thurn_core; thurn_core.toml's row tank_c; the crossings
     - closed: tank 299.2 fF at tt on the lower bound; the mean of the two bounds' S21 peaks at 5.915 GHz (R26); every row met
   * - R7
     - The mirror and the cascode track the supply differently
     - Core current moves 10-30% over the supply
     - high
     - Mb under a replica cascode on the same VCAS as M2; M4 and Mbb at L 0.5 um
     - rows core_current, iref_headroom at every corner; S21 and power rows
     - closed: M1 5.97-6.08 mA over the corners
   * - R8
     - One log sweep cannot resolve the 75 MHz S11 band
     - One point or none in the band
     - medium
     - The sp bench sweeps the band in 16 points with 5.9 GHz exactly, then 0.1-20 GHz
     - benches/sp.spice as written
     - closed
   * - R9
     - The core-only IIP3 misses the buffer, which clips first
     - IIP3 near -15 dBm against the core's -5 dBm
     - medium
     - A transistor two-tone bench beside the model's IIP3
     - two_tone bench, stretch row two_tone_iip3 at tt; row iip3 (model)
     - open: the transistors give -12.16 dBm at tt (-8.12 dBm at the tank) against the stretch
       figure of -10 dBm; the model, with the output side's third-order terms, -11.76 dBm at tt
       and -14.02 dBm at worst (signoff/pending rows two_tone_iip3 and model_iip3,
       doc/failures.md 31, 32)
   * - R10
     - The second step was overloaded
     - Corners, four layouts and PEX with the first extracted NF at the very end
     - low
     - The corners were met on the schematic first; the four blocks drawn together, the core
       assembled after
     - the work's order
     - closed
   * - C1
     - The cascode bias does not fit under a 1.08 V supply
     - VCAS = Vgs1 + Vgs2 about 1.3 V at ss_cold; an ideal IREF source hides it
     - high
     - VCAS is the switched supply; IREF into Mb under the replica cascode, the pin at one Vgs; the
       benches' reference collapses within 0.15 V of vdd (benches/board.spice)
     - rows iref_headroom and core_current at every corner
     - closed: see R13
   * - C2
     - M1's gate resistance can vanish at extraction
     - signoff's per-finger netlist puts the kit's 40 ohm RGO on each of M1's 96 fingers (0.42 ohm
       in parallel, not the drawn 16 instances' 2.5 ohm) and reads more gate capacitance (251 fF
       against 204 fF at tt); the NF reads higher on it, not lower: 1.69 against 1.53 dB at tt,
       2.98 against 2.63 dB at ss_hot (benches/upper_bound.tcl -bound lower through a copy of
       signoff/thurn.toml without the `extracted` key, 2026-12-24, commit 97dba19)
     - high
     - The blocks with RF transistors are signed off on the project's extraction, which keeps each
       RF instance (layout/rfregroup.py, `extracted` in signoff/thurn.toml and lna_core.toml)
     - lna_core's rows gate_rg and gate_cg on its extraction; on signoff's per-finger netlist
       gate_cg reads 246.2 to 258.7 fF and passes
     - closed; the project's extraction misses gate_cg's floor (signoff/pending), see R26
   * - R11
     - A model fitted on blocks cannot hold 0.5 dB against the whole extracted core
     - The tank moves 2-8% with route that only the whole-core extraction has
     - high
     - Fit the model on the extracted thurn_core through its ports (model/model_bench.tcl); vb,
       vcas, vbb, enb, n1 and sf labelled in the top cell
     - row model_s21 at every corner; the fault tests/faults/model_tank_freq.patch fails it
     - closed: 0.035-0.037 dB at the four corners
   * - R12
     - Extracted RF transistors are simulated finger by finger
     - RGO/96 = 0.42 ohm, not 2.5 ohm; ng < 3 adds 40 nm to dlq
     - high
     - M1's Rg and Cg measured on lna_core alone on each netlist; lna_core and lna_buf signed off on
       the project's extraction
     - lna_core's rows gate_rg, gate_cg (benches/lna_core_gate.spice)
     - closed: Rg 6.4 ohm and Cg 204 fF at tt on the project's extraction against 5.0 ohm and 251 fF
       per finger; the extraction's missing gate charge is signoff/pending row lna_core:spec:gate_cg
   * - R13
     - The IREF pin's headroom at ss_cold was 0.5 sigma
     - 0.204 V against 0.2 V; mismatch ran only at tt
     - medium
     - Mb's source resistor taken out and VB lifted above the pin by Ix Rx (31 uA from the mirror
       in 0.87 kohm of rsil); Mb 4 fingers (IREF 220 uA)
     - rows iref_headroom_mismatch and core_current_mismatch, 20 samples at ss_cold
     - closed: headroom 0.252 V at ss_cold, 0.242 V at 3 sigma over 30 samples there
   * - R14
     - LVS does not compare resistor bodies; Rp's comment named another resistor
     - A resistor drawn from a wrong comment passes LVS
     - medium
     - Comments corrected; every drawn size is read from the schematic (layout/sizes.tcl)
     - construction; signoff/pending row resistor_bodies ('tool:')
     - closed by construction; the tool's gap stays listed
   * - R15
     - Capacitance-only extraction hides DC drops at M1's source
     - 11-15 mV at 6 mA: M1 at 5.5-5.6 mA
     - medium
     - Feed estimates carry their series resistance (cells/thurn.spice); Mb's source returns at Ls's
       ground point (port vsl)
     - row core_current at every corner on the extraction
     - closed: M1 5.97-6.08 mA
   * - R16
     - The input match and the tank sit low, and extraction lowers both
     - S11's minimum at 5.6 GHz, S21's peak at 5.69-5.82 GHz on the schematic
     - medium
     - The sp bench prints both frequencies; Lg on the board and Ct on chip retuned on the extraction
     - rows s11_centre and s21_centre at tt
     - closed: the two bounds' mean S11 minimum and mean S21 peak at 5.915 GHz at tt (R26)
       (Lg 3.25 nH, Ct 5.0 um)
   * - R17
     - M2's noise share is twice its budget
     - 0.10 of F - 1 at tt, 0.20 at ss_hot, against 0.05
     - medium
     - M1's drain node drawn short (M2 straight above M1); M2's size swept 16 x 5 to 16 x 9 on the
       schematic: the share did not move (doc/failures.md)
     - the noise bench's shares on the extraction
     - open: 0.076 at tt on the whole extraction (0.069 at commit 95d5b73, 0.10 before), above
       the aim of 0.06
       (signoff/pending row m2_noise_share)
   * - R18
     - Leakage at the fast, hot, low-supply crossing
     - ff, 125 C, 1.08 V: 8.1 uA with EN low against 1 uA
     - medium
     - A supply switch over the follower (Mhd, with Cd), off with EN low
     - row enable_i_off at -40 and 125 C at every corner; the crossings
     - closed: 0.72 uA at ff_cold and 125 C
   * - R19
     - No planted fault came with the circuits
     - Faults untested
     - low
     - A circuit fault (tests/faults/cout_decimal.patch, fails s21), a layout fault
       (tests/faults/in_strap_short.patch, fails lna_buf's lvs) and a model fault (tests/faults/model_tank_freq.patch, fails model_s21)
     - the faults check of signoff/thurn.toml and signoff/lna_buf.toml
     - closed: all three caught
   * - R20
     - Two review tables, and project files that spoke of issues and the plan's steps
     - doc/review.md beside this file
     - low
     - One table, this file; the project speaks in its own terms
     - reading the files
     - closed
   * - R21
     - The LNA is stable only with ideal grounds
     - sp at tt with port 2 on the board and a ground inductance shared by chip and board: 0.1 nH
       gives K 0.76 at 6.9 GHz, 0.3 nH K -0.84 and S11 -0.07 dB; 0.5 nH on vdd moves S21's peak
       to 5.51 GHz (doc/failures.md 33)
     - high
     - lna_decap in the core: 3.8 pF of MIM across vdd and vss, and 7.6 pF behind 20.6 ohm, which
       damps the supply loop's resonance; the application case (port 2 and the mixer on the chip's
       ground, vdd through 1 nH, 0.2 nH of ground shared by every ground, RFIN through a 0.5 nH
       bond wire) as rows on both bounds of the extraction; the datasheet states the package
     - rows pkg_k, pkg_b1, pkg_s11, pkg_s21, pkg_nf, pkg_nf_typ and pkg_ground_limit (benches
       package, package_noise, package_ground); rows upper_pkg_* (bench upper_package); lna_decap's
       own rows decap_c and decap_z
     - closed: in the package K 2.90 or more, B1 0.658, S11 -8.68 dB (ss_cold), S21 11.82 dB
       (ss_hot), NF 2.92 dB (ss_hot) and 1.78 dB at tt; on the upper bound S21 10.20 dB (ss_hot),
       S11 -9.88 dB, K 2.98; K falls to 1 at 0.600 nH of shared ground at tt
   * - R23
     - The bias copies a resistance that only the fixture has
     - The lift Ix Rx matches the fixture's Q-derived 3.71 ohm in Ls, an RF loss kept at DC; with
       Ls at 2.0, 1.0 and 0.5 ohm DC, M1 runs 6.44, 6.73 and 6.88 mA at tt against 6.6 mA
     - medium
     - Mb and Mn sources on M1's source (src), their gate held to src at RF by Cfol (1 pF), so M1's
       gate-source voltage is theirs whatever Ls's resistance; the lift Ix Rx now only sets the
       pin's compliance below the mirror's gate
     - row core_current_ls: benches/bias_ls.spice with Ls's DC resistance at 0.5 and 3.7 ohm, every
       corner
     - closed: M1 5.968 to 6.095 mA (6.038 and 6.033 mA at tt). Its cost, the mirror's noise on
       M1's source, is an open aim (signoff/pending nf_bias_cost: NF 1.73 dB at tt against 1.53 dB
       before; doc/failures.md 38)
   * - R24
     - The follower's sink runs short at ss
     - M4 3.87 mA at tt, 3.39 and 3.43 mA at ss_cold and ss_hot against 4 mA, in triode at ss_hot
       (Vds 0.291 V, Vdsat 0.318 V), as Mbb sits at 0.59 V and M4 at 0.27 V; Mhd drops 143-198 mV
       where its comment says 40 mV
     - medium
     - Mbb under Mbf, a replica of M3 (3 fingers, gate at vcas), so Mbb's drain sits a Vgs of M3
       under vdd as M4's does; Mnc 8 fingers and Mpd 25 (doc/failures.md 39); Mhd's comment
       corrected (0.11 to 0.24 V)
     - row i_m4: M4's current in the whole LNA, every corner; lna_buf's row i_m4 at the crossing
       ss, 1.08 V, -40 C, bcs (make crossings)
     - closed: M4 3.788 to 4.193 mA in the LNA; lna_buf's M4 4.031 mA at that crossing (3.569 mA
       before)
   * - R25
     - The mirror is far from M1
     - Mb and Mn sit 21 um outside M1's 104 um row, 75 um from its centroid, in a different cell
       without dummies; the least M1 current of 20 samples at ss_cold (5.498 mA) suggests about
       5.3 mA at 3 sigma
     - medium
     - Mb (8 fingers, for its threshold spread; doc/failures.md 40) and Mn in lna_core under the
       source bus at M1's centre, rfmode=1 cells as M1's, with dummy fingers at each end; IREF
       470 uA
     - rows core_current_mismatch and iref_headroom_mismatch: 30 samples at ss_cold, statistic
       3sigma
     - closed: M1 5.526 to 6.403 mA at 3 sigma, the pin's compliance 0.242 V at 3 sigma
   * - R26
     - The match is centred on one bound of the extraction
     - M1's gate: 204 fF on the project's extraction, 251 fF per finger, 279 fF with pre_layout=1;
       gate_cg's 'tool:' reason claimed a fault of signoff where the miss is the project's choice
       of extraction; at Lg 3.25 nH and Ct 5.0 um the upper bound's S21 read 9.87 dB at ss_hot
       once the mirror sat on src (doc/failures.md 42)
     - high
     - The upper bound (pre_layout=1 on every RF transistor, M1, M2, Mb, Mn and M3, on the core's
       extraction) as command benches in CI with rows at every corner; Lg 3.1 nH and Ct 2.0 um
       centred between the bounds, Rp 0.84 kohm (doc/failures.md 43); gate_cg's pending row stated
       as the project's own miss
     - benches upper, upper_package and centre of signoff/thurn.toml (benches/upper_bound.tcl):
       rows upper_s11, upper_s21, upper_nf, upper_nf_typ, upper_k, upper_b1, upper_pkg_*,
       s11_centre and s21_centre; make centring
     - closed: on the upper bound S11 -10.82 dB (ss_cold), S21 11.41 dB and NF 3.77 dB (ss_hot),
       NF 2.32 dB at tt, K 3.47, B1 0.622; the lower bound's S11 -8.95 dB (ss_cold) at the same
       Lg; the two bounds' mean of S11's minimum and of S21's peak 5.915 GHz at tt. gate_cg stays
       in signoff/pending (196.4 fF at ss_hot on the lower bound)
   * - R27
     - A newcomer cannot start it
     - `make sim` on a fresh clone failed: sim did not depend on layout, so
       build/extracted_own/thurn_core.spice was missing; the README showed no block diagram and
       no PDK_ROOT or PYTHON_EXE
     - low
     - sim depends on layout; the README opens with the IP, its diagram and results, then the two
       commands with PDK_ROOT and PYTHON_EXE; the datasheet's Integration section
     - a fresh clone's `make sim` and `make test`
     - closed: on a fresh clone of commit b63dea5 with an empty HOME, make sim 26 s, every row
       met; .ci/run (make test) 349 s, "11 passed, 0 failed", SIGNOFF PASS on six configurations
       and OPEN on lna_core (gate_cg)
   * - R28
     - The model's S21 agreement rests on one fitted scale
     - alpha (model/model_bench.tcl) is fitted so that the model's output matches the transistors'
       at 5.9 GHz (1.155; at 1 the error is about 1.25 dB); the model's S11 minimum sits at
       5.67 GHz against 5.93 GHz; swapping min for max in iip3.tcl's worst pick, or the two IM3
       products, leaves the model's tests passing
     - medium
     - The datasheet says so; S11, or S21 across the band, compared; tests with unequal IM3
       products in both orders and a garbled row that is reached
     - the model's tests; a model row off 5.9 GHz
     - closed. Tests iip3-unequal (unequal products, the larger on either side), iip3-nan-row
       (a NaN row that is read), iip3-slope and iip3-cubic (the IM3 slope and the cubic's IIP3,
       now procedures iip3::slope and iip3::cubic that both benches call) pass, 23 of 23; with min
       changed to max in iip3::measure, or the two products' frequencies swapped, iip3-unequal
       fails (22 of 23, each run once by hand on a copy). Row model_s21_edges holds the model's S21
       within 0.5 dB of the transistors' at 5.85 and 5.925 GHz: 0.059 to 0.070 dB at the four
       corners (`signoff sim signoff/thurn.toml model`); the datasheet's section The model says
       what the agreement rests on (alpha, the S11 minimum, both the review's figures, not rerun).
       With the gain step the model has the lowgain pin and a parameter set a mode, fitted at
       every corner (model/model_bench.tcl); rows model_s21_low and model_s21_edges_low hold it
       within 0.043 and 0.071 dB of the transistors at 5.9 GHz and at the band's edges, and its
       S11 minimum now sits within 12 to 31 MHz of the transistors' in either mode (6.169 against
       6.145 GHz at tt, high gain), the sign-off run of commit 402d475; 28 of 28 model tests pass.
       Closed
   * - R29
     - The review table's C2 claimed the wrong direction
     - Per finger the NF reads higher, not lower (1.69 against 1.53 dB at tt, 2.98 against
       2.63 dB at ss_hot)
     - low
     - C2 corrected
     - reading this file
     - closed: C2 above
   * - R30
     - Current steering costs more low-gain NF than the plan said
     - With M2 split 3/13/13, M2a's channel noise reaches the tank once M2c holds n1 low: low-gain
       NF 10.69 dB at tt and 12.99 dB at ss_hot (main's extraction with the gain step's devices
       added as schematic lines, `signoff sim` of bench noise, `--at lowgain=1`)
     - medium
     - Row low_nf at 14 dB at every corner (signoff/thurn.toml), and low_pkg_nf, low_upper_nf and
       low_upper_pkg_nf in the package and on the upper bound; M2a at 3.5 instances (a 6-finger
       half cell in each group) and Cdc2 at 5 pF, since the package's low-gain NF read 15.3 dB at
       ss_hot with M2a at 3 and Cdc2 at 1 pF (doc/failures.md 56); the datasheet says that low
       gain is for signals above about -60 dBm. No quieter scheme than current steering was tried
     - rows low_nf, low_pkg_nf, low_upper_nf and low_upper_pkg_nf at every corner, on the drawn
       core
     - closed: on the sign-off run of commit 402d475 low-gain NF is 9.65 dB at tt and 11.94 dB at
       ss_hot in the fixture, 12.82 dB in the package and 13.88 dB there on the upper bound (ss_hot,
       0.12 dB inside 14 dB); the step 13.33 to 14.22 dB
   * - R33
     - Toggling the gain shares charge with VCAS
     - VCASH and VCASL charged from VCAS (planted fault tests/faults/vcash_from_vcas.patch, the
       drivers' sources on vcas in schematic and layout, LVS clean): after lowgain falls VCAS sags
       from 1.200 to 0.841 V and n1 from 0.492 to 0.089 V at tt, M1's current dips to 2.95 mA
       (1.55 mA at ss_cold) and settles within 1% only after 1.49, 2.88 and 3.10 us at tt, ss_hot
       and ss_cold (0.63 us at ff_cold); `signoff sim signoff/thurn.toml gain_switch` on the
       patched copy of commit 402d475
     - high
     - VCASH and VCASL each from vdd through lna_bias's inverter and 10 kohm into their capacitors
       in lna_core beside M2 (Cvcash 4 pF, Cvcasl 1 pF; cells/lna_bias.spice,
       cells/lna_core.spice); EN low holds both at 0 V
     - rows gain_switch_up and gain_switch_down (benches/gain_switch.spice) at every corner; the
       planted fault vcash_from_vcas, which row gain_switch_down must catch (signoff/thurn.toml)
     - closed: on the sign-off run of commit 402d475 M1's current settles within 1% 0.053 to
       0.084 us after lowgain's rise and 0.140 to 0.249 us after its fall, at the four corners,
       against 1 us; the planted fault is caught at tt, ss_hot and ss_cold (signoff's faults check
       run on a configuration holding only that fault and the two rows, 3.10 us at ss_cold)
   * - R32
     - "Each ground pin through 0.3 nH" can be neither met nor drawn
     - thurn_core has one vss, the top ties Ls's return to it, and every body sits on it: n pins
       in parallel give 0.3(1 + (n - 1)k)/n nH, 0.125 nH for 6 pins at k = 0.3, no better than
       the 0.1 nH that already fails
     - high
     - The application case keeps port 2 and the mixer on the chip's ground with 0.2 nH shared; a
       sweep prints the shared ground inductance at which K first falls to 1; a test chip's
       output ground is a note in the datasheet, not a row
     - rows pkg_k, pkg_b1, pkg_s11, pkg_s21, pkg_nf; pkg_ground_limit; the datasheet's test-chip
       note (one run of that case)
     - closed: K falls to 1 at 0.600 nH at tt (0.465 nH at ff_cold); a test chip with port 2's
       return on the board's ground: K 0.387 at tt; with its own 0.5 nH output ground: K 3.81 at
       tt, 2.76 or more elsewhere
   * - R22
     - M1 sits at the edge of saturation at ss
     - Bench headroom (Ls at 2 ohm DC) on the extraction of commit 186de37's core: M1's Vds -
       Vdsat 8.8 mV at ss_hot and 10.0 mV at ss_cold
     - medium
     - M2 16 x 12 fingers and Mbc 16, drawn (doc/failures.md 46); the tank retuned for M2's drain,
       Ld 1.75 nH and Rp 5 um (doc/failures.md 49)
     - row sat_m1 at every corner
     - closed: 41.2 mV at ss_cold, 46.5 mV at ss_hot (signoff run of signoff/thurn.toml on commit
       5a17a36)
   * - R31
     - 30 mV of headroom for M1 needs a wider M2
     - As R22; M2's width was not the sizing script's choice
     - medium
     - The sizing script chooses M2's width from the headroom target at ss_cold and ss_hot, its
       noise and capacitance on n1 in F; it stops when no width meets the target
     - row sat_m1; the sizing tests (tests/cases/sizing_cascode.case worked by hand,
       sizing_no_headroom.case), make sizing-corner
     - closed: the script picks 16 x 12 fingers, the drawn width (39 mV at ss_cold by its offsets,
       11 fingers 28.5 mV); F 1.327 with M2 counted
   * - R34
     - The match misses where the IP is used
     - Package, RFOUT into the mixer alone: worst S11 -7.88 dB at ss_cold on the extraction,
       -7.51 dB on the upper bound; the input's real part 21.4 ohm there (doc/failures.md 47)
     - medium
     - A board shunt Csh 0.3 pF before Lg; Lg 3.35 nH in the fixture and 2.7 nH in the package,
       centred on both bounds (0.18 dB of NF at tt)
     - rows app_s11 and upper_app_s11 at every corner; the package, centring and fixture rows
     - closed: -8.62 dB and -8.48 dB at ss_cold; the upper bound's package S21 at ss_hot 10.43 dB
       (signoff run on commit 5a17a36)
   * - R35
     - The datasheet asks for a reference the integrator cannot build
     - IREF within -2.3% and +3.1% of 470 uA
     - medium
     - The IREF range over which every locked row holds, 376 to 564 uA (-20% to +20%), held by rows
       at its ends; the datasheet states it
     - rows iref_ends_s21, _s11, _k, _b1, _nf, _nf_typ (every corner) and _power (tt)
     - closed: worst S11 -8.31 dB (ss_cold, 564 uA), power 15.51 mW at tt (564 uA); signoff run on
       commit 5a17a36
   * - R36
     - The follower's sink and the bias cascodes leave saturation
     - Bench headroom: M4 -56.1 mV and Mbb -25.8 mV at ss_hot; Mbf -119.7 mV at tt and
       -270.1 mV at ff_cold; Mbc -119.8 mV at ff_cold; Mnc -7 to -62 mV
     - medium
     - M4 32 x 14 um with Mbb 14 um; Mnc removed, Mn on Mpd's diode, xnis 4 um for the off state
       (doc/failures.md 46, 48, 50); Mbf and Mbc after three recorded attempts each, with the
       analysis of their limit
     - rows sat_m4, sat_mb, sat_mn, sat_mbb, sat_mbc, sat_mbf at every corner; enable_i_off
     - partly closed: M4 46.4 mV, Mbb 37.9 mV, Mb 31.4 mV, Mn 206 mV at worst; open, in
       signoff/pending: Mbc -129.3 mV at ff_cold, Mbf -8.6 to -363.6 mV, and lna_buf's i_m4 on the
       block alone (4.50 mA at ff_cold)
   * - R37
     - The extraction put a net's whole Metal1 on one dummy
     - xcore.XMd: as 16.55 pm2, ps 165.8 um
     - medium
     - layout/rfregroup.py takes each finger's own junctions from Magic's .ext file and stops
       when an instance's as or ad exceeds w x 0.34 um (doc/failures.md 45)
     - tests/rfregroup_test.py (make rfregroup-test); the extraction's device lines
     - closed: XMd 0.435 pm2, 3.37 um; S11 at ss_cold -8.955 to -9.129 dB, NF at tt 1.731 to
       1.713 dB (signoff sim of sp and noise); the centring rerun on the core with M1's headroom
       (sizing/centring.tcl on commit 5a17a36, Lg 3.25 to 3.45 nH)
