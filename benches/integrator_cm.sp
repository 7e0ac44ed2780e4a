* integrator summing-node common mode over the first coarse cycles
.include $ROOT/netlist/ss_integrator.spice
.include $ROOT/netlist/ss_quantizer.spice
.include $ROOT/netlist/ss_sar.spice
.include $ROOT/netlist/ss_analog.spice
.include $ROOT/netlist/ss_digital.spice
.include $ROOT/netlist/sound_step.spice

.param vin = 0.9

* supplies, reference and input through their source resistance
vvdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda 0.5
vvccd vccd_src 0 dc {vccd}
rvccd vccd_src vccd 0.5
vvref vref_src 0 dc {vref}
rvref vref_src vrefp 20
rvrefn vrefn 0 1
vvinp vinp_src 0 dc {vincm + vin / 2}
vvinn vinn_src 0 dc {vincm - vin / 2}
rvinp vinp_src vinp 200
rvinn vinn_src vinn 200

* clock, reset and start
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 249n 500n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vccd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 9.7u 0 9.701u {vccd} 10.2u {vccd} 10.201u 0)
rstart start_src start 50
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdda 0 vccd 0 vinp vinn vrefp vrefn clk rst_n start trim3 trim2 trim1 trim0 done ovr
+ code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sound_step

.save v(xdut.xanalog.xint.sump) v(xdut.xanalog.xint.sumn)
.options klu
.control
* From every node at 0 V, like a power-up, with 20 idle cycles before the start at 10 us.
tran 1n 14.6u 0 10n uic
let cm = (v(xdut.xanalog.xint.sump) + v(xdut.xanalog.xint.sumn)) / 2
* end of each integration phase, cycles 1 to 8
meas tran cm1 find cm at=10.74u
meas tran cm2 find cm at=11.24u
meas tran cm3 find cm at=11.74u
meas tran cm4 find cm at=12.24u
meas tran cm5 find cm at=12.74u
meas tran cm6 find cm at=13.24u
meas tran cm7 find cm at=13.74u
meas tran cm8 find cm at=14.24u
let cms = vector(8)
let cms[0] = cm1
let cms[1] = cm2
let cms[2] = cm3
let cms[3] = cm4
let cms[4] = cm5
let cms[5] = cm6
let cms[6] = cm7
let cms[7] = cm8
let sum_cm_dev_mv = 1e3 * vecmax(abs(cms - 0.8))
print sum_cm_dev_mv
.endc
.end
