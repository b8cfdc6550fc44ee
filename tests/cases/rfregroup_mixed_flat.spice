* Case: ext2spice's netlist of rfregroup_mixed_ext.txt (and of rfregroup_mixed_one_ext.txt, whose
* fingers have the same nets and sizes).
.subckt mixed_flat d g s vss
X0 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X1 s g d vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X2 d g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
C0 d g 0.5f
.ends
