* ss_strongarm threshold of both quantizer comparators against the output common mode

vsup vdda 0 {vdd}
vss vssa 0 0

* threshold taps from the real ladder
vref vref_src 0 {vref}
rrefp vref_src vrefp 20
rrefn vrefn 0 20
xlad vrefp vrefn vthp vcm vthn vssa ss_ladder

* one strobe from the real phase generator: clk sits high at the operating point and falls at 4 ns.
* The strobe follows 20 ns later at tt and 31.5 ns later at slow_cold, and each trial ends at 45 ns.
vclk clk_src 0 pwl(0 {vccd} 4n {vccd} 5n 0)
rclk clk_src clk 50
xpg vdda vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen

* inputs around vcm + shift, through the integrator output's 1 kOhm and 1 pF.
* w is inp - inn of each comparator, so both thresholds sit near +0.36 V.
vshift shift 0 0
vwhi whi 0 0.36
vwlo wlo 0 0.36
bhp hp_src 0 v = v(vcm) + v(shift) + v(whi) / 2
bhn hn_src 0 v = v(vcm) + v(shift) - v(whi) / 2
blp lp_src 0 v = v(vcm) + v(shift) + v(wlo) / 2
bln ln_src 0 v = v(vcm) + v(shift) - v(wlo) / 2
rhp hp_src hp 1k
rhn hn_src hn 1k
rlp lp_src lp 1k
rln ln_src ln 1k
chp hp 0 1p
chn hn 0 1p
clp lp 0 1p
cln ln 0 1p

* hi takes outp on inp, lo takes outn on inp, as in ss_quantizer
xhi vdda vssa hp hn vthp vthn stb hi hi_b ss_strongarm
xlo vdda vssa lp ln vthp vthn stb lo lo_b ss_strongarm
chi hi 0 10f
clo lo 0 10f

.option trtol=0.5 reltol=1e-4

.control
set num_threads=1
save hi hi_b lo lo_b vdda vthp vthn

* tap difference that both thresholds are read against
op
let taps_mv = 1000 * (v(vthp) - v(vthn))
echo "taps_mv = $&taps_mv"
destroy all

* common-mode shifts of the inputs from vcm, in V: the output common mode's range under mismatch
set shifts = ( -0.12 0 0.12 )

* bisection of w over 0.05 to 0.95 V, both comparators at once, to 0.44 mV
set index = 0
foreach shift $shifts
  alter vshift dc = $shift
  set hi_below = 0.05
  set hi_above = 0.95
  set lo_below = 0.05
  set lo_above = 0.95
  repeat 11
    let hi_mid = ($hi_below + $hi_above) / 2
    let lo_mid = ($lo_below + $lo_above) / 2
    set hi_mid = "$&hi_mid"
    set lo_mid = "$&lo_mid"
    alter vwhi dc = $hi_mid
    alter vwlo dc = $lo_mid
    * 50 ps steps, so that no step crosses the regeneration
    tran 20p 45n 0 50p
    let last = length(v(hi)) - 1
    let swing = 0.5 * v(vdda)[last]
    let hi_diff = v(hi)[last] - v(hi_b)[last]
    let lo_diff = v(lo)[last] - v(lo_b)[last]
    if abs(hi_diff) < swing
      echo "hi undecided at w = $hi_mid, shift = $shift"
      quit 1
    end
    if abs(lo_diff) < swing
      echo "lo undecided at w = $lo_mid, shift = $shift"
      quit 1
    end
    if hi_diff > 0
      set hi_above = $hi_mid
    else
      set hi_below = $hi_mid
    end
    if lo_diff > 0
      set lo_above = $lo_mid
    else
      set lo_below = $lo_mid
    end
    destroy all
  end
  let hi_mv = 500 * ($hi_below + $hi_above)
  let lo_mv = 500 * ($lo_below + $lo_above)
  let shift_mv = 1000 * $shift
  echo "shift_mv_$index = $&shift_mv"
  echo "hi_mv_$index = $&hi_mv"
  echo "lo_mv_$index = $&lo_mv"
  echo "threshold_mv_$index = $&hi_mv"
  echo "threshold_mv_$index = $&lo_mv"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
