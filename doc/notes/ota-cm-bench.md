# Common-mode loop testbench

The first `ota_cm` opened the loop at the CMFB control node, but a second common-mode loop stayed closed: the outputs, Ci, the summing nodes, the pair's tail and the folding nodes. That loop is positive, so the testbench read about -178 deg and printed no margin.

ss_ota now brings the CMFB sense plates out on cmsp and cmsn, which the integrator ties to outp and outn. The testbench breaks the loop at the output-device drains: the amplifier's outp and outn, with the compensation capacitors, are on one side, and Ci, the CMFB sense and the comparators are on the other. Both loops pass through that break. A common-mode voltage and a common-mode current are injected there in two runs, and the loop gain is combined from both. The DC-feedback inductors are 1 TH, because 1 GH resonated with the capacitors near 4 and 9 Hz. The loop has a pole below 100 Hz, so the sign check is made at 1 kHz, where a negative-feedback loop reads close to -90 deg and a positive one close to +90 deg.

The testbench runs three cases: the integration phase (ph2, Cs on the summing nodes), the sampling phase (ph1, Cs away) and the residue cycle (ph2, Cs away, the SAR array on the outputs through its 10 kOhm resistor). pm_deg is the smallest of the three.
