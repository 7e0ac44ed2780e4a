# OTA chopper

The amplifier is chopped once per conversion. Cycles 1 to 32 integrate with ss_ota in its direct state and cycles 33 to 64 in its crossed state, so the input-referred offset enters the charge on Ci with opposite signs and cancels, as in Chapter 3 of the thesis *A 110-nm Extended-Range Data Converter for Three-Axis Capacitive MEMS Accelerometer*. The state then holds through the residue and SAR cycles, and returns to direct in the last cycle, where Ci is shorted.

## Where the switches are

Three choppers sit inside ss_ota at nodes that hardly move. None sits at the output pins, so the outputs never cross over and the loops see no switch in series with Ci or the load.

| Chopper | Nodes | Level | Devices | Gates |
|---|---|---|---|---|
| input | inp, inn to the pair's gates g1, g2 | 0.8 V | XCHI1 to XCHI4, nfet_01v8_lvt 60/0.15, 4 fingers | chd (direct), chx (crossed) |
| fold | folding nodes fp, fn to the PMOS cascode sources cp, cn | 1.4 V | XCHF1 to XCHF4, pfet_01v8 10/0.15 | chop low (direct), chop_b low (crossed) |
| sink | sink drains sp, sn to the NMOS cascode sources np, nn | 0.3 V | XCHS1 to XCHS4, nfet_01v8 5/0.15 | chop_b (direct), chop (crossed) |

The signal passes the input and the fold chopper, so it is swapped twice and keeps its sign. The pair is swapped once against its own offset (by the fold chopper), and the fold sources and the sinks are each swapped once against theirs, which covers all three groups of the offset budget (fold sources 1.93 mV rms, sinks 0.73, pair 0.53). The cascode part of the split compensation (XCCFP, XCCFN) returns to cp and cn, after the fold chopper, so the compensation is never swapped.

The input switches are 60 um wide because at slow_cold with the summing nodes at 0.9 V a 10 um switch conducts only in weak inversion and costs 19 deg of margin (note on the input chopper switch).

ss_ota also brings out the CMFB sense plates (cmsp, cmsn), which the integrator ties to outp and outn, and the preset pin pre of XMPRE, which the integrator holds low (note on the CMFB preset).

## Sequence

The logic raises `chop` in cycle 32 and drops it in cycle 76, in idle and in reset. ss_chop (between ss_control's line and ss_integrator) retimes the rising request on a copy of the strobe delayed by about 80 ns, so the swap comes after the quantizer has latched the decision of cycle 32 and after the comparators' kickback has settled, and about 170 ns before ph2 of cycle 33. A falling request clears the chopper at once.

| ss_chop pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply |
| req | in | `chop` from ss_control through its ss_dbuf |
| stb | in | strobe from ss_phase_gen |
| chop, chop_b | out | fold and sink chopper gates |
| chd, chx | out | input chopper gates, direct and crossed |

At the swap the fold and sink choppers move first, with complementary gates. The input chopper follows about 1 ns later: chd falls while chx rises, one inverter apart, so it breaks before it makes and the feedthrough of the two pairs cancels. The gates therefore stay on the summing nodes while the inner nodes jump, and they float only for the input chopper's own gap of about 70 ps. The plan's section Chopping (Sound-step architecture) has the input chopper open first and close last, which would leave the gates floating for the whole inner swap; we keep them on the summing nodes instead.

| Figure (ota_swap, work tree) | tt | slow_cold | fast_hot |
|---|---|---|---|
| strobe rise to swap (ns) | 63.7 | 92.7 | 48.9 |
| swap to the next ph2 (ns) | 174.3 | 138.2 | 192.1 |
| fold and sink choppers to the input chopper (ns) | 0.94 | 1.38 | 0.72 |
| chd falling to chx rising, at mid-supply (ns) | 0.07 | 0.21 | 0.02 |
| step of the held output at u = +0.88 V (count) | +0.041 | +0.018 | +0.037 |
| step at u = 0 (count) | 0.000 | 0.000 | 0.000 |
| step at u = -0.88 V (count) | -0.041 | -0.018 | -0.041 |

One count of u is 2.34 mV. `ota_swap` holds u on 2 pF Ci with 1 pF Cs per side, built from the unit cell as in ss_integrator, with the real ss_chop, ss_phase_gen and comparators, and compares each swap with a run whose request stays low. The residual step follows u, about 0.05 count per volt, from the summing-node difference that remains at the swap. At slow_cold ph2 rises 12.5 ns after the clock edge, so the testbench runs to 5.64 us, past that ph2.

## Phase margins

All figures are from the schematic with estimated wire loads (`signoff sim signoff/sound_step.toml BENCH --corner C`, work tree, 60 um input switches and 10 x 10 um refresh capacitors). The loop benches print both chop states. They read the same to the last digit without mismatch, because the two states are mirror images. The first cut, without choppers, read 62.4, 63.5 and 61.9 deg for ota_pm and 55.3, 56.7 and 54.7 deg for ota_residue_pm, so the choppers cost well under a degree at 0.8 V.

| Row | Case | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ota_pm | summing nodes at 0.8 V | 62.3 | 63.6 | 61.9 |
| ota_pm_sum_cm (own) | summing nodes at 0.7 V | 62.7 | 64.3 | 62.3 |
| ota_pm_sum_cm (own) | summing nodes at 0.9 V | 61.9 | 59.2 | 61.5 |
| ota_residue_pm | summing nodes at 0.8 V | 55.4 | 57.0 | 55.0 |
| ota_residue_pm_sum_cm (own) | summing nodes at 0.7 V | 55.9 | 57.8 | 55.4 |
| ota_residue_pm_sum_cm (own) | summing nodes at 0.9 V | 55.0 | 52.5 | 54.6 |
| ota_cm_pm | integration phase | 67.9 | 67.4 | 67.0 |
| ota_cm_pm | sampling phase | 70.1 | 70.5 | 69.4 |
| ota_cm_pm | residue cycle (the row's figure) | 65.9 | 65.6 | 65.0 |

## Offset

`ota_offset` holds the amplifier at unity gain in each chop state and prints both offsets and their mean, which is what a conversion keeps. Over the eight mismatch samples at tt (`--samples 8`, work tree):

| Sample | chop 0 (mV) | chop 1 (mV) | mean (mV) | mean (LSB) |
|---|---|---|---|---|
| 1 | +1.041 | -0.919 | +0.061 | +0.50 |
| 2 | -2.886 | +3.069 | +0.092 | +0.75 |
| 3 | -0.526 | +0.446 | -0.040 | -0.33 |
| 4 | +3.111 | -3.007 | +0.052 | +0.43 |
| 5 | -1.134 | +1.315 | +0.091 | +0.74 |
| 6 | +3.136 | -3.084 | +0.026 | +0.21 |
| 7 | +0.059 | -0.124 | -0.032 | -0.27 |
| 8 | -2.595 | +2.371 | -0.112 | -0.92 |

The means do not cancel to zero because the PMOS cascodes and the output stage sit after the fold chopper, so their offset (0.07 mV rms in the offset note) is not swapped. The fast estimate of the converter's offset is the mean plus the swap step. The swap step under mismatch was not run; the whole-converter run (`convert_zero`) is the check.
