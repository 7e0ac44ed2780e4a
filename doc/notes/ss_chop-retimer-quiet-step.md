# ss_chop: the retiming flip-flop flipped in a quiet time step

ss_chop passes the chop request from the logic to the amplifier's choppers through a flip-flop clocked by the delayed strobe (dstb, from an RC node and a long-channel inverter). The logic raises the request about 1.3 ns after the rising clock edge of cycle 32, dstb falls about 32 ns later (the end of the strobe of cycle 31, delayed), and the flip-flop is meant to pass the request at the next rise of dstb, about 64 ns after the falling clock edge of cycle 32.

## What was seen

A whole conversion at +0.9 of full scale at fast_hot with trtol 1 and reltol 1e-3 (scratch run of the convert bench's functions, commit 6aff747) never swapped where the bench expects it, so its chop-edge measure failed. The deck rerun to cycle 35 with the chopper nodes saved showed the swap 27 ns after the rising clock edge of cycle 32, during the integration of cycle 32.

ss_chop alone, with the real phase generator and the request rising 1.3 ns after a clock edge (scratch deck, ngspice through signoff's header), shows the same thing at several step controls:

| Step control | fast_hot | tt | slow_cold |
|---|---|---|---|
| reltol 1e-5, 20 ps ceiling (reference) | right | right | right |
| reltol 1e-3, trtol 7, xmu 0.45 (the fast runs) | right | right | right |
| reltol 1e-3, trtol 1 | early | right | right |
| reltol 1e-4, trtol 1 (the tight runs) | right | right | right |
| reltol 1e-4, trtol 7, xmu 0.45 | early | early | early |
| reltol 1e-4, trtol 7, xmu 0.5 | early | 6 ns early | early |
| reltol 1e-4, trtol 7, xmu 0.45, 0.5 ns steps over the first 330 ns after the edge | right | right | early (the dstb rise at 374 ns lies outside) |
| reltol 1e-4, trtol 7, xmu 0.45, 0.5 ns steps from 1.5 ns before the edge to 425 ns after it | right | right | right |
| reltol 1e-3, trtol 7, xmu 0.45, the same forced steps | right | right | right |
| reltol 3e-4, trtol 7, xmu 0.45, 0.5 ns steps over the first 330 ns | right | right | right |

"Early" means the flip-flop's output rose 2 to 9 ns before the dstb edge that should clock it, or about 280 ns too early. With the reference settings the output rises 0.3 ns after dstb at every corner (313.7, 333.5 and 374.0 ns after the clock edge at fast_hot, tt and slow_cold). In the failing runs the master's nodes jump to the other state in one step of about 0.8 ns while both clock lines sit at the rails, at the time the RC node crawls through the threshold of the long-channel inverter (a waveform dump of the tt case at reltol 1e-4, trtol 7). A static latch whose keeper is fully on cannot leave its state that way, so this is the integrator's error, the same kind as the trapezoidal ringing that flipped held StrongARMs (design note on trapezoidal ringing), and not a race in the circuit.

## Fix

The converter benches force steps 0.5 ns apart (0.2 ns in the tight runs) over the whole window from 1.5 ns before the rising edge of cycle 32 to the end of the chopper swap's span, about 330 ns, which adds about 650 time points to a conversion. The chop-edge check of every conversion stays, so a swap outside its span still stops the bench.

## Tried and dropped

Two more inverters between the long-channel inverter and the flip-flop, which square dstb to a sub-nanosecond edge, did not help: the early swaps came at the same step controls (ss_chop alone, scratch copy of the cell). The circuit was left unchanged.
