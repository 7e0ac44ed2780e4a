# CMFB preset against larger refresh capacitors

`cmfb_recovery` read 8.76 us at slow_cold against 8 us (`ota_cm_start`, work tree, chopped ss_ota with the refresh capacitors of the first cut). Two fixes were tried.

The preset switch XMPRE ties cmc to vbcm, the replica level, while rst_n is low. Driven for the first 0.5 and 1 us after power-up it gave 8.19 and 4.69 us at slow_cold. The waveform shows why it is no cure. In idle Ci is shorted, so the outputs, the summing nodes and the pair's tail close a second, positive common-mode loop. With cmc held, that loop ran both outputs down to 0.05 V during the preset, and the vbcm node (2 uA through a 100 kOhm source resistor) was itself pulled 60 mV off. The recovery then depends on where the outputs happen to be when the preset ends.

The refresh capacitors CSP and CSN were enlarged from 5 x 5 to 10 x 10 um, twice the sense capacitors, so each ph2 moves cmc by two thirds of its error instead of a third. `ota_cm_start` then reads 7.28 us at slow_cold and 1.54 us at tt. With the preset added it reads 7.28 and 7.26 us at slow_cold and 2.00 us at tt, so the preset is not used: ss_integrator ties pre low. The common-mode margin moved from 68.9 to 67.4 deg in the integration phase at slow_cold (`ota_cm`).

Note that the outputs settle 17.6 mV above vcm at slow_cold (1.6 mV at tt), the CMFB offset of the replica, so the last part of the recovery to within 20 mV is slow there and the margin to the 8 us row is small.
