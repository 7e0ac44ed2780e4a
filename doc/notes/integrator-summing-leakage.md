# Leakage of the off switches on the summing nodes

A leak across Ci that follows the held output would act as a loss in the integrator and move the code in proportion to the sum of u over the conversion. The switches on each summing node are the charge-transfer switch (ss_tg, to Cs's top plate) and the reset switch (ss_tg, through the 48 kOhm poly resistor to the output). In the sampling phase the reset switch has the output's half of u across it, up to 0.43 V, with its gates at the rails.

We measured the current into a summing node held at 0.8 V through an off ss_tg and an off ss_tg_in while the far terminal swept 0.35 to 1.25 V (DC sweep, ngspice through signoff's header, scratch deck, fast_hot and tt). At fast_hot the current sits at 1.19 pA and moves by less than 0.1 pA over the sweep, which is the junction and gmin floor rather than channel leakage, because the NMOS gate is at least 0.35 V below either terminal and the PMOS gate at least 0.7 V above. At 0.1 pA across 0.43 V a 2 pF Ci loses 2.5·10⁻⁸ of its charge a cycle, far below a count over 64 cycles, so leakage does not explain the gain error at fast_hot.
