* Case: a pair of two fingers and its dummy, for rfregroup (tests/rfregroup_test.py)
* The schematic: M1 of 2 x 1 um, and a dummy with both sides on s after M1's second finger.
.subckt pair d g s vss
XM1 d g s vss sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
XMd s g s vss sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1
.ends pair
