ss_ota common-mode loop gain through the switched-capacitor CMFB, integration phase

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

xota vdda vssa ib_ota inp inn outp outn outp outn vcm ph1 ph1_b ph2 ph2_b vssa vdda vdda vssa vssa ss_ota

* Cs (1 pF) and Ci (2 pF) per side
xcs_p incm inn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs_n incm inp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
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
* phases are static. This servo puts it where the running CMFB settles (outputs at vcm). Its
* sense is filtered over 1e9 s, so it is a DC source in every AC run.
ecm_sense cm_sense 0 vol='0.5 * (v(outp) + v(outn))'
rcm_filter cm_sense cm_filtered 1g
ccm_filter cm_filtered 0 1
eservo servo 0 vol='0.8 + 0.5 * tanh(1000 * (v(cm_filtered) - v(vcm)))'
rservo servo servo_l 1meg
lservo servo_l xota.cmc 1e9

* The loop is opened at the control node, a gate. Run 1 drives the node and reads the forward
* gain to the output common mode. Run 2 leaves it free, drives the outputs in common mode and
* reads the return ratio of the sense capacitors onto the node, with the gate as its load.
vforce servo force dc 0 ac {forced}
rforce force xota.cmc {1e-3 + (1 - forced) * 1e15}
icm_p 0 outp dc 0 ac {1 - forced}
icm_n 0 outn dc 0 ac {1 - forced}
.param forced=1

* starting point for the operating point; without it the solver falls back to a transient op
.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)=0.8 v(inn)=0.8 v(xota.cmc)=0.66 v(xota.fp)={vdd-0.3} v(xota.fn)={vdd-0.3}
+ v(xota.xp)=0.66 v(xota.xn)=0.66 v(xota.tail)=0.3 v(xota.ncm)={vdd-1.12}
+ v(xota.cp)={vdd-0.3} v(xota.cn)={vdd-0.3} v(xota.gp)={vdd-1} v(xota.gn)={vdd-1}

.control
save outp outn inp inn vcm xota.cmc
* a DC point that misses the servo or the DC feedback voids the run
op
let dc_miss = abs(v(outp) - v(inn)) + abs(v(outn) - v(inp)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
if dc_miss gt 5m
  echo "no DC operating point at vcm"
  let dc_miss = no_dc_point
end

ac dec 40 10 1g
let forward = 0.5 * (v(outp) + v(outn)) / v(xota.cmc)

alterparam forced=0
reset
ac dec 40 10 1g
let feedback = v(xota.cmc) / (0.5 * (v(outp) + v(outn)))

let loop = -ac1.forward * feedback
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
meas ac loop_dc_db find loop_db at=10
* The phase at the crossing is wrapped into (-360, 0], so a loop whose phase rises past +180
* reads as the negative margin it has. At 10 Hz a negative-feedback loop sits near 0 deg.
meas ac phase_dc find loop_deg at=10
if abs(phase_dc) gt 45
  echo "the loop gain is not positive at 10 Hz"
  let phase_dc = no_negative_feedback
end
let phase_rel = phase_unity
if phase_rel gt 0
  let phase_rel = phase_rel - 360
end
let pm_deg = 180 + phase_rel
let ugf_mhz = f_unity / 1e6
print pm_deg ugf_mhz loop_dc_db
.endc
.end
