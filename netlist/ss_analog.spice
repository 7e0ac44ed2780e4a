* ss_analog: every analog block of the converter

.subckt ss_analog vdda vssa vinp vinn vrefp vrefn clk trim3 trim2 trim1 trim0
+ int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ hi lo sar_q chop

* bias and levels
xbias vdda vssa ib_ota ib_sar ss_bias
xladder vrefp vrefn vthp vcm vthn vssa ss_ladder

* clock phases
xphase vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* chop request, retimed on the delayed strobe
xchop vdda vssa chop stb ota_chop ota_chop_b ota_chd ota_chx ss_chop

* coarse loop
xint vdda vssa ib_ota vinp vinn vrefp vrefn vcm outp outn
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ int_rst int_smp int_en dac_up dac_dn dac_zr trim3 trim2 trim1 trim0
+ ota_chop ota_chop_b ota_chd ota_chx ss_integrator
xquant vdda vssa outp outn vthp vthn stb hi lo ss_quantizer

* fine conversion
xsar vdda vssa ib_sar outp outn vrefp vrefn stb sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ sar_q ss_sar
.ends ss_analog
