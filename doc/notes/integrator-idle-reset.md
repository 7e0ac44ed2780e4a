# Idle reset pulled the vcm tap

The first integrator netlist held reset by shorting Ci and also switching both summing nodes to vcm. With Ci shorted the summing nodes are the amplifier's outputs, so the second pair of switches tied both outputs to the ladder's vcm tap. The output stage then drove the tap, and the OTA's `ota_cm_start` run moved vcm by +161 mV at tt and +47 mV at slow_cold, which also shifts the CMFB reference and the quantizer's middle level.

Fix: reset shorts Ci only. The switched-capacitor CMFB keeps running in idle on the free-running phases, so it sets the outputs, and through the short the summing nodes, to vcm. `ota_cm_start` measures recovery in this configuration.
