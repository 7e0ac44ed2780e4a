# Input-referred noise at 85 °C

The `model_noise` bench estimates the noise of one conversion at 85 °C from kT/C and from the `.noise` densities of ss_ota and of the SAR preamp. It is an estimate, because ngspice devices are silent in transient. The figures below come from the model, with the extracted ss_ota and the other blocks as schematics in the block runs.

## First estimate

The first version read 64.2 µVrms at tt, 56.8 µVrms at slow_cold and 73.7 µVrms at fast_hot (work tree of commit 4696f95, `signoff sim signoff/sound_step.toml model_noise --corner CORNER`), against the specification's 60 µVrms. The amplifier's share was 61.5 µVrms at tt. Its output noise in the integration phase is about 76 nV/√Hz and stays flat past the loop's 6.8 MHz crossing, so one sample carries 431 µVrms at the output, and the OTA's input capacitance reads 1.6 pF, so the feedback factor β is 0.39 to 0.46.

## Cause

The estimate let each integration leave (1 − β) of the sampled output noise on Ci, as if Cs and the OTA's input capacitance Cp both carried their charge away when Cs opens. Only Cs leaves the summing node. Cp and the idle trim units stay on it, so the charge that the noise puts on them in one integration comes back in the next, and over 64 cycles it does not add up. The charge that does add up is Cs times the summing node's noise, which is β times the output noise, so each integration leaves (Cs/Ci)·β of it on u. At tt that is 0.22 instead of 0.57.

## Fix

`blocks.island_share` gives (Cs/Ci)·β, and a test integrates the charge of an ideal-OTA integrator with its noise on the summing node, with and without 1.6 pF of Cp, against that share. The bench now reads:

| Source, input-referred (µVrms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of Cs, both phases and sides | 17.6 | 15.7 | 19.8 |
| ss_ota, sampled on Ci | 23.1 | 23.3 | 22.8 |
| SAR comparator | 5.0 | 4.7 | 5.3 |
| kT/C of Ci and of the SAR array | 2.7 | 2.4 | 3.1 |
| total | 29.6 | 28.6 | 30.8 |

(`signoff sim signoff/sound_step.toml model_noise --corner CORNER --out /work/runs/me-noise-CORNER`, work tree of the commit that added `island_share`.) The row is met at every corner with about half its limit to spare. The amplifier still carries more than the noise budget of the architecture gave it, because its input capacitance lowers β and its output noise band is wide.
