# Step control at fast_hot

The converter benches ran every corner at trtol 7, reltol 1e-3 and xmu 0.45 with a 10 ns step ceiling, trusted on 8-cycle windows that agreed with the tight settings within 0.2 count. Over a whole conversion at fast_hot they did not. Each conversion now prints the held differential output at the end of cycle 64 and the word that an ideal SAR makes of it, so a code error splits into the coarse loop's part and the SAR's part. The runs below are scratch runs of the bench's own functions on commit 6aff747 (`signoff sim` of a scratch configuration, trim code 0 at fast_hot and −1 at tt and slow_cold, as the model picks them), on the transistors with ss_ota extracted.

| fast_hot, +0.9 / −0.9 of full scale | Code | Coarse loop off ideal (counts) | SAR off an ideal SAR of the held output | CPU a conversion |
|---|---|---|---|---|
| reltol 1e-3 (the old fast runs) | 12296 / −12312 | +7.99 / −4.89 | +1 / −19 | 336 / 356 s |
| reltol 1e-4, otherwise the same | 12303 / −12300 | +15.63 / −11.55 | 0 / 0 | 935 / 944 s |
| tight: trtol 1, reltol 1e-4, xmu 0.5, 0.2 ns breakpoints | 12303 / −12300 | +15.93 / −11.83 | 0 / 0 | 1591 / 1595 s |

At reltol 1e-3 charge wanders on the nodes that hold it, the integrator's summing nodes and the SAR's floating top plates, and the errors grow with the speed of the devices. At −0.9 the SAR alone misread its residue by 19 counts. At reltol 1e-4 both parts agree with the tight run to within 0.3 count of the held output and the codes are equal. trtol 1 with reltol 1e-3 did not converge on the right answer either: it moved the chopper swap into the integration of cycle 32 (design note on the retiming flip-flop).

Fix: fast_hot runs at reltol 1e-4 and the other corners keep 1e-3 (`FAST_BY_CORNER` in the convert bench), which costs 2.8 times the CPU at that corner only. Every bench forces 0.5 ns steps from the chop request to past the swap. At tt and slow_cold the old settings read the tight codes at ±0.9 of full scale to within one count (the converter run-time document lists every comparison, and `make reference` and `make reference-finer` rerun them).

The tight runs also show that the circuit itself carries a gain error at fast_hot, +15.9 and −11.8 counts in the coarse loop, which the error model did not have (design note on the converter's gain error).
