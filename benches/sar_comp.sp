* ss_sar_comp offset, decision time and supply current at 1.0 V and 0.6 V input common mode

.option trtol=0.5 reltol=1e-4

vsc vsc 0 {vdd}
vsup vdda 0 {vdd}
vss vssa 0 0

* bias from the real generator; ib_ota ends in a diode like the OTA's
xbias vdda vssa ib_ota ib_sar ss_bias
xdiode_ota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058

* strobe from the real phase generator, decisions 20 ns after each clk fall
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500
xpg vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen
ven en_src 0 {vccd}
ren en_src en 1k

* differential input d around the common mode vic, changed at clk rises.
* sel = 1 ramps d by 0.2 mV a decision; sel = 0 gives +50 mV, -50 mV,
* offset + 0.5 mV, offset - 0.5 mV and +50 mV.
vramp ramp 0 pwl(0 -2.1m 0.6u -2.1m 10.6u 1.9m)
vpat pat 0 pwl(0 50m 1.1u 50m 1.101u -50m 1.6u -50m 1.601u 0.5m 2.1u 0.5m 2.101u -0.5m 2.6u -0.5m 2.601u 50m)
voff off 0 0
vsel sel 0 1
vic vic 0 1.0
bd d 0 v = v(sel) * v(ramp) + (1 - v(sel)) * (v(pat) + v(off))
bip ip_src 0 v = v(vic) + v(d) / 2
bin in_src 0 v = v(vic) - v(d) / 2

* SAR top plates: the array's 4.5 pF, reached through 1 kOhm
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 4.5p
cin inn 0 4.5p

xdut vsc vssa ib_sar en inp inn stb q qb ss_sar_comp
cq q 0 10f
cqb qb 0 10f

.control
save inp inn q stb vsc i(vsc)

* common mode 1.0 V: offset from the ramp, midway between the last low and the first high decision
tran 1n 10.6u
let half = v(vsc)[0] / 2
let d = v(inp) - v(inn)
meas tran t_first_high when v(q)=$&half rise=1 td=0.6u
let t_above = t_first_high - 0.3u
let t_below = t_first_high - 0.8u
meas tran d_above find d at=$&t_above
meas tran d_below find d at=$&t_below
meas tran q_below find v(q) at=$&t_below
meas tran q_end find v(q) at=10.55u
meas tran isc avg i(vsc) from=0.6u to=10.6u
let iavg_ua = -isc * 1e6
let offset = (d_above + d_below) / 2
let ramp_ok = (q_below lt half) * (q_end gt half)

* common mode 1.0 V: polarity and decision time at 0.5 mV overdrive
alter voff dc = tran1.offset
alter vsel dc = 0
tran 1n 3.1u
let half = v(vsc)[0] / 2
meas tran q_pos find v(q) at=1.05u
meas tran q_neg find v(q) at=1.55u
meas tran q_over find v(q) at=2.05u
meas tran q_under find v(q) at=2.55u
meas tran t_rise trig v(stb) val=$&half rise=1 td=1.6u targ v(q) val=$&half rise=1 td=1.6u
meas tran t_fall trig v(stb) val=$&half rise=1 td=2.1u targ v(q) val=$&half fall=1 td=2.1u
let ok = tran1.ramp_ok * (q_pos gt half) * (q_neg lt half) * (q_over gt half) * (q_under lt half)
let decide = max(t_rise, t_fall)

* common mode 0.6 V, the same two runs
alter vic dc = 0.6
alter voff dc = 0
alter vsel dc = 1
tran 1n 10.6u
let half = v(vsc)[0] / 2
let d = v(inp) - v(inn)
meas tran t_first_high when v(q)=$&half rise=1 td=0.6u
let t_above = t_first_high - 0.3u
let t_below = t_first_high - 0.8u
meas tran d_above find d at=$&t_above
meas tran d_below find d at=$&t_below
meas tran q_below find v(q) at=$&t_below
meas tran q_end find v(q) at=10.55u
let offset = (d_above + d_below) / 2
let ramp_ok = (q_below lt half) * (q_end gt half)

alter voff dc = tran3.offset
alter vsel dc = 0
tran 1n 3.1u
let half = v(vsc)[0] / 2
meas tran q_pos find v(q) at=1.05u
meas tran q_neg find v(q) at=1.55u
meas tran q_over find v(q) at=2.05u
meas tran q_under find v(q) at=2.55u
meas tran t_rise trig v(stb) val=$&half rise=1 td=1.6u targ v(q) val=$&half rise=1 td=1.6u
meas tran t_fall trig v(stb) val=$&half rise=1 td=2.1u targ v(q) val=$&half fall=1 td=2.1u
let ok = tran3.ramp_ok * (q_pos gt half) * (q_neg lt half) * (q_over gt half) * (q_under lt half)
let decide = max(t_rise, t_fall)

* worst of the two common modes
if tran2.ok * tran4.ok
  let offset_cm1v0_mv = tran1.offset * 1e3
  let offset_cm0v6_mv = tran3.offset * 1e3
  let offset_mv = offset_cm1v0_mv
  if abs(offset_cm0v6_mv) gt abs(offset_cm1v0_mv)
    let offset_mv = offset_cm0v6_mv
  end
  let decide_ns = max(tran2.decide, tran4.decide) * 1e9
  let iavg_ua = tran1.iavg_ua
end
echo "offset_mv = $&offset_mv"
echo "offset_cm1v0_mv = $&offset_cm1v0_mv"
echo "offset_cm0v6_mv = $&offset_cm0v6_mv"
echo "decide_ns = $&decide_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
