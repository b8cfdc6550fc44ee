* thurn_core: the core, every on-chip device but the inductors
* The four blocks and the wiring between them; until the core is drawn whole, its wires are the
* estimated loads below (ideal C, not extraction). vsl is Ls's ground point (Mb's source returns there).
.subckt thurn_core rfin src out rfout iref en vsl vdd vss
Xcore rfin src out vb vcas vss lna_core
Xload out vdd vss lna_load
Xbuf out rfout vbb enb vdd vss lna_buf
Xbias iref en enb vb vcas vbb vsl vdd vss lna_bias
* Estimated wire loads (ideal C, to be replaced by extraction): each a route of ~100 um of
* Metal3-Metal5 at ~0.1 fF/um to ground.
* The tank spans M2, Ct, M3 and the Ld feed: ~150 um, the longest net (design review R6).
Cw_out out vss 15f
* M1's sources to the Ls feed, ~100 um.
Cw_src src vss 10f
* Cout to the RFOUT pad, ~100 um.
Cw_rfout rfout vss 10f
.ends thurn_core
