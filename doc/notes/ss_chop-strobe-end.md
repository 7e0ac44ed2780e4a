# ss_chop: the strobe ends at the clock edge

The chop request was first retimed by a flip-flop on the falling edge of the strobe. In ss_phase_gen the strobe is the AND of the inverted clock and its 20 ns delayed copy, so it rises 20 ns after the falling clock edge and falls with the next rising edge, the same edge that clocks the logic. In `ota_swap` at tt (work tree) the request, which rises at that edge, went through the flip-flop at once, and the choppers moved 1.3 ns after the rising edge and about 6 ns before ph2. That is the timing that a rising-edge flip-flop in the logic would have given.

Fix: ss_chop retimes the request on the rising edge of a delayed copy of the strobe (res_high_po and MIM delay, then a long-channel inverter). The logic raises the request in cycle 32, and the choppers move during that cycle's strobe, once the quantizer has latched, and long before ph2 of cycle 33. The delay was first about 20 ns and is now about 80 ns (see the note on the swap timing). A low request still clears the chopper at once, through a NAND with the retimed level, so the idle and reset states need no strobe.
