# Phase generator delays printed in seconds

The `phase_gen` deck named its `meas` results `ph2_delay_ns` and `ph1e_lead_ns` and then printed the same names again scaled to nanoseconds. signoff judges every value printed under a name, so the CI run of commit 7635a56 failed `phase_ph2_delay` and `phase_ph1e_lead` on the values in seconds (5.7e-09 against at least 5).

Fix: the measures are named `t_ph2_delay` and so on, and only the nanosecond figures carry the row names. `signoff sim signoff/sound_step.toml phase_gen` then meets both rows at tt, slow_cold and fast_hot.
