# OTA compensation with the one-third Miller share

The first cut of ss_ota used 16 uA of tail current, 4 uA in each cascode branch and 8 uA in each output branch. With the compensation split as two thirds to the folding node and one third as direct Miller, `ota_loop` at tt gave 47 deg at 9.4 MHz. The same total capacitance placed entirely on the folding node gave 79 deg, and entirely as Miller 45 deg, so the Miller share brings in a complex pole pair near 25 MHz.

We kept the split and moved the poles instead. The output branches went to 10 uA, the cascode branches to 6 uA (a faster folding node), the tail came down to 12 uA so that the total capacitance could drop to about 1.35 pF, and the CMFB sense capacitors were halved because they load the outputs. `ota_loop` now reads 62 deg at tt.

The output branches later went to 16 uA, because in the hold, where Ci alone feeds back, the drawn OTA had only about 5 dB of gain margin (design note on the ringing after the strobe and the swap).
