* lna_decap: supply decoupling of the core
* 11.4 pF of MIM (9 x 841 um^2, 7569 um^2 of MIM) between vdd and vss. The package's supply and
* ground loop (1 nH of vdd and 0.2 nH of shared ground, benches/package.spice) resonates with a
* bare capacitor: Crf holds vdd to vss at 5.9 GHz, Cdamp and Rdamp damp the loop's resonance.
* Drawn in 9517 um^2 above lna_core, it takes the core from 39805 to 50061 um^2, 329.8 x 151.8 um
* (`signoff run` on signoff/lna_decap.toml and signoff/thurn_core.toml, commit 5e9fe24).
.subckt lna_decap vdd vss
* Crf: 3 x 1.27 pF MIM (29 um, under the generator's 30 um), 3.8 pF undamped: 7 ohm at 5.9 GHz,
* the RF return of the tank (Ld) and the follower from vdd to vss on the chip
Xcrf_1 vdd vss cap_cmim w=29u l=29u
Xcrf_2 vdd vss cap_cmim w=29u l=29u
Xcrf_3 vdd vss cap_cmim w=29u l=29u
* Cdamp: 6 x 1.27 pF MIM, 7.6 pF behind Rdamp: below the loop's resonance with Crf (2.4 GHz) it
* takes over from Crf through Rdamp; 8 cells moved K's ground limit from 0.61 to 0.72 nH only
Xcdamp_1 vdd damp cap_cmim w=29u l=29u
Xcdamp_2 vdd damp cap_cmim w=29u l=29u
Xcdamp_3 vdd damp cap_cmim w=29u l=29u
Xcdamp_4 vdd damp cap_cmim w=29u l=29u
Xcdamp_5 vdd damp cap_cmim w=29u l=29u
Xcdamp_6 vdd damp cap_cmim w=29u l=29u
* Rdamp: rppd 16 um wide, 1 um long, 20.6 ohm at tt (16 ohm of body, 4 ohm of heads): near
* sqrt(1.2 nH / 3.8 pF) = 18 ohm, the loop's characteristic impedance with Crf
Xrdamp damp vss vss rppd w=16u l=1u b=0
.ends lna_decap
