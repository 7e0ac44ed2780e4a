# Trim of the interstage gain

The interstage gain G = Cs/Ci sets how the SAR's fine code joins the coarse count. Cs is 200 units of 5 fF and Ci is 392 fixed units plus 8 + t trim units, where t is the two's complement code on `trim3…trim0`, so G is exactly 0.5 at t = 0 when every unit is equal. If the fine part is off by a fraction e, the word D rises with a slope of 1 + e between coarse transitions and jumps by −256·e counts at each of them. That jump is the seam step, and the trim makes it smaller than one LSB (5/3 count). One code adds one unit to the 400 of Ci, so it moves the seam step by 256/400 = 0.64 counts (0.38 LSB), and a larger code lowers G. The range of −8 to +7 covers G from 2.0 % high to 1.7 % low.

A tester sees only D, so the procedure finds the code from words read on either side of one coarse transition. It is `find_code` in the `sound_step.trim` module, which calls the tester (or a bench) once for each measurement with its inputs and one trim code.

## The transition

We use the transition beside 0 V where the coarse count N steps from 0 to 1. Below it none of the decisions of cycles 1 to 63 is taken. The one of cycle 63 is the first to fire, once 63 half-steps of the input reach the upper threshold, so the transition lies at 0.36 V/31.5 = 11.43 mV (156 counts at Vref = 1.2 V). The bench finds it by bisection on the ideal loop in `sound_step.digital`. A quantizer threshold off by δ moves it by δ/31.5, and the converter's input offset moves it by the offset itself. Its position is not needed exactly, because both points only have to lie on either side of it.

## One measurement

A measurement reads two points at one trim code, each the mean of four conversions:

| Point | Inputs |
|---|---|
| below | transition − 48 counts (3.52 mV), plus 0, ¼, ½ and ¾ of a count |
| above | transition + 48 counts, plus the same four offsets |

The four offsets are there because a conversion without noise is quantized to a whole count, and their mean reads the point to a quarter count. The 48 counts leave room for a threshold 47 mV off together with an input offset of 16 LSB (2 mV), and they keep both points well inside the coarse step of 256 counts on either side.

The difference Δ of the two means holds the slope between the points as well as the step. With the points 96 counts apart, Δ = 96·(1 + e) − 256·e, so the step is

    step = 256·(Δ − 96)/(256 − 96)

in counts, taking the slope from the same e as the seam. Each point is read in grains of a quarter count, so the step reads in grains of 0.4 counts. A step beyond 16 counts, a gain 6 % off, stops the procedure, because it means the points do not straddle one transition or the conversions are not working.

## Picking and confirming the code

1. Measure the step at the code farthest from the expected one, with two offsets a point (0 and ½ of a count, four conversions). With the expected code 0 that is −8, where G is 2 % high, so the step is large and its sign is sure.
2. Pick the code that the designed sensitivity of 0.64 counts a code puts nearest to zero step, t = −8 − step/0.64. A target more than one code outside −8 to +7 fails the part. When the pick lies less than four codes from −8, the far code is read again at ¼ and ¾ of a count, which completes its four offsets, and the pick is taken again from the full reading.
3. Measure the step at the picked code. When the two codes are four or more apart, the step must have moved by 0.64 counts a code within a factor of 1.5 either way. Otherwise the procedure stops, since the points most likely missed the transition or the trim pins are not reaching the bank.
4. Fit a line through every reading so far, in 1/(1 − step/256) against the code. That quantity is the fine part's gain, which is 400/(400 + u·t) times its error for a trim unit u, so it is straight in the code whatever u is. The far code's large step then weighs against the grain of the reading near zero.
5. Read the code nearest the line's crossing, if it has not been read, and fit again, at most three times. Keep the read code nearest the crossing.

A reading is good to a grain, so a rule that keeps the smaller of two neighbouring readings settles one code from the best whenever both sit near half a code. In the error model that left seam steps of up to 0.86 count and closed one-count dout14 codes (design note on the trimmed seam and DNL). The line uses the far reading as well, and on a synthetic converter with a trim unit 10 % off the chosen code's seam is never more than 0.26 count worse than the best code's.

The far reading only fixes the sign, the first pick and one end of the line, so its half-count offsets cost little. Its grain of 0.8 counts at eight codes from the crossing moves the line's zero by about a tenth of a code, while every reading near zero keeps the quarter count. We compared both versions on the error model's 40 mismatch samples, with the block runs at the trim condition of two `model` runs on commit c252e01 (`signoff sim signoff/sound_step.toml model --corner fast_hot` and `--corner tt`) and a scratch script that runs both procedures and then reads the seam step of every code with 64 points a side:

| Block runs | Procedure | Conversions, mean (most) | Chosen seam worse than the best code's, mean (most) |
|---|---|---|---|
| fast_hot process at 27 °C, 1.8 V | far code on four offsets | 21.2 (24) | 0.08 (0.43) counts |
| | far code on two offsets | 17.4 (20) | 0.08 (0.43) counts |
| tt | far code on four offsets | 22.8 (24) | 0.03 (0.25) counts |
| | far code on two offsets | 21.0 (28) | 0.01 (0.13) counts |

At fast_hot both versions chose the same code in every sample. At tt the far reading's coarser grain sent a few samples to other codes, some better and some worse, and one needed a fourth reading.

The procedure takes two to five measurements, 12 to 36 conversions, and on the error model most parts take three (20 conversions). A part whose code lies within four codes of −8 reads the far code twice. A conversion takes 76 cycles and the next start may follow one cycle after `done`, so eight conversions take 0.31 ms at 2 MHz and the whole trim 0.5 to 1.4 ms of converter time. The tester's DC source must settle at each input of a measurement, and that settling, not the converter, sets the test time.

## Transistor bench

The `trim` bench (`benches/trim.py`) runs the procedure at tt on whole transistor conversions. Each measurement seeds the converter from its own idle run at that trim code and then runs its eight conversions side by side, one ngspice thread each, with the step control, forced steps and decision checks of the `convert` bench. The trim pins are tied through 1 kΩ to vccd or to ground. The bench also reads the coarse count of each conversion, which a tester cannot, and stops if the four points below and the four above are not exactly one transition apart. It prints `seam_lsb`, the magnitude of the step at the chosen code in LSB, together with the codes, the far step, the wrong decisions over every conversion and the idle state before each start.

## Results

In the CI run of commit 25c08fe the bench read code −8 on two offsets a point (words 112 and 113 below, 205 and 205 above, step −5.6 counts), picked +1 (109, 110, 110, 110 below and 206, 206, 206, 207 above, +0.8 counts), read 0 (110, 110, 110, 111 and 206, 206, 206, 207, 0.0 counts) and chose 0000 with `seam_lsb` 0.000, in 20 conversions with no wrong decision and the chop line in its state in every cycle. A conversion cost 549 s of CPU with its share of the seeds and threshold runs, on a machine that ran at about half its earlier speed (README). A scratch run of the same bench on commit e80f65d, before the forced steps at ss_chop's delayed strobe, read one word at code 0 as 203 after a chopper flip in the residue cycle and chose +1 (design note on the chop line flipping in the residue cycle).

The figures below are from an earlier run: every one comes from transistor conversions at tt in the work tree of commit 23fd77c (`signoff sim signoff/sound_step.toml trim --corner tt --out /work/runs/trim-tt`), with ss_ota as its extracted layout (capacitance only) and the other blocks as schematics. The run was held to three cores, so its eight conversions of each measurement shared them.

| Code | Words below (four offsets) | Words above | Seam step (counts) | Measured as |
|---|---|---|---|---|
| −8 | 112, 112, 113, 113 | 205, 205, 205, 205 | −5.6 | far code |
| +1 | 109, 110, 110, 110 | 206, 206, 206, 207 | +0.8 | picked, then moved |
| 0 | 110, 110, 110, 111 | 206, 206, 206, 207 | 0.0 | chosen |

The far step of −5.6 counts put the target at code +0.75, so the procedure picked +1. The step there read +0.8 counts. That run used an earlier rule, which moved one code toward zero whenever a step read more than 0.52 counts, so it measured code 0, where the step read 0.0. The present rule reads the same three codes here, because the line through the first two readings crosses zero near code −0.1. Between codes −8 and +1 the step moved by 0.71 counts a code against the designed 0.64. The chosen code is 0, and `seam_lsb` is 0.000 (the reading's grain is 0.4 counts, 0.24 LSB), against the limit of 1 LSB. The converter at tt therefore needs no trim, within a grain.

Every point had coarse count 0 below the transition and 1 above it. The 24 conversions took 0 wrong decisions, latched or registered (row `trim_decisions`). The idle state before each start sat 11.19 mV above vcm in common mode with 0.009 mV differential, and moved −0.02 mV over the last idle cycle. A conversion cost 614 s of CPU with its share of the three idle seeds (581 to 626 s for the conversions themselves, by batch), and the whole bench took 89 minutes.
