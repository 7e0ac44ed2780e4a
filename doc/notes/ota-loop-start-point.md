# ota_loop start point after the chopper

Once the fold chopper split the cascodes' sources (`cp`, `cn`) from the folding nodes (`fp`, `fn`), the `ota_loop` testbench lost its operating point on the extracted ss_ota at tt. ngspice's gmin and source stepping failed under signoff's settings (`ngbehavior=hsa`), and the transient operating point it fell back on had both outputs at 2 mV and the input pair off, so the testbench found no unity-gain crossing. The same netlist without `hsa` converged to the right point, and the schematic converged under `hsa`, so this was the Newton start and not the circuit.

The fix is a start point for `cp` and `cn` at vdd − 0.3 V, beside the one that `fp` and `fn` already had, and one for the output gates `gp` and `gn` at vdd − 1 V. The output gates follow `vbp` through the pseudo-resistors, which sits at 0.50, 0.80 and 1.08 V at slow_cold, tt and fast_hot, and a fixed 0.8 V there lost the operating point at slow_cold. A start point for the pair's gates and the sink side was not needed. With these the extracted OTA converges at all three corners (`signoff sim signoff/ss_ota.toml ota_loop`, commit f87b636), and so does the schematic.

`ota_residue` lost its operating point in the same way, at all three corners, once the CMFB capacitors moved (commit f87b636). The OTA testbenches `ota_residue`, `ota_dc`, `ota_noise`, `ota_offset` and `ota_cm` now carry the same start points as `ota_loop`.

When the triode chain from vbp to the output gates was cut from six devices to two (design note on the ringing after the strobe and the swap), `ota_loop` lost its operating point at slow_cold again, with gmin and source stepping and the transient operating point all failing. A start point of 0.5 V for `gp` and `gn` converged and 0.55 V did not, so vdd − 1 V (0.62 V) was now too far from vbp. The start point of the output gates is now 1.62·vdd − 2.12 V, which gives 0.50, 0.80 and 1.09 V at slow_cold, tt and fast_hot, and every OTA testbench that carried the old one has the new one.

That formula follows the signed-off corners only, where supply, process and temperature move together. At slow devices, 1.98 V and −40 °C it gives 1.09 V against a vbp near 0.86 V, and `ota_dc`, `ota_loop`, `ota_residue` and `ota_reset` found no operating point there. The start point is now the parameter gate_start: the signed-off configurations include benches/start_points.spice, which keeps the formula, and the crossed configuration sets it for each of its corners (0.86 V at ss_cold_high), from where all four converge.
