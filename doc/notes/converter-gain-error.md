# The converter's gain error at fast_hot

With the step control right (design note on the step control at fast_hot) the transistors still read +15.9 and −11.8 counts in the coarse loop at ±0.9 of full scale at fast_hot, and +8.7 and −6.2 at tt (tight whole conversions, converter run-time document). That is a gain error of about +0.11 % at fast_hot and +0.06 % at tt with an offset of one or two counts. The error model read within one count of ideal, so it lacked the effect.

## Where it comes from

Once the trim has matched the interstage gain to the DAC step, what is left as a gain error is the error of the DAC step's charge, D − X = g·r + 256·N·ε (design review M4). We looked at one integration at a time in a copy of the ph2_end testbench with +0.9 V at the input, each integration from reset (scratch deck at reltol 1e-4 with a 2 ns ceiling, ngspice through signoff's header, commit 6aff747). The table gives the step of u, the reference across Cs's bottom plates as ph2 ends, and the sampled input across them as ph1 ends.

| Corner | d = +1 | d = 0 | d = −1 | Reference at the bottom plates | Sampled input |
|---|---|---|---|---|---|
| tt | −149.751 mV | 450.210 mV | 1049.754 mV | 1199.790 mV | 900.000 mV |
| fast_hot | −149.394 mV | 450.216 mV | 1049.730 mV | 1199.764 mV | 900.000 mV |

An ideal integration gives −150, +450 and +1050 mV. Three effects account for most of the difference:

- The reference reaches the bottom plates 0.21 to 0.24 mV low, the drop of about 11 µA of reference current across the 20 Ω source resistance. The DAC step is then 0.018 to 0.020 % short.
- The ph2-end charge step follows d (odd part +0.084 count a cycle at tt and +0.147 at fast_hot, design note on the ph2_end testbench's step control). That shortens the DAC step by another 0.033 and 0.057 %.
- The step for d = 0 is 0.21 mV long at both corners, of which the constant part of the ph2-end step explains about half (0.09 and 0.13 mV). The rest, about +0.02 % of interstage gain, the trim takes out.

Together the first two give 256·47·ε of about 6 counts at tt and 9 counts at fast_hot at ±0.9 of full scale, against 7.5 and 13.9 counts of gain seen in the whole conversions. About 1.5 counts at tt and 5 counts at fast_hot are not explained by these single integrations. Each starts from reset with u near 0, where a conversion integrates around ±0.36 V, so the ph2-end step may depend on u as well as on d. That was not measured.

## Fix

The circuit is right, so the model gets both terms from the ph2_end testbench at the corner: the constant, odd and even parts of the ph2-end step (error model page) and the reference across the bottom plates as ph2 ends (`dac_ref_v`), which the DAC step uses in place of vref. The SAR keeps vref, because the same drop in its references moves the word by at most 0.1 count. The reference's input current and source resistance belong on the datasheet, since the gain follows their product.
