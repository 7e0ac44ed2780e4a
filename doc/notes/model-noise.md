# Input-referred noise at 85 °C

The `model_noise` bench estimates the noise of one conversion at 85 °C from kT/C and from the `.noise` densities of ss_ota and of the SAR preamp (work tree of branch `model`, schematic blocks with the extracted ss_ota, `signoff sim signoff/sound_step.toml model_noise --corner CORNER`). It reads 64.2 µVrms at tt, 56.8 µVrms at slow_cold and 73.7 µVrms at fast_hot, so the specification's 60 µVrms is missed at tt and fast_hot. These figures come from the model.

| Source, input-referred (µVrms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of Cs, both phases and sides | 17.6 | 15.7 | 19.8 |
| ss_ota, sampled on Ci | 61.5 | 54.3 | 70.7 |
| SAR comparator | 5.0 | 4.7 | 5.3 |
| kT/C of Ci and of the SAR array | 2.7 | 2.4 | 3.0 |
| total | 64.2 | 56.8 | 73.7 |

## Cause

The amplifier term is four times the 14 µVrms that the noise budget of the architecture carried. Two figures of the block runs make it. First, the OTA's input capacitance reads 1.6 pF at every corner (from the feedback factor of the `ota_loop` circuit at 100 kHz), so the feedback factor in the integration phase is 0.39 to 0.46 and not the 0.5 of the budget. When Cs opens, (Cs + Cp) leaves (1 − β) of the output noise on Ci, which is 0.57 of it at tt. Second, the differential output noise in the integration phase is about 76 nV/√Hz at tt and stays flat to 10 MHz, past the loop's 6.8 MHz crossing, and halves only by 30 MHz, so one sample carries 431 µVrms. Over 64 integrations that gives 0.57 × 431 µV × 8 / 32 = 61.5 µV at the input. The single chop per conversion removes the offset and the slowest flicker noise, but not the flicker noise near 31 kHz, which is part of the figure.

## Fix

Not done. The amplifier term falls with a smaller input capacitance (a smaller input pair or choppers with less junction area), with a lower output noise bandwidth (more compensation, which also costs slew), or with larger Cs and Ci at the same ratio, which lowers the kT/C term but leaves the OTA term unless the bandwidth falls with the load. The row stays open in the pending list with these figures.
