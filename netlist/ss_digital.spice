* ss_control in Icarus through d_cosim; its bridges drive the switch drivers of the analog blocks

.subckt ss_digital vccd vssd clk rst_n start hi lo sar_q
+ int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ done ovr code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 chop
+ params: vlogic=1.8

* The bridges take their levels from vlogic, which a testbench sets to its digital supply
* (vlogic={vccd}); the default is the 1.8 V of the typical corner, threshold 0.9 V.
* in_low equals in_high so that no input is ever handed to Icarus as x, because a 0-x-1 edge
* on clk would clock the Verilog flip-flops twice.
.model ss_digital_in adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)
.model ss_digital_out dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1f t_rise=50p t_fall=50p)
* The logic answers 0.8 ns after a clock edge, about the clock-to-output delay of
* sky130_fd_sc_hd__dfrtp_1 at ss, -40 C, 1.6 V with a light load; the flow times the real paths.
.model ss_control_logic d_cosim simulation="ivlng" delay=800p sim_args=["$ROOT/build/rtl/ss_control.vvp"]

* inputs
ainputs [clk rst_n start hi lo sar_q] [d_clk d_rst_n d_start d_hi d_lo d_sar_q] ss_digital_in

* control logic: inputs, then outputs, each in the order of the RTL ports, vectors MSB first
acontrol [d_clk d_rst_n d_start d_hi d_lo d_sar_q]
+ [d_int_rst d_int_smp d_int_en d_dac_up d_dac_dn d_dac_zr d_sar_top d_sar_trk d_sar_en
+ d_sar_up8 d_sar_up7 d_sar_up6 d_sar_up5 d_sar_up4 d_sar_up3 d_sar_up2 d_sar_up1 d_sar_up0
+ d_sar_dn8 d_sar_dn7 d_sar_dn6 d_sar_dn5 d_sar_dn4 d_sar_dn3 d_sar_dn2 d_sar_dn1 d_sar_dn0
+ d_sar_pk8 d_sar_pk7 d_sar_pk6 d_sar_pk5 d_sar_pk4 d_sar_pk3 d_sar_pk2 d_sar_pk1 d_sar_pk0
+ d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_ovr d_done d_chop] ss_control_logic

* control lines to the analog
* Each line goes straight to its switch driver in the analog blocks, which is the one buffer
* between a flip-flop and its switches.
aanalog [d_int_rst d_int_smp d_int_en d_dac_up d_dac_dn d_dac_zr d_sar_top d_sar_trk d_sar_en
+ d_sar_up8 d_sar_up7 d_sar_up6 d_sar_up5 d_sar_up4 d_sar_up3 d_sar_up2 d_sar_up1 d_sar_up0
+ d_sar_dn8 d_sar_dn7 d_sar_dn6 d_sar_dn5 d_sar_dn4 d_sar_dn3 d_sar_dn2 d_sar_dn1 d_sar_dn0
+ d_sar_pk8 d_sar_pk7 d_sar_pk6 d_sar_pk5 d_sar_pk4 d_sar_pk3 d_sar_pk2 d_sar_pk1 d_sar_pk0]
+ [int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
+ sar_up8 sar_up7 sar_up6 sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0
+ sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3 sar_dn2 sar_dn1 sar_dn0
+ sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0]
+ ss_digital_out

* chop request, to the retiming latch in ss_chop
achop [d_chop] [chop] ss_digital_out

* result pins
aresult [d_done d_ovr d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [done ovr code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0] ss_digital_out

.ends ss_digital
