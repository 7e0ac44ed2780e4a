# Converter runs: step control, decisions and run time

The transistor conversions (`convert`, `convert_zero`, `convert_cold`) run the whole converter in ngspice with ss_control in d_cosim. This document describes how each run is started, how its time step is controlled and checked, and what a conversion costs. Each table says where its figures come from. The results on the drawn OTA use its extracted layout (capacitance only) and the schematics of the other blocks, and the older results use the schematics of every block with estimated wire loads. None comes from the model.

## How a conversion runs

Each bench runs three steps at its corner, all through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

1. Strobe timing. A 1.5 µs run of ss_phase_gen, its strobe loading both StrongARMs and ss_sar_comp, gives the delay from the clock's falling edge to the strobe and to the SAR comparator's inner strobe (19.87 and 19.97 ns at tt, 31.44 and 31.58 ns at slow_cold).
2. Idle seed. An operating point gives a first guess of the CMFB control node, and the converter then idles in reset for 8 cycles (24 until the CI run-time work; scratch conversions at +0.9 of full scale read 12296 at tt and 12292 at slow_cold either way, with the common mode moving −0.14 and +0.16 mV over the last idle cycle after 8 cycles against −0.18 and −0.43 mV after 24). Every node voltage at the end is written as `.ic` for the conversions. A cold start skips this step and starts from 0 V with `uic`.
3. Conversions. Each starts from the seed, leaves reset after one cycle and takes its start pulse at 1.5 µs. `convert` runs its two conversions side by side, one ngspice thread each.

The seed matters at slow_cold. There the operating-point guess puts the outputs near the rail, and the output common mode comes down to 118 mV off vcm after 3 µs, 30 mV after 6 µs and 20.1 mV after 12 µs, where the running CMFB holds it (`window` at slow_cold, seed run). The balance sits 20 mV above vcm at slow_cold and 5 mV at tt.

Each conversion prints where it started, measured 5 ns before the clock edge that starts cycle 0:

| Figure | Meaning |
|---|---|
| `start_cm_mv` | output common mode off vcm |
| `start_diff_mv` | differential output (Ci is shorted in idle) |
| `start_drift_mv` | change of the output common mode over the last idle cycle |

## Step control

| Setting | Fast (benches), tt and slow_cold | Fast (benches), fast_hot | Tight (references) |
|---|---|---|---|
| integration | trapezoidal | trapezoidal | trapezoidal |
| trtol | 7 (`set xtrtol=7`) | 7 | 1 (the XSPICE default) |
| reltol | 1e-3 | 1e-4 | 1e-4 |
| chgtol | 1e-14 C (the default) | 1e-14 C | 1e-14 C |
| xmu (trapezoidal coefficient) | 0.45 | 0.45 | 0.5 (the default) |
| step ceiling | 10 ns | 10 ns | 10 ns (2 ns in `make reference-finer`) |
| breakpoints across each judged strobe | 0.5 ns apart | 0.5 ns apart | 0.2 ns apart |
| breakpoints across each rising edge that registers a judged decision, −0.5 to +1.5 ns | 0.5 ns apart | 0.5 ns apart | 0.2 ns apart |
| breakpoints from the chop request (rising edge of cycle 32) to past the swap | 0.5 ns apart | 0.5 ns apart | 0.2 ns apart |

The d_cosim model and its bridges make ngspice lower trtol to 1 for the whole circuit, and `set xtrtol=7` restores the default. At trtol 7 a regenerating comparator can be crossed in one step, so each strobe whose decision is judged gets breakpoints from a bench-only PWL source into a resistor that touches no circuit node. After each breakpoint ngspice takes a step of a tenth of the gap to the next one, so no step inside the span is longer than about 0.25 ns.

In a fast run the strobe itself lands up to 2.3 ns early, because it comes out of RC delay stages that large steps integrate loosely (see the design note on the strobe timing). The span therefore starts 15% of the delay (at least 3 ns) before the predicted strobe and ends 15% of it (at least 3 ns) plus 2.5 ns of regeneration after the SAR comparator's strobe. Each conversion measures every judged strobe and stops with an error when one rose outside the span.

The rising clock edge that follows a judged strobe is where the logic takes the decision. The clock source rises over the first nanosecond after the edge, and the logic answers 0.8 ns after its input bridge sees the clock cross half the supply, so the edge gets breakpoints from 0.5 ns before it to 1.5 ns after it. They cost about 13 time points an edge (window at tt).

chgtol is the charge floor of ngspice's truncation error test, and the benches keep its default. At 3e-14 C a conversion took about a sixth fewer time points and a quarter less CPU, and each code at ±0.9 of full scale moved by one count, but the common mode drifted up to −0.79 mV over the last idle cycle, against −0.10 mV at the default, close to the ±1 mV of convert_start_drift (see Attempts and the results on the drawn OTA below). A looser charge floor lets charge on the switched-capacitor nodes wander, which is what the converter computes with, so we went back to the default. The fast runs set xmu, the trapezoidal rule's coefficient, to 0.45 instead of 0.5, which damps the step-to-step ringing of capacitor currents that the pure rule leaves. In the CI run of commit 6f4f912, after the hi comparator of mismatch sample 6 had latched low in cycle 34, one 14.5 ns step in a quiet part of the cycle moved its held outputs to the other state, and the logic registered a step up on an input 350 mV below the threshold (design note on trapezoidal ringing). The same deck at xmu 0.49 and 0.45 decided every cycle to 35 right, and u at the end of cycle 35 differed by 0.14 mV between the two. Gear integration, `bypass` and reltol 2e-3 are not used. They moved a comparator threshold or put glitches on the decisions in the design review's runs.

## Decision check

Every judged decision is checked twice, once as the comparator latched it and once as ss_control registered it. The first catches a comparator that a step crossed, the second a logic that took another level than the one the comparator held.

At each judged strobe the bench reads the comparator's input, and it reads the latched decision 1 ns before the next rising clock edge:

| Comparator | Cycles | Input | Decision | Overdrive |
|---|---|---|---|---|
| quantizer, hi | 1 to 63 | (outp − outn) − (vthp − vthn) − Δhi(cm) | hi | 10 mV |
| quantizer, lo | 1 to 63 | −(outp − outn) − (vthp − vthn) − Δlo(cm) | lo | 10 mV |
| SAR | 66 to 75 | tpn − tpp | sar_q | 15 mV |

The logic registers those decisions at that edge, and the bench reads its bridge outputs a quarter cycle later:

| Decision of cycle | Registered as | Read in cycle |
|---|---|---|
| quantizer, k = 1 to 63 | dac_up (hi and not lo), dac_dn (lo and not hi) or dac_zr | k + 1 |
| SAR, 66 to 74 | sar_up8 to sar_up0 | 75 |
| SAR, 75 | the last bit of the code | none (worked out from the code) |

A latched decision is wrong when it disagrees with the sign of an input larger than the overdrive, or when its level is neither low nor high. A registered step is wrong when no pair of hi and lo allowed by the two inputs makes it, so a zero step is right when both inputs are below −10 mV or when either one lies within ±10 mV. The code must equal 256·N + 2·U + b0 − 512, where N is the sum of the registered steps, U the value of sar_up and b0 is 0 or 1. The bench takes b0 from that equation and judges it against the input of cycle 75. A registered line that reads between the rails, a selection with other than one line high, or a code that no b0 can make stops the bench, because then the bench has misread a bit.

Δhi and Δlo are each comparator's own threshold less the tap difference, at the common mode of the strobe, cm = (outp + outn)/2 − vcm. Mismatch and the common mode move the differential-difference threshold by tens of millivolts (design review F3), so the bench measures both for each batch of conversions, once they have run. Before them it loads the converter's deck without an analysis and prints delvto of every StrongARM device, which is where the kit puts each device's mismatch draw. After them it runs the `strongarm_threshold` testbench with those values altered into its two comparators, at the common-mode shifts on a 40 mV grid that bracket every judged strobe of the batch (two or three points, −40 and 0 mV in the conversions at tt), and reads between them linearly. The testbench bisects each threshold to 0.44 mV. A strobe more than 0.4 V off vcm, or a draw or threshold that cannot be read, stops the bench. Searching only the bracketing points took the threshold run from 158 s of CPU (ten points from −200 to +160 mV) to 27 s at tt. The 10 mV overdrive covers the bisection (0.3 mV), the linear reading (2.1 mV at most, against points 10 mV apart in mismatch sample 50001) and the difference between the testbench's 1 kOhm and 1 pF source and the converter's own output and sister comparator (see the design note on the quantizer threshold under mismatch). Transient decisions in ngspice are noiseless, so comparator noise takes no share of it. The SAR's is three times the comparator's 5 mV (sigma) offset under mismatch. `wrong_decisions` is the count of latched and registered decisions over the bench's conversions that are wrong, and the bench also prints the two parts (`latched_wrong_decisions`, `registered_wrong_decisions`), each conversion's closest calls and the registered bits that differ from the latched levels. A measure that fails, or a value that is missing or not a number, stops the bench. The check is `sound_step/decisions.py`.

The chopper's state is read the same way. ss_chop's retimed chop line must be low until the swap in cycle 32 and high from the end of that cycle to the end of cycle 75, and the bench reads it 150 ns into each cycle and 2 ns before its end. Reads between the rails or on the wrong rail are printed for each conversion and counted as `chop_wrong_states`, which is not part of `wrong_decisions`. In the residue and SAR cycles (64 to 75) the bench also forces steps across both edges of ss_chop's delayed strobe, whose times the timing run measures, and it checks the edges of cycle 70 against them (design note on the chop line flipping in the residue cycle).

## Results on the drawn OTA

Conversions with chgtol at 3e-14 C (since dropped, see above) and forced steps at the strobes and at the rising edges, one `signoff sim` run each in the work tree of the branch that added the registered-bit check, ss_ota extracted, while six to eight other simulators shared the 8 cores. The CPU time is that of one ngspice process, and the last column adds the bench's share of its idle seed.

| Bench, corner | Input | Code | Wrong latched, registered | Start cm (mV) | Start diff (mV) | Drift (mV) | Points, rejected | CPU (s) | CPU with seed (s) |
|---|---|---|---|---|---|---|---|---|---|
| convert, tt | +0.9 | 12296 | 0 of 136, 0 of 73 | +9.08 | 0.00 | −0.79 | 15239, 2014 | 494 | 547 |
| convert, tt | −0.9 | −12295 | 0 of 136, 0 of 73 | +8.56 | 0.00 | −0.29 | 15265, 1975 | 483 | 536 |
| convert, slow_cold | +0.9 | 12290 | 0 of 136, 0 of 73 | +25.46 | +0.01 | −0.59 | 17406, 1483 | 531 | 586 |
| convert, slow_cold | −0.9 | −12290 | 0 of 136, 0 of 73 | +25.46 | +0.01 | −0.59 | 17381, 1503 | 536 | 591 |
| convert_zero, tt, mismatch sample 1 | 0 | 1 | 0 of 136, 0 of 73 | −27.63 | +4.80 | +0.05 | 15058, 2143 | 468 | 582 |
| convert_zero, tt, mismatch sample 2 | 0 | 2 | 0 of 136, 0 of 73 | +46.55 | +0.21 | +0.12 | 14993, 1871 | 451 | 555 |

No registered bit differed from the level latched 1 ns before its edge, and every code equalled the one its registered bits make. The seeds took 104 to 114 s. At tt the codes are one count from the CI run's 12297 and −12296. Both mismatch samples read the codes of the CI run of 8b12bef (+0.9 and +1.5 LSB). At slow_cold the codes sit 2 and 3 counts from that run's 12292 and −12293, and the closest judged quantizer call was 58.4 mV below the threshold (cycle 62). The strobes rose 1.8 ns before to 0.5 ns after the predicted time there, inside the span.

The common mode moved more over the last idle cycle than in the CI run (−0.79 mV at tt and −0.59 mV at slow_cold against −0.10 and −0.34 mV), which leaves less room under the ±1 mV of convert_start_drift. The same conversion decks at chgtol 3e-14 moved only −0.08 mV when they started from a seed made at 1e-13 C in parts, so the figure depends on the seed, and we have not found out why. fast_hot and `convert_cold` were not run at these settings.

## Results on the schematic OTA

Conversions with the fast settings of the branch that added this document (chgtol 1e-14, no forced steps at the rising edges), one `signoff sim` run each on the work tree at its final settings. The CPU time is that of one ngspice process, and the last column adds the bench's share of its idle seed (97 to 112 s, shared by the two conversions of `convert`).

| Bench, corner | Input | Code | Wrong decisions | Start cm (mV) | Start diff (mV) | Drift (mV) | CPU (s) | CPU with seed (s) |
|---|---|---|---|---|---|---|---|---|
| convert, tt | +0.9 | 12294 | 0 of 136 | +5.72 | 0.00 | +0.18 | 409 | 448 |
| convert, tt | −0.9 | −12295 | 0 of 136 | +5.72 | 0.00 | +0.18 | 397 | 448 |
| convert, slow_cold | +0.9 | 12291 | 0 of 136 | +19.94 | 0.00 | +0.12 | 446 | 504 |
| convert, slow_cold | −0.9 | −12292 | 0 of 136 | +19.93 | 0.00 | +0.10 | 450 | 504 |
| convert, fast_hot | +0.9 | 12299 | 0 of 136 | −12.64 | 0.00 | +0.12 | 413 | 466 |
| convert, fast_hot | −0.9 | −12300 | 0 of 136 | −12.70 | 0.00 | +0.15 | 411 | 466 |
| convert_zero, tt, mismatch sample 1 | 0 | −16 | 0 of 136 | +35.98 | −1.07 | +0.07 | 380 | 483 |
| convert_zero, tt, mismatch sample 2 | 0 | 48 | 0 of 136 | +15.75 | +3.24 | −0.03 | 377 | 483 |
| convert_cold, slow_cold | 0 | −1 | 0 of 136 | +20.33 | 0.00 | −0.16 | 468 | 468 |
| convert_cold, fast_hot | 0 | −1 | 0 of 136 | −12.76 | 0.00 | 0.00 | 415 | 415 |

The ideal codes are ±12288 at ±0.9 of full scale and −1 or 0 at 0 V. The two mismatch samples (`--samples 2`) carry the OTA's offset, which the chopper is meant to remove; their draws differ from the first cut's samples because the device list changed, so they do not compare sample by sample. The first cut read 12279 and −12277 at slow_cold, where its warm start carried −12 counts into the first integrations (design review D2). Each conversion judges 126 quantizer and 10 SAR decisions. The closest judged calls were 34.5 mV below the quantizer's threshold (fast_hot, cycle 62) and 0.4 to 1.0 mV on the SAR's last bits, which the 15 mV overdrive leaves unjudged.

The failing case of design review D1 (−0.4321 V at slow_cold, −5953 against −5900) reads −5903 with no wrong decision (scratch run of the bench's deck with signoff's `.spiceinit`, 50 ns step ceiling, 456 s). The cold starts are settled by cycle 0 at both corners: their common mode sits where the seeded runs start, and it moved by less than 0.2 mV over the last idle cycle.

The target of 300 s a conversion is missed by about half at every corner. The best figures are 377 to 468 s for the conversion itself and 415 to 504 s with the seed's share. For the whole `.ci/run` we estimate 16 conversions in 13 bench runs of 8 to 11 minutes each, which take about 40 minutes on 4 signoff jobs (`.ci/run` gives signoff one job for every two cores, because `convert` runs two ngspice processes). No CI run was made with these settings.

## Fast against tight on whole conversions

An 8-cycle window is not enough to trust the fast settings: at fast_hot it agreed with the tight run within 0.2 count, while whole conversions at reltol 1e-3 were 7 and 12 counts off (design note on the step control at fast_hot). The fast settings are therefore compared with the tight ones on whole conversions at ±0.9 and ±0.6 of full scale at each corner. Every conversion below decided every judged comparison right (0 latched and 0 registered wrong decisions), and its held output at the end of cycle 64 gives the part of the code that the coarse loop made.

| Corner | Input | Fast code | Tight code | Fast less tight | Coarse loop, fast / tight (counts off ideal) | CPU fast / tight (s) |
|---|---|---|---|---|---|---|
| tt | +0.9 | 12297 | 12296 | +1 | +9.38 / +8.74 | 360 / 1588 |
| tt | −0.9 | −12295 | −12295 | 0 | −6.47 / −6.22 | 365 / 1594 |
| tt | +0.6 | 8199 | 8199 | 0 | +7.69 / +7.17 | 328 / 1649 |
| tt | −0.6 | −8197 | −8197 | 0 | −4.64 / −4.50 | 308 / 1660 |
| slow_cold | +0.9 | 12292 | 12292 | 0 | +4.69 / +4.87 | 393 / 1691 |
| slow_cold | −0.9 | −12292 | −12292 | 0 | −3.37 / −3.48 | 387 / 1680 |
| slow_cold | +0.6 | 8196 | 8196 | 0 | +4.11 / +4.44 | 317 / 1718 |
| slow_cold | −0.6 | −8195 | −8195 | 0 | −2.77 / −2.98 | 326 / 1720 |
| fast_hot | +0.9 | 12303 | 12303 | 0 | +15.63 / +15.93 | 935 / 1591 |
| fast_hot | −0.9 | −12300 | −12300 | 0 | −11.55 / −11.83 | 944 / 1595 |
| fast_hot | +0.6 | 8204 | 8204 | 0 | +12.16 / +12.41 | 830 / 1554 |
| fast_hot | −0.6 | −8200 | −8201 | +1 | −7.93 / −8.14 | 837 / 1587 |

The largest difference is one count, against the three allowed. The tight conversion at fast_hot and +0.9 of full scale, rerun with a 2 ns step ceiling, read 12303 again, with its held output 0.06 mV (0.03 count) from the 10 ns run (1558 s). At fast_hot the old fast settings (reltol 1e-3) read 12296 and −12312 at ±0.9 (336 and 356 s), 7 and 12 counts off.

These runs are scratch runs of the bench's own functions (`batch` with the fast and the tight settings side by side, ngspice through `signoff sim` of a scratch configuration, one folder a bench) on the transistors with ss_ota extracted, commit 6aff747 with the chop-request breakpoints added, at trim code −1 at tt and slow_cold and 0 at fast_hot, which the model picks at 27 °C and 1.8 V. The fast runs at fast_hot and ±0.9 of full scale were made before the chop-request breakpoints were added. The tight runs shared the 8 cores with 8 to 16 other simulators, so their CPU times are high by perhaps a third. The quantizer was judged against the taps with a 40 mV overdrive in these runs, before the check against each comparator's own threshold was built. `make reference` reruns the whole comparison at the three corners with the trim code that the model picks (eight processes at a time, about two hours on 8 cores), and `make reference-finer` the 2 ns run at fast_hot.

## Fast against tight on one window

`make window` runs the first 8 cycles of a conversion at +0.9 of full scale from the same seed with both settings side by side, at each corner. It prints both runs' decisions, the differential output at the end of cycle 7 and the CPU time. The registered steps of cycles 1 to 6 are judged too (cycle 7's step is registered after the window ends).

On the drawn OTA, with the reference configuration now listing ss_chop and the drawn ss_ota like the converter's (`signoff sim signoff/reference/sound_step_reference.toml window`, work tree of the branch that added the registered-bit check, six to eight other simulators on the 8 cores):

| Corner, settings | Fast CPU (s) | Tight CPU (s) | Decisions that differ | u, fast less tight (mV) | Fast points a µs | Tight points a µs |
|---|---|---|---|---|---|---|
| tt, this document's | 69 | 400 | 0 of 14 | +0.12 | 334 | 2226 |
| tt, earlier (chgtol 1e-14, no forced steps at the rising edges) | 88 | 393 | 0 of 14 | +0.43 | 383 | 2183 |
| slow_cold, this document's | 67 | 342 | 0 of 14 | +0.74 | 367 | 2331 |

Both corners decided as before and registered no wrong step. The slow_cold window stays 0.3 count from the tight run, about where the earlier settings left it on the schematic OTA (+0.90 mV). fast_hot was not rerun.

On the schematic OTA at the earlier settings (runs of the branch that added this document):

| Corner | Fast CPU (s) | Tight CPU (s) | Decisions that differ | u, fast less tight (mV) | Fast points a µs | Tight points a µs |
|---|---|---|---|---|---|---|
| tt | 64 | 311 | 0 of 14 | +0.09 | 355 | 2058 |
| slow_cold | 61 | 305 | 0 of 14 | +0.90 | 379 | 2138 |
| fast_hot | 60 | 279 | 0 of 14 | −0.50 | 331 | 2011 |

Both settings decided hi in cycles 1, 3, 4, 5 and 7 and nothing in cycles 2 and 6 at every corner, with no wrong decision. u is the differential output at the end of cycle 7, about 751 mV. With the earlier 50 ns step ceiling the slow_cold window was 2.41 mV off (59 s), and with 10 ns it was 0.56 mV off (62 s, scratch run of the same deck with signoff's `.spiceinit`). One count of the final code is about 2.4 mV of u (a coarse step of 0.6 V is 256 counts), so with the 20 ns ceiling the fast settings keep the integrator within 0.4 count of the tight run over the window. The windows ran from `make window`'s bench through `signoff sim` on the work tree, each corner as its own run.

## One tight conversion

An earlier make target, since replaced by `make reference`, ran one conversion at +0.9 of full scale at tt with the tight settings.

| Run | Code | Wrong decisions | Time points | Rejected | CPU (s) |
|---|---|---|---|---|---|
| tight, tt, +0.9 | 12293 | 0 of 136 | 86,385 | 29,946 | 2182 (2280 with the seed) |
| fast, tt, +0.9 (from `convert`) | 12294 | 0 of 136 | 15,354 | 3,149 | 409 (448 with the seed) |

The fast conversion reads one count above the tight one. The tight run took 97 s for its seed and 2347 s of wall time (`convert_tight` at tt, work tree; its deck placed the 0.2 ns breakpoints in every cycle, since it started before the breakpoints were limited to judged cycles).

## Where the time goes

At the earlier settings a fast conversion took 14,000 to 17,000 accepted and about 3,000 rejected time points, about 5 Newton iterations a point and 4.4 to 7.9 ms an iteration, depending on how loaded the machine is. At chgtol 3e-14 on the drawn OTA it takes 15,000 to 17,400 accepted and 1,500 to 2,100 rejected points, 4.4 to 5.1 iterations a point. About 76% of the analysis time goes into loading the device models of the 650 transistors; the XSPICE logic costs little. The time points of a coarse cycle fall like this (first 8 cycles at tt, 0.3 ns breakpoints, scratch run of the window deck):

| Part of the 500 ns cycle | Time points a cycle |
|---|---|
| strobe span, about 7 ns | 115 |
| first 20 ns after the rising clock edge (logic outputs, switch drivers, start of ph2) | 59 |
| 15 ns around the falling clock edge (end of ph2, start of ph1) | 30 |
| the rest of both halves | 24 |

Points in the strobe span are cheap, because only the comparators move there: going from 8 to 23 breakpoints a strobe added 38% of the points but only 11% of the analysis time. With 0.5 ns between breakpoints the span takes about 60 points a cycle. The idle seed costs another 100 to 140 s of CPU a bench, which the two conversions of `convert` share.

The SAR's switches and drivers and the trim, about half of the transistors, are static in the coarse cycles and still cost their full load time at every iteration. The first cut fed every control line through ss_dbuf into ss_swdrv, two buffers in series. The logic's bridges now drive the switch drivers directly, the static lines of the SAR and the trim use ss_swbuf (two inverters, 4 transistors), and the SAR's parking lines, gated by tracking, use ss_swgate (NAND and inverter, 6 transistors). ss_swdrv stays on the clocked lines of the integrator and on the SAR's tracking line, which drives 23 switches. That took the converter from 986 to 650 transistors.

## CI run time

CI has 120 minutes and may get only two cores, so its CPU total must stay near 12,000 s. The CI run of commit ed6d3d1 used 27,344 CPU-s on 8 cores, and its landing run on the next commit stopped `convert` at fast_hot after 50 minutes: 40 transistor conversions ran beside one another with more ngspice processes than cores, and a conversion that takes 293 s alone took 590 to 650 s there. The benches now share one set of simulator slots (below), and these cuts were made:

| Change | Before | After |
|---|---|---|
| threshold search after the conversions, at the grid points that bracket the strobes | 158 s of CPU a batch | 27 s at tt |
| idle seed of 8 cycles | 78 s at tt, 197 s at fast_hot | 25 s at tt |
| far trim reading on two offsets a point (trim document) | 24 conversions at tt | 20 expected |
| simulator slots, as many as cores, for every ngspice run of a command bench | up to about 20 processes on 8 cores | at most 8, plus short deck benches |

`.ci/run` exports `SOUND_STEP_SLOTS` as a folder of lock files and a count, and each ngspice run of `convert`, `trim` and the model's block runs holds one lock while it runs (`sound_step/slots.py`). A batch of conversions therefore runs as slots free up, and on two cores two processes run at a time. signoff gets a job for every core, at least two, because most command benches run only one or two simulators. Deck benches, which signoff runs itself, hold no slot, so they can add a few processes beside the command benches.

The CI run of commit 25c08fe, with all of these and the forced steps at ss_chop's delayed strobe (design note on the chop line flipping in the residue cycle), took 4899 s on 8 cores and used 36,215 CPU-s, against the goal of 12,000 CPU-s and 45 minutes. Its conversions cost 549 to 699 s at tt and slow_cold and 1356 to 1565 s at fast_hot. In the run of commit c558fe0 an hour before, stopped after 27 conversions, the same decks less the new forced steps cost 250 to 320 s and 740 to 780 s with as many simulators side by side. The deck of `convert` at tt and +0.9 of full scale took 98,275 Newton iterations and 203 s of device load in that run and 105,197 iterations and 476 s in this one, so most of the difference is the machine's speed, not the work. The deck of the failing trim conversion with the new forced steps took 288 s of analysis (2.0 ms of device load an iteration) beside ten other simulators before that CI run, and 370 s (2.6 ms) alone on the idle machine after it, with the same 104,471 iterations both times.

Step-control changes were tried on whole conversions at +0.9 of full scale and kept only where they cost no accuracy. Each row is one scratch conversion through `signoff sim` of a scratch configuration on commit c252e01 that calls the bench's own functions, trim code 0, seeded by 8 idle cycles, several of them side by side on the 8 cores, so CPU compares only within a group.

| Corner, change | Code | Coarse loop, word before the SAR | CPU (s) | Result |
|---|---|---|---|---|
| tt, present settings | 12296 | 12296.81 | 315 | reference of the group |
| tt, breakpoints 0.75 ns apart | 12296 | 12296.80 | 247 (another group) | 7% saved against 266 s; not taken, because 1 ns fails |
| tt, breakpoints 1 ns apart | 12281 | 12296.79 | 257 | 3 latched and 3 registered wrong decisions |
| tt, abstol 1e-11 | 12296 | 12296.79 | 305 | no gain |
| tt, vntol 1e-5 | 12296 | 12296.73 | 286 | 0.08 count moved for 9%; not taken |
| tt, xtrtol 10 | 12297 | 12297.45 | 264 | 0.64 count moved; would need the tight comparison at every corner again |
| fast_hot, reltol 3e-4, ±0.9 | 12304, −12301 | 12304.56, −12300.46 | 464, 460 | one count from the tight codes 12303 and −12300 |
| fast_hot, reltol 5e-4, ±0.9 | 12244, −12299 | 12244.22, −12298.73 | 378, 366 | +0.9 lost 141 mV of output in the integration before strobe 63 with every decision right |

The fast_hot runs at 3e-4 and 5e-4 were seeded by 24 idle cycles. At reltol 5e-4 the output drifted from the 3e-4 run by about 0.06 mV a cycle, and then stepped 141 mV in one integration, where no decision or DAC step differs. A failure of that kind does not grow smoothly with the tolerance, so one setting agreeing at two inputs says little about its neighbours, and fast_hot keeps reltol 1e-4, which agreed with the tight runs at ±0.9 and ±0.6.

## Attempts

Each attempt was run on the window deck (5.5 µs, first 8 cycles at +0.9 of full scale, scratch copies under build/) unless it says otherwise. CPU times were taken while other simulations shared the machine, so they compare only within a row's run.

| Attempt | CPU | Result |
|---|---|---|
| first cut, trtol 1, 10 ns ceiling, no forced steps (CI run of commit 7635a56, whole conversion) | 1588 s | wrong SAR decision at slow_cold, −5953 instead of −5900 at −0.4321 V (design review D1) |
| 650 transistors, trtol 7, 50 ns ceiling, 8 breakpoints from −0.3 to +2.5 ns of the predicted strobe, tt | 47 s | decisions right, but strobes landed up to 1.86 ns before the first breakpoint |
| 23 breakpoints 0.3 ns apart over the strobe's spread, tt (a) | 52 s | strobes inside the span, decisions as the tight run |
| the same, 0.5 ns apart, tt (a) | 45 s | decisions unchanged, u within 0.03 mV of the 0.3 ns run |
| 0.5 ns apart and abstol 1e-10, tt (a) | 52 s | no gain |
| a bench-only element reading the strobe node instead of breakpoints, tt (a) | 44 s | fewer time points than the 8 breakpoints and wrong quantizer decisions; dropped, also because it reads a circuit node |
| 50 ns step ceiling, slow_cold | 59 s | u off the tight run by 2.41 mV at the end of cycle 7 |
| 20 ns step ceiling, slow_cold | 60 s | 0.87 mV off; adopted then, and replaced by 10 ns after latched comparators flipped in quiet steps (below) |
| 10 ns step ceiling, slow_cold | 62 s | 0.56 mV off |
| whole conversion at tt, 0.3 ns breakpoints in every cycle, 50 ns ceiling | 480 s | 12291 and −12292, no wrong decision |
| whole conversion at slow_cold, −0.4321 V, 0.5 ns breakpoints in judged cycles, 50 ns ceiling | 456 s | −5903, no wrong decision (the case of design review D1) |
| final settings, whole conversions at each corner | see Results | |

The attempts below were made on the drawn OTA, while six to eight other simulators shared the machine's 8 cores. The window rows ran the fast deck alone from the seed of `window` at tt (`signoff sim signoff/reference/sound_step_reference.toml window --corner tt`, work tree, at the earlier settings), through a scratch driver of the bench's own functions with signoff's `.spiceinit`, and compare with that run's tight deck. The whole conversions ran in the same way from the seed of the `convert` run at chgtol 1e-13 in the table. u is the differential output at the end of cycle 7, and the tight run's decisions were hi in cycles 1, 3, 4, 5 and 7.

| Attempt | CPU | Time points, rejected | Result |
|---|---|---|---|
| window at the earlier settings (`window` through signoff) | 88 s (tight 393 s) | 2108, 453 | decisions as the tight run, u +0.43 mV off |
| breakpoints across the rising edges, 0.4 ns apart from −0.4 to +2.0 ns | 93 s | 2282, 457 | decisions as the tight run, none registered wrong, u +0.36 mV off; 25 points an edge |
| the same, 0.5 ns apart from −0.5 to +1.5 ns | 84 s | 2198, 447 | u +0.42 mV off, 13 points an edge; adopted |
| trtol 10 | 80 s | 2017, 303 | u −0.64 mV off (with the 0.4 ns edge breakpoints) |
| trtol 10, 0.5 ns edge breakpoints | 77 s | 1927, 295 | u −0.71 mV off; not adopted, the error is larger than at trtol 7 |
| vntol 1e-5, 0.4 ns edge breakpoints | 86 s | 2284, 460 | 5.38 iterations a point against 5.43; no gain |
| chgtol 1e-13 | 66 s | 1554, 134 | u −0.30 mV off, strobes 0.6 to 1.6 ns early |
| chgtol 3e-13 | 49 s | 1390, 21 | u −1.18 mV off |
| chgtol 1e-13 and trtol 10 | 58 s | 1486, 99 | u −1.07 mV off |
| chgtol 3e-14 | 73 s | 1838, 288 | u +0.11 mV off |
| chgtol 3e-14, strobe span from 10% of the delay (at least 2 ns) before the strobe to 10% (at least 2 ns) after it | 75 s | 1716, 289 | u +0.11 mV off; 7% fewer points but no less CPU in that run, and not adopted because a mismatch sample's strobe landed 2.24 ns early (below) |
| idle seed in parts of 8, then 4 cycles, stopped once the common mode moved less than 0.2 mV in the last cycle (`convert` at tt, chgtol 1e-13) | 127 s for the seed | | did not stop before 24 cycles, because the last cycle of every part still moved 0.7 to 5 mV; dropped |
| whole conversions at tt, chgtol 1e-13 (`convert` at tt, same run) | 466 and 441 s | 13359 and 13420, 913 and 914 | 12291 and −12301, no wrong decision; both codes 5 to 6 counts off the run at chgtol 1e-14 |
| whole conversions at tt, chgtol 1e-14 (earlier settings with the edge breakpoints) | 653 and 636 s | 18067 and 18129, 3259 and 3266 | 12297 and −12296, no wrong decision, the codes of the CI run of 8b12bef |
| whole conversions at tt, chgtol 3e-14 | 492 and 488 s | 15258 and 15300, 2017 and 1987 | 12296 and −12295, no wrong decision; taken first, then dropped because the start drift reached −0.79 mV (results on the drawn OTA) |
| conversion at +0.9 of full scale, tt, deck of the CI run of commit 47bc576 (xmu 0.45, 20 ns ceiling), to the end of cycle 64, by hand | 656 s | 15054 | hi56 and lo63 wrong, as in CI: the held StrongARMs flipped in quiet steps |
| the same deck, 10 ns ceiling | 720 s | 16217 | every decision right, u at the end 0.23 mV from the 20 ns run; adopted |
| the same deck, 5 ns ceiling | 751 s | 19102 | every decision right, u 0.04 mV from the 10 ns run |

The window alone does not judge chgtol. At 1e-13 C it agreed with the tight run as closely as the earlier settings did, but both whole conversions moved by 5 to 6 counts, and at 3e-14 C each code moved by one count and a conversion took a quarter less CPU, but the common mode drifted eight times as much over the last idle cycle. The benches keep the default.

Each part of that seed restarted from the node voltages where the part before it stopped, as a conversion does from the seed. Every restart began a common-mode swing of about 1 mV that lasted the 4 cycles of a part (+0.6, −1.1, −0.1 and +0.7 mV in the last part), so the criterion was never met and the bench keeps one idle run of 24 cycles. Pausing one run on a condition with ngspice's `stop` command and resuming it was not tried.

A tighter strobe span saves less than it risks. In the whole conversions at chgtol 3e-14 the strobes rose 1.0 ns before to 0.5 ns after the predicted time at tt, but in mismatch sample 2 of `convert_zero` one rose 2.24 ns early, 0.8 ns inside the present span, so a 2 ns span would have stopped that bench. Integrating the phase generator's delay stages more accurately would need forced steps along their 20 ns ramps, about as many as the narrower span saves, and was not tried.

Scratch decks run outside signoff miss its `.spiceinit` (found through `SPICE_USERINIT_DIR`), which sets `ngbehavior=hsa`. Without it the seeded state did not hold: the output common mode jumped by 45 mV after the start and was still 13 mV off 1.5 µs later. The rows marked (a) were run that way. Their CPU times and time points compare among themselves, but their decisions and outputs are not taken as results. Every other figure here comes from runs with that setting.
