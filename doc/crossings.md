# Thurn at the crossings

You find here the LNA and each drawn block at the crossings outside the four locked corners: fast
and hot at the low supply with best- and worst-case passives, slow and cold with best-case passives,
slow and hot at the high supply with best-case passives, fast and cold with worst-case passives
(crossings/corners.toml). `make crossings` ran on 2026-12-24 on commit 62a6d7c with the core drawn
whole and extracted (build/extracted_own/thurn_core.spice, Ct 5.0 um, Lg 3.25 nH); it ran each
block's own bench and the LNA's sp, noise, power and enable benches once at each crossing (the
enable bench at -40 and 125 C, as its rows ask). The enable run at ss, 1.32 V, 125 C stopped on
the solver with the bench's former 100 ns EN edge and was rerun with the 200 ns edge that the
bench now has (doc/failures.md 26). It is not part of CI.

| crossing | S21 dB | worst S11 dB | NF dB | P mW | M1 mA | IREF headroom V | i_off uA (125 C) | t_on us | S11 min / S21 peak GHz |
|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | 14.17 | -15.41 | 2.48 | 11.01 | 5.82 | 0.409 | 0.609 | 5.60 | 5.80 / 5.84 |
| ff, 1.08 V, 125 C, wcs | 15.03 | -15.73 | 2.41 | 11.26 | 6.06 | 0.409 | 0.603 | 7.05 | 5.81 / 5.80 |
| ss, 1.08 V, -40 C, bcs | 17.55 | -12.37 | 1.19 | 10.50 | 5.84 | 0.227 | 0.053 | 5.70 | 5.92 / 5.95 |
| ss, 1.32 V, 125 C, bcs | 14.66 | -16.18 | 2.43 | 13.61 | 5.87 | 0.530 | 0.060 | 5.73 | 5.90 / 5.92 |
| ff, 1.32 V, -40 C, wcs | 20.24 | -15.15 | 1.00 | 14.56 | 6.29 | 0.602 | 0.653 | 7.03 | 6.20 / 5.89 |

Every LNA row holds at every crossing: S21 14.17 dB or more against 10, S11 -12.37 dB or less
against -8, NF 2.48 dB or less against 5.0, i_off 0.653 uA or less against 1, t_on 7.05 us or less
against 10.

The blocks' rows at the crossings:
- lna_buf's i_m4 (3.6 to 4.4 mA): 3.569 mA at ss, 1.08 V, -40 C, bcs, where M4's Vds (0.265 V in
  the power bench) reaches its Vdsat; listed in signoff/pending. The LNA's S21 there is 17.55 dB.
- lna_core's gate_cg (200 to 270 fF): 195.0 fF at ss, 1.32 V, 125 C, the extraction's missing gate
  charge (signoff/pending, its 'tool:' row).
- lna_load's tank_c (37.8 to 43.5 fF, a row at tt only): 36.96 fF with bcs and 44.47 fF with wcs
  capacitors, the kit's MIM corners (about 10%); the LNA's S21 and S11 rows hold there.

## The runs' lines

Printed by `make crossings` (its generator: the Makefile's crossings target), trimmed of the
bench's intermediate measures.

```
# make crossings, 2026-12-24, commit 62a6d7c
sp ff_hot_lv_bcs: s21_db=14.169, s11_db=-15.412, s11_min_ghz=5.8, s21_peak_ghz=5.84, k_min=8.9486, b1_min=0.67025
noise ff_hot_lv_bcs: nf_db=2.4803, f_minus_1=0.77023, share_m1=0.2261, share_m2=0.1159, share_riso=0.0118, share_lg=0.1524, share_ls=0.037, share_tank=0.1426, share_buf=0.0839, share_bias=0.0005
power ff_hot_lv_bcs: p_mw=11.009, i_core_ma=5.8199, iref_headroom_v=0.40928, vds_m1_v=0.40912, vds_m4_v=0.38385
enable ff_hot_lv_bcs temp=-40: i_off_ua=0.0034744, t_on_us=5.5987
enable ff_hot_lv_bcs temp=125: i_off_ua=0.60876, t_on_us=5.4272
gate ff_hot_lv_bcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6825, cg_ff=203.05
tank ff_hot_lv_bcs: c_ff=36.962, r_ohm=653.36
gain ff_hot_lv_bcs: i_m4_ma=3.9107, gain_db=-7.4709
ref ff_hot_lv_bcs: iref_headroom_v=0.40991, vb_v=0.69899, vcas_v=1.0799, vbb_v=0.50533, i_bias_ua=282.23
sp ff_hot_lv_wcs: s21_db=15.028, s11_db=-15.731, s11_min_ghz=5.81, s21_peak_ghz=5.8, k_min=8.1086, b1_min=0.67582
noise ff_hot_lv_wcs: nf_db=2.4089, f_minus_1=0.74135, share_m1=0.2253, share_m2=0.1132, share_riso=0.0098, share_lg=0.1524, share_ls=0.0372, share_tank=0.1291, share_buf=0.0739, share_bias=0.0003
power ff_hot_lv_wcs: p_mw=11.259, i_core_ma=6.0556, iref_headroom_v=0.40929, vds_m1_v=0.40276, vds_m4_v=0.38182
enable ff_hot_lv_wcs temp=-40: i_off_ua=0.0034725, t_on_us=7.047
enable ff_hot_lv_wcs temp=125: i_off_ua=0.60344, t_on_us=6.8385
gate ff_hot_lv_wcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6825, cg_ff=203.05
tank ff_hot_lv_wcs: c_ff=44.469, r_ohm=784.41
gain ff_hot_lv_wcs: i_m4_ma=3.9107, gain_db=-7.3157
ref ff_hot_lv_wcs: iref_headroom_v=0.40994, vb_v=0.70816, vcas_v=1.0799, vbb_v=0.50531, i_bias_ua=282.15
sp ss_cold_bcs: s21_db=17.549, s11_db=-12.367, s11_min_ghz=5.92, s21_peak_ghz=5.95, k_min=5.7675, b1_min=0.66904
noise ss_cold_bcs: nf_db=1.1932, f_minus_1=0.31619, share_m1=0.1129, share_m2=0.0582, share_riso=0.0071, share_lg=0.0477, share_ls=0.0111, share_tank=0.0527, share_buf=0.0264, share_bias=0.0003
power ss_cold_bcs: p_mw=10.502, i_core_ma=5.8392, iref_headroom_v=0.22669, vds_m1_v=0.26701, vds_m4_v=0.26531
enable ss_cold_bcs temp=-40: i_off_ua=9.8215e-05, t_on_us=5.7012
enable ss_cold_bcs temp=125: i_off_ua=0.052964, t_on_us=5.5476
gate ss_cold_bcs: id_m1_ma=5.9934, vg_v=0.85286, rg_ohm=6.0097, cg_ff=203.94
tank ss_cold_bcs: c_ff=36.937, r_ohm=646.94
gain ss_cold_bcs: i_m4_ma=3.5686, gain_db=-6.9024
ref ss_cold_bcs: iref_headroom_v=0.22667, vb_v=0.86999, vcas_v=1.08, vbb_v=0.5935, i_bias_ua=270.97
sp ss_hot_hv_bcs: s21_db=14.658, s11_db=-16.177, s11_min_ghz=5.9, s21_peak_ghz=5.92, k_min=9.5116, b1_min=0.67078
noise ss_hot_hv_bcs: nf_db=2.4311, f_minus_1=0.7503, share_m1=0.214, share_m2=0.1192, share_riso=0.0118, share_lg=0.1524, share_ls=0.0366, share_tank=0.1402, share_buf=0.0756, share_bias=0.0004
power ss_hot_hv_bcs: p_mw=13.611, i_core_ma=5.8741, iref_headroom_v=0.53032, vds_m1_v=0.52119, vds_m4_v=0.49471
enable ss_hot_hv_bcs temp=125: stopped, 'timestep too small' at 5.057 us, 100 ns EN edge (doc/failures.md 26); rerun with the 200 ns edge:
enable ss_hot_hv_bcs temp=-40: i_off_ua=0.00019862, t_on_us=5.7297
enable ss_hot_hv_bcs temp=125: i_off_ua=0.06023, t_on_us=5.5901
gate ss_hot_hv_bcs: id_m1_ma=6.0019, vg_v=0.78496, rg_ohm=7.0344, cg_ff=195
tank ss_hot_hv_bcs: c_ff=36.962, r_ohm=653.36
gain ss_hot_hv_bcs: i_m4_ma=3.9418, gain_db=-7.3962
ref ss_hot_hv_bcs: iref_headroom_v=0.53094, vb_v=0.81901, vcas_v=1.32, vbb_v=0.60647, i_bias_ua=283.33
sp ff_cold_wcs: s21_db=20.237, s11_db=-15.151, s11_min_ghz=6.2, s21_peak_ghz=5.89, k_min=4.0666, b1_min=0.67186
noise ff_cold_wcs: nf_db=1.0025, f_minus_1=0.25966, share_m1=0.0924, share_m2=0.0441, share_riso=0.0059, share_lg=0.0477, share_ls=0.0102, share_tank=0.0399, share_buf=0.0193, share_bias=0.0002
power ff_cold_wcs: p_mw=14.556, i_core_ma=6.2915, iref_headroom_v=0.60233, vds_m1_v=0.57378, vds_m4_v=0.5576
enable ff_cold_wcs temp=-40: i_off_ua=0.0054837, t_on_us=7.0303
enable ff_cold_wcs temp=125: i_off_ua=0.65284, t_on_us=6.8327
gate ff_cold_wcs: id_m1_ma=6.011, vg_v=0.71368, rg_ohm=6.2523, cg_ff=210.32
tank ff_cold_wcs: c_ff=44.44, r_ohm=774.12
gain ff_cold_wcs: i_m4_ma=4.1164, gain_db=-6.3408
ref ff_cold_wcs: iref_headroom_v=0.60267, vb_v=0.74185, vcas_v=1.32, vbb_v=0.50436, i_bias_ua=288.63
```
