# ss_ota layout

ss_ota is drawn by one Magic script, `layout/ss_ota.tcl`, and `make layout` turns it into `build/layout/ss_ota.gds`. Every transistor, capacitor and resistor comes from the PDK's own generators in Magic (`sky130::sky130_fd_pr__nfet_01v8` and friends, `cap_mim_m3_1`, `res_high_po_0p35`). The wiring is plain paint. The device sizes are variables at the top of the script, copied from `cells/ss_ota.sch`, so a change of size in the schematic is a change of one line there.

## Floorplan

The cell is 370 × 95.6 µm (35,468 µm², `ss_ota.area_um2`). All wiring between devices runs in one channel of horizontal metal 3 tracks across the middle, one track a net, with every net labelled on its track. The n-channel devices sit in a row below the channel and the p-channel devices in a row above it. Each transistor is one finger with its own three risers: the bottom row comes up to the channel on metal 2 and the top row comes down on metal 4, so that risers from the two rows can never touch. The script stops with an error if two risers of different nets on the same layer would meet.

```
 +--------------------------------------------------------------------------------------+
 | [bias p | n-well] [pseudo-resistor chains] [fold src | chopper | pcas | p out | sw]    |  caps, outp side
 | ===================== metal 3 channel, one track per net ======================== |
 | [bias n] [sinks | chopper | tail | in chopper | input pair | ...] [ncas | n out | CMFB] |  caps, outn side
 |   res_high_po  RCMR          res_high_po  RCM                                          |
 +--------------------------------------------------------------------------------------+
```

From left to right, the bottom row holds the bias devices, the sinks, the sink chopper, half of the tail, the input chopper, the input pair, the other half of the tail and input chopper, the n-channel cascodes and output devices, and the CMFB control, preset and switches. The top row holds the bias p-channel devices in a well of their own, the two pseudo-resistor chains (n-channel, in a substrate ring), and then one well with the CMFB's fold replica, the fold sources, the fold chopper, the p-channel cascodes, the output devices and the CMFB's p-channel switches. The fold sources sit as close over the input pair as the chains allow, so `fp` and `fn` stay short.

The capacitors are at the right end: those of the outp side (CSP, CCP, CCFP, CCMP, CLSP) above the channel and those of the outn side mirrored below it. The CMFB's capacitors come first, next to their switches, and `cmc` has the lowest track (see the design note on the CMFB recovery of the drawn OTA). The two 108 µm poly resistors lie along the bottom edge and reach the channel on metal 4.

Every row has its own tap ring: n-taps around both wells, tied to `vdda`, and p-taps around the bottom row and around the chains, tied to `vssa`. A substrate ring surrounds the whole cell. Without the inner rings Magic's LU.2 check found n-diffusion more than 15 µm from a p-tap.

## Matching

| Group | Arrangement |
|---|---|
| Input pair XM1/XM2 | 10 + 10 unit fingers (W = 10 µm, L = 2.5 µm) in ABBA order, common centroid, one dummy each end |
| Input chopper XCHI1-4 | two either side of the pair, mirrored (XCHI1/XCHI4 on the g1 side, XCHI3/XCHI2 on the g2 side) |
| Fold sources XMPFP/XMPFN | 6 + 6 units interleaved, dummies at both ends, the CMFB's fold replica XMPCM beside them |
| Sinks XMSP/XMSN | 3 + 3 units interleaved, dummies at both ends |
| Fold and sink choppers | four switches in direct, crossed, crossed, direct order next to the devices they swap |
| Cascodes and output devices | PNNP order in both rows |
| Compensation, level shift and CMFB capacitors | the outp and outn sets mirrored about the channel |

The dummies have gate, source and drain on their rail, so LVS drops them. LVS merges the unit fingers back into the schematic's devices (`XM1` with W = 100 µm and nf = 10 becomes ten fingers of 10 µm).

## Extracted results

`signoff run signoff/ss_ota.toml` on the work tree at commit f87b636 passed DRC (the KLayout deck and Magic's full rules), LVS, extraction and both planted faults. The extracted netlist (capacitance only) carries 1703 fF of wiring capacitance (`ss_ota.wiring_fF`), most of it on the supplies. The signal nodes carry the following, coupling to other nets included.

| Net | fF | Net | fF |
|---|---|---|---|
| fp, fn | 105, 97 | outp, outn | 125, 122 |
| cp, cn | 90, 94 | gp, gn | 97, 88 |
| xp, xn | 102, 108 | cmc | 30 |

The bottom plates of CCF, CCM, CLS and CCP add to cp, xp, gp and cmc. The schematic puts the top plate of each capacitor on the output side, and the layout has to follow it.

The integration-phase phase margin comes from the `ota_loop` testbench on the extracted OTA, loaded by both comparators (ss_strongarm schematics), with the chopper held in its direct state. The schematic figures are from the same testbench on the schematic without estimated wire loads (`--schematic`, commit f87b636).

| Corner | Extracted layout (°) | Schematic (°) |
|---|---|---|
| tt | 56.9 | 62.0 |
| slow_cold | 57.1 | 61.5 |
| fast_hot | 56.1 | 61.6 |

The limit is 55°. The extracted layout costs about 5° against the bare schematic.

In the residue cycle (`ota_residue`, driving the SAR array, `signoff sim signoff/sound_step.toml`, commit 6baf419) the extracted OTA reads 49.8° at tt, 49.9° at slow_cold and 49.1° at fast_hot against a limit of 45°.

## First floorplan

The first DRC- and LVS-clean layout (commit 416c90d) placed the p-channel devices in order of function from the left and the CMFB switches at the left end, far from their capacitors. Its tracks for `fp`, `cp` and `xp` ran about 200 µm and carried 116 to 132 fF each, and `ota_loop` at tt read 54.2° on the extracted netlist, below the 55° limit (run by hand in signoff's run folder, with the start points that the testbench has since gained). Removing the extracted wiring from one group of nets at a time showed where it went: xp and xn cost 2.9°, fp to cn 2.9°, gp and gn 2.6°, the CMFB nodes 1.4°, and the outputs nothing. Moving the fold sources over the input pair and the CMFB switches beside their capacitors halved those tracks and brought the margin to 57.6°. Moving the CMFB capacitors ahead of the compensation capacitors later cost 0.7° of that.

Two DRC findings on the way are worth knowing. The via stacks that bring the lower capacitors' plates down to metal 2 must clear the MIM's metal 3 bottom plate by 1.2 µm (capm.2b and capm.11), not the 0.3 µm of plain metal 3. A track narrower than the via pads on it leaves a notch between two pads of the same net, which both decks count as a metal 3 spacing error, so the tracks are as wide as the pads (0.5 µm).
