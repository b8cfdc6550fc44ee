# Thurn at the crossings

You find here the LNA and each drawn block at the crossings outside the four locked corners: fast
and hot at the low supply with best- and worst-case passives, slow and cold with best-case passives,
slow and hot at the high supply with best-case passives, fast and cold with worst-case passives
(crossings/corners.toml). `make crossings` ran on 2026-12-24 on commit df445f4 with the core drawn
whole and extracted (build/extracted_own/thurn_core.spice, the signed-off extraction, Lg 3.1 nH,
Ct 2.0 um, Rp 0.84 kohm); it ran each block's own bench and the LNA's sp, noise, power and enable
benches once at each crossing (the enable bench at -40 and 125 C, as its rows ask). The upper
bound and the package were not run at the crossings. It is not part of CI.

| crossing | S21 dB | worst S11 dB | NF dB | P mW | M1 mA | IREF headroom V | M4 mA | i_off uA (125 C) | t_on us | least K | S11 min / S21 peak GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | 13.98 | -12.50 | 2.68 | 11.76 | 6.06 | 0.414 | 4.01 | 0.705 | 6.23 | 7.05 | 6.09 / 6.1 |
| ff, 1.08 V, 125 C, wcs | 14.75 | -12.27 | 2.62 | 11.76 | 6.06 | 0.423 | 4.01 | 0.687 | 7.85 | 6.34 | 6.11 / 6.12 |
| ss, 1.08 V, -40 C, bcs | 16.73 | -9.32 | 1.36 | 11.43 | 5.96 | 0.244 | 3.82 | 0.064 | 6.15 | 4.49 | 6.51 / 6.24 |
| ss, 1.32 V, 125 C, bcs | 14.23 | -12.00 | 2.65 | 14.35 | 6.07 | 0.537 | 3.99 | 0.061 | 6.38 | 7.44 | 6.19 / 6.2 |
| ff, 1.32 V, -40 C, wcs | 19.20 | -10.34 | 1.17 | 14.65 | 6.09 | 0.635 | 4.20 | 0.710 | 7.88 | 3.11 | 6.64 / 6.22 |

Every LNA row holds at every crossing: S21 13.98 dB or more against 10, S11 -9.32 dB or less
against -8, NF 2.68 dB or less against 5.0, K 3.11 or more, M1 5.96 to 6.09 mA, M4 3.82 to
4.20 mA, the IREF pin's compliance 0.244 V or more, i_off 0.710 uA or less against 1, t_on 7.88 us
or less against 10.

The blocks' rows at the crossings:
- lna_buf's i_m4 (3.6 to 4.4 mA): 4.03 to 4.20 mA; at ss, 1.08 V, -40 C, bcs it reads 4.031 mA,
  where it read 3.569 mA before Mbb's drain followed M4's (doc/design_review.rst, R24). Its gain
  -7.39 dB or more against -8 dB.
- lna_core's gate_cg (200 to 270 fF): 195.4 fF at ss, 1.32 V, 125 C, the project's extraction's
  missing gate charge (signoff/pending).
- lna_load's tank_c and tank_r (rows at tt only): 7.82 to 9.03 fF, inside 6.46 to 11.59 fF; 761 to
  929 ohm, outside 799 to 883 ohm with bcs and wcs resistors, the kit's rppd corners (about 10%);
  the LNA's S21 and S11 rows hold there.
- lna_bias's iref_headroom 0.269 V or more against 0.2 V and i_bias 333 to 346 uA against 304 to
  372 uA.

## The runs' lines

Printed by `make crossings` (its generator: the Makefile's crossings target), trimmed of the
power and enable benches' intermediate measures.

```
# make crossings, 2026-12-24, commit df445f4
sp ff_hot_lv_bcs: s21_db=13.982, s11_db=-12.504, s11_min_ghz=6.09, s21_peak_ghz=6.1, k_min=7.0532, b1_min=0.66994
noise ff_hot_lv_bcs: nf_db=2.6793, f_minus_1=0.85325, share_m1=0.2208, share_m2=0.1237, share_riso=0.0109, share_lg=0.1454, share_ls=0.0496, share_tank=0.1508, share_buf=0.0812, share_bias=0.071, share_other=0, share_sum=0.8532
power ff_hot_lv_bcs: p_mw=11.759, i_core_ma=6.0623, iref_headroom_v=0.41351, vds_m1_v=0.39888, vds_m4_v=0.37684, i_m4_ma=4.0106
enable ff_hot_lv_bcs temp=-40: i_off_ua=0.0034979, t_on_us=6.0968
enable ff_hot_lv_bcs temp=125: i_off_ua=0.70477, t_on_us=6.2274
gate ff_hot_lv_bcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6568, cg_ff=203.44
tank ff_hot_lv_bcs: c_ff=7.8267, r_ohm=771.38
gain ff_hot_lv_bcs: i_m4_ma=4.1017, gain_db=-7.3906
ref ff_hot_lv_bcs: iref_headroom_v=0.45926, vb_v=0.6685, vcas_v=1.0799, vbb_v=0.51308, i_bias_ua=345.97
sp ff_hot_lv_wcs: s21_db=14.752, s11_db=-12.269, s11_min_ghz=6.11, s21_peak_ghz=6.12, k_min=6.34, b1_min=0.67537
noise ff_hot_lv_wcs: nf_db=2.6181, f_minus_1=0.82731, share_m1=0.2203, share_m2=0.1229, share_riso=0.0091, share_lg=0.1454, share_ls=0.0492, share_tank=0.1391, share_buf=0.0706, share_bias=0.0707, share_other=0, share_sum=0.8273
power ff_hot_lv_wcs: p_mw=11.764, i_core_ma=6.0626, iref_headroom_v=0.42328, vds_m1_v=0.39886, vds_m4_v=0.37658, i_m4_ma=4.0144
enable ff_hot_lv_wcs temp=-40: i_off_ua=0.003492, t_on_us=7.6795
enable ff_hot_lv_wcs temp=125: i_off_ua=0.68729, t_on_us=7.8535
gate ff_hot_lv_wcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6568, cg_ff=203.44
tank ff_hot_lv_wcs: c_ff=9.0309, r_ohm=928.69
gain ff_hot_lv_wcs: i_m4_ma=4.1017, gain_db=-7.2335
ref ff_hot_lv_wcs: iref_headroom_v=0.46912, vb_v=0.66855, vcas_v=1.0799, vbb_v=0.51333, i_bias_ua=346.42
sp ss_cold_bcs: s21_db=16.728, s11_db=-9.3185, s11_min_ghz=6.51, s21_peak_ghz=6.24, k_min=4.4918, b1_min=0.66821
noise ss_cold_bcs: nf_db=1.3632, f_minus_1=0.36874, share_m1=0.1111, share_m2=0.0633, share_riso=0.0065, share_lg=0.0455, share_ls=0.0152, share_tank=0.0564, share_buf=0.0268, share_bias=0.0439, share_other=0, share_sum=0.3687
power ss_cold_bcs: p_mw=11.431, i_core_ma=5.9642, iref_headroom_v=0.24387, vds_m1_v=0.26239, vds_m4_v=0.25165, i_m4_ma=3.8167
enable ss_cold_bcs temp=-40: i_off_ua=9.5548e-05, t_on_us=6.1018
enable ss_cold_bcs temp=125: i_off_ua=0.063926, t_on_us=6.1461
gate ss_cold_bcs: id_m1_ma=5.9934, vg_v=0.85286, rg_ohm=5.9866, cg_ff=204.33
tank ss_cold_bcs: c_ff=7.819, r_ohm=761.48
gain ss_cold_bcs: i_m4_ma=4.0309, gain_db=-6.7234
ref ss_cold_bcs: iref_headroom_v=0.26859, vb_v=0.85234, vcas_v=1.08, vbb_v=0.60857, i_bias_ua=333.36
sp ss_hot_hv_bcs: s21_db=14.228, s11_db=-12, s11_min_ghz=6.19, s21_peak_ghz=6.2, k_min=7.4366, b1_min=0.67067
noise ss_hot_hv_bcs: nf_db=2.6476, f_minus_1=0.83976, share_m1=0.2108, share_m2=0.1284, share_riso=0.0109, share_lg=0.1454, share_ls=0.0491, share_tank=0.1488, share_buf=0.0758, share_bias=0.0705, share_other=0, share_sum=0.8398
power ss_hot_hv_bcs: p_mw=14.35, i_core_ma=6.0692, iref_headroom_v=0.53671, vds_m1_v=0.51205, vds_m4_v=0.49092, i_m4_ma=3.9889
enable ss_hot_hv_bcs temp=-40: i_off_ua=0.00019448, t_on_us=6.2226
enable ss_hot_hv_bcs temp=125: i_off_ua=0.061272, t_on_us=6.3756
gate ss_hot_hv_bcs: id_m1_ma=6.0019, vg_v=0.78496, rg_ohm=7.0062, cg_ff=195.39
tank ss_hot_hv_bcs: c_ff=7.8267, r_ohm=771.38
gain ss_hot_hv_bcs: i_m4_ma=4.0837, gain_db=-7.3269
ref ss_hot_hv_bcs: iref_headroom_v=0.58101, vb_v=0.78779, vcas_v=1.32, vbb_v=0.60971, i_bias_ua=343.86
sp ff_cold_wcs: s21_db=19.199, s11_db=-10.335, s11_min_ghz=6.64, s21_peak_ghz=6.22, k_min=3.1098, b1_min=0.67192
noise ff_cold_wcs: nf_db=1.1688, f_minus_1=0.30882, share_m1=0.0909, share_m2=0.0489, share_riso=0.0054, share_lg=0.0455, share_ls=0.0137, share_tank=0.0433, share_buf=0.0192, share_bias=0.0419, share_other=0, share_sum=0.3088
power ff_cold_wcs: p_mw=14.652, i_core_ma=6.0879, iref_headroom_v=0.63527, vds_m1_v=0.57603, vds_m4_v=0.55933, i_m4_ma=4.1981
enable ff_cold_wcs temp=-40: i_off_ua=0.0054723, t_on_us=7.6926
enable ff_cold_wcs temp=125: i_off_ua=0.70997, t_on_us=7.8798
gate ff_cold_wcs: id_m1_ma=6.011, vg_v=0.71368, rg_ohm=6.2291, cg_ff=210.72
tank ff_cold_wcs: c_ff=9.0232, r_ohm=914.14
gain ff_cold_wcs: i_m4_ma=4.2022, gain_db=-6.2998
ref ff_cold_wcs: iref_headroom_v=0.65846, vb_v=0.71607, vcas_v=1.32, vbb_v=0.50378, i_bias_ua=345.24
```
