# Thurn at the crossings

You find here the LNA and each drawn block at the crossings outside the four locked corners: fast
and hot at the low supply with best- and worst-case passives, slow and cold with best-case passives,
slow and hot at the high supply with best-case passives, fast and cold with worst-case passives
(crossings/corners.toml). `make crossings` ran on 2026-12-24 on commit 5a17a36 with the core drawn
whole and extracted (build/extracted_own/thurn_core.spice, the signed-off extraction, Lg 3.35 nH
with Csh 0.3 pF, Ct 2.0 um, Rp 1.36 kohm, Ld 1.75 nH); it ran each block's own bench and the
LNA's sp, noise, power and enable benches once at each crossing (the enable bench at -40 and
125 C, as its rows ask; the sp, noise and power benches also at the IREF range's ends, which the
configuration's rows name, printed but not tabulated here). The upper bound and the package were
not run at the crossings. It is not part of CI.

| crossing | S21 dB | worst S11 dB | NF dB | P mW | M1 mA | IREF headroom V | M4 mA | i_off uA (125 C) | t_on us | least K | S11 min / S21 peak GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | 13.91 | -13.87 | 2.92 | 11.91 | 6.07 | 0.418 | 4.14 | 0.779 | 6.44 | 6.13 | 6.16 / 6.16 |
| ff, 1.08 V, 125 C, wcs | 14.57 | -13.68 | 2.86 | 11.92 | 6.07 | 0.428 | 4.14 | 0.773 | 8.10 | 5.68 | 6.16 / 6.17 |
| ss, 1.08 V, -40 C, bcs | 16.66 | -9.31 | 1.45 | 11.44 | 5.97 | 0.249 | 3.80 | 0.061 | 6.50 | 3.62 | 6.29 / 6.29 |
| ss, 1.32 V, 125 C, bcs | 13.72 | -11.28 | 2.95 | 14.45 | 6.08 | 0.540 | 4.05 | 0.062 | 6.56 | 6.52 | 6.28 / 6.26 |
| ff, 1.32 V, -40 C, wcs | 19.03 | -10.04 | 1.30 | 14.87 | 6.10 | 0.638 | 4.34 | 0.769 | 8.08 | 2.56 | 6.2 / 6.24 |

Every LNA row holds at every crossing: S21 13.72 dB or more against 10, S11 -9.31 dB or less
against -8, NF 2.95 dB or less against 5.0, K 2.56 or more, M1 5.97 to 6.10 mA, M4 3.80 to
4.34 mA, the IREF pin's compliance 0.249 V or more, i_off 0.779 uA or less against 1, t_on 8.10 us
or less against 10.

The blocks' rows at the crossings:
- lna_buf's i_m4 (3.6 to 4.4 mA, its feed fixed at 125 uA): 4.06 to 4.50 mA, over its limit at
  ff, 1.32 V, -40 C, wcs (4.505 mA) as at ff_cold (signoff/pending, lna_buf:spec:i_m4); its gain
  -7.88 dB or more against -8 dB.
- lna_core's gate_cg (200 to 270 fF): 193.6 fF at ss, 1.32 V, 125 C, the project's extraction's
  missing gate charge (signoff/pending).
- lna_load's tank_c and tank_r (rows at tt only): 8.13 to 9.34 fF, inside 6.60 to 11.73 fF; 1220
  to 1506 ohm, outside 1287 to 1422 ohm with bcs and wcs resistors, the kit's rppd corners (about
  10%); the LNA's S21 and S11 rows hold there.
- lna_bias's iref_headroom 0.273 V or more against 0.2 V and i_bias 347 to 356 uA against 292 to
  357 uA.

## The runs' lines

Printed by `make crossings` (its generator: the Makefile's crossings target), trimmed of the
power and enable benches' intermediate measures and of the runs at the IREF range's ends.

```
# make crossings, 2026-12-24, commit 5a17a36
sp ff_hot_lv_bcs: s21_db=13.912, s11_db=-13.865, s11_min_ghz=6.16, s21_peak_ghz=6.16, k_min=6.1333, b1_min=0.4799
noise ff_hot_lv_bcs: nf_db=2.916, f_minus_1=0.95703, share_m1=0.1892, share_m2=0.16, share_riso=0.0116, share_lg=0.2153, share_ls=0.0607, share_tank=0.1413, share_buf=0.087, share_bias=0.0919, share_other=0, share_sum=0.957
power ff_hot_lv_bcs: p_mw=11.912, i_core_ma=6.0684, iref_headroom_v=0.41838, vds_m1_v=0.43316, vds_m4_v=0.37868, i_m4_ma=4.1353
enable ff_hot_lv_bcs temp=-40: i_off_ua=0.0048038, t_on_us=6.2745
enable ff_hot_lv_bcs temp=125: i_off_ua=0.77893, t_on_us=6.4356
gate ff_hot_lv_bcs: id_m1_ma=6.0179, vg_v=0.66282, rg_ohm=6.4992, cg_ff=201.77
tank ff_hot_lv_bcs: c_ff=8.136, r_ohm=1243.3
gain ff_hot_lv_bcs: i_m4_ma=4.3318, gain_db=-7.8632
ref ff_hot_lv_bcs: iref_headroom_v=0.46363, vb_v=0.66532, vcas_v=1.0799, vbb_v=0.33191, i_bias_ua=355.22
sp ff_hot_lv_wcs: s21_db=14.57, s11_db=-13.677, s11_min_ghz=6.16, s21_peak_ghz=6.17, k_min=5.6796, b1_min=0.48702
noise ff_hot_lv_wcs: nf_db=2.8649, f_minus_1=0.93416, share_m1=0.1887, share_m2=0.1588, share_riso=0.0096, share_lg=0.2153, share_ls=0.0603, share_tank=0.1334, share_buf=0.0777, share_bias=0.0903, share_other=0, share_sum=0.9342
power ff_hot_lv_wcs: p_mw=11.917, i_core_ma=6.0687, iref_headroom_v=0.42845, vds_m1_v=0.43313, vds_m4_v=0.37848, i_m4_ma=4.1394
enable ff_hot_lv_wcs temp=-40: i_off_ua=0.0048022, t_on_us=7.8927
enable ff_hot_lv_wcs temp=125: i_off_ua=0.77319, t_on_us=8.0998
gate ff_hot_lv_wcs: id_m1_ma=6.0179, vg_v=0.66282, rg_ohm=6.4992, cg_ff=201.77
tank ff_hot_lv_wcs: c_ff=9.3401, r_ohm=1505.5
gain ff_hot_lv_wcs: i_m4_ma=4.3318, gain_db=-7.6818
ref ff_hot_lv_wcs: iref_headroom_v=0.47373, vb_v=0.66539, vcas_v=1.0799, vbb_v=0.33207, i_bias_ua=355.71
sp ss_cold_bcs: s21_db=16.659, s11_db=-9.3057, s11_min_ghz=6.29, s21_peak_ghz=6.29, k_min=3.6244, b1_min=0.49861
noise ss_cold_bcs: nf_db=1.4549, f_minus_1=0.39794, share_m1=0.0915, share_m2=0.0804, share_riso=0.0069, share_lg=0.0674, share_ls=0.0183, share_tank=0.0475, share_buf=0.0281, share_bias=0.0577, share_other=0, share_sum=0.3979
power ss_cold_bcs: p_mw=11.436, i_core_ma=5.9721, iref_headroom_v=0.24928, vds_m1_v=0.29155, vds_m4_v=0.25558, i_m4_ma=3.7987
enable ss_cold_bcs temp=-40: i_off_ua=0.00025455, t_on_us=6.3436
enable ss_cold_bcs temp=125: i_off_ua=0.061482, t_on_us=6.5025
gate ss_cold_bcs: id_m1_ma=5.9938, vg_v=0.84945, rg_ohm=5.8238, cg_ff=202.74
tank ss_cold_bcs: c_ff=8.1284, r_ohm=1219.5
gain ss_cold_bcs: i_m4_ma=4.0626, gain_db=-7.3056
ref ss_cold_bcs: iref_headroom_v=0.27344, vb_v=0.84906, vcas_v=1.08, vbb_v=0.47565, i_bias_ua=346.8
sp ss_hot_hv_bcs: s21_db=13.716, s11_db=-11.281, s11_min_ghz=6.28, s21_peak_ghz=6.26, k_min=6.5154, b1_min=0.45869
noise ss_hot_hv_bcs: nf_db=2.9515, f_minus_1=0.97309, share_m1=0.1875, share_m2=0.1719, share_riso=0.0116, share_lg=0.2153, share_ls=0.0629, share_tank=0.1437, share_buf=0.0874, share_bias=0.0929, share_other=0, share_sum=0.9731
power ss_hot_hv_bcs: p_mw=14.454, i_core_ma=6.0768, iref_headroom_v=0.54025, vds_m1_v=0.54783, vds_m4_v=0.49489, i_m4_ma=4.0523
enable ss_hot_hv_bcs temp=-40: i_off_ua=0.00051452, t_on_us=6.3917
enable ss_hot_hv_bcs temp=125: i_off_ua=0.062434, t_on_us=6.5643
gate ss_hot_hv_bcs: id_m1_ma=6.0022, vg_v=0.78232, rg_ohm=6.7329, cg_ff=193.6
tank ss_hot_hv_bcs: c_ff=8.136, r_ohm=1243.3
gain ss_hot_hv_bcs: i_m4_ma=4.2967, gain_db=-7.8762
ref ss_hot_hv_bcs: iref_headroom_v=0.58436, vb_v=0.78534, vcas_v=1.32, vbb_v=0.42183, i_bias_ua=350.82
sp ff_cold_wcs: s21_db=19.031, s11_db=-10.037, s11_min_ghz=6.2, s21_peak_ghz=6.24, k_min=2.5636, b1_min=0.55094
noise ff_cold_wcs: nf_db=1.3046, f_minus_1=0.35038, share_m1=0.0788, share_m2=0.0661, share_riso=0.0058, share_lg=0.0674, share_ls=0.0172, share_tank=0.0393, share_buf=0.0211, share_bias=0.0547, share_other=0, share_sum=0.3504
power ff_cold_wcs: p_mw=14.873, i_core_ma=6.1022, iref_headroom_v=0.63773, vds_m1_v=0.60552, vds_m4_v=0.55887, i_m4_ma=4.343
enable ff_cold_wcs temp=-40: i_off_ua=0.01409, t_on_us=7.8692
enable ff_cold_wcs temp=125: i_off_ua=0.76857, t_on_us=8.0751
gate ff_cold_wcs: id_m1_ma=6.0112, vg_v=0.71208, rg_ohm=6.0817, cg_ff=208.72
tank ff_cold_wcs: c_ff=9.3324, r_ohm=1473.9
gain ff_cold_wcs: i_m4_ma=4.5048, gain_db=-6.7581
ref ff_cold_wcs: iref_headroom_v=0.66087, vb_v=0.71485, vcas_v=1.32, vbb_v=0.37927, i_bias_ua=352.99
```
