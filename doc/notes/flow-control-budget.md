# Flow: control lines late at the slow corner

The first run of the flow (`flow/run.sh` by hand in the work tree of branch `flow`, before the first flow commit) routed ss_control with no violation but ended with −1.08 ns of setup slack at the slow corner. The SDC of that run gave every control line to the analog (int_*, dac_*, sar_*) 2 ns from the clock pin at both corners, because ph2 may rise as early as 5 ns after the clock edge (phase_ph2_delay) and the lines must settle 3 ns before it. The worst path was sar_pk[3]. At ss, −40 °C and 1.6 V with the 5 % derate, the clock reaches the flip-flop through two clkbuf_16 after 0.99 ns, the flip-flop (dfstp_1) takes 1.45 ns and the output buffer 0.43 ns, so the line settled at 2.88 ns against 1.80 ns (2 ns less 0.2 ns of uncertainty). With OpenSTA alone, a dfrtp_4 driving the 100 fF load directly takes 1.24 ns at that corner, so no sizing gets a flip-flop behind a clock tree under 1.8 ns there.

The 2 ns budget was wrong at the slow corner rather than the logic. ph2 comes from the same clock through ss_phase_gen on the same die, and at slow_cold it rises 12.49 ns after the edge (phase_gen in the CI run of commit 47bc576, schematic), not 5 ns. We now give the control lines a budget for each corner, set in `flow/config.mk` as CONTROL_BUDGET: 6 ns at the slow corner, which leaves 3.5 ns beyond the 3 ns margin against 12.49 ns, and 2 ns at the fast corner, from the 5 ns floor of phase_ph2_delay (5.68 ns measured at fast_hot). The stock flow reads one SDC for both corners, so it repairs against the slow budget, and `flow/corner_slack.tcl` then times each corner on the extracted layout against its own budget. The second run met both (page on the stock flow).
