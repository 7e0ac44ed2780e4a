# ss_sar_comp: preamp gain and noise

With 330 kOhm loads the preamp gain was 7.2 at typical, below the target near 10 (DC sweep of the preamp with a 2 uA bias). We raised the loads to 410 kOhm (412 um of 0.35 um res_high_po). The gain is now 8.2 to 9.2 at typical, 9.4 to 10.7 at slow_cold and 6.9 to 7.7 at fast_hot over 0.6 to 1.45 V of input common mode.

The `.noise` estimate of the preamp alone, integrated from 1 kHz to 10 GHz and divided by the DC gain, was 330 uVrms at fast_hot (85 C), above the 300 uVrms target. A 50 fF MIM capacitor on each output limits the bandwidth and brings it to 134 uVrms at typical and 180 uVrms at fast_hot. The latch noise divided by the gain adds to this. The preamp still settles for more than 10 time constants before the strobe. These are estimates from `.noise`, because ngspice devices are silent in transient.
