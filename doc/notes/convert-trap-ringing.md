# A latched comparator flipped in a quiet time step

In the CI run of commit 6f4f912, mismatch sample 6 of `convert_zero` at tt read hi = 1 in cycle 34 on an input 350 mV below its threshold, and ss_control registered a step up from it (code 6). We reran the sample's deck by hand up to cycle 35 with signoff's start-up file and the StrongARMs' inner nodes saved (extracted ss_ota, the bench's fast settings).

The hi StrongARM decided right at its strobe: 1 ns later oa sat at 1.80 V and ob at 0.00 V, with forced steps of 0.25 ns across the regeneration. Nothing switched in the rest of the half cycle. ngspice's steps grew to 14.5 ns, and the step from 81.6 to 96.0 ns after the falling clock edge landed with oa at 0.01 V and ob at 1.79 V, the other stable state, after which the SR latch's nodes alternated by ±20 mV from one point to the next until the clock edge. The same alternation showed on ph1 during the whole half cycle (1.72 to 1.86 V). Both are the ringing of the trapezoidal rule, whose capacitor currents flip sign at every step without decaying. The voltage error of that ringing grows with the step, and in a bistable latch it can carry the solution across the metastable point. A real latch cannot leave its state that way.

Fix: the fast runs set ngspice's xmu to 0.45 (0.5 is the pure trapezoidal rule, 0 backward Euler), which damps the ringing. The same deck at xmu 0.49 and at 0.45 decided every cycle up to 35 right, took 255 and 257 s against 291 s, and ended cycle 35 with u 0.14 mV apart. The tight references keep 0.5. The sample 7 failure of cycle 32 (design note on the step across the chopper swap) may well have been the same ringing, made worse by the swap.

The damping was not enough. In the CI run of commit 47bc576, with xmu at 0.45, the conversion at +0.9 of full scale at tt latched hi low in cycle 56 on an input 256 mV above its threshold and lo high in cycle 63 on one 1125 mV below it, and mismatch sample 2 of `convert_zero` latched hi high in cycle 36 on −354 mV. We reran the first of those decks by hand to the end of cycle 64. At the bench's 20 ns step ceiling it failed the same two decisions again, so the run is repeatable. At a 10 ns ceiling and at a 5 ns ceiling it decided every cycle right, and u at the end differed by 0.23 and 0.27 mV from the 20 ns run, for 10% and 15% more CPU. Mismatch sample 2's deck at the 10 ns ceiling also decided every cycle to 63 right. The fast runs now use the 10 ns ceiling with xmu 0.45. No whole CI was run at these settings.
