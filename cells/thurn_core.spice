* thurn_core: the core, every on-chip device but the inductors
* The four blocks, drawn whole by layout/thurn_core.tcl; its extraction carries the wiring between
* them. The bias mirror's input devices sit in lna_core on M1's source.
.include lna_core.spice
.include lna_load.spice
.include lna_buf.spice
.include lna_bias.spice
.include lna_decap.spice
.subckt thurn_core rfin src out rfout iref en lowgain vdd vss
Xcore rfin src out vb vcas vcash vcasl mirror x y vdd vss lna_core
Xload out vdd vss lna_load
Xbuf out rfout vbb enb vdd vss lna_buf
Xbias iref en lowgain enb vb vcas vcash vcasl vbb mirror x y vdd vss lna_bias
Xdecap vdd vss lna_decap
.ends thurn_core
