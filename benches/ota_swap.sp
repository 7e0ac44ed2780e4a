ss_ota chopper swap with the integrator holding its output, ss_chop driving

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
vincm incm_src 0 {vincm}

* 2 MHz clock into the phase generator: rising edges at 100 ns + k * 500 ns
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 50
xphase vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* chop request from the logic, rising with the clock edge that starts the cycle of the swap;
* run 2 of each level keeps it low and is the reference
vreq req_src 0 pwl(0 0 5.1u 0 5.101u {swap * vccd})
rreq req_src req 50
creq req 0 100f
.param swap=1
xchop vdda vssa req stb chop chop_b chd chx ss_chop
vpre pre 0 0

* amplifier with its CMFB on its own outputs
xota vdda vssa ib_ota sump sumn outp outn outp outn vcm ph1 ph1_b ph2 ph2_b chop chop_b chd chx pre ss_ota

* integrator switches, driven by the bench: Ci shorted until 3.98 us, then one integration
* from 4.01 to 4.33 us that puts the output at u_target, then hold as in a sampling phase
vrst rst_src 0 pwl(0 {vdd} 3.98u {vdd} 3.981u 0)
rrst rst_src rst 1k
vrstb rstb_src 0 pwl(0 0 3.98u 0 3.981u {vdd})
rrstb rstb_src rst_b 1k
vitg itg_src 0 pwl(0 0 4.01u 0 4.011u {vdd} 4.33u {vdd} 4.331u 0)
ritg itg_src itg 1k
vitgb itgb_src 0 pwl(0 {vdd} 4.01u {vdd} 4.011u 0 4.33u 0 4.331u {vdd})
ritgb itgb_src itg_b 1k
vsmp smp_src 0 pwl(0 {vdd} 4.0u {vdd} 4.001u 0 4.34u 0 4.341u {vdd})
rsmp smp_src smpe 1k
vsmpb smpb_src 0 pwl(0 0 4.0u 0 4.001u {vdd} 4.34u {vdd} 4.341u 0)
rsmpb smpb_src smpe_b 1k

* Cs bottom plates step by -u_target and +u_target, which moves u by u_target through G = 0.5
.param u_target=0.86
vinp inp_src 0 pwl(0 {vincm} 4.1u {vincm} 4.105u {vincm - u_target})
rinp inp_src csp_l 200
vinn inn_src 0 pwl(0 {vincm} 4.1u {vincm} 4.105u {vincm + u_target})
rinn inn_src csn_l 200

* Cs = 1 pF and Ci = 2 pF per side, from the 5 fF unit as in ss_integrator
xcsp csp_l csp_r sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=200 m=200
xcsn csn_l csn_r sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=200 m=200
xscmp vdda vssa csp_r vcm smpe smpe_b ss_tg
xscmn vdda vssa csn_r vcm smpe smpe_b ss_tg
xitp vdda vssa csp_r sumn itg itg_b ss_tg
xitn vdda vssa csn_r sump itg itg_b ss_tg
xcip sumn outp sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=392 m=392
xcin sump outn sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 mult=392 m=392
xrcp vdda vssa sumn rcp rst rst_b ss_tg
xrrp rcp outp vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
xrcn vdda vssa sump rcn rst rst_b ss_tg
xrrn rcn outn vssa sky130_fd_pr__res_high_po w=0.35 l=43.75
cwire_sump sump vssa 20f
cwire_sumn sumn vssa 20f
cwire_outp outp vssa 30f
cwire_outn outn vssa 30f

* quantizer load on the running strobe
vthp thp_src 0 0.98
rthp thp_src vthp 10k
cthp vthp 0 1p
vthn thn_src 0 0.62
rthn thn_src vthn 10k
cthn vthn 0 1p
xcmp_hi vdda vssa outp outn vthp vthn stb q_hi qb_hi ss_strongarm
xcmp_lo vdda vssa outp outn vthn vthp stb q_lo qb_lo ss_strongarm

* one count of u, 2 vref / 1024
vcount count 0 {2 * vref / 1024}

* CMFB control near its balance, so that the common mode has settled by the swap
.ic v(xota.cmc)=0.82

.options reltol=1e-4
.control
save outp outn stb chop chop_b chd chx ph2 req count
set level = 0
while $level le 2
  if $level eq 0
    alterparam u_target = 0.86
  end
  if $level eq 1
    alterparam u_target = 0
  end
  if $level eq 2
    alterparam u_target = -0.86
  end
  alterparam swap = 1
  reset
  tran 1n 5.64u
  let u = v(outp) - v(outn)
  meas tran u_held avg u from=5.30u to=5.36u
  meas tran u_swapped avg u from=5.57u to=5.60u
  let half = 0.5 * v(chop)[length(chop) - 1]
  meas tran t_stb_rise when v(stb)=$&half rise=1 td=5.2u
  meas tran t_chop when v(chop)=$&half rise=1
  meas tran t_chd when v(chd)=$&half fall=1
  meas tran t_chx when v(chx)=$&half rise=1
  meas tran t_ph2 when v(ph2)=$&half rise=1 td=5.5u
  set swap_plot = $curplot

  alterparam swap = 0
  reset
  tran 1n 5.64u
  let u = v(outp) - v(outn)
  meas tran u_held avg u from=5.30u to=5.36u
  meas tran u_swapped avg u from=5.57u to=5.60u
  meas tran chop_max max v(chop)
  if chop_max gt 0.1
    echo "the reference run swapped"
    let chop_max = reference_swapped
  end

  * the reference run takes out the droop and the numerical drift of the hold
  let step = ({$swap_plot}.u_swapped - {$swap_plot}.u_held) - (u_swapped - u_held)
  let step_counts = step / v(count)[0]
  let held = {$swap_plot}.u_held
  set step_$level = "$&step_counts"
  set held_$level = "$&held"
  let after_stb = ({$swap_plot}.t_chop - {$swap_plot}.t_stb_rise) * 1e9
  let before_ph2 = ({$swap_plot}.t_ph2 - {$swap_plot}.t_chop) * 1e9
  let inner_lead = ({$swap_plot}.t_chd - {$swap_plot}.t_chop) * 1e9
  let input_gap = ({$swap_plot}.t_chx - {$swap_plot}.t_chd) * 1e9
  set after_stb_$level = "$&after_stb"
  set before_ph2_$level = "$&before_ph2"
  set inner_lead_$level = "$&inner_lead"
  set input_gap_$level = "$&input_gap"
  let level = $level + 1
  set level = "$&level"
end

let step_pos_counts = $step_0
let step_zero_counts = $step_1
let step_neg_counts = $step_2
let u_pos_v = $held_0
let u_neg_v = $held_2
let swap_counts = max(max(abs(step_pos_counts), abs(step_zero_counts)), abs(step_neg_counts))
let chop_after_stb_ns = min(min($after_stb_0, $after_stb_1), $after_stb_2)
let chop_before_ph2_ns = min(min($before_ph2_0, $before_ph2_1), $before_ph2_2)
let input_lag_ns = min(min($inner_lead_0, $inner_lead_1), $inner_lead_2)
let input_gap_ns = min(min($input_gap_0, $input_gap_1), $input_gap_2)
print swap_counts step_pos_counts step_zero_counts step_neg_counts u_pos_v u_neg_v
print chop_after_stb_ns chop_before_ph2_ns input_lag_ns input_gap_ns
.endc
.end
