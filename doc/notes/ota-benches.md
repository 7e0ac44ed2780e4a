# OTA testbenches: operating point and idle configuration

## Operating point fallback

After the mirror change, `ota_dc` at tt printed a gain of -148 dB with the outputs at 0.45 V. The log showed that gmin and source stepping had failed and a transient operating point had been used, which leaves the 1 GH DC-feedback inductors unsettled. The AC benches now give `.nodeset` values for the outputs, the summing nodes and the main internal nodes (written from vdd where they follow it), and each bench checks after `op` that the outputs sit on the summing nodes and at vcm within 5 mV. A miss ends the run with an error, so no figure is printed from a wrong operating point.

## Outputs tied to vcm in idle

With Ci shorted and the summing nodes also switched to vcm, the OTA outputs are tied to the CMFB reference, so the CMFB has no error to act on and the output common-mode current flows into the vcm tap. Run 2 of `ota_cm_start` shows the tap (10 kOhm source) pulled by +161 mV at tt, +47 mV at slow_cold and -0.3 mV at fast_hot. `recover_us` is therefore taken in run 1, where only the reset switch is on, as at cycle 0. The integrator therefore shorts only Ci in reset (see the note on the idle reset).
