* Case: one group of two sizes on the same nets, for rfregroup (tests/rfregroup_test.py)
* The schematic: Ma of 2 x 1 um and Mb of 1 x 1 um, both from d to s with gate g, as M2's cells
* of 12 fingers and its half cells of 6 share their nets.
.subckt mixed d g s vss
XMa d g s vss sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
XMb d g s vss sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1
.ends mixed
