ss_bias start-up from the zero-current state

* supply ramp from 0 V, short so that the start-up itself is timed
vsup vs 0 pwl(0 0 20n {vdd})
rsup vs vdda 10
vssa vssa 0 0

xbias vdda vssa ib_ota ib_sar ss_bias

* consumer diodes, as in ss_ota and ss_sar_comp
vmeas_ota ib_ota ota_diode 0
vmeas_sar ib_sar sar_diode 0
xdiode_ota ota_diode ota_diode vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058
xdiode_sar sar_diode sar_diode vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116

* After 15 us the start-up's kick node is held low, so the last 10 us show the core
* without the start-up circuit and the two currents can be compared.
bkill xbias.st vssa i = v(xbias.st, vssa) * 1e-3 * (time > 15e-6 ? 1 : 0)

.control
save i(vmeas_ota) i(vmeas_sar) i(vsup) xbias.st
tran 5n 25u uic

meas tran iota_run find i(vmeas_ota) at=14.9u
meas tran isar_run find i(vmeas_sar) at=14.9u
meas tran isup_run find i(vsup) at=14.9u
meas tran iota_kill find i(vmeas_ota) at=24.9u

* settling against the running value
let error_rel = abs(i(vmeas_ota) / iota_run - 1)
meas tran settled when error_rel=0.05 cross=last
let start_us = (settled - 20n) * 1e6 * (settled gt 20n)
let ramp_to_settle_us = settled * 1e6

let ib_ota_ua = iota_run * 1e6
let ib_sar_ua = isar_run * 1e6
let icore_ua = (-isup_run - iota_run - isar_run) * 1e6
let startup_effect_pct = (iota_run / iota_kill - 1) * 100

print start_us ramp_to_settle_us ib_ota_ua ib_sar_ua icore_ua startup_effect_pct
.endc
.end
