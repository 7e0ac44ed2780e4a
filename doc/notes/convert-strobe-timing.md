# Converter run: the strobe moves in a fast run

The converter benches force small time steps around every strobe with breakpoints, and they place them from the strobe delay that a short run of ss_phase_gen measures at the corner (19.87 ns after the clock's falling edge at tt, 31.6 ns at slow_cold). In the first window run with the fast step control (`window` at tt, work tree, schematic) the strobe rose up to 1.86 ns before that time and 0.3 ns after it, varying from cycle to cycle. The eight breakpoints then sat between −0.3 and +2.5 ns of the predicted edge, so the earliest strobes fell outside them. The tight run of the same window put every strobe within 5 ps of the prediction, so the spread is numerical. The strobe comes out of RC delay stages, and at trtol 7 with large steps the simulated crossing of a slow RC ramp is off by a few percent of the delay.

Fix: the breakpoints now cover the whole spread, from 15% of the delay (at least 3 ns) before the predicted strobe to 5% (at least 0.6 ns) after the SAR comparator's own strobe, plus 2.5 ns of regeneration, 0.5 ns apart. Each conversion also measures every strobe it judges and fails when one rose outside that span, so a strobe that wanders further stops the bench instead of passing unresolved.

We also tried a bench-only element that follows the strobe node and forces small steps by itself, which would track the strobe wherever it lands. It forced too few steps: the same window took 1451 time points instead of 1812, and the quantizer decided hi = 0 and lo = 1 at +0.9 of full scale. It was dropped.
