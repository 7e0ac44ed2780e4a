* ss_strongarm threshold, decision time and supply current

vsa vsa 0 {vdd}
vsup vdda 0 {vdd}
vss vssa 0 0

* threshold taps from the real ladder
vref vref_src 0 {vref}
rrefp vref_src vrefp 20
rrefn vrefn 0 20
xlad vrefp vrefn vthp vcm vthn vssa ss_ladder

* strobe from the real phase generator
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500
xpg vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* u = inp - inn around 0.8 V, changed at clk rises (stb low):
* +0.6 V and -0.6 V (both polarities), 361 and 359 mV (decision time at 1 mV
* overdrive), then a ramp from 358 to 362 mV over 40 decisions
vup up 0 pwl(0 0.6 1.1u 0.6 1.101u -0.6 2.1u -0.6 2.101u 0.361 2.6u 0.361 2.601u 0.359 3.1u 0.359 3.101u 0.358 23.1u 0.362)
bip ip_src 0 v = 0.8 + v(up) / 2
bin in_src 0 v = 0.8 - v(up) / 2
* the integrator output: about 1 kOhm and its 1 pF load
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 1p
cin inn 0 1p

xdut vsa vssa inp inn vthp vthn stb q qb ss_strongarm
xlo vdda vssa inn inp vthp vthn stb lo lo_b ss_strongarm
cq q 0 10f
cqb qb 0 10f
clo lo 0 10f

.control
save inp inn q stb vsa i(vsa)
tran 1n 23.1u
let half = v(vsa)[0] / 2
let u = v(inp) - v(inn)

* polarity: q high at u = +0.6 V, low at u = -0.6 V
meas tran q_pos find v(q) at=1.05u
meas tran q_neg find v(q) at=2.05u
let polarity_ok = (q_pos gt half) * (q_neg lt half)

* decision time at 1 mV overdrive, both directions
meas tran t_rise trig v(stb) val=$&half rise=1 td=2.2u targ v(q) val=$&half rise=1 td=2.2u
meas tran t_fall trig v(stb) val=$&half rise=1 td=2.7u targ v(q) val=$&half fall=1 td=2.7u
let decide_ns = max(t_rise, t_fall) * 1e9

* threshold: u at the first high decision of the ramp
meas tran t_thr when v(q)=$&half rise=1 td=3.2u
meas tran u_thr find u at=t_thr
if polarity_ok
  let threshold_mv = u_thr * 1e3
end

meas tran isa avg i(vsa) from=0.1u to=23.1u
let iavg_ua = -isa * 1e6
echo "threshold_mv = $&threshold_mv"
echo "decide_ns = $&decide_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
