# A time step across the chopper swap left a comparator at its metastable point

Mismatch sample 7 of `convert_zero` at tt read lo = 1 at the clock edge that ends cycle 32, on an input 273 mV on the low side of its threshold. We reran the sample's own deck by hand (signoff's start-up file, the drawn OTA, the bench's fast settings, cycles 0 to 33) with the StrongARM's inner nodes, the chopper lines and the amplifier's gates saved.

The lo StrongARM decided correctly: 1 ns after the strobe oa sat at 1.80 V and ob at 0.00 V, and the SR latch held lo at 0. Nothing then forced a small step until the next clock edge, and ngspice stepped from 66.6 to 78.7 ns after the falling clock edge, straight across the chopper swap, which ss_chop times with an RC delay and which no source edge marks. The point it accepted at 78.7 ns had both StrongARM outputs near 0.9 V (oa 0.88 V, ob 0.93 V), the latch's metastable point, and the SR latch's inputs between the rails. From there trapezoidal integration alternated point by point (the chopper lines between 1.75 and 1.85 V, lo between 1.74 and 1.85 V) until the strobe fell at the clock edge, where lo read 1.77 V. A held StrongARM cannot leave its state that way in a real circuit: the side that is low is held through its input pair by the reference tap, and the side that is high is cut off from it.

Fix: the conversion benches time the swap in their strobe timing run (ss_chop driven by the strobe, 84.7 and 85.6 ns after the falling edge at tt for the inner and the input chopper), force steps 0.5 ns apart from 20% (at least 5 ns) before the first edge to 20% after the last, and measure both chopper edges in each conversion; an edge outside the forced span stops the bench. The rerun of the eight samples (`signoff sim signoff/sound_step.toml convert_zero --corner tt --samples 8`, work tree after commit 20b0b60) had the swap 82.4 to 84.8 ns after the falling edge in the converter and no wrong decision.

The same forced steps changed sample 4's code from 1 to 9, so the swap's charge, too, had depended on the time step. We have not searched the other internal edges that no source marks in the same way.
