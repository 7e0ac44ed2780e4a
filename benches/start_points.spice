* Operating-point start of the OTA's output gates for the OTA testbenches
* gp and gn follow vbp through the triode chain, and the operating point converges only from near it
* (0.50 V converged at slow_cold and 0.55 V did not). Over the signed-off corners vbp moves by about
* 1.6 V a volt of supply, because process and temperature move with the supply there.
.param gate_start = {1.62*vdd - 2.12}
