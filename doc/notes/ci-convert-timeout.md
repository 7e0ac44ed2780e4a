# CI: convert at fast_hot ran past its time-out

## What was seen

The landing CI of commit c252e01 (8 cores, 5376 s, 33,964 CPU-s) stopped `convert` at fast_hot after the bench's 50 minutes, so every row that bench feeds gave no value at that corner. `.ci/run` gave signoff six jobs, and the command benches started their simulators without regard to one another: `trim` eight, `convert` two conversions and a set of block runs, each `convert_zero` sample one. More ngspice processes than cores ran for most of the run, and the two fast_hot conversions at reltol 1e-4, about 1000 s of CPU each when they get a core, got only part of one.

## Fix

Every ngspice run of the command benches now holds one of as many simulator slots as there are cores (`sound_step/slots.py`, exported by `.ci/run`), so the command benches never run more simulators than cores. signoff gets a job for every core. The command benches' time-outs leave room for waiting on slots (convert 90 minutes). The threshold search, the idle seed and the trim's far reading were cut as well (converter run-time document). In the CI run of commit 25c08fe `convert` at fast_hot finished inside its time-out, and the whole run took 4899 s with at most 8 command-bench simulators at a time, but it used 36,215 CPU-s, far above the 12,000 that two cores could finish in 120 minutes, so CI would still not land on two cores.
