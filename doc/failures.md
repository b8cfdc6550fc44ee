# Design failures

Each design failure met while building Thurn: its cause, its fix, and the run that showed it.
Runs named `signoff sim ... BENCH --corner tt --samples 0` are single runs at the typical corner
on the schematic, made while designing.

## 1. S21 of 6.7 dB with the first tank
- Seen: `signoff sim signoff/thurn.toml sp --corner tt`: s21_db = 6.66 (limit >= 10, aim 14-18).
- Cause: the tank was Rp = 82 ohm (rppd 4 x 1 um) beside Ld 1.2 nH, sized by a hand estimate that
  took M1's fT as 50 GHz; the matched input's Gm came out at ~35 mS (fT near 20-30 GHz at
  Vds 0.35 V with the pad and Cgd's Miller load), and the follower lost 7 dB, not 4.
- Fix: Rp 1.24 kohm (rppd 1 x 4.5 um) and Ld 1.5 nH, Ct retuned to 11.4 x 11.4 um: S21 15.2 dB.

## 2. The match could not reach 50 ohm with Ls alone
- Seen: a tuning loop over Ls and Lg (ac probe of Zin at the board's port, tt) found Re(Zin)
  saturating near 42-44 ohm as Ls grew from 0.3 to 1.5 nH, and diverged to a negative Ls.
- Cause: the 80 fF pad shunts the gate (review finding R2), and Ls's series loss (Q 10) enters the
  gate branch multiplied by gm Zgs as a negative reactance -j (wT/w0) R_Ls, so a larger Ls makes
  the branch more capacitive while it adds resistance: Re(Zin) has a maximum.
- Fix: the match is set where Re(Zin) is near its maximum, Ls 0.9 nH and Lg 2.2 nH: Re(Zin)
  ~40 ohm with Im ~0, S11 -16 dB in the band (limit -8, aim -14). A wider M1 (160 fingers
  against 96, same current) reached no higher Re(Zin) but was kept for its lower Vgs, which
  leaves more headroom at Vds ~0.35 V.

## 3. The sizing script found no match at all
- Seen: `tclsh sizing/lna_size.tcl` printed "no match" for every overdrive.
- Cause: its first form put the whole Miller load, (1 + gm1/gm2) Cgd, as a shunt from the gate to
  ground beside the pad, so Re(Zin) peaked near 25 ohm.
- Fix: node equations with Cgd to M1's drain, held by the cascode's measured admittance.

## 4. The sizing script's f0 was 2.7% off ngspice's
- Seen: `tclsh benches/sizing.tcl --tt`: ngspice's f0 6.060 GHz against the script's 5.9 GHz,
  S11 -21.1 dB.
- Cause: gm1/gm2 = 1 and M1's bulk ignored; the measured cascode gain is 0.77, not 1, and M1's
  bulk is at ground, not at its source.
- Fix: the device table carries the cascode's admittance and the body terms (gmb, Cgb, Csb):
  the gap fell to about 1%.

## 5. Eq. 16 does not fit the kit's drain current
- Seen: `tclsh sizing/unit_device.tcl`: rms error 12%, worst -43% over Vod 0.05-0.45 V.
- Cause: one Cox vsat product and one Lsat term cannot follow PSP's moderate inversion.
- Fix: the script takes Id per um from the kit's table by default (`-idmodel eq16` keeps the
  reference's form for comparison).

## 6. The sizing bench's M1 drew 5.36 mA, not 6
- Seen: the sizing bench's first deck, with a fixed gate voltage.
- Cause: Ls's series loss drops ~17 mV at M1's source.
- Fix: the bench sets the gate bias by M1's current.

## 7. A VCAS below the supply cannot be made at ss
- Seen: lna_bias checks at ss_cold (a density sweep of M2 with body effect, plain ngspice).
- Cause: M2's Vgs with body effect is 0.79-0.85 V at ss, so a VCAS giving M1 0.3 V would have
  to be 1.03-1.15 V, at or above the 1.08 V supply (the second review's case C1, in another form).
- Fix: VCAS is the supply, switched by EN and filtered; the replica cascode Mbc shares it, so Mb
  and M1 see the same Vds at every supply, and M2 is widened to 144 fingers for Vds headroom.

## 8. t_on of 9.2 us at tt
- Seen: the enable bench at tt, first bias.
- Cause: Rf of 98 kohm with Cf 3 pF, and the board's 10 pF Cdc behind Riso.
- Fix: Rf 49 kohm, Cf 5 pF: t_on 5.6-7.2 us over the corners.

## 9. 'timestep too small' in the enable bench when EN rises
- Seen: 5 of 8 corner-and-edge runs at a 20 ns maximum step.
- Cause: the NQS states of the rfmode=1 follower M3, which carries only leakage while EN is low.
- Fix: the enable bench's maximum step is 1 ns (no failure in 8 runs at 1 or 2 ns).

## 10. The script's optimum left the reference no headroom at ss_cold
- Seen: lna_bias checks at ss_cold with M1 at 80 fingers (Vod 0.34 V, 75 uA/um): IREF pin 0.218 V
  below vdd, M1's Vds 0.23 V.
- Cause: the IREF pin sits at Mb's Vgs, which follows M1's current density.
- Fix: the script's overdrive sweep is bounded at 0.31 V (vodmax), which picks 96 fingers at a
  cost of 0.02 dB in the script's F; `signoff run`: headroom 0.204 V, Vds 0.263 V at ss_cold.

## 11. M1 ran 13% below its mirrored current
- Seen: `signoff sim signoff/thurn.toml power --corner tt`: i_core_ma = 5.24 (6 mA meant).
- Cause: Ls's series loss (3.7 ohm) lifts M1's source ~20 mV, which takes gm x 20 mV off its
  current; Mb had no such drop.
- Fix: 178 ohm of rsil (48 x 3.7 ohm, a tempco near aluminium's) in Mb's and Mn's sources:
  6.03-6.07 mA over the four corners.

## 12. M4 out of headroom at ss with a 48 um follower
- Seen: lna_bias checks with the buffer: the follower's source at 0.20 V (ss_cold) and 0.23 V
  (ss_hot), at or under M4's Vdsat; M4 18-20% short of 4 mA.
- Cause: M3 at 83 uA/um needs ~0.85 V of Vgs.
- Fix: M3 as 4 x 24 fingers (42 uA/um): the power bench prints vds_m4_v 0.27 V (ss_cold) and
  0.30 V (ss_hot). At ss_hot that is still near M4's Vdsat (~0.32 V): the buffer runs ~3.5 mA
  there (from the supply current less the core and bias), S21 13.6 dB.

## 13. S21 of 20.1 dB at tt after the wider follower
- Seen: `signoff sim ... sp` at the four corners: 20.1 dB at tt, 22.3 dB at ff_cold (aim 14-18).
- Cause: the wider M3 loses less into 50 ohm beside the mixer.
- Fix: Rp from 2.5 kohm to 0.69 kohm (rppd 1 x 2.5 um): 17.3 dB at tt, 13.6-18.7 dB over corners.

## 14. M2's noise share did not fall with a narrower cascode
- Seen: the noise bench at tt, ss_hot and ss_cold with M2 as 16 x 5, 6, 7 and 9 fingers
  (`signoff sim ... noise` and `power`, schematic): share_m2 0.103, 0.101, 0.100, 0.103 at tt and
  0.26, 0.23, 0.21, 0.20 at ss_hot; M1's Vds at ss_cold 0.20, 0.22, 0.24, 0.26 V.
- Cause: M2's noise is 70% its channel noise, let through by the admittance at n1, where M1's
  output conductance at 0.26-0.44 V of Vds weighs as much as the capacitance; a narrower M2 cuts
  its capacitance but lowers M1's Vds, and the two cancel.
- Fix: none in size: M2 stays 16 x 9 (the lowest NF at ss_hot); n1 is drawn short (lna_core's
  layout). The share on the extraction is in the README.

## 15. The follower's supply switch cost S21 without a decoupling capacitor
- Seen: `signoff sim ... sp` with the switch Mhd (48 um, L 0.2 um) and no capacitor on M3's
  drain: S21 12.0 dB at tt and 2.4 dB at ss_hot (17.3 and 13.6 dB before); M4's Vds 0.23 V at
  ss_hot.
- Cause: M3's drain no longer at AC ground, and the switch's resistance took M4's headroom.
- Fix: Mhd 96 um at L 0.2 um with 2 pF of MIM on M3's drain: 16.3 dB at tt, 12.7 dB at ss_hot;
  the supply current with EN low 0.63 uA at ff, 1.32 V, 125 C (8.1 uA at ff, 1.08 V, 125 C
  before, the review's finding R18).

## 16. A PMOS mirror feeding VB moved M1's current with the supply
- Seen: `signoff sim ... power` at the four corners with IREF into a low-density diode, copied
  through a PMOS mirror into Mb: the IREF pin 0.41 V below vdd at ss_cold, but M1's current
  5.68-6.32 mA (6.03-6.07 before), and with long devices (L 2 um) still 5.75-6.39 mA.
- Cause: the copy devices sit at Vds that follow the supply (the PMOS at 0.2 V under VB at ss),
  and at 1.08 V there is no room for cascodes.
- Fix: IREF stays in Mb under the replica cascode, which tracks M1; the pin is lowered by taking
  Mb's source resistor out and lifting VB above the pin by Ix Rx instead (31 uA from the PMOS
  mirror in 0.87 kohm of rsil): headroom 0.227 V at ss_cold, M1 5.91-6.08 mA.

## 17. A wider M1 for a lower pin has no 50 ohm match
- Seen: `tclsh sizing/lna_size.tcl -vodmax 0.29` (112 fingers): "no match: no Ls brings Re(Zin)
  to 50 ohm with a capacitive gate".
- Cause: with the 80 fF pad the gate branch's real part peaks below 50 ohm for a wider M1.
- Fix: none by width; the bias took the pin down instead (16).

## 18. The sp bench crashed on the slope of S11
- Seen: `signoff sim ... sp`: ngspice exit code -11 at every corner after the 4.5-7.5 GHz sweep.
- Cause: deriv() on the sp plot's vectors, whose frequency scale is complex.
- Fix: the minimum and the peak are found by a loop over the points (10 MHz steps), with an
  error when either lies at an end of the sweep.

## 19. The drawn core's gate wiring pulled the input match to 24 ohm
- Seen: `signoff sim signoff/thurn.toml sp --corner tt` with every block drawn: S11 -9.3 dB at
  tt and -7.5 dB at ss_cold (limit -8) however Lg was tuned; Re(Zin) about 24 ohm.
- Cause: the first lna_core layout put 116 fF of wiring on rfin (58 fF to vss, 37 fF to src,
  15 fF to n1), half of it the kit's RF cells' guard rings 0.22 um from their gate rings; with
  the 80 fF pad the gate branch's real part fell.
- Fix: lna_core redrawn: guard rings 1.5 um off M1's gate rings, one via a strip, the rfin strap
  on Metal5 alone off the src bus, n1 on Metal2 straight up: 54 fF on rfin, 71 fF on n1 (130 fF
  before). With Lg 3.25 nH and Ct 4.2 um: S11 -12.3 dB or better at every corner.

## 20. The drawn follower detuned the tank
- Seen: the sp bench with lna_buf drawn: S21's peak at 5.3 GHz, then 5.59 GHz.
- Cause: 44 fF from M3's gate to vss, the kit's RF cell's guard ring 0.22 um from its gate ring.
- Fix: rings 1 um off (24.5 fF); Ct retuned on the extraction from 6.7 to 4.2 um.

## 21. First DRC runs of the drawn blocks
- Seen: `signoff run signoff/lna_buf.toml`, `lna_bias.toml`, `lna_core.toml`, first runs.
- Cause: the generators' own gate contacts and pads: Metal2 area under 0.144 um^2 (M2.d) on
  separate gate pads, Metal1 space 0.15 um (M1.b) between gate pads at L 0.13 um, Via2 endcaps
  (V2.c1) at RF cells' end strips, the rsil generator's guard ring 0.2 um from its EXTBlock
  (EXTB.c, 0.31 um needed), contact bars merged across two shared guard rings (CntB.*).
- Fix: conn_gates 1 where gates are joined, Metal2 bars over gate rows, larger head pads, Rx
  drawn without a guard ring, the two rings of lna_core's columns kept 0.21 um apart.

## 22. The rules script found wide Metal1 0.185 um from its neighbour in lna_core
- Seen: `$PYTHON_EXE layout/rules.py build/gds/lna_core.gds`, first drawing of lna_core: Metal1
  least space beside lines wider than 0.3 um 0.185 um (at least 0.22); the kit's deck passed it.
- Cause: guard-ring links drawn 0.3 um wide beside the cells' Metal1.
- Fix: the links narrowed to 0.28 um; later the redraw (19).

## 23. The project's extraction first counted the gate's overlap twice, then not at all
- Seen: `signoff sim` of lna_core's gate bench on the project's extraction: Cg 344.6 fF with the
  kit's pre-layout estimate kept; 196.0 fF at ss_hot with pre_layout=0 after the redraw (the
  schematic's 211-230 fF).
- Cause: pre_layout=1 adds the kit's overlap and fringe estimate to Magic's capacitance;
  pre_layout=0 drops it, and Magic's extraction for this kit has no gate-to-contact coupling.
- Fix: none in the design: the project's extraction follows the kit's post-layout setting, as
  signoff does; gate_cg's floor flags it (signoff/pending) and `make gate-bound` runs the other
  bound.

## 24. The gate bench and the project's extraction would not simulate at first
- Seen: `signoff sim signoff/lna_core.toml gate --corner tt`, first cuts: the bias servo settled
  at a gate voltage of -27 V; on the project's extraction ngspice reported a singular matrix.
- Cause: an unbounded servo; Riso's body node carried only capacitors in Magic's netlist.
- Fix: a bounded servo; Riso's body node tied off with 1e15 ohm, as signoff's netlist does.

## 25. On the core drawn whole, S21's peak sat at 6.00 GHz
- Seen: `signoff sim signoff/thurn.toml sp --corner tt --samples 0` on the first extraction of
  thurn_core (Ct 4.2 um, Lg 3.25 nH): S21 17.41 dB, S11's minimum at 5.91 GHz, S21's peak at
  6.00 GHz, 1.7% high against the 2% window; the thurn_core tank bench read 320.3 fF at out.
- Cause: the blocks had been tuned with 15 fF of estimated tank wiring; the drawn straps add less
  (a 2 um Metal5 strap of 19 um from lna_core's out bus to lna_buf's input, with lna_load under it).
- Fix: Ct from 4.2 to 5.0 um (331.7 fF at out): S21's peak at 5.91 GHz, S11's minimum at 5.93 GHz,
  S21 17.56 dB. Ct 6.2 um (352.7 fF) put the tank alone at 5.90 GHz but S21's peak at 5.75 GHz: the
  input match and the follower tilt the response, so the core's row (signoff/thurn_core.toml,
  tank_c) bounds the capacitance that holds S21's peak in the window, not the tank's own f0.

## 26. The enable transient stopped at one crossing on the whole core
- Seen: `make crossings` on the extraction of thurn_core (commit 62a6d7c): the enable bench at ss,
  1.32 V, 125 C, bcs passives stopped 6.9 ns into EN's 100 ns edge ('timestep too small' at
  xdut.src); every locked corner ran.
- Cause: the solver, not the circuit: the same run with a 0.5 ns step or a 200 ns edge settles
  (i_off 0.060 uA, t_on 5.59 us).
- Fix: EN's edge in the bench from 100 to 200 ns (EN is a static pin); `signoff sim
  crossings/thurn_crossings.toml enable --corner ss_hot_hv_bcs --at temp=-40,125` then reads
  t_on 5.73 and 5.59 us.

## 27. The model's input network with a real transconductance had no physical fit
- Seen: the first model bench run, `signoff sim build/try_model.toml model --corner tt` on the
  schematic: solved for Rg, Cgs and Cp from Zin and V(rfin) - V(src), gm1 36.4 mS held, Rg came out
  38.9 ohm (Cgs 89 fF), or, with Rg held at a few ohm, Cgs negative.
- Cause: M1's source current lags its gate-source voltage by about 20 degrees at 5.9 GHz (the
  kit's NQS channel, Csb, the cascode node), which no real gm with Cgs and Cp reproduces.
- Fix: a first-order lag tau on the model's drain current; Zin and the gate-source voltage then
  solve exactly for Rg 7.7-10.7 ohm, Cgs 152-199 fF, Cp 58-91 fF and tau 9.8-13.0 ps over the four
  corners, schematic and extraction.

## 28. The follower's output impedance would not fit a series R, L, C over the band
- Seen: `signoff sim build/try_model_ext.toml model --corner tt` and `--corner ss_hot` on the
  extraction: 14% error over 5.75-6.05 GHz at tt; at ss_hot a negative L (its reactance falls,
  then rises, across the band).
- Cause: M3's gate sees the tank, so the follower's output impedance carries the tank's resonance;
  Rout drifts from 28.6 to 37.2 ohm over the sweep at tt.
- Fix: the follower taken at 5.9 GHz alone: Rout its real part, Cout the two 1.1 pF output MIMs,
  Lout the rest of its reactance (or Cout all of it where the reactance is below -1/(wCout)).

## 29. The model bench lost S21 at ss_cold and the planted tank fault stopped it early
- Seen: `signoff sim build/try_model.toml model --corner ss_cold`: "printed no s21_db" (the echoed
  line split by ngspice's gmin-stepping notes); the tank fault on a copy of the project at ss_hot
  and ff_cold: "the model's fixed noise exceeds the transistors'", so no s21_err_db.
- Cause: stdout and stderr in one log; the drain-noise calibration failed the run where the
  model's gain was wrong, before the S21 figure.
- Fix: ngspice's stdout and stderr in separate files; gamma held at 0 (said on stderr, with the
  model's NF then computed and printed beside nf_err_db) where the fixed sources alone exceed the
  transistors' NF.

## 30. The model's two-tone levels were past the cubic region
- Seen: `signoff sim build/try_model_ext.toml model --corner tt`, tones at -15 and -25 dBm: IIP3
  4.25 and 5.36 dBm, IM3 slope 3.20.
- Cause: fifth-order products from gm2 and gm3 through the Ls feedback at the upper level.
- Fix: levels 30 and 40 dB under the cubic's IIP3 (IM3 60 and 80 dB under the tones; a run at -35
  and -45 dBm read 5.44 and 5.46 dBm, so the transient's floor lies below 100 dB): slope 3.02.

## 31. The transistors' IIP3 misses the stretch figure, and the model's IIP3 reads 19 dB high
- Seen: `make plots` on 2026-12-24 at commit c87f049 (its two_tone and model runs at tt):
  two_tone at tt, -13.57 dBm at -40 dBm a tone (-14.17 at -30 dBm, IM3 slope 3.07), against the
  stretch figure of -10 dBm; at the tank, ahead of the follower, -8.98 dBm. The model's iip3_dbm
  reads 5.45 dBm at tt and 2.2 dBm or more at every corner.
- Cause: the model's only nonlinearity is M1's DC transconductance with the tank held, as the
  specification defines its third-order term; the transistors lose 14 dB of IIP3 at the tank (its
  swing of about 6 V per volt of source EMF acting on M2, M1's drain and the tank's
  voltage-dependent capacitance, which a sweep at a held tank cannot see) and 4.6 dB more in the
  follower. The model's gap is mended in entry 32; the transistors' IIP3 stays under the stretch
  figure (signoff/pending row two_tone_iip3).

## 32. The model had no output-side nonlinearity, and DC sweeps at out could not give it one
- Seen: `signoff sim signoff/thurn.toml model --corner tt` at commit ebdc008: iip3_dbm 5.45 dBm
  against the two_tone bench's -13.57 dBm (-8.98 at the tank). A DC sweep of the core's current
  against out (gate held) gave a cubic of 5e-5 A/V^3, with cross terms of the gate-source voltage
  of 4e-3 and -5e-4, each worth about 5 nA of third-order current at the tank's 52 mV a tone; the
  core driven at out by two tones drew 131 nA, mostly in quadrature: a charge, not a current.
- Cause: the tank's third-order current is capacitive (M2's drain and the follower's input) and the
  follower compresses its 50 ohm load at RF; neither shows at DC (Cout blocks rfout at DC).
- Fix: the model bench drives the core's out with two 50 mV tones, gate and source held, and fits
  g3o and c3o (out's third-order current and charge) and the follower's f3 (iip3::third); at tt
  the model reads -13.25 dBm (tank -8.84), S21 error unchanged at 0.032 dB.

## 33. The core held its rows only with ideal supply and ground
- Seen: a throwaway sp deck on the extraction at tt, commit 10a0136 (`signoff sim` with the
  supply, ground and bond-wire inductances, port 2's and the mixer's ground and an ideal vdd-vss
  capacitor as parameters set by `--at`): port 2 and the mixer on the board, 0.1 nH of ground
  shared by chip and board: K 0.764 at 6.92 GHz, S11 -12.0 dB; 0.3 nH: K -0.840 at 6.61 GHz,
  S11 -0.09 dB. vdd alone through 0.5 nH: S21's peak at 5.51 GHz. Port 2 and the mixer on the
  chip's ground, vdd through 0.5 nH: ground 0.1, 0.2, 0.3 nH give K 2.38, 0.623, 0.047 (S11
  -9.4, -4.0, -0.9 dB). vdd through 1 nH, ground 0.2 nH, 10 pF with 0.5 ohm between vdd and vss:
  K 0.318 at 1.45 GHz; 30 pF: K 0.030 at 0.87 GHz. The package case (vdd 1 nH, ground 0.2 nH,
  0.5 nH bond wire, Lg 2.75 nH) with no decoupling, `signoff sim` of benches/package.spice and
  package_ground.spice: S21 14.88 dB with its peak at 5.29 GHz, S11 -8.13 dB, K 1.74, and K
  falls to 1 at 0.265 nH of ground.
- Cause: the tank's (Ld) and the follower's RF currents return from vdd to vss through the
  package, which puts the supply and ground inductance in series with Ld and in the output's
  return, shared with the input's; a bare decoupling capacitor resonates with the 1.2 nH loop.
- Fix: lna_decap in the core: Crf, 3.8 pF of MIM straight across vdd and vss for the RF return,
  and Cdamp, 7.6 pF behind Rdamp (rppd, 20.6 ohm, near sqrt(1.2 nH / 3.8 pF)), which damps the
  loop's resonance; the board's Lg 2.4 nH in the package. Sized on the extraction with the
  block's schematic added (commit 10a0136's core, Lg 2.4 nH, tt): 3 + 8 cells put K's ground
  limit at 0.72 nH, 3 + 6 at 0.61, 3 + 4 at 0.46, 2 + 7 at 0.80 with S21 0.45 dB lower; 3 + 6
  taken. Drawn (commit 5e9fe24, `signoff sim signoff/thurn.toml package package_noise` and
  `package_ground` on the extraction): S21 16.35 dB, S11 -14.44 dB, K 4.92, NF 1.52 dB at tt,
  every package row met at the four corners, and K falls to 1 at 0.602 nH.

## 34. lna_decap's first drawing shorted vdd to vss in the core and missed a Metal1 space
- Seen: `make layout` at commit ef00934 with lna_decap placed: rfregroup found no vdd port in
  the core's extraction (Ct and Crf read between out and vss, vss and vss); `signoff run
  signoff/lna_decap.toml`: M1.b and M1.e at Rdamp's guard ring (124.8, -1.635).
- Cause: the vss drop's Metal4 pad (x 107-111 um on the vss strap) lay over lna_load's vdd
  riser (Metal4, x 106.6-107.4 um); the guard ring's Metal1 tie started 0.13 um below the ring,
  taken from the cell's box, which is 0.28 um taller than the ring.
- Fix: the drop at x 108.2-112.2 um; the tie placed from the ring's own centre line
  (l / 2 + 0.99 um); `make layout` green, `signoff run` PASS on lna_decap.toml and
  thurn_core.toml (commit 5e9fe24).

## 35. The ground sweep's first deck stopped on vectors of an earlier plot
- Seen: `signoff sim` of benches/package_ground.spice at tt: "RHS (low + high) / 2 invalid"
  after the second sp.
- Cause: each sp analysis opens a new plot, and the bracket's vectors stayed in the first.
- Fix: the bracket kept in control variables (set), read back with $; 12 sp runs at tt.

## 36. The upper bound on M1 and M2 alone understated how far the tank moves
- Seen: `signoff sim signoff/thurn.toml upper --samples 0` on 2026-12-24 at commit 97dba19, at
  Lg 3.25 nH and Ct 5.0 um: S21's peak at 5.37 GHz at tt (5.32 to 5.39 GHz over the corners) and
  S21 10.38 dB at ss_hot; the same sp deck with pre_layout=1 on M1 and M2 alone put the peak at
  5.64 GHz at tt, as the earlier upper-bound run had it.
- Cause: the follower M3 is an RF transistor (rfmode=1) with its gate on the tank; its overlap and
  fringe estimate loads the tank as M2's does, and the earlier bound left it out.
- Fix: bench upper sets pre_layout=1 on every rfmode=1 device. `make centring` on both bounds
  gives Lg 3.0 nH and Ct 2.0 um as the centre (least margin 1.60 dB to S11 and S21 on both bounds,
  against 0.38 dB at 3.25 nH and 5.0 um); the pair is drawn once the core's layout settles.

## 37. Two runs of one bench at once stopped on a shared run folder
- Seen: the first version of sizing/centring.tcl, two `signoff sim` runs of one bench at two
  corners at once: "SIGNOFF ERROR: another run is using build/signoff/centring.sim.lower_...;
  give another --out", and the study stopped.
- Cause: signoff sim names its run folder after the configuration and the bench, not the corner.
- Fix: each run gets its own folder (--out build/centring/runs/BENCH_CORNER).

## 38. The mirror on M1's source loaded it: its gm, then its channel noise
- Seen: `signoff sim signoff/thurn.toml noise --corner tt --schematic --samples 0` on the working
  tree over commits 10a0136 and ca177c7: with Mb and Mn sources on src and no capacitor at their gate,
  NF 2.10 dB (bias share 0.085 of F - 1) against 1.813 dB before; with Cfol (1 pF, the mirror's
  gate to src) 1.905 dB (0.024); Cfol 2 pF 1.905 dB; x and y also tied to src by 1 pF each
  1.946 dB (Mnc's gm then loads src); Mbc's and Mnc's gates on a vcas copy tied to src 1.895 dB
  (Mnc's noise replaces Mn's); Mpx at L 0.5 um 1.891 dB.
- Cause: the gm of a device whose source sits on src shunts Ls (a few hundred ohm) unless its
  gate follows src; once it does, its channel noise and that of any current source into the
  mirror's gate (Mpx, its induced gate noise at L 1 um) still flow through Ls.
- Fix: Cfol and Mpx at L 0.5 um; the rest is open (signoff/pending nf_bias_cost).

## 39. Mn in triode at ss: M4 at 3.5 mA
- Seen: `signoff sim signoff/thurn.toml power --schematic --samples 0` on the working tree over
  commit 10a0136, with Mn on src under Mnc of 3 fingers: M4 3.51 mA at ss_hot, 3.58 mA at ss_cold; the operating
  point showed Mn's Vds 0.218 V against Mb's 0.286 V and its Vdsat 0.302 V (ss_hot).
- Cause: Mnc's drain sits on Mpd's diode (vdd less 0.54 V at ss_hot); at M2's density its Vgs left
  y 0.25 V above ground.
- Fix: Mnc 8 fingers (24 uA/um): Mn at Mb's Vds; Mpd 25 fingers centres M4 (3.79 to 4.19 mA).

## 40. The mirror's threshold spread at 3 sigma exceeds M1's 10%
- Seen: `signoff sim signoff/thurn.toml power --corner ss_cold --samples 30 --schematic` on the
  working tree over commit ca177c7, with Mb 4 fingers (250 uA): M1 5.36 to 6.67 mA at 3 sigma (sigma 3.6%).
- Cause: the kit's threshold spread, 3.9 mV over the root of the area in um^2: 5.4 mV for Mb's
  0.52 um^2, at M1's gm/I of 6.5 per volt.
- Fix: Mb 8 fingers at M1's density (500 uA, IREF 470 uA): 5.52 to 6.40 mA at 3 sigma. Its noise
  on M1's source grows with it: NF 1.933 dB on the schematic at tt.

## 41. The power bench drove 220 uA into a mirror built for 470 uA
- Seen: `signoff sim signoff/thurn.toml sp noise power ... --corner tt --samples 0` at commit
  3c0901d: M1 2.85 mA, M4 1.96 mA, supply power 6.23 mW (rows core_current and i_m4 missed).
- Cause: the power bench's IREF parameter (220 uA, for the datasheet's IREF sweep) and the bias
  on M1's source (IREF 470 uA) came from two lines of work; the merge kept the bench's 220 uA.
- Fix: `.param iref=470u` in benches/power.spice: M1 5.97 to 6.08 mA, M4 3.79 to 4.19 mA at the
  four corners (the same command at every corner on the fix).

## 42. The mirror on M1's source moved the match, and 3.25 nH with Ct 5.0 um missed the upper bound
- Seen: `tclsh sizing/centring.tcl -jobs 6` (make centring's study) at commit 3c0901d with entry
  41's fix: at Lg 3.25 nH and Ct 5.0 um the upper bound's S21 read 9.87 dB at ss_hot (row
  upper_s21); S11's minimum at tt sat at 6.10 GHz on the lower bound (5.93 GHz before the mirror
  moved) and 5.32 GHz on the upper; the best point, Lg 3.0 nH with Ct 2.5 um, left 1.01 dB.
- Cause: the mirror's devices and Cfol on src add to the input network; the two bounds sit
  0.8 to 0.9 GHz apart in S11's minimum and 0.6 GHz apart in S21's peak at tt, so a match
  centred on the lower bound leaves the upper bound on the band's skirt.
- Fix: Lg and Ct centred between the bounds (with entry 43's Rp: 3.1 nH and 2.0 um); rows
  s11_centre and s21_centre read the mean of the two bounds' frequencies at tt (bench centre).

## 43. The package on the upper bound lost S21 at ss_hot
- Seen: `signoff sim` of a throwaway configuration that ran benches/upper_bound.tcl with the
  package deck on each bound, Lg in the package 2.2 to 2.6 nH, on the extraction with Lg 3.05 nH
  and Ct 2.0 um (commit 3c0901d's core): S21 9.81 to 9.99 dB at ss_hot on the upper bound at
  every Lg, 11.45 dB on the lower bound.
- Cause: the package's 0.2 nH of ground in Ls's return and vdd's 1 nH cost 1.1 to 1.5 dB of
  gain; on the upper bound the tank peaks near 5.6 GHz, so 5.9 GHz sits on its skirt, and at
  ss_hot the gain is least.
- Fix: Rp 3.0 um (0.84 kohm, from 0.71 kohm): 10.20 dB there, with K's least falling from 3.3
  to 2.9 (package, ff_cold); a second centring at that Rp (Lg 3.0 to 3.15 nH, Ct 1.5 and
  2.0 um) gave 3.1 nH and 2.0 um (least margin 0.95 dB; 3.15 nH gives 1.06 dB but puts the
  centre of S11's minima at 5.795 GHz, 13 MHz inside the row's floor). Rows upper_pkg_* run the
  package on the upper bound in CI.

## 44. With Ct at 2.0 um, lna_load's strap missed the top plate and the core's straps sat at Ct 5.0 um's places
- Seen: `make layout` with Rp 3.0 um: rfregroup stopped on "extracted cap_cmim xload_XCt_C1 vdd
  is not in the schematic"; with the core's straps moved, `signoff run
  signoff/thurn_core.toml`: LVS "port out lacks 1 cap_cmim top plate", then TM1.b and TM1.a at
  (105.3, 1.3) um.
- Cause: lna_load's TopMetal1 strap from Rp's upper head reached the top plate only while the
  plate was tall (5.0 um) or Rp short (2.5 um); a 2.0 um plate's TopMetal1 is 1.6 um wide,
  under TM1.a's 1.64 um; layout/thurn_core.tcl placed the out island and the vdd via at fixed
  offsets taken from Ct 5.0 um and Rp 2.5 um.
- Fix: the strap covers the whole top plate; thurn_core.tcl takes lna_load's Rp column and head
  height from the block's script. DRC and LVS clean (`signoff run` of lna_load.toml and
  thurn_core.toml on the fix, commit df445f4).

## 45. The extraction gave the mirror's dummies all of src's Metal1 as their junctions
- Seen: `make layout` at commit 8c8a5a4: build/extracted_own/thurn_core.spice had xcore.XMd
  (3 x 1 um, drain and source on src) at as = 16.55 pm2 and ps = 165.8 um, and XMdy (1 um, both
  sides on y) at as = 1.79 pm2 and ps = 17.9 um, where 1 um fingers hold at most 0.34 pm2 a side
  each; `signoff sim signoff/thurn.toml sp --corner tt,ss_cold --samples 0 -j 2` on it: s11_db
  -10.837 (tt) and -8.955 (ss_cold), s21_db 16.849 and 17.570; `noise --corner tt`: nf_db 1.731.
- Cause: Magic's .ext gives a finger with both sides on one net a single terminal there, with
  one of its regions, and a second terminal with no area; ext2spice hands that second side its
  node's area in a resistance class instead, and the kit's deck gives ndiff none, so it took
  src's Metal1 (y's for XMdy). layout/rfregroup.py summed ext2spice's figures.
- Fix: rfregroup.py sums each finger's own source and drain regions from the .ext file (a shared
  terminal half to each side) and stops when an instance's as or ad exceeds w x 0.34 um, the
  kit's diffusion extension (tests/rfregroup_test.py); it pairs a schematic group only with
  the one extracted group that fits it with as many fingers (in the .ext file's order XMb took
  XMn's nets, and XMdy found no match). XMd reads as = ad = 0.435 pm2 and
  ps = pd = 3.37 um, XMdy 0.095 pm2 and 0.69 um; every other instance as before. The shared
  terminal holds one of the finger's two regions, so src and y still read 0.72 and 0.34 pm2 below
  the drawing (XMd's fingers hold 1.59 pm2, XMdy's 0.53). On the fix, the same commands: s11_db
  -11.056 and -9.129, s21_db 16.872 and 17.596, nf_db 1.713; `signoff run` PASS on
  thurn_core.toml and lna_buf.toml, OPEN on lna_core.toml (gate_cg at ss_hot, 196.4 fF, as before).

## 46. M1, Mb, M4 and the bias cascodes leave saturation at some corner
- Seen: `signoff sim signoff/thurn.toml headroom --corner tt,ss_hot,ss_cold,ff_cold` (benches/
  headroom.spice, Ls at 2 ohm DC) on the extraction of commit 8c8a5a4's core, PSP's vds less
  vdss: M1 8.8 mV at ss_hot and 10.0 mV at ss_cold (174.8 tt, 327.7 ff_cold); Mb -4.6 mV at
  ss_hot; M4 -56.1 mV and Mbb -25.8 mV at ss_hot; Mbf -119.7 mV at tt and -270.1 mV at ff_cold;
  Mbc -119.8 mV at ff_cold; Mnc (an earlier run of the same bench) -36, -62, -15 and -7 mV.
- Cause: M1's Vds is vdd less Vgs2 less src; M4's is vdd less Ld's drop less Vgs3, against a
  Vdsat of 0.33 V at 25 uA/um; Mbf's drain is vbb (0.41 to 0.62 V) while its source follows M4's
  drain (0.55 V at 1.32 V); Mnc's Vds is its Vgs less Mpd's Vsg (about 0.55 V); Mbc's drain is
  the IREF pin, fixed above src, while its source rises with vdd.
- Fix, on the schematic (`--schematic`, same bench and the power bench): M2 16 x 12 fingers and
  Mbc 16 (M1 47 and 42 mV at ss_hot and ss_cold, Mb 32 mV; NF 1.933 dB at tt as before); M4
  32 x 14 um with Mbb 14 um (M4 40.7 mV at ss_hot, M4's current 3.79 to 4.33 mA); Mnc removed, Mn
  on Mpd's diode with Mpc 15 of 26 fingers (Mn 206 mV or more). Widening M3 to 4 x 32 fingers
  gained M4 35 mV but moved S21's peak from 6.21 to 5.92 GHz at tt, so M3 stays at 24. Drawn
  (entries 48 to 50): on the extraction of the core drawn whole, `signoff run signoff/thurn.toml`
  on commit 5a17a36, bench headroom: M1 41.2 mV at ss_cold and 46.5 mV at ss_hot, M4 46.4 mV at
  ss_hot, Mb 31.4 mV, Mbb 37.9 mV, Mn 206 mV at least; Mbc -129.3 mV at ff_cold and Mbf -8.6 to
  -363.6 mV stay in signoff/pending with the analysis below.
- Attempts for Mbf, each with M4 320 um on the schematic: a self-biased cascode (Rbf 1.3 to
  1.8 kohm between Mbf's gate and drain, Mbf 24 fingers): Mbf and Mbb saturate within 5 mV of
  each other's limit but M4 runs 3.54 to 4.55 mA, since Mbb's Vds no longer follows M4's; the
  same with M4 and Mbb at L 1 um: 3.63 to 4.52 mA (Mpc's copy moves 6% and M4's ratio 15%);
  Mbf, a replica of M3, over a level shift (Rs 4.1 to 11.6 kohm into a diode Mbs beside Mbb):
  the shift must be 0.34 V or more at ff_cold and 0.39 V or less at ss_hot, and Mbf read -180 mV
  at ff_cold. Mbc: the pin must sit 0.3 V over the mirror's gate at 1.32 V to saturate it, and
  ss_cold's compliance leaves about 0.15 V (analysis; Mbc at 16 fingers reads -129 mV).
- Attempts for Mbc on the core drawn whole (a copy of commit e7db0dc's extraction with xmbc
  changed in it and in the schematic, `signoff sim` of benches headroom and power at the four
  corners): 8 fingers (a higher Vgs, so a lower source): Mbc -106.3 mV at ff_cold, but Mb -70.7 mV
  and M1 23.3 mV at ss_hot, M1's current 6.69 mA (over 6.6); L 0.2 um at 16 fingers: Mbc
  -172.7 mV (Mb 66 mV); 24 fingers: -139.5 mV. Mbc's Vds moves only with its Vgs, and what it
  gains Mb loses at ss_hot, as the analysis says: 16 fingers stay.

## 47. The match misses where the IP is used
- Seen: `signoff sim signoff/thurn.toml package --at z2=1e6` (the package, RFOUT into the mixer
  alone) on the extraction with the junction areas of entry 45: worst S11 -7.88 dB at ss_cold
  (-9.27 dB tt); bench upper_application (the upper bound, the same deck): -7.51 dB at ss_cold.
- Cause: a deck that prints the input impedance from S11 at 5.85-5.925 GHz (the run folder's
  netlist, ss_cold and tt): its real part at the board's side of the bond wire is 23.8 ohm at
  ss_cold and 27.6 ohm at tt with 50 ohm beside the mixer, and 21.4 and 24.8 ohm with the mixer
  alone; the input's real part is low at cold, and the lighter load takes 2.4 to 2.8 ohm more
  through the follower and the cascode.
- Fix: a board shunt Csh before Lg lifts the real part (benches/board.spice). Centred on the core
  drawn with M1's headroom (entry 49), with upper_bound.tcl on both bounds at the four corners for
  Csh 0.2 to 0.35 pF, the fixture's Lg 3.25 to 3.7 nH and the package's 2.6 to 2.8 nH: 0.2 pF
  leaves the upper bound at -7.7 dB; 0.25 pF meets it by 0.2 dB at Rp 5 um; 0.35 pF costs 0.23 dB
  of NF at tt against none. Chosen: Csh 0.3 pF, Lg 3.35 nH in the fixture, 2.7 nH in the package.
  Worst S11 with RFOUT into the mixer alone: -8.63 dB (ss_cold) on the extraction, -8.51 dB on
  the upper bound; the package's S21 on the upper bound at ss_hot 10.43 dB; NF at tt 1.932 dB
  against 1.750 dB without Csh (Lg 3.1 nH). The rows app_s11 and upper_app_s11 are met
  (`signoff run signoff/thurn.toml` on commit 5a17a36).

## 48. lna_bias's layout stopped on Mnc's removal, and Mbb at 14 um reached the vss bus
- Seen: `make build/gds/lna_bias.gds` at commit 51172ea (Mnc removed, Mn's drain on Mpd's diode
  y, Mpd 26 and Mpc 15 fingers, Mbc 16, Mbb 14 um): "size: no instance xmnc in
  cells/lna_bias.spice"; drawn anew, Mbb's finger (upright, as M4's) runs 7 um either side of
  the NMOS row, under the vss bus, and `signoff run signoff/lna_bias.toml` failed DRC M3.c1, M3.d
  and M3.b at (31.73, -7.59) um.
- Cause: layout/lna_bias.tcl drew Mbc in two halves either side of Mnc and wired Mpd's drains and
  the mirror's gates to a net pg of their own; its PMOS pattern (D D (D C) x 8 D D D) gave Mpd the
  single-finger end strip, so its check stops on an even Mpd and an odd Mpc; NMOS strips took
  their vias and Metal3 risers from the strip's foot and the ring's tie ran up to the bus only,
  right for fingers shorter than the gap to the bus (5 um), not for Mbb at 14 um.
- Fix: Mbc as one cell; the PMOS mirror on y, on a second track of y (the one pg had) joined to
  y's at the left edge on Metal5; Mpc takes the end strip and the script sets Mpd's remaining
  strips either side to bring the centroids nearest (D D (D C) x 7 D D D D C, Mpc 0.105 of a
  finger from Mpd); a strip other than vss starts its via 0.35 um over the vss bus and the ring's
  tie runs down or up to it. `signoff run signoff/lna_bias.toml`: DRC clean, LVS 25 devices and
  11 ports, iref_headroom 0.495 / 0.334 / 0.652 V and i_bias 348.3 / 351.3 / 352.4 uA at tt /
  ss_hot / ff_cold; the outline is as before (127.3 x 97.89 um), and the ports vcas, vbb and enb
  sit 5.92, 5.92 and 2.78 um further left on their own tracks, which layout/thurn_core.tcl's
  x table takes.

## 49. M2 at 12 fingers detuned the tank
- Seen: `signoff run signoff/thurn_core.toml` on the core drawn with M2 16 x 12 fingers and
  layout/thurn_core.tcl reassembled around the wider lna_core (DRC and LVS clean): row tank_c
  338.7 fF against 284 to 314 fF; `signoff sim signoff/thurn.toml centre --corner tt`: S21's
  peak 5.86 GHz on the extraction and 5.27 GHz on the upper bound, their mean 5.565 GHz against
  5.782 to 6.018 GHz.
- Cause: M2's drain grew by a third (16 x 1.5 more drain strips and 48 um more gate width) and
  the out bus by 24 um; Ct is at its least (2.0 um), so nothing on the tank's capacitor side is
  left to take out.
- Fix: Ld 1.75 nH (cells/thurn.spice, with benches bias_ls and headroom), S21's centre 5.945 GHz
  at tt; Rp 5.0 um (1.36 kohm) for the tank's resistance that Ld's lower Q ohm took: at Rp 3.0
  and 4.0 um the package's S21 on the upper bound at ss_hot read 9.53 and 10.0 dB. Row tank_c
  restated for Ld 1.75 nH (330 to 359 fF), lna_load's rows for Rp's 1355 ohm.

## 50. With Mnc gone, EN low let Mn draw half a milliamp at ss
- Seen: `signoff run signoff/thurn.toml` on commit 7cc09e1: row enable_i_off
  515.4 uA at ss_hot and ss_cold at 125 C, 20.6 uA at -40 C, 1.07 uA at tt and 1.74 uA at
  ff_cold at 125 C, against 1 uA.
- Cause: an operating point of the enable deck with EN low (ss, 1.08 V, 125 C): xnis, 2 um, sinks
  the board's 470 uA only with the IREF pin at 0.90 V; Rx carries that to the mirror's gate
  (0.93 V), Mn conducts, and its drain is now Mpd's diode, which xppu's 1 um cannot hold at vdd.
  Mnc (gate on vcas, at 0 V with EN low) had blocked that path.
- Fix: xnis 4 um: the pin at 0.135 V and the mirror's gate at 0.130 V there (8 um: 0.056 V);
  `signoff sim signoff/thurn.toml enable` at the four corners: 0.77 uA at most (ff_cold, 125 C).
  lna_bias draws the wider switch with its script as it is (DRC and LVS clean).

## 51. Rp at 4 um left lna_load's vdd strap off Ct's plate
- Seen: `make layout` with Rp at 4.0 um: "rfregroup: extracted cap_cmim out xload_XCt_C2 is not
  in the schematic".
- Cause: layout/lna_load.tcl ran Ct's vdd strap (Metal5) at Rp's lower head, 0.5 um either side;
  with Rp's head 2.24 um under the centre the strap's top (-1.74 um) fell below Ct's plate
  (-1.6 um), and Ct's bottom plate floated.
- Fix: the strap runs up to the plate's edge when Rp's head sits below it; `signoff run` of
  lna_load.toml and thurn_core.toml PASS.

## 52. lna_buf alone: M4's current over its limit at ff_cold
- Seen: `signoff run signoff/lna_buf.toml` with M4 at 32 x 14 um and Mbb 14 um in the bench's
  copy of lna_bias: i_m4 4.50 mA at ff_cold against 3.6 to 4.4 mA (4.11 mA tt); with the bench's
  Mbb still at 5 um, 13.6 mA.
- Cause: Mbf is in triode at ff_cold (entry 46), so Mbb's drain sits under M4's; the wider Mbb's
  lower Vgs widens the gap. The block's bench holds Mbb's feed at 125 uA at every corner, while
  lna_bias's Mpc delivers less at ff_cold: in the LNA drawn whole row i_m4 reads 3.80 to 4.34 mA.
- Fix: the bench's Mbb at 14 um; the row stays in signoff/pending under sat_mbf's mend.


## 53. The high-gain IIP3 misses -10 dBm after three attempts
- Seen: the stretch rows iip3 (the model at every corner), two_tone_iip3 (tt) and
  two_tone_iip3_cold (ss_cold) on the core drawn with M1's headroom. Each attempt below was run
  with `signoff sim signoff/thurn.toml` of benches model (four corners), two_tone (tt and
  ss_cold), sp, power and upper_package; attempts 2 and 3 on a copy of the core's extraction
  with the one device changed in its netlist and schematic (their wiring not redrawn).
- Attempt 1, M1's headroom (entry 46, the design as drawn, `signoff run` on commit 5a17a36):
  model -13.17 dBm tt, -11.61 ss_hot, -14.12 ss_cold, -14.14 ff_cold; two-tone -13.62 dBm at tt
  (the tank alone -9.26 dBm) and -14.81 dBm at ss_cold (tank -11.06 dBm). Against commit df445f4
  (-12.16 dBm at tt, the tank -8.12 dBm, S21 16.85 dB) the figure fell 1.46 dB at tt with 0.34 dB
  less gain: the tank's own figure fell 1.1 dB, with its resistance 12% higher (Rp 5 um, 439
  against 394 ohm) and M2's drain a third larger; the two were not separated further.
- Attempt 2, the follower's sink at 6 mA (M4 48 x 14 um, ratio 48): model -11.17, -11.87,
  -13.84 and -12.00 dBm; two-tone -11.77 dBm at tt (+1.84 dB) and -14.43 dBm at ss_cold
  (+0.38 dB). It costs rows: the package's S21 on the upper bound at ss_hot 9.76 dB (against
  10 dB), power at tt 18.11 mW at the IREF range's top (564 uA), and S21 at ss_hot there
  10.99 dB with M4 out of saturation. Not kept.
- Attempt 3, less spread of the gain: Rp of rsil (w 0.5 um, l 97 um, 1.32 kohm, +3.1e-3 per K,
  where rppd is flat) to offset Ld's loss, which falls at cold: S21 13.90 dB at ss_hot
  (+0.50 dB) and 17.93 dB at ff_cold (-0.46 dB); model -13.43, -12.15, -14.19 and -13.83 dBm;
  two-tone -13.88 dBm at tt and -14.84 dBm at ss_cold. Within 0.3 dB of attempt 1: not kept.
- Analysis: the products arise mostly in the follower (4.4 dB between the tank and RFOUT at tt,
  3.8 dB at ss_cold). A class-A follower of 4 mA into about 45 ohm (50 ohm beside the mixer) swings
  0.18 V at most, an output IP3 near +3 dBm; -10 dBm at ss_cold's 17.3 dB of gain needs about
  +7 dBm, 1.6 times the swing, so about 7 mA in M4 (power over 18 mW at the IREF range's top) or
  a push-pull output, or 3 to 4 dB less gain at the cold corners, which ss_hot's S21 in the
  package (10.43 dB on the upper bound) does not leave.

## 54. The gain step's first cut: low gain's match, its power and the transients
- Seen: the gain step on the schematic (M2a 3, M2b 13 and M2c 13 instances, VCASH and VCASL from
  lna_bias's NAND and inverter drivers through 10 kohm into 1 pF each in lna_core), run on the
  core's extraction of commit e7db0dc with the new devices added to it as their schematic lines
  (no drawing yet: M2c's wiring on n1 is missing), `signoff sim` of benches sp, noise and
  gain_step at the four corners, `--at lowgain=1` for low gain. High gain: S21 16.21 dB at tt
  (16.51 dB before, M2c's capacitance on n1), 13.01 dB at ss_hot. Low gain: the step 14.63, 14.15,
  14.59 and 14.86 dB (tt, ss_hot, ss_cold, ff_cold); NF 10.69 dB at tt and 12.99 dB at ss_hot; S11
  -7.75 dB at tt, -7.67 dB at ss_cold and -7.58 dB at ff_cold against -8 dB, its minimum at
  6.6 GHz where high gain's sits at 6.1 GHz; supply power 0.065 mW over high gain's at tt.
- Causes: the tank's swing reaches M1's gate through M2 and Cgd, and at low gain it is 14.6 dB
  smaller, so the input's resonance moves up; low gain's tank carries only M2a's 1.1 mA, so out
  sits 33 mV nearer vdd and M4, whose mirror does not follow its Vds (Mbf in triode, entry 46),
  draws 49 uA more (operating point of the gain_step deck: 4.040 against 3.991 mA; M1's current
  the same to 0.1 uA). An 8 ohm rsil (Rdc2) in M2c's drain, meant to hold n1, moved the power by
  only 7 uW.
- Also: every transient bench (power, headroom, enable, the lowgain edge bench gain_switch) ran
  at steps of about 0.07 ps with M2c (high gain) or M2b (low gain) off: 1 us of the power deck did
  not end in 2 minutes, against 1.9 s with M2c's gates on an ideal 0 V source, or with M2c without
  rfmode=1; with the 10 kohm rppd replaced by an ideal resistor it stayed slow, and so with a
  1 um NMOS switch from each group's gate to vss beside the RC; with the gates on an ideal source,
  at 0 V or at 1 uV, it ran in 2.1 to 2.7 s. The off RF transistors' gates on any node of finite
  impedance stiffen the NQS model, as M3's did with EN low (entry 26).
- method=trap in signoff/thurn.toml's [spice] options (this branch) ran the lowgain edge bench in
  100 s at tt: M1's current settles within 1% in 54 ns after either edge (6.0397 mA at high gain,
  6.0396 mA at low gain). On the core without the gain step, trap and gear agree: two-tone IIP3
  -13.604 against -13.623 dBm at tt, the power bench's figures equal to the last digit (`signoff
  sim` of benches two_tone and power on commit f853d82). The power bench (10 ns steps at most)
  still ran past 18 minutes with trap at high gain and 376 uA under `signoff sim` (the netlist
  with Rdc2); the same deck run by ngspice alone on the netlist without Rdc2 took 6.5 s at tt
  (13.020 mW, as on the core without the gain step), 62 s at 376 uA and 5.2 s at low gain
  (13.085 mW). Not yet understood.
- Transients, continued (standalone ngspice on the run decks of `signoff sim`, bench power at
  376 uA and bench enable at tt, -40 C, both modes): the step is held by the local truncation
  error, not by Newton: reltol 1e-3 ran the EN deck in 12 s, and at reltol 1e-4 trtol 50 or
  more did too; gear was slower than trap at every trtol tried. With M2c at rfmode=0, or its gates
  on an ideal 0 V source, the EN deck stayed slow: the stiffness is the off group's, not its gate
  drive's. trtol 50 stopped the EN bench at -40 C on 'timestep too small' at EN's edge in both
  modes; damping (xmu 0.3 or 0.4) or trtol 100 ran it. Damping moved the two-tone IIP3 at tt by
  0.7 dB (-12.784 against -13.503 dBm, bench two_tone), so signoff/thurn.toml here sets trap,
  reltol 1e-4 and trtol 100 undamped: two-tone IIP3 -13.495 (trtol 15), -13.503 (50) and -13.509
  dBm (100) at tt. At trtol 100 every transient of the gain step ran at tt (power 19-21 s, EN
  90-380 s, lowgain's edges 60 s), but the EN bench's settled supply current wanders by 0.48 mA
  peak to peak at tt, -40 C, low gain, on its 1 ns steps, and t_on reads 20.5 us there (6.3 to
  8.2 us elsewhere); at 0.2 ns steps the same deck settles to 0.03 mA (standalone, 22 us).
- Figures at tt on this netlist (main's extraction with the gain step's lines, `signoff sim`,
  trtol 100 unless said): supply power 13.016 mW at high gain and 12.769 mW at low gain with
  Mpc's 15th finger (Mpcs) switched off at low gain (M4 3.79 against 3.99 mA); low-gain two-tone
  IIP3 +0.04 dBm (-30 and -20 dBm a tone, trtol 50); M1's current within 1% 54 ns after either
  of lowgain's edges; headroom at low gain sat_m1 207 mV, sat_m4 279 mV, M2c 447 mV (M2c's Vds
  0.661 V against M2b's 0.668 V at high gain); off current with EN low at low gain 0.87 uA at
  ff_cold and 125 C, the most of the four corners (limit 1 uA).
- The match at low gain on both bounds (benches/upper_bound.tcl -lowgain 1, tt, ss_cold and
  ff_cold): at the board's Lg 3.35 nH the lower bound's S11 is -7.66 to -7.85 dB (minimum at
  6.62-6.68 GHz), the upper's -20.4 to -20.9 dB; at 3.5 nH -9.14 to -9.38 dB against high gain's
  upper bound -10.78 dB at ff_cold; at 3.65 nH -11.04 to -11.37 dB against high gain's upper bound
  -9.86 dB at ss_cold.
- The drawing: lna_core and lna_bias are drawn with the gain step, each DRC and LVS clean alone
  (`signoff run` of their configurations; lna_bias SIGNOFF PASS). lna_core grew from 131 to
  241 um wide, M2c's 13 cells continuing M2's row 7 to the left and 6 to the right on an
  extended n1 bar of 0.2 um Metal2; n1's capacitance rose from 88 to 142 fF (to vss 12 to
  20 fF), and the bar carries 2.3 to 2.6 mA a side sideways at low gain (about 4 ohm a column,
  which the capacitance-only extraction does not see). The right-hand cells sit where lna_load
  and the tank strap now are: thurn_core.tcl is not yet redrawn.
- The core drawn whole (commit 5505f2e, layout/thurn_core.tcl: lna_load and lna_buf right of
  M2c's cells, the tank strap on TopMetal2 over them) is DRC and LVS clean (`signoff run
  signoff/thurn_core.toml`); its tank reads 369.1 fF at tt against 330-359 fF, so Ld is 1.65 nH
  (was 1.75) and the window 350-381 fF. `signoff run signoff/thurn.toml` on it with the board's Lg
  at 3.5 nH (the corners in the order tt, ss_hot, ss_cold, ff_cold): the gain step 14.24, 13.70,
  14.28 and 14.52 dB; low gain's power 0.250 mW under high gain's; low-gain S11 -9.24, -10.42,
  -9.15 and -9.00 dB, K 29 or more, B1 0.45 or more; M1 within 1% 50 to 79 ns after either of
  lowgain's edges; low-gain off current 0.87 uA at most (ff_cold, 125 C); low-gain two-tone IIP3
  +0.047 dBm at tt; high-gain S21 15.54, 12.38, 16.54 and 17.36 dB, S11 -13.8 dB or less. Missed:
  s11_centre 5.685 GHz at tt (at least 5.782: the low-gain match wants Lg 3.5 nH, the high-gain
  centre 3.35 nH or less, 5.775 GHz there), upper_pkg_s21 9.07 dB at ss_hot (at least 10; 10.43
  before the gain step), and enable_t_on 23.6 us at ss_hot, -40 C (the EN bench's chatter at
  trtol 100); the noise bench's post script stopped on Rdc2's rsil (now counted with M2). With it
  mended, NF at tt is 2.15 dB at high gain (1.93 before; M2's share 0.17 of F - 1 against 0.10)
  and 10.31 dB at low gain, 3.40 and 12.62 dB at ss_hot (`signoff sim` of bench noise).
- upper_pkg_s21 on the drawn core, first attempt (bench upper_package at ss_hot on copies of
  commit e569852 with Ld changed): Ld 1.65, 1.60 and 1.55 nH read 9.07, 8.99 and 8.81 dB (the S21
  centre 5.88, 5.975 and 6.065 GHz at tt): a smaller Ld moves the upper bound's peak towards
  5.9 GHz but takes its Q-derived resistance (Q 10) with it. The tank's resistance (Rp beside
  Ld's loss) or its capacitance (369 fF at tt, 24 fF more than before the gain step: out's
  coupling to the gate tracks and vss rose by 13 fF on the drawn wiring) is what is left to try.
- upper_pkg_s21, second and third attempts (copies of commit 110cd6a with lna_load's Rp longer,
  `make layout`, bench upper_package at ss_hot and tt, centre at tt, sp at ss_hot and ff_cold):
  Rp 1 x 8 um reads 9.51 dB at ss_hot (S21 centre 5.89 GHz, fixture S21 12.88 dB at ss_hot,
  18.11 dB at ff_cold), Rp 1 x 12 um 9.77 dB (13.18 and 18.57 dB). Neither reaches 10 dB: the
  tank's extra 24 fF and the lower Ld cost more than its resistance returns; the capacitance is
  what is left (the gate tracks over the drains, out's strap over M2c's cells).
- upper_pkg_s21, fourth attempt (commit 3d1de73's core with M2's gate tracks packed about the
  taps, 0.3 um wide at 0.21 um spaces, vcash at the taps, vcas over them and only as far as M2a,
  `make layout`, `signoff run signoff/thurn_core.toml`, bench upper_package at ss_hot): out's
  wiring in the core's extraction fell from 174.8 to 170.5 fF (vcash 20.9 to 15.0 fF, vcas 5.3 to
  6.8 fF), n1's from 141.7 to 140.7 fF, tank_c from 369.0 to 364.4 fF, and upper_pkg_s21 rose only
  from 9.07 to 9.21 dB. Out's coupling to M2's gates is now 1.7 fF over the gates' own (17.4 fF
  with no track, the same extraction); the rest of out's wiring is M2's drains to n1 (29.7 fF),
  vss (63.6 fF: the out bus over the substrate and the strap) and lna_buf's input (49.3 fF).
- Cause found (fifth attempt, ngspice alone on the package deck of `signoff sim` bench
  upper_package at ss_hot, commit 7cc463b's extraction with lines added or taken out): the S21
  lost was not the tank's. DC was the same as before the gain step to 0.3 mV (n1, out, src, vb);
  taking M2c's 13 cells out of the netlist gave back 0.43 dB (9.64 dB), and with their wiring on
  n1 too, 9.87 dB at Ld 1.75 nH, against 10.43 dB before the gain step. The rest was VCASH's
  1 pF: before the gain step all 16 of M2's gates sat on VCAS's 2 pF; now M2b's 13 sit on 1 pF
  (27 ohm at 5.9 GHz against their gates' capacitance), so the cascode's gate swings with n1 and
  the tank. 1 pF more on VCASH read 9.79 dB, 2 pF 10.03 dB, 3 pF 10.17 dB; 10 pF on VCAS and
  VCASH with M2c out 10.91 dB; VCAS at 1 pF instead of 2 cost 0.01 dB.
- Fix: Cvcash 4 x 1 pF and Cvcas 1 pF (cells/lna_core.spice), Rp 1 x 6 um, Ld 1.70 nH, the
  board's Lg 3.45 nH and the package's 2.8 nH, chosen on the same netlist with the capacitance
  added beside it, both bounds, both modes, the four corners (sp, package and application decks):
  the upper bound's S21 in the package 10.31 dB at ss_hot; S11's minimum 5.81 GHz at tt as the
  mean of the two bounds; low gain's worst S11 -8.51 dB (sp, ff_cold) and -8.89 dB (package,
  ff_cold); the application's worst S11 -8.75 dB (upper bound, ss_cold); the step 14.2 to
  15.3 dB. Rp 7 um read 10.47 dB but took the application's S11 to -8.42 dB; Rp 5 um 10.10 dB.
  The drawn figures are the sign-off run's (datasheet).

## 55. lna_core's Rdc2: the kit's rsil ring too near its own EXTBlock
- Drawn with the generator's guard ring (guard 1), each rsil of Rdc2 (w 2.7 and 2.3 um, l 5.7 um)
  failed the kit's DRC: 8 of EXTB.c (EXTBlock 0.31 um from pSD), since the ring's pSD sits 0.18 um
  from the EXTBlock that Magic writes around the body at these widths (`signoff run
  signoff/lna_core.toml`, drc).
- Fix: Rdc2 drawn with guard 0; its body sits on the row's substrate, tied by M2c's rings beside
  it. The same run then passed DRC and LVS.

## 56. Low gain's NF in the package: 15.3 dB at ss_hot against 14 dB
- Seen: `signoff run signoff/thurn.toml` on commit 9a0fcdd's drawn core: rows low_pkg_nf
  15.29 dB and low_upper_pkg_nf 16.27 dB at ss_hot (limit 14 dB), where the fixture's low gain
  reads 12.58 dB (row low_nf) and high gain in the package 3.33 dB. Every other row of the gain
  step held; the run also stopped the EN bench at tt, -40 C, low gain on 'timestep too small'.
- Cause: two. The package takes 4.0 dB of low gain's S21 at ss_hot (-0.55 dB in the fixture,
  -4.60 dB in the package) against 1.7 dB of high gain's: M2c's signal current, 13/16 of M1's at
  low gain, returns through Cdc2 (1 pF, 27 ohm at 5.9 GHz) only in part; the rest flows through
  Rdc2 (8 ohm) into vdd, whose 1 nH and decoupling put it on the tank against M2a's share. And at
  low gain M2a's channel noise reaches the tank through M2c's share of n1 (M2's share of F - 1
  10.8 of 17.1 at ss_hot in the fixture); for a step S (in voltage) over a fixed M2, that term
  grows as (S - 1)^2 S.
- Attempts (ngspice alone on the sp, noise, package and package_noise decks of `signoff sim`, both
  bounds, on commit 9a0fcdd's extraction with lines changed; NF in the package at ss_hot, lower
  and upper bound, and the upper bound's high-gain S21 in the package, row upper_pkg_s21):
  1. Rdc2 20 ohm more: 14.23 and 15.24 dB, S21 10.11 dB; 40 ohm more: 13.64 and 14.67 dB, 10.05 dB;
     40 ohm and 2 pF more a side: 13.16 and 14.19 dB, 10.02 dB. A larger Rdc2 holds the current
     on Cdc2 but costs high gain's S21 0.2 to 0.3 dB on the upper bound.
  2. M2a at 3.5 instances (a half cell in each group, the step 13.2 dB on paper): 13.92 and
     14.93 dB, S21 10.37 dB; the step 13.13 to 14.14 dB over the corners.
  3. M2a at 3.5 and Cdc2 at 5 pF (2 pF more a side): 12.81 and 13.87 dB, S21 10.24 dB; the step
     13.33 to 14.23 dB, low gain's worst S11 -8.49 dB (ff_cold, the fixture), the application's
     -9.36 dB (upper bound, ss_cold). With 3 pF more a side 12.65 and 13.72 dB, 10.20 dB.
- Fix: attempt 3 (cells/lna_core.spice; the sizing script solves the groups in half instances and
  asks for a 13 dB step, the least 1 dB inside the window); drawn and signed off as the datasheet
  gives.

## 57. The model's low-gain noise as drain noise
- Seen: with the model's drain noise (4kT gamma gm1) fitted to low gain's NF, gamma came out
  37.4 at tt (`signoff sim signoff/thurn.toml model --corner tt`, the core as drawn at commit
  7cc463b with the model bench in both modes).
- Cause: at low gain M2a's channel noise reaches the tank directly once M2c holds n1 (entry 56);
  as M1's drain noise it also went into M1's source and, through Ls, the input, which the
  transistors do not do.
- Fix: gamma is M1's in both modes, fitted at high gain, and a noise current at the tank, gc
  (0 at high gain) and gc_lo, takes the rest at low gain: 7.5 to 8.7 mS on that core; the model's
  NF then equals the transistors' in both modes at every corner.

## 58. The EN bench stopped at EN's edge at ff_cold
- Seen: the sign-off run on commit 402d475 (`.ci/run` on a clean clone): row low_i_off not
  measured, 'timestep too small' at EN's edge (5.11 us) at ff_cold, -40 C, low gain, so SIGNOFF
  FAIL on the LNA with every other row met or pending; `signoff sim signoff/thurn.toml enable` on
  the same commit stopped the same way at ff_cold, 125 C, high gain, and at ff_cold, -40 C, low
  gain, and ran the other 14 points (figures as the sign-off run's).
- Cause: as in entries 26 and 54, the off RF transistors' NQS states (M3 while EN rises, M2c or
  M2b, whichever group is off) stiffen the transient at EN's edge; at ff_cold undamped trap at the
  deck's 1 ns steps could not carry them through, at trtol 100.
- Fix: the EN deck alone damps trap (option xmu=0.3) and caps its step at 0.5 ns; the sign-off's
  options stay undamped, where RF is read. `signoff sim signoff/thurn.toml enable` then ran all
  16 points (four corners, -40 and 125 C, both modes) on commit 402d475's core: off current at
  most 0.860 uA at high gain and 0.871 uA at low gain (ff_cold, 125 C), t_on at most 8.20 us
  (ss_hot, 125 C; 8.25 us at low gain), the settled current's peak to peak under 0.001% of it.
  Where the undamped deck also ran, the figures agree to 0.4 ns (t_on 8.2006 against 8.2002 us at
  ss_hot, 125 C).

## 59. The damped EN bench stopped at -40 C, on another extraction ordering
- Seen: `.ci/run` on a clean clone of commit d93f1ba (2026-12-25): rows enable_i_off and
  enable_t_on gave no value at ff_cold, -40 C, high gain ('timestep too small' at 5.117 us, on
  EN's edge with EN near 0.77 V, trouble at the source node gen), so SIGNOFF FAIL on the LNA; the
  deck was trap damped by xmu 0.3 at 0.5 ns steps (entry 58) and had run all 16 points on the
  same circuit under `signoff sim`. Run alone on that run's netlist, the deck stopped at the same
  time. Then with backward Euler at 0.5 ns, which had run all 16 points on d93f1ba's extraction,
  `.ci/run` on a clean clone of commit 6f7803b stopped the same way at tt, -40 C, low gain
  (5.119 us, trouble at the board inductor's node xbin.x1.m), row low_i_off.
- Cause: the two runs' extractions hold the same elements, the capacitors in another order and
  numbering (build/extracted_own/thurn_core.spice: lines 134 to 443 differ; with the names
  dropped and the lines sorted the two files are equal), so the solver takes another path
  through EN's edge, where the transient is stiff: ngspice names the board's input nodes (gen,
  xbin.x1.m) as the trouble, and entries 26 and 58 trace the stiffness to the off RF
  transistors' NQS states; that trace was not repeated here. At 0.5 ns steps a point at -40 C
  stopped on one ordering or the other.
- Tried, each on the two stopped points, run alone (ngspice on the runs' own netlists): Gear ran
  the first (t_on 6.268 us), but its runs at tt and ss at -40 C ended without a figure after 30
  minutes each (`signoff sim signoff/thurn.toml enable`); itl4 100 stopped at the same time
  (with xmu 0.3 on the first, with backward Euler on the second); trtol 7 crept through the edge at under 1 ns a minute and was
  stopped; backward Euler at 0.25 ns steps ran both (t_on 6.2686 us at ff_cold, -40 C, high gain;
  7.1949 us at tt, -40 C, low gain, against 7.1948 us from the xmu 0.3 deck on the first run's
  netlist).
- Fix: the EN deck integrates by backward Euler (option xmu=0) at steps of at most 0.25 ns.
  `.ci/run` on a clean clone of commit 8656e1d, on a third ordering of the extraction, measured
  all 16 points: off current at most 0.860 uA at high gain and 0.871 uA at low gain (ff_cold,
  125 C), t_on at most 8.20 us at high gain and 8.25 us at low gain (ss_hot, 125 C), each t_on
  within 0.2 ns of the xmu 0.3 deck's on d93f1ba's extraction where that ran. Each point took 15
  to 20 minutes in that run, against the 30 minutes after which Gear's runs ended without a
  figure.
  `signoff sim signoff/thurn.toml enable` on commit 8656e1d with the second run's extraction
  (the ordering on which the 0.5 ns deck stopped) then ran all 16 points in 21 minutes, each
  figure as the CI run's to 0.02 ns and 1e-6 uA.

## 60. The gain step under 12 dB on the upper bound of the extraction
- Seen: the sp fixture on the upper bound (pre_layout=1 on every RF transistor of the core's
  extraction, as benches upper and upper_low run it) in both gain modes at the four corners, on
  the core of commit 402d475: S21 at high gain less S21 at low gain falls under the project's
  12 dB floor at every corner, where row gain_step_db reads 13.33 to 14.22 dB on the signed-off
  extraction. No row set the two bounds' S21 against each other, so the sign-off passed.
- Cause: not traced. Likely: at low gain the off M2b cells still couple n1 to the tank through
  their overlap capacitance, which the upper bound keeps and the lower bound drops.
- Fix: none yet; open in signoff/pending (gain_step_upper), and the README and the datasheet give
  the step on each bound.
