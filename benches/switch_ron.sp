* switch on-resistance of ss_tg_in and ss_tg from 0 to 1.2 V

* supplies and gate drive
vsup vdda 0 {vdd}
vss vssa 0 0
rph ph vdda 1k
ren en vdda 1k
xdrv vdda vssa ph en gate gate_b ss_swdrv

* switches under test, 1 mV across each
vsweep a 0 0
vdin bin a 1m
xin vdda vssa a bin gate gate_b ss_tg_in
vdsm bsm a 1m
xsm vdda vssa a bsm gate gate_b ss_tg

.control
save a i(vdin) i(vdsm)
dc vsweep 0 1.2 0.01
let rin = 1m / abs(i(vdin)) / 1k
let rsm = 1m / abs(i(vdsm)) / 1k
let tg_in_ron_max_kohm = vecmax(rin)
let tg_ron_max_kohm = vecmax(rsm)
let tg_ron_1v2_kohm = rsm[120]
let tg_ron_levels_max_kohm = max(max(rsm[0], rsm[60]), max(rsm[80], rsm[120]))
echo "tg_in_ron_max_kohm = $&tg_in_ron_max_kohm"
echo "tg_ron_max_kohm = $&tg_ron_max_kohm"
echo "tg_ron_1v2_kohm = $&tg_ron_1v2_kohm"
echo "tg_ron_levels_max_kohm = $&tg_ron_levels_max_kohm"
.endc
.end
