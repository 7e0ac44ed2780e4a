# Chopper swap during the comparators' kickback

With the choppers moving 18 ns after the strobe rose, `ota_swap` at tt (work tree) read a step of the held output of +0.276 count at u = +0.88 V, 0.000 at 0 V and -0.280 at -0.88 V, against 0.25 allowed. The step did not depend on the size of the input switches (W = 20 and 60 um gave the same figure), nor on the simulator's tolerance (reltol 1e-4 and 1e-5 gave 0.278 and 0.277 count).

A comparison of the swap run with a run that keeps the request low showed the cause. When the strobe rises, the two StrongARM comparators kick the outputs by a charge that follows the held output, and 18 ns later the amplifier had not yet settled: its gates still differed by 1.3 mV. The input chopper then moves each gate, with about 1 pF of channel capacitance, from one summing node to the other, and carries that difference across as charge. The amplifier settles back to the same summing-node voltages, so the charge stays as a step of the output, about 1 fC or 0.65 mV here.

Fix: the retiming delay in ss_chop is about 80 ns at tt, so the kickback has settled when the gates move, and the lag between the fold and sink choppers and the input chopper is cut from 2.2 to about 0.6 ns, which shortens the time in which the loop runs with the wrong sign. The figures after the fix are in the design note on the chopper.
