# Converter run: CMFB state at the operating point

The switched-capacitor CMFB control node of ss_ota has no DC path while the phases are static, so the operating point that starts a transient leaves it at 0 V and both amplifier outputs at the rail. In the first conversion run, started three cycles after reset, the output common mode was still 1.2 V at cycle 0 and the integrator gained 0.2 V instead of 0.45 V in its first cycle. The common mode took about 6 us at tt to come within 20 mV of vcm.

Fix: the warm-start benches first run an operating point, read the CMFB reference level (vbcm, which equals the control node at balance) and start the transient with the control node at that level through `.ic`, so three idle cycles are enough. The cold start, from every node at 0 V, stays as its own bench (`convert_cold`) with 16 idle cycles, which the datasheet asks after power-up.

The operating-point level turned out not to be the balance of the running CMFB (0.828 V against 0.8438 V at slow_cold), so the outputs still started near the rail there. The warm-start benches now idle the converter in reset from that level (24 cycles at first, 8 since the CI run-time work), take every node voltage at the end of that run and start each conversion from them. Each conversion prints the output common mode off vcm and the differential output just before cycle 0, and their change over the last idle cycle.
