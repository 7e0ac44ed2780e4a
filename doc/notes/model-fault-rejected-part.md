# Planted SAR fault not counted as caught

In the CI run of commit ea88083 the planted fault sar_bit_short (SAR bit 7 drawn with 64 units on the P side) made the trim procedure reject the converter at every corner, because the seam step read +54.4 counts at code −8, beyond any trim. The `model` bench then stopped with an error, so model_dnl had no value. The sign-off counts a fault as caught only when a row goes from met to missed, and a row with no value is neither, so the fault check failed.

## Cause

The bench treated a rejected part as a failure of the bench and not as a failing part.

## Fix

A part that the procedure rejects keeps code 0000, as an untrimmed part would, its figures are printed and judged, and it never counts toward model_seam. The bench prints `trim_rejected`. On the faulty copy at tt the bench then read INL 23.0 LSB, DNL −1 and 0 of 40 samples within the seam row, and on the design the same figures as in CI (`signoff sim signoff/sound_step.toml model --corner tt`, model). `test_bench_keeps_a_rejected_part_at_code_0000` covers it.
