# Control: d_cosim bench answering with no logic

The first version of `benches/digital_cosim.sp` was run once by hand with a wrong path to the Icarus image. ngspice warned ("Unable to open input file", "mismatched XSPICE/co-simulator input counts: 6/0") and ran on. Every `meas` on the outputs failed, and the deck still printed `code = 0` and an empty `done_us`. Two things caused it. A failed `meas` leaves its name undefined or at an older value, and an `if` on an undefined vector is simply false, so none of the checks tripped. In `let`, a `>` is taken as an output redirect, so comparisons there must be written `gt` and `lt`.

The deck now gives every measured name a value that fails its check before measuring, then counts its checks with `let passed = passed and (...)`. Those checks are the `int_en` and `sar_trk` edges one and 65 cycles after the start edge, `done` high for exactly one cycle and low before, and every code bit within 10% of a rail. Only then does it print `code` and `done_us`. With the wrong path the run now prints "the control logic did not answer" and no figure. With the right one it prints `code = -5900` and `done_us = 38.001` at tt, slow_cold and fast_hot (`signoff sim ... digital_cosim`).

The same runs showed the control lines switching 1.28 ns after the clock edge at tt, of which 1 ns was the default `delay` of the d_cosim model. It is now 800 ps, the clock-to-output delay of sky130_fd_sc_hd__dfrtp_1 at ss, -40 C and 1.6 V with a light load. In scratch runs of the deck under build/ the bridge outputs then switch 1.02 ns after the clock edge at tt and 1.29 ns at ss, -40 C and 1.62 V. The rest beyond 800 ps comes from the co-simulator taking up the clock event at the next analog time point. ss_dbuf adds 0.23 ns and 0.33 ns into its 100 fF load, so a control line settles within about 1.6 ns of the clock edge, inside the 5 ns that the 3 ns margin before ph2 leaves.

ss_dbuf has since been removed, so each bridge now drives the switch driver of its line directly and there is one buffer between a flip-flop and its switches.
