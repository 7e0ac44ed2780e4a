* sound_step: the converter macro, analog blocks and conversion control

.subckt sound_step vdda vssa vccd vssd vinp vinn vrefp vrefn clk rst_n start
+ trim3 trim2 trim1 trim0 done ovr
+ code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
xanalog vdda vssa vinp vinn vrefp vrefn clk trim3 trim2 trim1 trim0
+ int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ hi lo sar_q chop ss_analog
xdigital vccd vssd clk rst_n start hi lo sar_q
+ int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ done ovr
+ code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 chop
+ ss_digital vlogic={vccd}
.ends sound_step
