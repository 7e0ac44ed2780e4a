# ss_phase_gen: delay spread and supply current

The first cut used 150 um of res_high_po (0.35 um wide) on a 6 x 6 um MIM capacitor for the 8 ns delays. It gave 13.5 ns at typical, 21 ns at slow_cold and 9.9 ns at fast_hot (`signoff sim signoff/sound_step.toml phase_gen`). The ratio of slow to fast is about 2.2, from the resistor corner, the MIM corner and the slower receiving inverter, so we centred the typical value lower. With 78 um the delays are 7.8, 12.5 and 5.7 ns, and non-overlap is 3.4 ns at fast_hot. Each delay uses the rising edge of its own RC node, so ph2 and ph1 move together.

The supply current is 11.0 uA at typical, of which 8.6 uA charges the 300 fF load on each of the eight outputs. The phase generator alone thus exceeds the 10 uA shared with the switch drivers. A smaller load (the switch-driver inputs are a few fF each) would bring it down, and the budget must be revisited when the wiring is known.
