# Converter run: scratch decks without signoff's spiceinit

To try step-control settings quickly we copied the conversion decks of a bench run into build/ and ran ngspice on them by hand. At slow_cold the seeded idle state did not hold there: the output common mode jumped from 20 mV to 48 mV off vcm within 10 ns of the start, swung to −25 mV and was still 13 mV off 1.5 µs later, where the same deck run by the bench stayed within 0.3 mV of 20 mV. The log named the cause ("No compatibility mode selected"). signoff points ngspice at its own `.spiceinit` through `SPICE_USERINIT_DIR`, and that file sets `ngbehavior=hsa` and one thread. The kit's models read differently without it.

Fix: scratch runs set `SPICE_USERINIT_DIR` to the `spice` folder of a signoff run. The window runs made without it are marked as such in the converter run-time document, and only their time points and CPU times are used.
