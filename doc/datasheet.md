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

The clock must run continuously, because the amplifier's switched-capacitor common-mode feedback is refreshed by the clock phases in idle too. After power-up, or after the clock was stopped, 16 idle cycles must pass before the first start. From discharged capacitors the common-mode feedback of the drawn OTA settles within 20 mV in 3.35 µs at −40 °C, 1.39 µs at 27 °C and 1.31 µs at 85 °C (`ota_cm_start`, extracted layout, work tree of commit 46efe2e), inside the 8 µs of 16 cycles, and a conversion started 16 cycles after an all-zero start reads +0.3 LSB at −40 °C (CI run of commit 8b12bef, before the CMFB replica was changed). A start during a conversion is ignored, and the earliest next start is one cycle after `done`.

The clock phases are made from `clk` by ss_phase_gen. ph2 (integrate) rises about 8 ns after the rising edge and falls at the falling edge. ph1e and ph1 (sample) rise about 8 ns after the falling edge. ph1e opens the summing-node side of Cs at the next rising edge and ph1 opens the input side about 2 ns later, which is the early bottom-plate sampling. The comparators strobe about 20 ns after the falling edge.

## Levels

All bias levels come from the reference, so the converter is ratiometric.

| Node | Level | Source |
|---|---|---|
| input and DAC common mode | 0.6 V | vrefp and vrefn average |
| vcm: amplifier outputs and summing nodes | 0.8 V | ss_ladder |
| vthp, vthn: quantizer thresholds | 0.98 V, 0.62 V | ss_ladder |
| SAR top-plate reset | 1.2 V | vrefp |

## Trim

The interstage gain G = Cs/Ci is trimmed by adding units of 5 fF to Ci, which is built of 392 fixed units of the same cell. The pins `trim3…trim0` are a two's complement code t, and 8 + t units are engaged, so 0000 is the middle of the range. A step of one unit changes G by 0.25 %, and the range is about ±2 %. A larger code lowers G. A tester picks the code from the seam step it measures in the words at the coarse transition beside 0 V, starting from code −8 and confirming the pick with one more measurement (trim document). On transistors at tt the procedure chose 0000, with a seam step of 0.0 counts there, so every transistor figure below is at code 0000.

## Results

The results, each with its limit, corners and the run that made it, are in the results table of the README. The amplifier ss_ota is drawn, and every converter and amplifier figure comes from its extracted layout (capacitance only) with the other blocks as schematics. The transistor conversions are at trim code 0000. Figures at four crossed corners (slow devices at high supply, fast devices at low supply, and passives against transistors) are on the crossed-corners page.

## Conditions of the benches

Every bench drives its supplies, reference, input and clock through a source resistance, the clock and logic inputs with 1 ns edges. The reference comes through 20 Ω, the input through 200 Ω on each side and the clock through 50 Ω. The logic runs in Icarus inside ngspice (d_cosim), and each control output drives the switch driver of its line in the analog blocks (ss_swdrv on the clocked lines and the tracking line, ss_swbuf on the other static lines). Schematics carry junction areas on every transistor and estimated wire loads (the capacitors named Cwire). The drawn ss_ota carries the capacitance extracted from its layout instead.
