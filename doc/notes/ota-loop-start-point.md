# ota_loop start point after the chopper

Once the fold chopper split the cascodes' sources (`cp`, `cn`) from the folding nodes (`fp`, `fn`), the `ota_loop` testbench lost its operating point on the extracted ss_ota at tt. ngspice's gmin and source stepping failed under signoff's settings (`ngbehavior=hsa`), and the transient operating point it fell back on had both outputs at 2 mV and the input pair off, so the testbench found no unity-gain crossing. The same netlist without `hsa` converged to the right point, and the schematic converged under `hsa`, so this was the Newton start and not the circuit.

The fix is a start point for `cp` and `cn` at vdd − 0.3 V, beside the one that `fp` and `fn` already had. A fuller set (the pair's gates, the sinks, the chopper's sink side and the output gates) converged at tt but failed at slow_cold, so only the two cascode-side nodes were added. With them the extracted OTA and its schematic both converge at tt, slow_cold and fast_hot (`signoff sim signoff/ss_ota.toml ota_loop`, work tree at commit 40be847).
