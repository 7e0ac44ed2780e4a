# Sound-step

Sound-step is a 14-bit extended-range analog-to-digital converter hard macro on SKY130 for the precision sensor input of a microcontroller. A first-order incremental switched-capacitor loop integrates the input for 64 cycles of a 2 MHz clock and counts the decisions of a three-level quantizer (coarse code N). The charge left on the integrator is then converted by a 10-bit SAR (fine code S), and the output word is D = 256·N + S − 512, one count being Vref/16384. Two SAR bits overlap the coarse code, so the coarse comparators may be off by tens of millivolts. A 4-bit trim of the integration capacitor sets the interstage gain so that the seam between the two codes stays within one LSB. Full scale is ±1 V differential, the supply 1.62 to 1.98 V and the temperature range −40 to 85 °C.

```
 vinp,vinn ──► ss_integrator ──── outp,outn ───┬──► ss_quantizer (2 × ss_strongarm) ──► hi, lo ──┐
 (Cs, Ci + trim, ss_ota, switches)             └─R─► ss_sar (CDAC + ss_sar_comp) ──► sar_q ──────┤
        ▲ d·Vref (refp, refn, short)                 ▲ bits                                       ▼
        └──────── dac_up, dac_dn, dac_zr ◄──────────┴─────────── ss_control (SystemVerilog) ◄────┘
 vrefp ─► ss_ladder ─► vthp, vcm, vthn              clk ─► ss_phase_gen ─► ph1, ph1e, ph2, stb
 ss_bias ─► ib_ota, ib_sar                            ss_control ─► code, dout14, ovr, done
```

## Results

RESULTS_TABLE

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which is printed at the end of every CI run.

Two commands set up a fresh machine and run the converter and the tests:

```
bash .ci/run          # installs what is missing, builds, tests and runs signoff on every configuration
make test             # netlists the cells, compiles the logic and runs the Python and RTL tests
```

`make convert` runs one conversion at +0.9 of full scale at the typical corner and prints its code. While designing, one bench at one corner is run with `signoff sim signoff/sound_step.toml BENCH --corner tt`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | ±1 V differential full scale, common mode 0.6 V ± 0.1 V |
| vrefp, vrefn | analog in | 1.2 V reference and its return |
| vdda, vssa | supply | 1.62 to 1.98 V analog supply |
| vccd, vssd | supply | 1.62 to 1.98 V digital supply |
| clk | in | 2 MHz, runs continuously (the amplifier's common-mode feedback is refreshed by it in idle) |
| rst_n, start | in | reset, and a one-cycle request that starts a conversion |
| trim3…trim0 | in | trim code of the interstage gain, two's complement, 0000 is the middle of the range |
| code15…code0 | out | D, two's complement |
| ovr | out | over-range |
| done | out | high for one cycle when code is valid, 76 cycles (38 µs) after start |

dout14, the saturated 14-bit word round(0.6·D), is computed by the logic and leaves the logic block only in the RTL, because no bench of the converter reads it.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells on nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 |
| `netlist/` | hand-written SPICE levels: ss_integrator, ss_quantizer, ss_sar, ss_analog, ss_digital (the logic through d_cosim) and sound_step |
| `rtl/` | ss_control in SystemVerilog, its self-checking testbench and reset test |
| `benches/` | ngspice decks and the command benches (`convert.py`, `logic.py`) |
| `sound_step/` | Python: the output word's equations and the conversion measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes |
