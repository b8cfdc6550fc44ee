* Case: ext2spice's netlist of rfregroup_pair_ext.txt, with the dummy's source side given s's whole
* Metal1 (16.5464 pm2, 165.76 um), as ext2spice does when the deck gives ndiff no resistance class.
.subckt pair_flat d g s vss
X0 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X1 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X2 s g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=16.5464p ps=0.16576m w=1u l=0.13u
C0 d g 0.5f
C1 s g 1.2f
.ends
