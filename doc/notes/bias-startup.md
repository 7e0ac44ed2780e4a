# ss_bias start-up timing

With the 1 us supply ramp, the core reaches its final current while the supply is still ramping, so `bias_startup` read 0.006 us at tt and 0.0003 us at fast_hot. signoff took those values for a missing unit prefix. The bench now ramps the supply in 20 ns, so the figure times the start-up itself: 0.18 us at tt, 1.23 us at slow_cold and 0.13 us at fast_hot. The start-up kick node is held low for the last 10 us of the run, and the output current moves by under 0.2% at every corner, so the start-up does not disturb the running core.
