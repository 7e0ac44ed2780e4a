# Control: reset at time zero in Icarus

The first run of `rtl/tb_reset.sv` counted every output bit of ss_control (58 at the time) as unknown at power-up, and the conversion bench would have seen the same. Both benches declared `rst_n` with the initial value 0. Icarus applies a declaration's initial value without an event, so the `negedge rst_n` of the asynchronous reset never fired and every flip-flop stayed at x until a clock edge. The silicon does not care, because a reset flip-flop follows its reset level, but the bench then proved nothing about the reset.

Both benches now declare `rst_n` without a value and drive it to 0 at 1 ns, before any clock edge. The fall from x to 0 is an edge that the reset process sees. After the change the reset test reports `reset_unknowns = 0` over its 10 checks, and a copy of the RTL with one register left out of the reset (`ovr`) reports unknown bits, which `tests/test_rtl.py` keeps as a test.

In d_cosim the question does not arise. The Icarus shim writes 0 to every input when the run starts, which is itself a falling edge on `rst_n`.
