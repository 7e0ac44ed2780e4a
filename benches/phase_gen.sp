* ss_phase_gen delays, non-overlap and supply current

* supplies: the phase generator has its own so its current can be read
vpg vpg 0 {vdd}
vsup vdda 0 {vdd}
vss vssa 0 0

* 2 MHz clock, 1 ns edges, through the pad source resistance
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500

xpg vpg vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* each output carries 300 fF, and ph1 and ph2 also drive a switch driver with its gates
c1 ph1 0 300f
c1b ph1_b 0 300f
c1e ph1e 0 300f
c1eb ph1e_b 0 300f
c2 ph2 0 300f
c2b ph2_b 0 300f
cs stb 0 300f
csb stb_b 0 300f
xd1 vdda vssa ph1 vdda g1 g1_b ss_swdrv
xd2 vdda vssa ph2 vdda g2 g2_b ss_swdrv
cg1 g1 0 200f
cg1b g1_b 0 200f
cg2 g2 0 200f
cg2b g2_b 0 200f

.control
save clk ph1 ph1e ph2 stb vpg i(vpg)
tran 0.05n 2.1u
let half = v(vpg)[0] / 2
meas tran t_ph2_delay trig v(clk) val=$&half rise=1 td=1.05u targ v(ph2) val=$&half rise=1 td=1.05u
meas tran t_ph1_delay trig v(clk) val=$&half fall=1 td=1.3u targ v(ph1) val=$&half rise=1 td=1.3u
meas tran t_ph1e_lead trig v(ph1e) val=$&half fall=1 td=1.05u targ v(ph1) val=$&half fall=1 td=1.05u
meas tran t_gap_rise trig v(ph1) val=$&half fall=1 td=1.05u targ v(ph2) val=$&half rise=1 td=1.05u
meas tran t_gap_fall trig v(ph2) val=$&half fall=1 td=1.3u targ v(ph1) val=$&half rise=1 td=1.3u
meas tran t_stb_delay trig v(clk) val=$&half fall=1 td=1.3u targ v(stb) val=$&half rise=1 td=1.3u
meas tran ipg avg i(vpg) from=1.1u to=2.1u
let ph2_delay_ns = t_ph2_delay * 1e9
let ph1_delay_ns = t_ph1_delay * 1e9
let ph1e_lead_ns = t_ph1e_lead * 1e9
let nonoverlap_ns = min(t_gap_fall, t_gap_rise) * 1e9
let stb_delay_ns = t_stb_delay * 1e9
let iavg_ua = -ipg * 1e6
echo "ph2_delay_ns = $&ph2_delay_ns"
echo "ph1_delay_ns = $&ph1_delay_ns"
echo "ph1e_lead_ns = $&ph1e_lead_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "stb_delay_ns = $&stb_delay_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
