# Output common mode under mismatch

The switched-capacitor CMFB holds the OTA's output common mode at vcm (0.8 V). Without mismatch it sits a few mV high: +4.8 mV in the idle testbench of the amplifier (`signoff sim signoff/sound_step.toml ota_cm_start --corner tt`) and +11.4 mV just before cycle 0 of the converter at tt (convert_start_cm in the README's CI run). Under mismatch the offset of the CMFB and of the devices it controls moves it much further.

## Spread

Schematic runs at tt, with ss_ota as its extracted layout in the converter:

| Run | Samples | Output common mode off vcm |
|---|---|---|
| `signoff sim signoff/sound_step.toml ota_cm_start --corner tt --samples 16 -j 1`, idle at 20 µs | 16 | mean +19.8 mV, sigma 47.0 mV, −95.9 to +87.5 mV |
| `signoff sim signoff/sound_step.toml convert_zero --corner tt --samples 2 --seed 5`, just before cycle 0 | 50001, 50002 | −30.1 and +8.3 mV |
| same, at the quantizer's strobes | 50001, 50002 | −45.9 to −44.4 mV and −10.4 to −6.2 mV |
| the bench's conversion at +0.0371 V in a copy of the folder of sample 50001, at the strobes | 50001 | −48.5 to −23.8 mV |
| `signoff sim signoff/sound_step.toml convert --corner tt -j 1`, no mismatch, before cycle 0 and at the strobes | | +11.4 mV, −5.8 to −3.4 mV |
| `signoff sim signoff/sound_step.toml convert_cold --corner slow_cold -j 1`, no mismatch, before cycle 0 and at the strobes | | +6.4 mV, −4.2 to −2.9 mV |

The figure of the first row is cm_offset_mv of `ota_cm_start`, the averaged output common mode less the vcm node at the end of its first run. The run was made with a sampled row on that figure, which the configuration no longer carries. That testbench ends its run when the common mode is more than 20 mV from vcm after 20 µs, which it takes for a CMFB that has not recovered, so 11 of the 16 samples stopped there with their levels already printed. Under mismatch that criterion also catches a static offset. The cmfb_recovery row runs without mismatch and is not affected.

The common mode at the quantizer's strobes sits 10 to 16 mV below its idle level in every converter run above, because the held output carries the charge of the sampling phase. The idle offsets of the amplifier's testbench reach −95.9 mV (sample 5) and +87.5 mV (sample 1), so at the strobes we expect about −112 to +78 mV. We therefore take ±120 mV as the range over which the quantizer's thresholds are held and measured. Sixteen samples do not make a tail. A normal fit to them (mean +19.8 mV, sigma 47 mV, and 13 mV lower at the strobes) puts about 0.3% of parts more than 120 mV below vcm at the strobes, and only the low side costs threshold budget.

## Cost in swing

The OTA is linear over ±0.55 V a side around vcm, from 0.25 to 1.35 V (architecture, Levels). At full scale the integrator peaks at 0.86 V differential, 0.43 V a side, which leaves 0.12 V a side. An output common mode δ below vcm costs that margin twice on the low output. It moves the output down by δ directly, and it raises each quantizer threshold by about 2δ (design note on the StrongARM's threshold under mismatch), which raises the differential peak by 2δ and so each side by another δ. The threshold's own mismatch m adds m/2 a side. The low output at full scale is then

    vcm − 0.43 V − 2δ − m/2,

which stays at or above 0.25 V only while 2δ + m/2 ≤ 0.12 V. With the largest threshold offset of the 30-sample run (m = +44 mV) that allows δ of 49 mV, and with none, 60 mV. Sample 5, at about 109 mV below vcm at the strobes, would take the low output to 0.13 V at full scale and to 0.15 V at 0.9 of full scale, 120 and 95 mV beyond the linear range.

A common mode above vcm is benign. It lowers the thresholds by about 1.7 mV a mV, which shrinks the peak, so the high output rises by only about 0.15 mV a mV (1.24 V at δ = +87.5 mV).

The threshold rows of the StrongARM hold the threshold alone at ±120 mV against its 0.24 V budget. The swing is the tighter limit: the CMFB's offset under mismatch must stay within about −50 mV, or the thresholds must stop following the common mode, before full-scale conversions stay inside the OTA's linear range in every part. No converter run at full scale was made with a low-common-mode sample, so this is worked out from the figures above and not simulated.
