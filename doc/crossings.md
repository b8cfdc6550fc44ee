# Thurn at the crossings

You find here the LNA and each drawn block at the crossings outside the four locked corners: fast
and hot at the low supply with best- and worst-case passives, slow and cold with best-case passives,
slow and hot at the high supply with best-case passives, fast and cold with worst-case passives
(crossings/corners.toml). `make crossings` ran on 2026-12-24 on commit c686320 with every block's
extraction (lna_core and lna_buf on the project's extraction); it ran each block's own bench and
the LNA's sp, noise, power and enable benches once at each crossing (the enable bench at -40 and
125 C, as its rows ask). It is not part of CI.

| crossing | S21 dB | worst S11 dB | NF dB | P mW | M1 mA | IREF headroom V | i_off uA (125 C) | t_on us |
|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, bcs | 14.11 | -15.75 | 2.49 | 11.01 | 5.82 | 0.409 | 0.609 | 5.60 |
| ff, 1.08 V, 125 C, wcs | 14.98 | -15.89 | 2.42 | 11.26 | 6.06 | 0.409 | 0.603 | 7.04 |
| ss, 1.08 V, -40 C, bcs | 17.53 | -12.56 | 1.20 | 10.50 | 5.84 | 0.227 | 0.053 | 5.70 |
| ss, 1.32 V, 125 C, bcs | 14.61 | -16.39 | 2.44 | 13.61 | 5.87 | 0.530 | 0.060 | 5.73 |
| ff, 1.32 V, -40 C, wcs | 20.19 | -15.22 | 1.01 | 14.56 | 6.29 | 0.602 | 0.653 | 7.03 |

Every LNA row holds at every crossing. The supply current with EN low at the fast, hot, low-supply
crossing is 0.61 uA (8.1 uA before the follower's supply switch); the enable rows of
signoff/thurn.toml keep that case at 125 C on every locked corner.

Two rows of the blocks miss at a crossing, both listed in signoff/pending:
- lna_buf's i_m4 (3.6 to 4.4 mA): 3.569 mA at ss, 1.08 V, -40 C, bcs, where M4's Vds (0.265 V in
  the power bench) reaches its Vdsat. The LNA's S21 there is 17.5 dB.
- lna_core's gate_cg (200 to 270 fF): 195.0 fF at ss, 1.32 V, 125 C, the extraction's missing gate
  charge (signoff/pending, its 'tool:' row).

## The runs' lines

Printed by `make crossings` (its generator: the Makefile's crossings target), trimmed of the
bench's intermediate measures.

```
# make crossings, 2026-12-24, commit c686320
sp ff_hot_lv_bcs: s21_db=14.112, s11_db=-15.751, s11_min_ghz=5.81, s21_peak_ghz=5.83, k_min=9.0187, b1_min=0.67023
noise ff_hot_lv_bcs: nf_db=2.4916, f_minus_1=0.77483, share_m1=0.2257, share_m2=0.1166, share_riso=0.0118, share_lg=0.1524, share_ls=0.0381, share_tank=0.1445, share_buf=0.0852, share_bias=0.0005
power ff_hot_lv_bcs: p_mw=11.009, i_core_ma=5.8199, iref_headroom_v=0.40928, vds_m1_v=0.40912, vds_m4_v=0.38385
enable ff_hot_lv_bcs temp=-40: i_off_ua=0.0034745, t_on_us=5.5965
enable ff_hot_lv_bcs temp=125: i_off_ua=0.60876, t_on_us=5.4253
gate ff_hot_lv_bcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6825, cg_ff=203.05
tank ff_hot_lv_bcs: c_ff=26.768, r_ohm=653.38
gain ff_hot_lv_bcs: i_m4_ma=3.9107, gain_db=-7.4709
ref ff_hot_lv_bcs: iref_headroom_v=0.40991, vb_v=0.69899, vcas_v=1.0799, vbb_v=0.50533, i_bias_ua=282.23
sp ff_hot_lv_wcs: s21_db=14.976, s11_db=-15.891, s11_min_ghz=5.83, s21_peak_ghz=5.81, k_min=8.1184, b1_min=0.6758
noise ff_hot_lv_wcs: nf_db=2.4183, f_minus_1=0.74514, share_m1=0.2249, share_m2=0.1139, share_riso=0.0098, share_lg=0.1524, share_ls=0.0382, share_tank=0.1309, share_buf=0.0746, share_bias=0.0003
power ff_hot_lv_wcs: p_mw=11.259, i_core_ma=6.0556, iref_headroom_v=0.40929, vds_m1_v=0.40276, vds_m4_v=0.38182
enable ff_hot_lv_wcs temp=-40: i_off_ua=0.0034727, t_on_us=7.0445
enable ff_hot_lv_wcs temp=125: i_off_ua=0.60344, t_on_us=6.8362
gate ff_hot_lv_wcs: id_m1_ma=6.0174, vg_v=0.6661, rg_ohm=6.6825, cg_ff=203.05
tank ff_hot_lv_wcs: c_ff=32.066, r_ohm=784.45
gain ff_hot_lv_wcs: i_m4_ma=3.9107, gain_db=-7.3157
ref ff_hot_lv_wcs: iref_headroom_v=0.40994, vb_v=0.70816, vcas_v=1.0799, vbb_v=0.50531, i_bias_ua=282.15
sp ss_cold_bcs: s21_db=17.529, s11_db=-12.561, s11_min_ghz=5.95, s21_peak_ghz=5.94, k_min=5.8054, b1_min=0.66902
noise ss_cold_bcs: nf_db=1.1983, f_minus_1=0.31775, share_m1=0.1126, share_m2=0.0585, share_riso=0.0071, share_lg=0.0477, share_ls=0.0114, share_tank=0.0534, share_buf=0.0267, share_bias=0.0003
power ss_cold_bcs: p_mw=10.502, i_core_ma=5.8392, iref_headroom_v=0.22669, vds_m1_v=0.26701, vds_m4_v=0.26531
enable ss_cold_bcs temp=-40: i_off_ua=9.843e-05, t_on_us=5.6985
enable ss_cold_bcs temp=125: i_off_ua=0.052964, t_on_us=5.5453
gate ss_cold_bcs: id_m1_ma=5.9934, vg_v=0.85286, rg_ohm=6.0097, cg_ff=203.94
tank ss_cold_bcs: c_ff=26.749, r_ohm=646.95
gain ss_cold_bcs: i_m4_ma=3.5686, gain_db=-6.9024
ref ss_cold_bcs: iref_headroom_v=0.22667, vb_v=0.86999, vcas_v=1.08, vbb_v=0.5935, i_bias_ua=270.97
sp ss_hot_hv_bcs: s21_db=14.61, s11_db=-16.392, s11_min_ghz=5.92, s21_peak_ghz=5.91, k_min=9.6116, b1_min=0.67076
noise ss_hot_hv_bcs: nf_db=2.4429, f_minus_1=0.75504, share_m1=0.2136, share_m2=0.1201, share_riso=0.0118, share_lg=0.1524, share_ls=0.0377, share_tank=0.1422, share_buf=0.0767, share_bias=0.0004
power ss_hot_hv_bcs: p_mw=13.611, i_core_ma=5.8741, iref_headroom_v=0.53032, vds_m1_v=0.52119, vds_m4_v=0.49471
enable ss_hot_hv_bcs temp=-40: i_off_ua=0.00019873, t_on_us=5.7259
enable ss_hot_hv_bcs temp=125: i_off_ua=0.06023, t_on_us=5.5869
gate ss_hot_hv_bcs: id_m1_ma=6.0019, vg_v=0.78496, rg_ohm=7.0344, cg_ff=195
tank ss_hot_hv_bcs: c_ff=26.768, r_ohm=653.38
gain ss_hot_hv_bcs: i_m4_ma=3.9418, gain_db=-7.3962
ref ss_hot_hv_bcs: iref_headroom_v=0.53094, vb_v=0.81901, vcas_v=1.32, vbb_v=0.60647, i_bias_ua=283.33
sp ff_cold_wcs: s21_db=20.192, s11_db=-15.221, s11_min_ghz=6.23, s21_peak_ghz=5.89, k_min=4.0782, b1_min=0.67183
noise ff_cold_wcs: nf_db=1.0067, f_minus_1=0.26087, share_m1=0.0922, share_m2=0.0444, share_riso=0.0059, share_lg=0.0477, share_ls=0.0105, share_tank=0.0405, share_buf=0.0195, share_bias=0.0002
power ff_cold_wcs: p_mw=14.556, i_core_ma=6.2915, iref_headroom_v=0.60233, vds_m1_v=0.57378, vds_m4_v=0.5576
enable ff_cold_wcs temp=-40: i_off_ua=0.005484, t_on_us=7.028
enable ff_cold_wcs temp=125: i_off_ua=0.65284, t_on_us=6.8305
gate ff_cold_wcs: id_m1_ma=6.011, vg_v=0.71368, rg_ohm=6.2523, cg_ff=210.32
tank ff_cold_wcs: c_ff=32.044, r_ohm=774.16
gain ff_cold_wcs: i_m4_ma=4.1164, gain_db=-6.3408
ref ff_cold_wcs: iref_headroom_v=0.60267, vb_v=0.74185, vcas_v=1.32, vbb_v=0.50436, i_bias_ua=288.63
```
