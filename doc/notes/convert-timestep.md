# Converter run: the XSPICE trtol override

The conversion deck contains the logic's d_cosim model and its bridges, and ngspice then lowers trtol to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). To win run time we tried `set xtrtol=7`, which restores the default. A 2 us window ran about 2.5 times faster, but the quantizer decided wrongly: with u at +0.42 V, 57 mV above the threshold, ss_strongarm set hi for one step and then reset it, and the coarse loop ran away to the rail. With `xtrtol=1` (the XSPICE default) the same window decides correctly. The comparator benches had shown the same effect at the default trtol of 7 (see the StrongARM time-step note).

Fix: the conversion decks keep trtol at 1. KLU and a 10 ns step ceiling are kept, since they do not change the decisions. The price is the run time recorded in the README.

This was later replaced. The benches now restore trtol 7 with `set xtrtol=7` and force small steps across every strobe instead, and they count the decisions that disagree with the comparator input (the note on the strobe timing in a fast run, and the converter run-time document).
