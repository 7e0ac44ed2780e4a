# Sound-step datasheet

Sound-step converts a ±1 V differential input to a 16-bit two's complement code D in 38 µs. The first 64 cycles of the 2 MHz clock run a first-order incremental switched-capacitor loop: the integrator adds half the input each cycle and subtracts half the reference whenever the three-level quantizer saw its output above +0.3·Vref or below −0.3·Vref. The sum of those decisions is the coarse code N. The SAR then converts what is left on the integrator, the residue u = 0.5·(64·Vin − N·Vref), over ±Vref into S. The output is

    D = 256·N + S − 512,   Vin = D·Vref/16384

so one count is 73.24 µV at Vref = 1.2 V. The specification's LSB is full scale over 2^14, 122.07 µV, which is 5/3 of a count. Every figure in LSB below uses that LSB.

## Operation

A conversion starts at the rising clock edge where `start` is high while the converter is idle. That cycle is cycle 0 and `done` is high during cycle 76.

| Cycle | What happens |
|---|---|
| idle, 0 | Ci is shorted; Cs samples the input on ph1; the SAR bottom plates are parked by the p-to-n short and its top plates held at vrefp |
| 1 | first integration, with no reference subtracted |
| 2 to 64 | integration on ph2 with d·Vref subtracted, d taken from the quantizer's decision in the cycle before |
| 65 | the SAR bottom plates track the integrator outputs through 10 kΩ; the top plates open first at the end |
| 66 to 75 | one SAR decision a cycle, most significant bit first |
| 76 | `done`; code, dout14 and ovr are valid |

The amplifier is chopped once per conversion. The logic raises its chop request in cycle 32, and ss_chop swaps the amplifier's inner choppers about 64 ns after that cycle's strobe at 27 °C (49 ns at fast_hot, 93 ns at slow_cold, `ota_swap`), once the quantizer has latched, and the input chopper about 1 ns later. Cycles 1 to 32 therefore integrate the amplifier's offset with one sign and cycles 33 to 64 with the other, and the request stays high through the residue and SAR cycles so that nothing swaps again before the SAR has decided. It falls in cycle 76, and the choppers swap back in idle.

## Timing

| Parameter | Value |
|---|---|
| clock | 2 MHz, continuous, 1 ns edges |
| conversion | 76 cycles from the edge that takes `start` to `done`, 38 µs |
| throughput | one conversion every 77 cycles (38.5 µs) at most, since a start is taken only in idle |
| `start` | sampled at the rising clock edge, ignored while a conversion runs |
| outputs | code, dout14 and ovr are registered at the edge that raises `done` and hold until the next conversion's |

The clock phases are made from `clk` by ss_phase_gen. ph2 (integrate) rises about 8 ns after the rising edge and falls at the falling edge. ph1e and ph1 (sample) rise about 8 ns after the falling edge. ph1e opens the summing-node side of Cs at the next rising edge and ph1 opens the input side about 2 ns later, which is the early bottom-plate sampling. The comparators strobe about 20 ns after the falling edge.

## Power-up

The clock must run continuously, because the amplifier's switched-capacitor common-mode feedback is refreshed by the clock phases in idle too. After power-up, or after the clock was stopped, 16 idle cycles must pass before the first start. From discharged capacitors the common-mode feedback of the drawn OTA settles within 20 mV in 3.35 µs at −40 °C, 1.39 µs at 27 °C and 1.31 µs at 85 °C (`ota_cm_start`, extracted layout, work tree of commit 46efe2e), inside the 8 µs of 16 cycles, and a conversion started 16 cycles after an all-zero start reads +0.3 LSB at −40 °C (CI run of commit 8b12bef, before the CMFB replica was changed). A start during a conversion is ignored, and the earliest next start is one cycle after `done`.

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
| dout13…dout0 | out | dout14, round(0.6·D) saturated to −8192…8191, two's complement |
| ovr | out | over-range |
| done | out | high for one cycle when code, dout14 and ovr are valid, 76 cycles (38 µs) after start |

## Levels

All bias levels come from the reference, so the converter is ratiometric.

| Node | Level | Source |
|---|---|---|
| input and DAC common mode | 0.6 V | vrefp and vrefn average |
| vcm: amplifier outputs and summing nodes | 0.8 V | ss_ladder |
| vthp, vthn: quantizer thresholds | 0.98 V, 0.62 V | ss_ladder |
| SAR top-plate reset | 1.2 V | vrefp |

## Trim

The interstage gain G = Cs/Ci is trimmed by adding units of 5 fF to Ci, which is built of 392 fixed units of the same cell. The pins `trim3…trim0` are a two's complement code t, and 8 + t units are engaged, so 0000 is the middle of the range. A step of one unit changes G by 0.25 % and the seam step by 0.64 counts, and the range is about ±2 %. A larger code lowers G.

The code is found on a tester by the trim procedure (`find_code` in `sound_step/trim.py`, described on the trim page). It reads words at eight DC inputs on either side of the coarse transition beside 0 V (11.43 mV), four sub-count offsets on each side, and takes the seam step from their means. It starts at code −8, picks a code from that step and the designed sensitivity, confirms it with a second reading, fits a line through its readings and reads the code nearest the line's zero before taking it. It takes two to four readings, 16 to 32 conversions, and about a millisecond of converter time. The procedure is run at 27 °C and 1.8 V, and the code is then held over temperature and supply.

TRIM_FIGURES

## Results

Every figure in the table below comes from the CI run named under it. "Transistors" is the whole converter or its block in ngspice, with ss_ota as its extracted layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. "Model" is the error model (model page), which takes every parameter from block runs at the same corner in the same bench. "Routed layout" is the stock OpenROAD flow of ss_control, timed with its extracted parasitics. Rows marked (own) are the project's checks of its design review and its blocks, the others are the specification's. Limits are the specification's. Figures at four crossed corners are on the crossed-corners page.

RESULTS_TABLE

RESULTS_NOTES

## Plots

![INL and DNL of the model after trim](plots/model_linearity.png)

![Seam step before and after trim over 40 mismatch samples, model](plots/model_seam.png)

![Input-referred noise by source at 85 °C, model](plots/model_noise.png)

![Loop gain of the extracted ss_ota](plots/ota_loop.png)

![ss_ota layout](plots/ss_ota_layout.png)

![ss_control after the stock OpenROAD flow](plots/ss_control_layout.png)

PLOT_NOTES

## Conditions of the benches

Every bench drives its supplies, reference, input and clock through a source resistance, the clock and logic inputs with 1 ns edges. The reference comes through 20 Ω, the input through 200 Ω on each side and the clock through 50 Ω. The logic runs in Icarus inside ngspice (d_cosim), and each control output drives the switch driver of its line in the analog blocks (ss_swdrv on the clocked lines and the tracking line, ss_swbuf on the other static lines). Schematics carry junction areas on every transistor and estimated wire loads (the capacitors named Cwire). The drawn ss_ota carries the capacitance extracted from its layout instead.
