sound-step control logic through d_cosim, one conversion
* The comparator inputs replay an ideal loop at vin = -0.4321 V, vref = 1.2 V:
* N = -23, S = 500, so code = -5900 and dout14 = -3540. Cycle 0 starts at the clock edge at 1.5 us.

.include $ROOT/netlist/ss_digital.spice

vccd vccd 0 {vccd}
vssd vssd 0 0

* clock, reset and start
vclk clk_s 0 pulse(0 {vccd} 499.5n 1n 1n 249n 500n)
vrst_n rst_n_s 0 pwl(0 0 800n 0 801n {vccd})
vstart start_s 0 pwl(0 0 1200n 0 1201n {vccd} 1700n {vccd} 1701n 0)

* quantizer and SAR comparator, changing 20 ns after the falling edge as the latches do
vhi hi_s 0 0
vlo lo_s 0 pwl(0 0 2770n 0 2771n {vccd} 3270n {vccd} 3271n 0 4270n 0 4271n {vccd}
+ 4770n {vccd} 4771n 0 5770n 0 5771n {vccd} 6270n {vccd} 6271n 0 6770n 0 6771n {vccd}
+ 7270n {vccd} 7271n 0 8270n 0 8271n {vccd} 8770n {vccd} 8771n 0 9770n 0 9771n {vccd}
+ 10270n {vccd} 10271n 0 11270n 0 11271n {vccd} 11770n {vccd} 11771n 0 12770n 0 12771n {vccd}
+ 13270n {vccd} 13271n 0 13770n 0 13771n {vccd} 14270n {vccd} 14271n 0 15270n 0 15271n {vccd}
+ 15770n {vccd} 15771n 0 16770n 0 16771n {vccd} 17270n {vccd} 17271n 0 18270n 0 18271n {vccd}
+ 18770n {vccd} 18771n 0 19270n 0 19271n {vccd} 19770n {vccd} 19771n 0 20770n 0 20771n {vccd}
+ 21270n {vccd} 21271n 0 22270n 0 22271n {vccd} 22770n {vccd} 22771n 0 23770n 0 23771n {vccd}
+ 24270n {vccd} 24271n 0 25270n 0 25271n {vccd} 25770n {vccd} 25771n 0 26270n 0 26271n {vccd}
+ 26770n {vccd} 26771n 0 27770n 0 27771n {vccd} 28270n {vccd} 28271n 0 29270n 0 29271n {vccd}
+ 29770n {vccd} 29771n 0 30770n 0 30771n {vccd} 31270n {vccd} 31271n 0 31770n 0 31771n {vccd}
+ 32270n {vccd} 32271n 0 33270n 0 33271n {vccd} 33770n {vccd} 33771n 0)
vsar_q sar_q_s 0 pwl(0 0 35270n 0 35271n {vccd} 37770n {vccd} 37771n 0 38270n 0 38271n {vccd}
+ 38770n {vccd} 38771n 0)

* source resistance and pin capacitance of every input
rclk clk_s clk 1k
cclk clk 0 5f
rrst_n rst_n_s rst_n 1k
crst_n rst_n 0 5f
rstart start_s start 1k
cstart start 0 5f
rhi hi_s hi 1k
chi hi 0 5f
rlo lo_s lo 1k
clo lo 0 5f
rsar_q sar_q_s sar_q 1k
csar_q sar_q 0 5f

xdigital vccd vssd clk rst_n start hi lo sar_q
+ int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en sar_up8 sar_up7 sar_up6
+ sar_up5 sar_up4 sar_up3 sar_up2 sar_up1 sar_up0 sar_dn8 sar_dn7 sar_dn6 sar_dn5 sar_dn4 sar_dn3
+ sar_dn2 sar_dn1 sar_dn0 sar_pk8 sar_pk7 sar_pk6 sar_pk5 sar_pk4 sar_pk3 sar_pk2 sar_pk1 sar_pk0
+ done ovr code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 chop
+ ss_digital vlogic={vccd}

* Next stages: 100 fF on every control line for the route across the macro and the switch
* drivers' inputs, and the real ss_swdrv, enabled by a static phase, on the lines that are timed
* here or that set the DAC. Real drivers on all 36 lines made the run 8 minutes instead of 2.
vdda vdda 0 {vdd}
xload_int_en vdda 0 vdda int_en load_int_en load_int_en_b ss_swdrv
xload_dac_up vdda 0 vdda dac_up load_dac_up load_dac_up_b ss_swdrv
xload_dac_dn vdda 0 vdda dac_dn load_dac_dn load_dac_dn_b ss_swdrv
xload_dac_zr vdda 0 vdda dac_zr load_dac_zr load_dac_zr_b ss_swdrv
xload_sar_trk vdda 0 vdda sar_trk load_sar_trk load_sar_trk_b ss_swdrv
cwire_int_rst int_rst 0 100f
cwire_int_smp int_smp 0 100f
cwire_int_en int_en 0 100f
cwire_dac_up dac_up 0 100f
cwire_dac_dn dac_dn 0 100f
cwire_dac_zr dac_zr 0 100f
cwire_sar_top sar_top 0 100f
cwire_sar_trk sar_trk 0 100f
cwire_sar_en sar_en 0 100f
cwire_sar_up8 sar_up8 0 100f
cwire_sar_up7 sar_up7 0 100f
cwire_sar_up6 sar_up6 0 100f
cwire_sar_up5 sar_up5 0 100f
cwire_sar_up4 sar_up4 0 100f
cwire_sar_up3 sar_up3 0 100f
cwire_sar_up2 sar_up2 0 100f
cwire_sar_up1 sar_up1 0 100f
cwire_sar_up0 sar_up0 0 100f
cwire_sar_dn8 sar_dn8 0 100f
cwire_sar_dn7 sar_dn7 0 100f
cwire_sar_dn6 sar_dn6 0 100f
cwire_sar_dn5 sar_dn5 0 100f
cwire_sar_dn4 sar_dn4 0 100f
cwire_sar_dn3 sar_dn3 0 100f
cwire_sar_dn2 sar_dn2 0 100f
cwire_sar_dn1 sar_dn1 0 100f
cwire_sar_dn0 sar_dn0 0 100f
cwire_sar_pk8 sar_pk8 0 100f
cwire_sar_pk7 sar_pk7 0 100f
cwire_sar_pk6 sar_pk6 0 100f
cwire_sar_pk5 sar_pk5 0 100f
cwire_sar_pk4 sar_pk4 0 100f
cwire_sar_pk3 sar_pk3 0 100f
cwire_sar_pk2 sar_pk2 0 100f
cwire_sar_pk1 sar_pk1 0 100f
cwire_sar_pk0 sar_pk0 0 100f

.control
save v(vccd) v(clk) v(done) v(int_en) v(sar_trk)
+ v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(dout13) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 40.5u

* A failed meas keeps the value a name held before, so each starts from one that fails its
* check. With no Icarus image the outputs never move or sit at mid-rail, and ngspice only warns.
let vmid = v(vccd)[0] / 2
let t_start = -1
let t_integrate = -1
let t_track = -1
let t_release = -1
let t_done = -1
let t_clear = -1
let done_early = vmid
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level$bit = vmid
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let word$bit = vmid
end

* cycle timing at the ports, from the clock edge that took start
meas tran t_start when v(clk)=$&vmid rise=1 td=1.3u
meas tran t_integrate when v(int_en)=$&vmid rise=1
meas tran t_track when v(sar_trk)=$&vmid rise=1
meas tran t_release when v(sar_trk)=$&vmid fall=1
meas tran t_done when v(done)=$&vmid rise=1
meas tran t_clear when v(done)=$&vmid fall=1
meas tran done_early max v(done) from=2u to=39u

* the code and dout14, read while done falls one cycle after they were loaded
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level$bit find v(code$bit) when v(done)=$&vmid fall=1
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran word$bit find v(dout$bit) when v(done)=$&vmid fall=1
end

let slip = 5n
let passed = (t_start gt 1u) and (done_early lt 0.2 * vmid)
let passed = passed and (abs(t_integrate - t_start - 500n) lt slip)
let passed = passed and (abs(t_track - t_start - 65 * 500n) lt slip)
let passed = passed and (abs(t_release - t_track - 500n) lt slip)
let passed = passed and (abs(t_clear - t_done - 500n) lt slip)
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let passed = passed and (abs(level$bit - vmid) gt 0.8 * vmid)
  let code = code + weight * (level$bit gt vmid)
  let weight = 2 * weight
end
let code = code - 65536 * (level15 gt vmid)
let dout14 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let passed = passed and (abs(word$bit - vmid) gt 0.8 * vmid)
  let dout14 = dout14 + weight * (word$bit gt vmid)
  let weight = 2 * weight
end
let dout14 = dout14 - 16384 * (word13 gt vmid)
* round(0.6 * -5900) is exactly -3540
let passed = passed and (dout14 eq -3540)

if passed
  let done_us = (t_done - t_start) * 1e6
  echo "code = $&code"
  echo "dout14 = $&dout14"
  echo "done_us = $&done_us"
else
  echo "digital_cosim: the control logic did not answer"
end
.endc
