ss_ota differential DC gain at the output common mode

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

* integration phase: ph2 high, ph1 low
vph2 ph2_src 0 {vdd}
rph2 ph2_src ph2 1k
vph2b ph2b_src 0 0
rph2b ph2b_src ph2_b 1k
vph1 ph1_src 0 0
rph1 ph1_src ph1 1k
vph1b ph1b_src 0 {vdd}
rph1b ph1b_src ph1_b 1k

* the OTA's own supply current is read in vmeas_ota
vmeas_ota vdda vdda_ota 0
* chopper state, static: fold and sink choppers on chop, input chopper on chd or chx
vchop chop_src 0 {chop_state * vdd}
rchop chop_src chop 1k
vchopb chopb_src 0 {(1 - chop_state) * vdd}
rchopb chopb_src chop_b 1k
vchd chd_src 0 {(1 - chop_state) * vdd}
rchd chd_src chd 1k
vchx chx_src 0 {chop_state * vdd}
rchx chx_src chx 1k
vpre pre_src 0 0
rpre pre_src pre 1k
.param chop_state=0

xota vdda_ota vssa ib_ota inp inn outp outn outp outn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre ss_ota

* Cs (1 pF) and Ci (2 pF) per side, with a differential test signal on the Cs input plates
vsig_p sig_p incm dc 0 ac 0.5
vsig_n sig_n incm dc 0 ac -0.5
xcs_p sig_p inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs_n sig_n inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci_p outp inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xci_n outn inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* quantizer load: both comparators, strobe held low
vthp thp_src 0 0.98
rthp thp_src vthp 10k
cthp vthp 0 1p
vthn thn_src 0 0.62
rthn thn_src vthn 10k
cthn vthn 0 1p
vstb stb_src 0 0
rstb stb_src stb 1k
xcmp_hi vdda vssa outp outn vthp vthn stb q_hi qb_hi ss_strongarm
xcmp_lo vdda vssa outp outn vthn vthp stb q_lo qb_lo ss_strongarm

* DC paths, open at every frequency of the analysis
ldc_p outp inn 1e9
ldc_n outn inp 1e9

* The CMFB holds its control node on capacitors, which leaves it without a DC path while the
* phases are static. This servo puts it where the running CMFB settles (outputs at vcm).
eservo servo 0 vol='0.8 + 0.5 * tanh(1000 * (0.5 * (v(outp) + v(outn)) - v(vcm)))'
rservo servo servo_l 1meg
lservo servo_l xota.cmc 1e9

* starting point for the operating point; without it the solver falls back to a transient op
* gp and gn start near vbp, at the configuration's gate_start
.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)=0.8 v(inn)=0.8 v(xota.cmc)=0.66 v(xota.fp)={vdd-0.3} v(xota.fn)={vdd-0.3}
+ v(xota.xp)=0.66 v(xota.xn)=0.66 v(xota.tail)=0.3 v(xota.ncm)={vdd-1.12}
+ v(xota.g1)=0.8 v(xota.g2)=0.8 v(xota.cp)={vdd-0.3} v(xota.cn)={vdd-0.3} v(xota.np)=0.25 v(xota.nn)=0.25 v(xota.gp)={gate_start} v(xota.gn)={gate_start}
+ v(xota.rsense)=0.66 v(xota.vbcm)=0.87

.control
save outp outn inp inn vcm xota.cmc xota.vbcm vmeas_ota#branch
* a DC point that misses the servo or the DC feedback voids the run
op
let dc_miss = abs(v(outp) - v(inn)) + abs(v(outn) - v(inp)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
if dc_miss gt 5m
  echo "no DC operating point at vcm"
  let dc_miss = no_dc_point
end

let idd_ua = i(vmeas_ota) * 1e6
let vout_cm = 0.5 * (v(outp) + v(outn))
let cm_error_mv = (vout_cm - v(vcm)) * 1e3
* offset that the running CMFB would leave: servo setting against the replica
let cmfb_offset_mv = (v(xota.cmc) - v(xota.vbcm)) * 1e3

* DC gain at 1 Hz, two decades below the dominant pole; the ratio is taken at the OTA pins
ac lin 1 1 1
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let idd_ua = op1.idd_ua
let cm_error_mv = op1.cm_error_mv
let cmfb_offset_mv = op1.cmfb_offset_mv
print gain_db idd_ua cm_error_mv cmfb_offset_mv
.endc
.end
