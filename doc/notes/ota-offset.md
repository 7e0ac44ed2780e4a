# OTA input-referred offset

## Measurement

The `ota_offset` testbench holds ss_ota at unity gain in the integration phase. Ci is bridged at DC, so each output sits on its summing node, and the CMFB control node is held by the servo used in the other OTA testbenches. The output difference is then the input-referred offset. With the kit's mismatch on (`signoff sim signoff/sound_step.toml ota_offset --corner tt --samples 8`) it reads a sigma of 2.31 mV, from -2.89 to +3.14 mV. The nominal run reads below 1 nV at all three corners.

## Contributors

The kit's MOSFET mismatch is a threshold shift only, with a sigma of 3.36 mV um (nfet_01v8), 5.46 mV um (nfet_01v8_lvt) and 5.86 mV um (pfet_01v8) over the square root of W L mult. We reran the eight tt samples with the mismatch of every OTA device except one group scaled out. The `mult` parameter was set to 1e12 while `m` was kept, so the circuit itself was unchanged. The rms offsets over the eight samples were:

| Group | Devices | rms offset (mV) |
|---|---|---|
| fold sources | MPFP, MPFN | 1.93 |
| sinks | MSP, MSN | 0.73 |
| input pair | M1, M2 | 0.53 |
| PMOS cascodes | MPCP, MPCN | 0.07 |
| NMOS cascodes, output stage | | below 0.02 |
| all | | 2.16 |

This agrees with a hand estimate. Each fold source (18 um2) has a 1.38 mV threshold sigma, and its gm (132 uS at 10.7 uA) is about that of a pair device (129 uS), so it enters the input almost one to one.

## Enlarging the fold sources

Scaling W and L of the fold sources and of MPCM together, with the nfet_01v8 unit of the ibias mirrors (MB0, MB1, MB3, MT, MSP, MSN) at 4x area, gave:

| Fold source unit | ota_offset sigma at tt (mV) | ota_cm phase margin at tt |
|---|---|---|
| 3/1 (as drawn) | 2.31 | 68 deg |
| 6/2, 4x area | 1.30 | 48 deg |
| 12/4, 16x area | 0.88 | 24 deg |

The fold source gates and MPCM all sit on ncm, and the ncm pole is set by the gm of the MPCM diode over that gate capacitance. Area alone therefore trades offset for the common-mode loop, and the 16x area needed for the fold sources to drop below 0.5 mV leaves the CMFB unstable. The schematic was returned to its drawn sizes.

Note that the input pair alone gives 0.53 mV rms over these eight samples (up to 0.81 mV in sample 3), so the pair also has to grow for every sample to stay within 0.6 mV.

## Ways forward

- Degenerate the fold sources and MPCM with res_high_po. With gm R near 3 the fold contribution drops about four times while the ncm capacitance stays. The ncm pole still drops by 1 + gm R, and the 0.2 to 0.3 V drop has to come out of the fold source headroom, so vbpc must be lowered with a matching resistor in its diode. The resistor's own mismatch must then be checked.
- Run MPCM at a larger share of the fold current (a lower mirror ratio, with MCM, MCMR and MPB4 scaled to match). This raises the ncm pole in proportion to the diode current, and the CM loop gain stays the same.
- Move the CMFB to a small part of the fold current and bias the rest from a quiet, large-area mirror. Its fixed part must stay below the sink current (see "Switched-capacitor CMFB: loop pole, latch-up and mirror ratios", section Latched state with a fixed fold current).

## ota_cm stops at its 10 Hz check

`ota_cm` voids its run at tt, slow_cold and fast_hot with the drawn sizes, because its 10 Hz sign check reads -133, -145 and -115 deg. Its margin is still printed before the error (68, 68 and 67 deg). Two things were seen at tt. In run 2 the servo's 1 GH inductor resonates with the capacitance on the CMFB control node near 9 Hz, and the feedback phase is +47 deg at 10 Hz. From 100 Hz to 10 kHz the loop sits flat at 38 dB and -178 deg, which the check would also reject. Either the sign of `loop` in the testbench is wrong or the common-mode loop is positive at low frequency. This was not resolved.
