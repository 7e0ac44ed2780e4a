* ss_integrator: switched-capacitor integrator with three-level reference DAC and Ci trim

* Capacitors are built from one 5 fF cap_mim_m3_1 unit (1.43 um square, 1.58 um drawn after
* the kit's edge bias), so Cs/Ci and the trim step are ratios of units at every cap corner.
* An instance with m=N and mult=N draws the mismatch of N units in one number.
.subckt ss_integrator vdda vssa ibias vinp vinn vrefp vrefn vcm outp outn
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ int_rst int_smp int_en dac_up dac_dn dac_zr trim3 trim2 trim1 trim0
+ chop chop_b chd chx

* switch drivers
xdsmp vdda vssa ph1 int_smp smp smp_b ss_swdrv
xdsmpe vdda vssa ph1e int_smp smpe smpe_b ss_swdrv
xdint vdda vssa ph2 int_en itg itg_b ss_swdrv
xdup vdda vssa ph2 dac_up up up_b ss_swdrv
xddn vdda vssa ph2 dac_dn dn dn_b ss_swdrv
xdzr vdda vssa ph2 dac_zr zr zr_b ss_swdrv
xdrst vdda vssa int_rst rst rst_b ss_swbuf

* trim decode
* Bit 3 is inverted so that code 0000 engages 8 of the 15 trim units, the middle of the range.
xdt3 vdda vssa trim3 t3_b t3 ss_swbuf
xdt2 vdda vssa trim2 t2 t2_b ss_swbuf
xdt1 vdda vssa trim1 t1 t1_b ss_swbuf
xdt0 vdda vssa trim0 t0 t0_b ss_swbuf

* sampling, P side
xsinp vdda vssa vinp csp_l smp smp_b ss_tg_in
xscmp vdda vssa csp_r vcm smpe smpe_b ss_tg
xcsp csp_l csp_r sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=200 m=200

* sampling, N side
xsinn vdda vssa vinn csn_l smp smp_b ss_tg_in
xscmn vdda vssa csn_r vcm smpe smpe_b ss_tg
xcsn csn_l csn_r sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=200 m=200

* reference DAC
xupp vdda vssa csp_l vrefp up up_b ss_tg
xupn vdda vssa csn_l vrefn up up_b ss_tg
xdnp vdda vssa csp_l vrefn dn dn_b ss_tg
xdnn vdda vssa csn_l vrefp dn dn_b ss_tg
xzr vdda vssa csp_l csn_l zr zr_b ss_tg

* charge transfer
xitp vdda vssa csp_r sumn itg itg_b ss_tg
xitn vdda vssa csn_r sump itg itg_b ss_tg

* integration capacitors, 392 fixed units
xcip sumn outp sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=392 m=392
xcin sump outn sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=392 m=392

* reset and idle hold
* Only Ci is shorted. The CMFB then sets outputs and summing nodes to vcm, and no switch ties
* the amplifier's outputs to the ladder tap.
* A poly resistor in series with each reset switch keeps the amplifier's unity-feedback loop
* in reset stable. Without it the loop read -12 deg at tt on the drawn OTA, because the switch
* alone puts all of the output back on the summing node up to 20 MHz. About 48 kOhm leaves
* Ci's reset time constant near 100 ns, a tenth of the two reset cycles between conversions.
xrcp vdda vssa sumn rcp rst rst_b ss_tg
xrrp rcp outp vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
xrcn vdda vssa sump rcn rst rst_b ss_tg
xrrn rcn outn vssa sky130_fd_pr__res_high_po w=0.35 l=43.75

* trim bank, P side
xct3p sumn tb3p sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=8 m=8
xct2p sumn tb2p sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=4 m=4
xct1p sumn tb1p sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=2 m=2
xct0p sumn tb0p sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=1 m=1
xto3p vdda vssa tb3p outp t3 t3_b ss_tg
xto2p vdda vssa tb2p outp t2 t2_b ss_tg
xto1p vdda vssa tb1p outp t1 t1_b ss_tg
xto0p vdda vssa tb0p outp t0 t0_b ss_tg
xtv3p vdda vssa tb3p vcm t3_b t3 ss_tg
xtv2p vdda vssa tb2p vcm t2_b t2 ss_tg
xtv1p vdda vssa tb1p vcm t1_b t1 ss_tg
xtv0p vdda vssa tb0p vcm t0_b t0 ss_tg

* trim bank, N side
xct3n sump tb3n sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=8 m=8
xct2n sump tb2n sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=4 m=4
xct1n sump tb1n sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=2 m=2
xct0n sump tb0n sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=1 m=1
xto3n vdda vssa tb3n outn t3 t3_b ss_tg
xto2n vdda vssa tb2n outn t2 t2_b ss_tg
xto1n vdda vssa tb1n outn t1 t1_b ss_tg
xto0n vdda vssa tb0n outn t0 t0_b ss_tg
xtv3n vdda vssa tb3n vcm t3_b t3 ss_tg
xtv2n vdda vssa tb2n vcm t2_b t2 ss_tg
xtv1n vdda vssa tb1n vcm t1_b t1 ss_tg
xtv0n vdda vssa tb0n vcm t0_b t0 ss_tg

* amplifier, CMFB sensing its own outputs
* The CMFB preset stays off: held on its replica level, cmc lets the idle common-mode loop
* through the shorted Ci run the outputs to a rail, and the larger refresh capacitors recover in time.
xota vdda vssa ibias sump sumn outp outn outp outn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx vssa ss_ota

* estimated wiring
cwire_sump sump vssa 20f
cwire_sumn sumn vssa 20f
cwire_outp outp vssa 30f
cwire_outn outn vssa 30f
cwire_cspl csp_l vssa 15f
cwire_csnl csn_l vssa 15f
.ends ss_integrator
