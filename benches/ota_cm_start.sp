ss_ota common-mode recovery after a long idle

* supplies and bias
vsup vs 0 {vdd}
rsup vs vdda 2
vssa vssa 0 0
xbias vdda vssa ib_ota ib_sar ss_bias
xdiode_sar ib_sar ib_sar vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116

* references
vvcm vcm_src 0 {2/3*vref}
rvcm vcm_src vcm 10k
cvcm vcm 0 1p
vincm incm 0 {vincm}

* 2 MHz clock into the phase generator
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xphase vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* the OTA's own supply current is read in vmeas_ota
vmeas_ota vdda vdda_ota 0
* chopper at rest; the CMFB preset is held off, as in the integrator
vchop chop_src 0 0
rchop chop_src chop 1k
vchopb chopb_src 0 {vdd}
rchopb chopb_src chop_b 1k
vchd chd_src 0 {vdd}
rchd chd_src chd 1k
vchx chx_src 0 0
rchx chx_src chx 1k
vpre pre 0 0

xota vdda_ota vssa ib_ota inp inn outp outn outp outn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre ss_ota

* idle: Ci shorted by its reset switch; the parking switches to vcm are on only in run 2
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src en_b 1k
vpark park_src 0 {park * vdd}
rpark park_src park 1k
vparkb parkb_src 0 {(1 - park) * vdd}
rparkb parkb_src park_b 1k
.param park=0
xci_p outp inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xci_n outn inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xreset_p vdda vssa inn rcp en en_b ss_tg
xrreset_p rcp outp vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
xreset_n vdda vssa inp rcn en en_b ss_tg
xrreset_n rcn outn vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
xpark_p vdda vssa inn vcm park park_b ss_tg
xpark_n vdda vssa inp vcm park park_b ss_tg
xcs_p incm inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs_n incm inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* quantizer load: both comparators on the running strobe
vthp thp_src 0 0.98
rthp thp_src vthp 10k
cthp vthp 0 1p
vthn thn_src 0 0.62
rthn thn_src vthn 10k
cthn vthn 0 1p
xcmp_hi vdda vssa outp outn vthp vthn stb q_hi qb_hi ss_strongarm
xcmp_lo vdda vssa outp outn vthn vthp stb q_lo qb_lo ss_strongarm

* output common mode through a 500 ns average, so the clock ripple does not decide the figure
ecm_sense cm_sense 0 vol='0.5 * (v(outp) + v(outn))'
rcm_average cm_sense cm_average 50k
ccm_average cm_average 0 10p

* after a long idle at 85 C: CMFB capacitors discharged, outputs and summing nodes at 0 V
.ic v(outp)=0 v(outn)=0 v(inp)=0 v(inn)=0 v(xota.cmc)=0
+ v(xota.ap)=0 v(xota.an)=0 v(xota.bp)=0 v(xota.bn)=0 v(cm_average)=0

.control
save cm_average vcm vcm_src vmeas_ota#branch
tran 2n 20u

let cm_error = abs(v(cm_average) - v(vcm_src))
meas tran error_end find cm_error at=19.9u
if error_end gt 20m
  echo "output common mode has not recovered"
  let error_end = not_recovered
end
meas tran recovered when cm_error=0.02 cross=last
meas tran idd_idle avg i(vmeas_ota) from=15u to=20u
meas tran cm_end find v(cm_average) at=19.9u
meas tran vcm_idle find v(vcm) at=19.9u
let recover_us = recovered * 1e6
let idd_idle_ua = idd_idle * 1e6
let cm_offset_mv = (cm_end - vcm_idle) * 1e3

* With the summing nodes also parked on vcm the outputs are tied to the CMFB reference, which
* leaves the CMFB no error to act on; run 2 shows how far the OTA then pulls the vcm tap.
alterparam park=1
reset
tran 2n 20u
meas tran vcm_end find v(vcm) at=19.9u
meas tran vcm_nominal find v(vcm_src) at=19.9u
let vcm_pull_mv = (vcm_end - vcm_nominal) * 1e3
let recover_us = tran1.recover_us
let idd_idle_ua = tran1.idd_idle_ua
let cm_offset_mv = tran1.cm_offset_mv
print recover_us idd_idle_ua vcm_pull_mv cm_offset_mv
.endc
.end
