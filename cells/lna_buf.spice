* lna_buf: source-follower output buffer
.subckt lna_buf in out vbb enb vdd vss
* Mhd: follower's supply switch, 96 um at L 0.2 um; off (enb high) it cuts M3's and M4's
* leakage; on it drops 0.11 to 0.24 V at 4 mA (ff_cold to ss_hot), which leaves M3 0.6 V or more
* of Vds; M4's headroom is out less M3's Vgs, which Mhd does not touch
XMhd vd enb vdd vdd sg13_lv_pmos w=96u l=0.2u ng=16
* Cd: 2 x 1 pF MIM; M3's drain at AC ground behind the switch (13 ohm at 5.9 GHz)
XCd_1 vd vss cap_cmim w=25.4u l=25.4u
XCd_2 vd vss cap_cmim w=25.4u l=25.4u
* M3: 4 rfmode=1 instances of 24 fingers, 42 uA/um; sparse to hold its source 0.3 V up for
* M4 at ss; RGO/4 = 10 ohm in its gate
XM3_1 vd in sf vss sg13_lv_nmos w=24u l=0.13u ng=24 rfmode=1
XM3_2 vd in sf vss sg13_lv_nmos w=24u l=0.13u ng=24 rfmode=1
XM3_3 vd in sf vss sg13_lv_nmos w=24u l=0.13u ng=24 rfmode=1
XM3_4 vd in sf vss sg13_lv_nmos w=24u l=0.13u ng=24 rfmode=1
* M4: sink, 32 fingers of 14 um at L 0.5 um (4 mA, 32 x Mbb in lna_bias): long for output
* resistance, wide for a Vdsat that leaves 41 mV of Vds - Vdsat at ss_hot (5 um fingers: -56 mV)
XM4 sf vbb vss vss sg13_lv_nmos w=448u l=0.5u ng=32
* Cout: 2 x 1.1 pF series MIM (26.9 um, the generator's 30 um limit): 12 ohm at 5.9 GHz, no DC out
XCout_1 sf out cap_cmim w=26.9u l=26.9u
XCout_2 sf out cap_cmim w=26.9u l=26.9u
.ends lna_buf
