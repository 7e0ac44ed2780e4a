* ss_strongarm threshold, decision time and supply current

.option trtol=0.5 reltol=1e-4

vsa vsa 0 {vdd}
vsup vdda 0 {vdd}
vss vssa 0 0

* threshold taps from the real ladder
vref vref_src 0 {vref}
rrefp vref_src vrefp 20
rrefn vrefn 0 20
xlad vrefp vrefn vthp vcm vthn vssa ss_ladder

* strobe from the real phase generator, decisions 20 ns after each clk fall
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500
xpg vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* u = inp - inn around 0.8 V, changed at clk rises while stb is low.
* Run 1 (sel = 1) ramps u by 0.5 mV a decision. Run 2 (sel = 0) gives
* +0.6 V, -0.6 V, threshold + 1 mV, threshold - 1 mV and +0.6 V.
vramp ramp 0 pwl(0 0.3515 0.6u 0.3515 20.6u 0.3715)
vpat pat 0 pwl(0 0.6 1.1u 0.6 1.101u -0.6 1.6u -0.6 1.601u 0.361 2.1u 0.361 2.101u 0.359 2.6u 0.359 2.601u 0.6)
voff off 0 0
vsel sel 0 1
bu up 0 v = v(sel) * v(ramp) + (1 - v(sel)) * (v(pat) + v(off))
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

* run 1: threshold from the ramp, midway between the last low and the first high decision
tran 1n 20.6u
let half = v(vsa)[0] / 2
let u = v(inp) - v(inn)
meas tran t_first_high when v(q)=$&half rise=1 td=0.6u
let t_above = t_first_high - 0.3u
let t_below = t_first_high - 0.8u
meas tran u_above find u at=$&t_above
meas tran u_below find u at=$&t_below
meas tran q_below find v(q) at=$&t_below
meas tran q_end find v(q) at=20.55u
meas tran isa avg i(vsa) from=0.6u to=20.6u
let iavg_ua = -isa * 1e6
let threshold = (u_above + u_below) / 2
let ramp_ok = (q_below lt half) * (q_end gt half)

* run 2: polarity and decision time at 1 mV overdrive around the measured threshold
let shift = threshold - 0.36
alter voff dc = shift
alter vsel dc = 0
tran 1n 3.1u
let half = v(vsa)[0] / 2
meas tran q_pos find v(q) at=1.05u
meas tran q_neg find v(q) at=1.55u
meas tran q_over find v(q) at=2.05u
meas tran q_under find v(q) at=2.55u
meas tran t_rise trig v(stb) val=$&half rise=1 td=1.6u targ v(q) val=$&half rise=1 td=1.6u
meas tran t_fall trig v(stb) val=$&half rise=1 td=2.1u targ v(q) val=$&half fall=1 td=2.1u
let polarity_ok = (q_pos gt half) * (q_neg lt half) * (q_over gt half) * (q_under lt half)

if tran1.ramp_ok * polarity_ok
  let threshold_mv = tran1.threshold * 1e3
  let decide_ns = max(t_rise, t_fall) * 1e9
  let iavg_ua = tran1.iavg_ua
end
echo "threshold_mv = $&threshold_mv"
echo "decide_ns = $&decide_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
