# A latched comparator flipped in a quiet time step

In the CI run of commit 6f4f912, mismatch sample 6 of `convert_zero` at tt read hi = 1 in cycle 34 on an input 350 mV below its threshold, and ss_control registered a step up from it (code 6). We reran the sample's deck by hand up to cycle 35 with signoff's start-up file and the StrongARMs' inner nodes saved (extracted ss_ota, the bench's fast settings).

The hi StrongARM decided right at its strobe: 1 ns later oa sat at 1.80 V and ob at 0.00 V, with forced steps of 0.25 ns across the regeneration. Nothing switched in the rest of the half cycle. ngspice's steps grew to 14.5 ns, and the step from 81.6 to 96.0 ns after the falling clock edge landed with oa at 0.01 V and ob at 1.79 V, the other stable state, after which the SR latch's nodes alternated by ±20 mV from one point to the next until the clock edge. The same alternation showed on ph1 during the whole half cycle (1.72 to 1.86 V). Both are the ringing of the trapezoidal rule, whose capacitor currents flip sign at every step without decaying. The voltage error of that ringing grows with the step, and in a bistable latch it can carry the solution across the metastable point. A real latch cannot leave its state that way.

Fix: the fast runs set ngspice's xmu to 0.45 (0.5 is the pure trapezoidal rule, 0 backward Euler), which damps the ringing. The same deck at xmu 0.49 and at 0.45 decided every cycle up to 35 right, took 255 and 257 s against 291 s, and ended cycle 35 with u 0.14 mV apart. The tight references keep 0.5. The sample 7 failure of cycle 32 (design note on the step across the chopper swap) may well have been the same ringing, made worse by the swap.
