# ss_control through the stock OpenROAD flow

The conversion control is hardened with the kit's stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform sky130hd) and nothing of our own between its steps. `flow/run.sh` calls the flow's Makefile with the design settings in `flow/config.mk` and the constraints in `flow/ss_control.sdc`, from synthesis of `rtl/ss_control.sv` to the final GDS. Everything it writes goes under `build/flow/` (or the folder given as its argument). The only addition is `flow/corner_slack.tcl`, which the flow sources after its final report, on the extracted layout, to write the worst setup and hold slack of each corner.

`make flow` runs it from an empty `build/flow/` in about 7 minutes on two cores and redraws the layout picture. In sign-off the command bench `flow` (`benches/flow.py`) runs the same script and prints three figures, which the rows flow_violations, flow_setup_slack and flow_hold_slack judge. route_violations is the count that the detailed router leaves after its last iteration (from its metrics, `5_2_route.json`). setup_slack_ns and hold_slack_ns are the worst of the two corners in `6_corner_slack.rpt`. The bench fails if the flow fails or a report is missing or cannot be read. The flow's `make lvs` fails as installed, so LVS of the logic is not part of these rows.

## Settings

| Setting | Value |
|---|---|
| clock | clk, 500 ns (2 MHz), 1 ns input transition, 0.2 ns setup and 0.05 ns hold uncertainty |
| corners | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 (CORNERS = slow fast) |
| derate | 0.95 early and 1.05 late on cells and nets, in the SDC, so it holds at every step |
| repair margins | HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.05 ns |
| floorplan | CORE_UTILIZATION 35 %, PLACE_DENSITY 0.55 |

The slow library matches slow_cold (ss, −40 °C, 1.62 V). For the fast corner we took the −40 °C library at 1.95 V, which is faster than the one at 100 °C and so the harder case for hold.

The ports are constrained from the clock pin as follows.

| Ports | Budget |
|---|---|
| int_rst, int_smp, int_en, dac_up, dac_dn, dac_zr, sar_top, sar_trk, sar_en, sar_up, sar_dn, sar_pk | settled 6 ns after the clock edge at the slow corner and 2 ns at the fast corner, 100 fF load |
| code, dout14, ovr, done, chop | settled within half a cycle, 20 fF load |
| hi, lo, sar_q | arrive 260 to 280 ns into the cycle |
| start, rst_n | arrive 0 to 250 ns into the cycle |

The control lines must settle at the switch drivers 3 ns before ph2 rises. ph2 comes from the same clock through ss_phase_gen, so its delay follows the corner, and so do the lines' budgets. At the fast corner we use the 5 ns floor of phase_ph2_delay (5.68 ns measured at fast_hot) and at the slow corner 6 ns, well inside the 12.49 ns measured at slow_cold (both from the phase_gen bench in the CI run of commit 47bc576, schematic). The flow reads one SDC for both corners, so it repairs against the slow budget, and `corner_slack.tcl` times each corner against its own. A single 2 ns budget cannot be met at the slow corner (design note on the control-line budget). The chop request is retimed in ss_chop at the end of the strobe, so it gets the same half cycle as the result.

The budgets count from the clock pin rather than from the mean clock arrival at the registers, because ph2 is made from the same pin. The clock tree's delay therefore counts against the control lines, and the flow needs no second reading of the SDC after clock tree synthesis.

## Results

These figures come from `signoff sim signoff/sound_step.toml flow --out /work/runs/flow-1` on commit 5b5aed7 (work tree of branch `flow`, empty HOME). They are timed on the routed layout with parasitics that OpenRCX extracted, not on a simulation. A rerun on commit ef33b2a (`--out /work/runs/flow-2`) gave the same figures.

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack (ns) | 2.202 | 0.727 | flow_setup_slack, worst 0.727, met |
| hold slack (ns) | 0.695 | 0.228 | flow_hold_slack, worst 0.228, met |
| detailed-route violations | | | flow_violations, 0, met |

The worst setup path at both corners is the control line sar_up[5]. It settles 3.60 ns after the clock edge at the slow corner (1.14 ns of clock tree, 1.23 ns of dfrtp_1 and 1.23 ns of output buffer) and 1.07 ns after it at the fast corner. Note that the converter benches run the logic in d_cosim with an 800 ps delay, and their control lines at slow_cold move about 1.3 ns after the clock edge, so about 2.3 ns earlier than the hardened block's would. The worst hold path is the enable loop of the register dout14[9] at the fast corner. The removal checks of rst_n, which arrives with no delay in the SDC, were repaired by the flow with delay cells and keep 0.37 ns at the fast corner.

The block has 991 standard cells besides fill and taps, 83 of them flip-flops. With the taps they take 10,150 µm², 42 % of the core, in a die of 160 × 160 µm. The router reached zero violations in its fifth iteration, and the antenna check after routing found none. The flow took 346 s.

![ss_control after the stock flow, metal 1 to 5](plots/ss_control_layout.png)

The picture is drawn by `doc/plots/ss_control_layout_plot.py` from `build/flow/results/sky130hd/ss_control/base/6_final.gds`. It shows the power straps on metal 4 and 5 and the signal routing below them, with the pins on the left, right and lower edges.
