* integrator output step at the end of ph2 for d = +1, 0 and -1
.include $ROOT/netlist/ss_integrator.spice
.include $ROOT/netlist/ss_quantizer.spice
.include $ROOT/netlist/ss_sar.spice

* supplies, reference and a 0 V input through their source resistance
vvdda vdda_src 0 dc {vdd}
rvdda vdda_src vdda 0.5
vvssa vssa 0 0
vvref vref_src 0 dc {vref}
rvref vref_src vrefp 20
rvrefn vrefn 0 1
vvinp vinp_src 0 dc {vincm}
vvinn vinn_src 0 dc {vincm}
rvinp vinp_src vinp 200
rvinn vinn_src vinn 200

xbias vdda vssa ib_ota ib_sar ss_bias
xladder vrefp vrefn vthp vcm vthn vssa ss_ladder
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 249n 500n)
rclk clk_src clk 50
xphase vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* Control lines as the logic sets them, 1 ns after each clock rise. Cycles 0 to 3 hold
* reset; cycles 4, 6 and 8 integrate with d = +1, 0 and -1, each after a reset cycle.
.param lo = 0
.param hi = {vccd}
vrst rst_src 0 pwl(0 {hi} 2.001u {hi} 2.002u {lo} 2.501u {lo} 2.502u {hi} 3.001u {hi} 3.002u {lo}
+ 3.501u {lo} 3.502u {hi} 4.001u {hi} 4.002u {lo} 4.501u {lo} 4.502u {hi})
ven en_src 0 pwl(0 {lo} 2.001u {lo} 2.002u {hi} 2.501u {hi} 2.502u {lo} 3.001u {lo} 3.002u {hi}
+ 3.501u {hi} 3.502u {lo} 4.001u {lo} 4.002u {hi} 4.501u {hi} 4.502u {lo})
vup up_src 0 pwl(0 {lo} 2.001u {lo} 2.002u {hi} 2.501u {hi} 2.502u {lo})
vzr zr_src 0 pwl(0 {lo} 3.001u {lo} 3.002u {hi} 3.501u {hi} 3.502u {lo})
vdn dn_src 0 pwl(0 {lo} 4.001u {lo} 4.002u {hi} 4.501u {hi} 4.502u {lo})
vsmp smp_src 0 {hi}
rrst rst_src int_rst 500
ren en_src int_en 500
rup up_src dac_up 500
rzr zr_src dac_zr 500
rdn dn_src dac_dn 500
rsmp smp_src int_smp 500
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xint vdda vssa ib_ota vinp vinn vrefp vrefn vcm outp outn
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ int_rst int_smp int_en dac_up dac_dn dac_zr trim3 trim2 trim1 trim0
+ chop chop_b chd chx ss_integrator

* chopper in its direct state, as in the first half of a conversion
vchop chop_src 0 {lo}
rchop chop_src chop 500
vchopb chopb_src 0 {vdd}
rchopb chopb_src chop_b 500
vchd chd_src 0 {vdd}
rchd chd_src chd 500
vchx chx_src 0 {lo}
rchx chx_src chx 500

* next stages: both comparators strobing, the SAR parked with its top plates at vrefp
xquant vdda vssa outp outn vthp vthn stb q_hi q_lo ss_quantizer
vtop top_src 0 {hi}
rtop top_src sar_top 500
rsarlo sar_lo 0 500
vpk pk_src 0 {hi}
rpk pk_src sar_pk 500
xsar vdda vssa ib_sar outp outn vrefp vrefn stb sar_top sar_lo sar_lo
+ sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo
+ sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo sar_lo
+ sar_pk sar_pk sar_pk sar_pk sar_pk sar_pk sar_pk sar_pk sar_pk
+ sar_q ss_sar

* CMFB start
* The control node cmc sits on capacitors and has no DC path while the phases are static, so
* a plain operating point leaves it at 0 V and the outputs at the rail, and the CMFB then needs
* about 7 us (slow_cold) to settle. This servo sets cmc at the operating point so that the
* outputs sit within a few millivolts of vcm. Its inductor keeps its operating-point current
* through the transient, so the servo then does nothing and the CMFB settles the rest in the
* idle cycles.
ecm_sense cm_sense 0 vol='0.5 * (v(outp) + v(outn))'
rcm_filter cm_sense cm_filtered 1g
ccm_filter cm_filtered 0 1
eservo servo 0 vol='0.88 + 10 * (v(cm_filtered) - v(vcm))'
rservo servo servo_l 1meg
lservo servo_l xint.xota.cmc 1e12
.nodeset v(outp)=0.8 v(outn)=0.8 v(xint.sump)=0.8 v(xint.sumn)=0.8 v(xint.xota.cmc)=0.66
+ v(xint.xota.fp)={vdd-0.3} v(xint.xota.fn)={vdd-0.3} v(xint.xota.xp)=0.66 v(xint.xota.xn)=0.66
+ v(xint.xota.tail)=0.3 v(xint.xota.ncm)={vdd-1.12} v(xint.xota.g1)=0.8 v(xint.xota.g2)=0.8
+ v(xint.xota.cp)={vdd-0.3} v(xint.xota.cn)={vdd-0.3} v(xint.xota.np)=0.25 v(xint.xota.nn)=0.25
+ v(xint.xota.gp)={gate_start} v(xint.xota.gn)={gate_start}

* Step control. The step is tens of microvolts on outputs near 0.8 V, which the default reltol of
* 1e-3 does not resolve (it read the odd part at fast_hot as -0.009 count against +0.147). These
* settings come within 0.001 count of reltol 1e-5 with a 0.5 ns ceiling at the three corners.
.csparam vref_c={vref}
.options klu reltol=2e-4 trtol=1
.control
set num_threads=1
save outp outn ph2 xint.csp_l xint.csn_l
tran 0.2n 4.6u 0 1n
let u = v(outp) - v(outn)
let count_v = 2 * vref_c / 1024

* idle state before the first integration
let cm = (v(outp) + v(outn)) / 2
meas tran start_cm find cm at=1.99u
meas tran start_diff find u at=1.99u
meas tran idle_u_max max u from=1.5u to=2u
meas tran idle_u_min min u from=1.5u to=2u
let start_cm_mv = 1e3 * (start_cm - 2 / 3 * vref_c)
let start_diff_mv = 1e3 * start_diff
let idle_ripple_mv = 1e3 * (idle_u_max - idle_u_min)

* u just before ph2 falls and late in the following ph1
meas tran up_before find u at=2.245u
meas tran up_after find u at=2.47u
meas tran zr_before find u at=3.245u
meas tran zr_after find u at=3.47u
meas tran dn_before find u at=4.245u
meas tran dn_after find u at=4.47u
meas tran ph2_fall when v(ph2)=0.8 fall=1 td=2.2u

* reference across the bottom plates as ph2 ends, below vref by the drop across its source
let bottom = v(xint.csp_l) - v(xint.csn_l)
meas tran bottom_up find bottom at=2.245u
meas tran bottom_dn find bottom at=4.245u
let dac_ref_v = (bottom_up - bottom_dn) / 2

let step_up_count = (up_after - up_before) / count_v
let step_zero_count = (zr_after - zr_before) / count_v
let step_dn_count = (dn_after - dn_before) / count_v
* The odd part follows d and sums to N times itself, so it shortens or lengthens the DAC step.
* The trim matches the interstage gain to that step and cannot take it out, so it stays as a gain
* error of the whole converter, N times the odd part in counts. The error model carries it.
* The even part follows |d| and sums over the nonzero decisions, which is nonlinear in the input.
let step_odd_count = (step_up_count - step_dn_count) / 2
let step_even_count = (step_up_count + step_dn_count) / 2 - step_zero_count
let step_even_abs_count = abs(step_even_count)
let step_odd_pct_of_coarse = 100 * step_odd_count * count_v / (0.5 * vref_c)
let u_up_v = up_before
let u_dn_v = dn_before
let ph2_fall_ns = (ph2_fall - 2.25u) * 1e9
print dac_ref_v start_cm_mv start_diff_mv idle_ripple_mv step_up_count step_zero_count step_dn_count step_odd_count step_even_count step_even_abs_count step_odd_pct_of_coarse u_up_v u_dn_v ph2_fall_ns
.endc
.end
