* thurn: the core with the two on-chip spirals and their feeds
* Include cells/thurn_core.spice (or the core's extraction) before this file.
.subckt thurn rfin rfout en lowgain iref vdd vss
Xc rfin src out rfout iref en lowgain vdd vss thurn_core
* Ls feed, estimated (Magic extracts no inductance): 100 um of 10 um TopMetal2 over its return,
* ~60 pH and ~10 fF; 0.11 ohm at 11 mohm/sq and ~0.04 ohm of via stack down to M1's source strap
Rfs src ls_r 0.15 tc1=3.9e-3
Lfs ls_r ls_a 60p
Cfs ls_a vss 10f
* Ls: 1.0 nH spiral from M1's sources to ground, the sizing script's choice (`make sizing`)
XLs ls_a lsg ind_chip l=1.0n
* Ls's ground return: 50 um of 10 um TopMetal2 to the vss ring
Rgs lsg vss 0.06 tc1=3.9e-3
* Ld feed, estimated as Ls's: 100 um of 10 um TopMetal2, ~60 pH, ~10 fF, 0.15 ohm with vias
Rfd out ld_r 0.15 tc1=3.9e-3
Lfd ld_r ld_a 60p
Cfd ld_a vss 10f
* Ld: 1.70 nH spiral from vdd to the tank, set by the tank's capacitance (lna_load's Ct at its
* least; 364 fF at tt with the gain step's drawn wiring); with Cvcash at 4 pF, 1.65 nH put the
* upper bound's S21 in the package 0.02 dB lower at ss_hot, 1.75 nH 0.07 dB lower; its Q of 10
* (630 ohm in parallel) beside Rp sets the tank
XLd vdd ld_a ind_chip l=1.70n
.ends thurn
