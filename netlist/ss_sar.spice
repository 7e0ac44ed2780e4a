* ss_sar: 10-bit SAR with a binary cap_mim_m3_1 array, bottom-plate sampled through a series resistor

* The array of each side holds 1024 units of 4 fF (1.26 um square): 512 down to 2 for the bits that
* switch, and 2 for a dummy that stays parked. The tenth decision switches no capacitor.
.subckt ss_sar vdda vssa ibias outp outn vrefp vrefn stb sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ sar_q

* series resistors to the array
xrsp outp rbp vssa sky130_fd_pr__res_high_po w=0.35 l=9.15
xrsn outn rbn vssa sky130_fd_pr__res_high_po w=0.35 l=9.15

* top-plate reset and tracking drivers
* Static lines take the two-inverter ss_swbuf, the parking lines the gated ss_swgate, and the
* tracking line keeps ss_swdrv for its 23 switches.
xdtop vdda vssa sar_top top top_b ss_swbuf
* Two extra stages hold the bottom plates on the amplifier until the top plates have opened,
* and the parking short waits for the tracking switches to open.
xdtrk0 vdda vssa sar_trk trk0 trk0_b ss_swbuf
xdtrk1 vdda vssa trk0 trk1 trk1_b ss_swbuf
xdtrk vdda vssa vdda trk1 trk trk_b ss_swdrv

* top plates
xtopp vdda vssa tpp vrefp top top_b ss_tg
xtopn vdda vssa tpn vrefp top top_b ss_tg

* dummy, parked outside tracking
xcdp tpp bdp sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xcdn tpn bdn sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xtdp vdda vssa bdp rbp trk trk_b ss_tg
xtdn vdda vssa bdn rbn trk trk_b ss_tg
xpkd vdda vssa bdp bdn trk_b trk ss_tg

* The three largest bits track through ss_tg_in, because ss_tg reaches 26 kOhm where the
* residue passes 0.95 V at slow_cold.

* bit 9, 512 units
xdu8 vdda vssa sar_up8 u8 u8_b ss_swbuf
xdd8 vdda vssa sar_dn8 d8 d8_b ss_swbuf
xdp8 vdda vssa trk_b sar_pk8 k8 k8_b ss_swgate
xc8p tpp b8p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=512 m=512
xc8n tpn b8n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=512 m=512
xt8p vdda vssa b8p rbp trk trk_b ss_tg_in
xt8n vdda vssa b8n rbn trk trk_b ss_tg_in
xu8p vdda vssa b8p vrefp u8 u8_b ss_tg
xu8n vdda vssa b8n vrefn u8 u8_b ss_tg
xd8p vdda vssa b8p vrefn d8 d8_b ss_tg
xd8n vdda vssa b8n vrefp d8 d8_b ss_tg
xk8 vdda vssa b8p b8n k8 k8_b ss_tg

* bit 8, 256 units
xdu7 vdda vssa sar_up7 u7 u7_b ss_swbuf
xdd7 vdda vssa sar_dn7 d7 d7_b ss_swbuf
xdp7 vdda vssa trk_b sar_pk7 k7 k7_b ss_swgate
xc7p tpp b7p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=256 m=256
xc7n tpn b7n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=256 m=256
xt7p vdda vssa b7p rbp trk trk_b ss_tg_in
xt7n vdda vssa b7n rbn trk trk_b ss_tg_in
xu7p vdda vssa b7p vrefp u7 u7_b ss_tg
xu7n vdda vssa b7n vrefn u7 u7_b ss_tg
xd7p vdda vssa b7p vrefn d7 d7_b ss_tg
xd7n vdda vssa b7n vrefp d7 d7_b ss_tg
xk7 vdda vssa b7p b7n k7 k7_b ss_tg

* bit 7, 128 units
xdu6 vdda vssa sar_up6 u6 u6_b ss_swbuf
xdd6 vdda vssa sar_dn6 d6 d6_b ss_swbuf
xdp6 vdda vssa trk_b sar_pk6 k6 k6_b ss_swgate
xc6p tpp b6p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=128 m=128
xc6n tpn b6n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=128 m=128
xt6p vdda vssa b6p rbp trk trk_b ss_tg_in
xt6n vdda vssa b6n rbn trk trk_b ss_tg_in
xu6p vdda vssa b6p vrefp u6 u6_b ss_tg
xu6n vdda vssa b6n vrefn u6 u6_b ss_tg
xd6p vdda vssa b6p vrefn d6 d6_b ss_tg
xd6n vdda vssa b6n vrefp d6 d6_b ss_tg
xk6 vdda vssa b6p b6n k6 k6_b ss_tg

* bit 6, 64 units
xdu5 vdda vssa sar_up5 u5 u5_b ss_swbuf
xdd5 vdda vssa sar_dn5 d5 d5_b ss_swbuf
xdp5 vdda vssa trk_b sar_pk5 k5 k5_b ss_swgate
xc5p tpp b5p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=64 m=64
xc5n tpn b5n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=64 m=64
xt5p vdda vssa b5p rbp trk trk_b ss_tg
xt5n vdda vssa b5n rbn trk trk_b ss_tg
xu5p vdda vssa b5p vrefp u5 u5_b ss_tg
xu5n vdda vssa b5n vrefn u5 u5_b ss_tg
xd5p vdda vssa b5p vrefn d5 d5_b ss_tg
xd5n vdda vssa b5n vrefp d5 d5_b ss_tg
xk5 vdda vssa b5p b5n k5 k5_b ss_tg

* bit 5, 32 units
xdu4 vdda vssa sar_up4 u4 u4_b ss_swbuf
xdd4 vdda vssa sar_dn4 d4 d4_b ss_swbuf
xdp4 vdda vssa trk_b sar_pk4 k4 k4_b ss_swgate
xc4p tpp b4p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=32 m=32
xc4n tpn b4n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=32 m=32
xt4p vdda vssa b4p rbp trk trk_b ss_tg
xt4n vdda vssa b4n rbn trk trk_b ss_tg
xu4p vdda vssa b4p vrefp u4 u4_b ss_tg
xu4n vdda vssa b4n vrefn u4 u4_b ss_tg
xd4p vdda vssa b4p vrefn d4 d4_b ss_tg
xd4n vdda vssa b4n vrefp d4 d4_b ss_tg
xk4 vdda vssa b4p b4n k4 k4_b ss_tg

* bit 4, 16 units
xdu3 vdda vssa sar_up3 u3 u3_b ss_swbuf
xdd3 vdda vssa sar_dn3 d3 d3_b ss_swbuf
xdp3 vdda vssa trk_b sar_pk3 k3 k3_b ss_swgate
xc3p tpp b3p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=16 m=16
xc3n tpn b3n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=16 m=16
xt3p vdda vssa b3p rbp trk trk_b ss_tg
xt3n vdda vssa b3n rbn trk trk_b ss_tg
xu3p vdda vssa b3p vrefp u3 u3_b ss_tg
xu3n vdda vssa b3n vrefn u3 u3_b ss_tg
xd3p vdda vssa b3p vrefn d3 d3_b ss_tg
xd3n vdda vssa b3n vrefp d3 d3_b ss_tg
xk3 vdda vssa b3p b3n k3 k3_b ss_tg

* bit 3, 8 units
xdu2 vdda vssa sar_up2 u2 u2_b ss_swbuf
xdd2 vdda vssa sar_dn2 d2 d2_b ss_swbuf
xdp2 vdda vssa trk_b sar_pk2 k2 k2_b ss_swgate
xc2p tpp b2p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=8 m=8
xc2n tpn b2n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=8 m=8
xt2p vdda vssa b2p rbp trk trk_b ss_tg
xt2n vdda vssa b2n rbn trk trk_b ss_tg
xu2p vdda vssa b2p vrefp u2 u2_b ss_tg
xu2n vdda vssa b2n vrefn u2 u2_b ss_tg
xd2p vdda vssa b2p vrefn d2 d2_b ss_tg
xd2n vdda vssa b2n vrefp d2 d2_b ss_tg
xk2 vdda vssa b2p b2n k2 k2_b ss_tg

* bit 2, 4 units
xdu1 vdda vssa sar_up1 u1 u1_b ss_swbuf
xdd1 vdda vssa sar_dn1 d1 d1_b ss_swbuf
xdp1 vdda vssa trk_b sar_pk1 k1 k1_b ss_swgate
xc1p tpp b1p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=4 m=4
xc1n tpn b1n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=4 m=4
xt1p vdda vssa b1p rbp trk trk_b ss_tg
xt1n vdda vssa b1n rbn trk trk_b ss_tg
xu1p vdda vssa b1p vrefp u1 u1_b ss_tg
xu1n vdda vssa b1n vrefn u1 u1_b ss_tg
xd1p vdda vssa b1p vrefn d1 d1_b ss_tg
xd1n vdda vssa b1n vrefp d1 d1_b ss_tg
xk1 vdda vssa b1p b1n k1 k1_b ss_tg

* bit 1, 2 units
xdu0 vdda vssa sar_up0 u0 u0_b ss_swbuf
xdd0 vdda vssa sar_dn0 d0 d0_b ss_swbuf
xdp0 vdda vssa trk_b sar_pk0 k0 k0_b ss_swgate
xc0p tpp b0p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xc0n tpn b0n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xt0p vdda vssa b0p rbp trk trk_b ss_tg
xt0n vdda vssa b0n rbn trk trk_b ss_tg
xu0p vdda vssa b0p vrefp u0 u0_b ss_tg
xu0n vdda vssa b0n vrefn u0 u0_b ss_tg
xd0p vdda vssa b0p vrefn d0 d0_b ss_tg
xd0n vdda vssa b0n vrefp d0 d0_b ss_tg
xk0 vdda vssa b0p b0n k0 k0_b ss_tg

* comparator
* sar_q is 1 when tpn is above tpp, which is the residue above the trial level.
xcmp vdda vssa ibias sar_en tpn tpp stb sar_q sar_q_b ss_sar_comp

* estimated wiring
cwire_tpp tpp vssa 25f
cwire_tpn tpn vssa 25f
cwire_rbp rbp vssa 30f
cwire_rbn rbn vssa 30f
.ends ss_sar
