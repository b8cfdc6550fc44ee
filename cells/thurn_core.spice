* thurn_core: the core, every on-chip device but the inductors
* The four blocks, drawn whole by layout/thurn_core.tcl; its extraction carries the wiring between
* them. vsl is Ls's ground point (Mb's source returns there).
.include lna_core.spice
.include lna_load.spice
.include lna_buf.spice
.include lna_bias.spice
.include lna_decap.spice
.subckt thurn_core rfin src out rfout iref en vsl vdd vss
Xcore rfin src out vb vcas vss lna_core
Xload out vdd vss lna_load
Xbuf out rfout vbb enb vdd vss lna_buf
Xbias iref en enb vb vcas vbb vsl vdd vss lna_bias
Xdecap vdd vss lna_decap
.ends thurn_core
