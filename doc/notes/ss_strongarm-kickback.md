# ss_strongarm: threshold shifted by kickback

The first cut had lvt inputs of 4/0.5 and a 2 um tail switch. With the integrator output modelled as 1 kOhm and 1 pF and the taps taken from ss_ladder, a slow ramp of u from 340 to 400 mV at typical (a copy of the strongarm testbench run by ngspice with `.option trtol=1`) put the threshold at 370 mV instead of 360 mV. When the strobe rises, the tail node falls by about 0.6 V and pulls every gate through its Cgs. The device at 0.98 V is in strong inversion and takes most of that charge. On the signal side it sits on a node of about 1 pF, on the reference side on the 2.5 pF tap, so inp is kicked down by about 10 mV against 4 mV on vthp and side b wins early. With stiff sources on all four inputs the same circuit decided at about 360 mV.

We halved the input devices to 2/0.5 and made the tail switch 0.5/0.15, which slows the tail swing. The threshold is now 363.7 mV at all three corners. From the kit's lvt mismatch coefficient (5.46 mV um) we expected a random offset of about 8 mV (sigma) in u. The mismatch run of the threshold testbench later read 18 mV (design note on the StrongARM's threshold under mismatch), which the SAR overlap still absorbs. The kickback still depends on the capacitance of the integrator output, so the quantizer threshold in the converter will differ from this bench by a few mV.

The SR latch was first two NAND gates on oa and ob. Their input load depends on the state held, so every decision saw unequal loads. Inverters now sit between oa, ob and a NOR latch, so both nodes carry the same load whatever q is.
