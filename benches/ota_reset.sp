ss_ota differential loop gain in reset, Ci shorted by its reset switch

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

* The CMFB senses the amplifier's own drains, as when cmsp and cmsn are tied to the outputs.
xota vdda vssa ib_ota inp inn oap oan oap oan vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre ss_ota

* loop break at the outputs: series voltage and shunt current injection, run one at a time
vprobe_p outp oap dc 0 ac {inject_v}
iprobe_p 0 outp dc 0 ac {1 - inject_v}
vprobe_n outn oan dc 0 ac {-inject_v}
iprobe_n 0 outn dc 0 ac {inject_v - 1}
.param inject_v=1

* Ci (2 pF) per side, shorted by the integrator's reset switch and its series resistor; Cs is
* cut off in reset
xci_p outp inn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xci_n outn inp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
vrst rst_src 0 {vdd}
rrst rst_src rst 1k
vrstb rstb_src 0 0
rrstb rstb_src rst_b 1k
xrst_p vdda vssa inn rsp rst rst_b ss_tg
xrsp rsp outp vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
xrst_n vdda vssa inp rsn rst rst_b ss_tg
xrsn rsn outn vssa sky130_fd_pr__res_high_po w=0.35 l=43.75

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

* The reset switch carries the output common mode to the summing nodes.
.param sum_cm={2/3*vref}

* The CMFB holds its control node on capacitors, which leaves it without a DC path while the
* phases are static. This servo puts it where the running CMFB settles (outputs at vcm).
eservo servo 0 vol='0.8 + 0.5 * tanh(1000 * (0.5 * (v(outp) + v(outn)) - v(vcm)))'
rservo servo servo_l 1meg
lservo servo_l xota.cmc 1e9

* starting point for the operating point; without it the solver falls back to a transient op
* gp and gn start near vbp, at the configuration's gate_start
.nodeset v(outp)=0.8 v(outn)=0.8 v(inp)={sum_cm} v(inn)={sum_cm} v(xota.cmc)=0.66 v(xota.fp)={vdd-0.3} v(xota.fn)={vdd-0.3}
+ v(xota.xp)=0.66 v(xota.xn)=0.66 v(xota.tail)={sum_cm-0.5} v(xota.ncm)={vdd-1.12}
+ v(xota.g1)={sum_cm} v(xota.g2)={sum_cm} v(xota.cp)={vdd-0.3} v(xota.cn)={vdd-0.3} v(xota.np)=0.25 v(xota.nn)=0.25 v(xota.gp)={gate_start} v(xota.gn)={gate_start}
+ v(xota.rsense)=0.66 v(xota.vbcm)=0.87

.control
save oap oan outp outn inp inn vcm vprobe_p#branch
set state = 0
while $state le 1
  alterparam chop_state = $state
  alterparam inject_v = 1
  reset
  * a DC point that misses the servo or the DC feedback voids the run
  op
  let dc_miss = abs(v(outp) - v(outn)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
  if dc_miss gt 5m
    echo "no DC operating point at vcm"
    let dc_miss = no_dc_point
  end
  let sum_cm_v = 0.5 * (v(inp) + v(inn))
  set sum_cm_$state = "$&sum_cm_v"

  ac dec 40 10 1g
  let t_v = -(v(oap) - v(oan)) / (v(outp) - v(outn))
  let gain_ota = (v(oap) - v(oan)) / (v(inp) - v(inn))
  let gain_ota_mag = abs(gain_ota)
  meas ac gain_100k find gain_ota_mag at=100k
  set voltage_plot = $curplot

  alterparam inject_v = 0
  reset
  ac dec 40 10 1g
  let i_out = -i(vprobe_p)
  let t_i = -i_out / (1 + i_out)

  * loop gain from both injections
  let loop = ({$voltage_plot}.t_v * t_i - 1) / ({$voltage_plot}.t_v + t_i + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_deg at=f_unity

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
  let pm = 180 + phase_rel
  let ugf = f_unity / 1e6
  let gbw = {$voltage_plot}.gain_100k * 0.1
  set pm_$state = "$&pm"
  set ugf_$state = "$&ugf"
  set gbw_$state = "$&gbw"
  let state = $state + 1
  set state = "$&state"
end

let pm_chop0_deg = $pm_0
let pm_chop1_deg = $pm_1
let pm_deg = min(pm_chop0_deg, pm_chop1_deg)
let ugf_mhz = min($ugf_0, $ugf_1)
let gbw_mhz = min($gbw_0, $gbw_1)
let sum_cm_v = $sum_cm_0
print pm_deg pm_chop0_deg pm_chop1_deg ugf_mhz gbw_mhz sum_cm_v
.endc
.end
