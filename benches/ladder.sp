* ss_ladder tap levels and reference current, loaded by the quantizer comparators

vsup vdda 0 {vdd}
vss vssa 0 0

* reference through its source resistance
vref vref_src 0 {vref}
rrefp vref_src vrefp 20
rrefn vrefn 0 20

xlad vrefp vrefn vthp vcm vthn vssa ss_ladder

* clock phases and the two quantizer comparators on the threshold taps
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500
xpg vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen
vop op_src 0 dc 0.98
von on_src 0 dc 0.62
rop op_src outp 1k
ron on_src outn 1k
xhi vdda vssa outp outn vthp vthn stb hi hi_b ss_strongarm
xlo vdda vssa outn outp vthp vthn stb lo lo_b ss_strongarm

* vcm sets the sampling capacitors' top plates through the ph1e switches
xsw vdda vssa vcm ctop ph1e ph1e_b ss_tg
ctop ctop 0 2p

.control
save vthp vcm vthn i(vref)
tran 0.2n 3u
meas tran vthp_v avg v(vthp) from=2u to=3u
meas tran vcm_v avg v(vcm) from=2u to=3u
meas tran vthn_v avg v(vthn) from=2u to=3u
meas tran iref avg i(vref) from=2u to=3u
let iref_ua = -iref * 1e6
echo "vthp_v = $&vthp_v"
echo "vcm_v = $&vcm_v"
echo "vthn_v = $&vthn_v"
echo "iref_ua = $&iref_ua"
.endc
.end
