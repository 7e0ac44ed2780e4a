ss_ota common-mode loop gain, broken at the output-device drains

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

* Cases: 0 integration (ph2, Cs on the summing nodes), 1 sampling (ph1, Cs away),
* 2 residue (ph2, Cs away, SAR array on the outputs)
.param case=0
.param ph2_on={case == 1 ? 0 : 1}
.param cs_on={case == 0 ? 1 : 0}
.param sar_on={case == 2 ? 1 : 0}
vph2 ph2_src 0 {ph2_on * vdd}
rph2 ph2_src ph2 1k
vph2b ph2b_src 0 {(1 - ph2_on) * vdd}
rph2b ph2b_src ph2_b 1k
vph1 ph1_src 0 {(1 - ph2_on) * vdd}
rph1 ph1_src ph1 1k
vph1b ph1b_src 0 {ph2_on * vdd}
rph1b ph1b_src ph1_b 1k

* chopper at rest, preset off
vchop chop_src 0 0
rchop chop_src chop 1k
vchopb chopb_src 0 {vdd}
rchopb chopb_src chop_b 1k
vchd chd_src 0 {vdd}
rchd chd_src chd 1k
vchx chx_src 0 0
rchx chx_src chx 1k
vpre pre_src 0 0
rpre pre_src pre 1k

* The drains and the compensation stay on oap and oan. Ci, the CMFB sense and the comparators
* hang on outp and outn, so every common-mode loop passes through the break.
xota vdda vssa ib_ota inp inn oap oan outp outn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre ss_ota

* common-mode break: series voltage and shunt current injection, run one at a time
vprobe_p outp oap dc 0 ac {inject_v}
iprobe_p 0 outp dc 0 ac {1 - inject_v}
vprobe_n outn oan dc 0 ac {inject_v}
iprobe_n 0 outn dc 0 ac {1 - inject_v}
.param inject_v=1

* Cs (1 pF) and Ci (2 pF) per side; away from the summing nodes, Cs hangs on 1e15 ohm
xcs_p incm csr_p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcs_n incm csr_n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
rcs_p csr_p inn {1 + (1 - cs_on) * 1e15}
rcs_n csr_n inp {1 + (1 - cs_on) * 1e15}
xci_p outp inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xci_n outn inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* SAR array bottom plates, 4.5 pF per side through the 10 kOhm series resistor, top plates at vcms
vvcms vcms 0 {vref}
xrsar_p outp sar_p vssa sky130_fd_pr__res_high_po W=1.41 L=42 mult=1 m=1
xrsar_n outn sar_n vssa sky130_fd_pr__res_high_po W=1.41 L=42 mult=1 m=1
rsar_p sar_p sar_pc {1 + (1 - sar_on) * 1e15}
rsar_n sar_n sar_nc {1 + (1 - sar_on) * 1e15}
xcsar_p sar_pc vcms sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 MF=1
xcsar_n sar_nc vcms sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 MF=1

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

* DC paths, open at every frequency of the analysis. At 1e12 H they resonate with the
* capacitors well under the 1 kHz sign check.
ldc_p outp inn 1e12
ldc_n outn inp 1e12

* The CMFB holds its control node on capacitors, which leaves it without a DC path while the
* phases are static. This servo puts it where the running CMFB settles (outputs at vcm). Its
* sense is filtered over 1e9 s, so it is a DC source in every AC run.
ecm_sense cm_sense 0 vol='0.5 * (v(outp) + v(outn))'
rcm_filter cm_sense cm_filtered 1g
ccm_filter cm_filtered 0 1
eservo servo 0 vol='0.8 + 0.5 * tanh(1000 * (v(cm_filtered) - v(vcm)))'
rservo servo servo_l 1meg
lservo servo_l xota.cmc 1e12

* starting point for the operating point; without it the solver falls back to a transient op
* gp and gn start near vbp, at the configuration's gate_start
.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)=0.8 v(inn)=0.8 v(xota.cmc)=0.66 v(xota.fp)={vdd-0.3} v(xota.fn)={vdd-0.3}
+ v(xota.xp)=0.66 v(xota.xn)=0.66 v(xota.tail)=0.3 v(xota.ncm)={vdd-1.12}
+ v(xota.g1)=0.8 v(xota.g2)=0.8 v(xota.cp)={vdd-0.3} v(xota.cn)={vdd-0.3} v(xota.np)=0.25 v(xota.nn)=0.25 v(xota.gp)={gate_start} v(xota.gn)={gate_start}
+ v(xota.rsense)=0.66 v(xota.vbcm)=0.87

.control
save oap oan outp outn inp inn vcm vprobe_p#branch vprobe_n#branch
set case = 0
while $case le 2
  alterparam case = $case
  alterparam inject_v = 1
  reset
  * a DC point that misses the servo or the DC feedback voids the run
  op
  let dc_miss = abs(v(outp) - v(inn)) + abs(v(outn) - v(inp)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
  if dc_miss gt 5m
    echo "no DC operating point at vcm"
    let dc_miss = no_dc_point
  end

  ac dec 40 10 1g
  let t_v = -(v(oap) + v(oan)) / (v(outp) + v(outn))
  set voltage_plot = $curplot

  alterparam inject_v = 0
  reset
  ac dec 40 10 1g
  let i_out = -0.5 * (i(vprobe_p) + i(vprobe_n))
  let t_i = -i_out / (1 + i_out)

  * loop gain from both injections
  let loop = ({$voltage_plot}.t_v * t_i - 1) / ({$voltage_plot}.t_v + t_i + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_deg at=f_unity
  meas ac loop_1k_db find loop_db at=1k

  * The loop has a dominant pole below 100 Hz, so at 1 kHz a negative-feedback loop reads
  * close to -90 deg and a positive one close to +90 deg, both far from the bench inductors'
  * resonance and from the crossing.
  meas ac phase_1k find loop_deg at=1k
  let phase_1k_wrapped = phase_1k - 360 * floor((phase_1k + 180) / 360)
  if phase_1k_wrapped gt 45 or phase_1k_wrapped lt -135
    echo "the common-mode loop gain is not negative feedback at 1 kHz"
    let phase_1k = no_negative_feedback
  end
  let phase_rel = phase_unity
  if phase_rel gt 0
    let phase_rel = phase_rel - 360
  end
  let pm = 180 + phase_rel
  let ugf = f_unity / 1e6
  set pm_$case = "$&pm"
  set ugf_$case = "$&ugf"
  set dc_$case = "$&loop_1k_db"
  let case = $case + 1
  set case = "$&case"
end

let pm_ph2_deg = $pm_0
let pm_ph1_deg = $pm_1
let pm_residue_deg = $pm_2
let pm_deg = min(min(pm_ph2_deg, pm_ph1_deg), pm_residue_deg)
let ugf_mhz = $ugf_0
let loop_1k_db = $dc_0
print pm_deg pm_ph2_deg pm_ph1_deg pm_residue_deg ugf_mhz loop_1k_db
.endc
.end
