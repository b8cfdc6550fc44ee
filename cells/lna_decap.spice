* lna_decap: supply decoupling of the core
.subckt lna_decap vdd vss
* Crf: 3 x 1.27 pF MIM (29 um, under the generator's 30 um), 3.8 pF undamped: 7 ohm at 5.9 GHz,
* the tank's (Ld) and the follower's RF return from vdd to vss on the chip
Xcrf_1 vdd vss cap_cmim w=29u l=29u
Xcrf_2 vdd vss cap_cmim w=29u l=29u
Xcrf_3 vdd vss cap_cmim w=29u l=29u
* Cdamp: 8 x 1.27 pF MIM, 10.1 pF behind Rdamp: it damps Crf's resonance with the package's
* 1.2 nH of supply and ground loop (2.4 GHz), where Cdamp's reactance is under Rdamp
Xcdamp_1 vdd damp cap_cmim w=29u l=29u
Xcdamp_2 vdd damp cap_cmim w=29u l=29u
Xcdamp_3 vdd damp cap_cmim w=29u l=29u
Xcdamp_4 vdd damp cap_cmim w=29u l=29u
Xcdamp_5 vdd damp cap_cmim w=29u l=29u
Xcdamp_6 vdd damp cap_cmim w=29u l=29u
Xcdamp_7 vdd damp cap_cmim w=29u l=29u
Xcdamp_8 vdd damp cap_cmim w=29u l=29u
* Rdamp: rppd 10 um wide, 0.05 squares and two heads, 20 ohm at tt: near sqrt(1.2 nH / 3.8 pF)
Xrdamp damp vss vss rppd w=10u l=0.5u b=0
.ends lna_decap
