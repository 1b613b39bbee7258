# Many-column search

In the many-column mode one ramp drives a group of 16 column ADCs through the column test switches.
Each column's sampling capacitor is taken as 125 fF a side, so the group makes up the 2 pF that every
bench puts on each output. logic/ramp_array_ctrl.sv steps the ramp for the group, and one
logic/column_monitor.sv per column reads that column's code. The tester loads a list of target codes,
the controller runs the search, and the counts of every column come back on a serial output while the
search goes on. The reconstruction of each column's DNL and INL from the counts is the tester's program
(bench/array_reconstruct.py).

The ramp timing is that of ramp_ctrl (doc/controller.md). Every ramp control is launched at a CLK fall,
one step is always in flight, a level is counted once, at the first valid read after it moved, and a
code read while RST or AZ is applied is never counted or compared.

## Ports

| Port | Direction | Clock | Meaning |
|---|---|---|---|
| clk | in | | Ramp clock, 1 MHz. The logic runs on its falling edge |
| rst_n | in | async | Reset of both clock domains, released into each through its own synchroniser |
| codes[COLUMNS][10] | in | clk | Codes of the columns, read at every fall |
| column_enable[COLUMNS] | in | static | Columns taking part. A disabled column is never waited for and reads out as stuck |
| excursions[8] | in | static | Excursions per target. Must be even and not zero |
| refresh | in | static | Auto-zero refresh of REFRESH_CYCLES cycles at each reversal |
| shift_clk | in | | Tester's shift clock, free-running and unrelated to clk |
| list_load, list_in | in | shift_clk | Target list, taken at the rising edge |
| read_valid, read_data | out | shift_clk | Readout, launched at the rising edge |
| ramp_rst, ramp_az, ramp_step, ramp_up | out | clk | Ramp controls |
| done | out | clk | The last frame has been shifted out |
| error | out | clk | The list or the excursion count was rejected. No step is taken |

| Parameter | Default | Meaning |
|---|---|---|
| COLUMNS | 16 | Columns in the group |
| HOLD_CYCLES | 32 | Cycles of RST and AZ after reset, before the list check |
| REFRESH_CYCLES | 2 | Length of a refresh |
| STEP_LIMIT | 6400 | Steps allowed in a calibration traverse or a move |
| BOUND_STEPS | 96 | Steps allowed in an excursion once half the columns have passed |
| REFERENCE_LOW, REFERENCE_HIGH | 32, 992 | Calibration reference codes |
| COUNT_BITS | 13 | Width of each count |
| MAX_TARGETS | 48 | Length of the list store, room for the 40 codes of the tester's list and a few more |

Each monitor holds these registers.

| Register | Width | Contents |
|---|---|---|
| count_up, count_down | COUNT_BITS | Calibration steps up and down, then the hits of the current target in each direction. They saturate |
| run_stuck | 1 | The column missed a calibration traverse or the end of a move, and is left out until reset |
| target_stuck | 1 | The column had not passed when the bound or the limit ended an excursion of the current target |
| passed | 1 | The column has passed the target in this excursion |
| reference flags | 4 | First reads at or above each reference code going up, and below each going down |
| shadow | 2 COUNT_BITS + 1 | The stuck flag and both counts of the last completed target (or of the calibration) |

## Serial ports

The list is shifted in after reset. The shift domain leaves reset through two flops, so the first bit is
taken at the third shift_clk rise after rst_n rises, at the earliest (the array tester waits four shift
clocks). A list started sooner loses its first bits and is rejected as cut inside a code. The tester
holds list_load high and gives each code as 10 bits, most significant first, one bit per shift_clk rise.
The fall of list_load ends the list. A list whose bit count is not a multiple of 10, or that holds more
than MAX_TARGETS codes, is rejected like an unsorted one. An empty list can only reach the controller
that way, as a few bits and no whole code.

A frame holds COLUMNS words of 2 COUNT_BITS + 1 bits (432 bits for 16 columns), column 0 first. Each
word is the stuck flag, then the up count and the down count, most significant bit first. read_valid
is high for exactly the bits of one frame, and the tester takes each bit at the shift_clk fall. The
first frame carries the calibration (up steps, down steps, stuck for the run) and each further frame
one target, in list order. For example, a list of 40 codes gives 41 frames.

The list store is written in the shift_clk domain and read in the clk domain only after list_done has
passed a two-flop synchroniser, and nothing writes it again until reset. Frames use a toggle handshake.
The clk domain loads the shadows and toggles frame_request. The shift domain sees the toggle through
two flops, shifts the shadows out and toggles frame_ack, which comes back through two flops. The
shadows are not written again until the acknowledgement is back, so no wide bus is ever read while
it changes.

## Sequence

After reset RST and AZ are held for 32 cycles as in ramp_ctrl, and then until the list is in. The
loader compares each code with the one before it as it comes in, so the list store needs only the
target's read port, and the check takes one cycle, still in reset. An empty list, a list that is not strictly
ascending, a garbled one, and an odd or zero excursion count raise error, and the ramp stays in reset.
Otherwise RST and AZ are released and the run starts with the calibration.

1. Move down without counting until every column reads below REFERENCE_LOW.
2. Traverse up until every column has read REFERENCE_HIGH or above. Each monitor counts the steps
   between its first read at or above REFERENCE_LOW and its first read at or above REFERENCE_HIGH.
3. Reverse and traverse down until every column has read below REFERENCE_LOW, counting from the first
   read below REFERENCE_HIGH. Both counts measure T(992) - T(32) of the column, in up and in down steps,
   and go out in the first frame.
4. For each target in turn, move down without counting until every column reads below the target. The
   ramp then runs up and down over the target, reversing when every column has passed it (read above
   it going up, below it going down), and each monitor counts the levels it reads on the target by the
   direction of the step that made them.
5. At the last reversal of the target the counts go to the shadows and out, and the next target begins.
   After the last target, done rises once the last frame has been shifted out.

Since the list ascends and the last excursion of a target runs down, every column already reads below
the next target, so the move in step 4 usually takes no step. It matters for a first target below
code 32 and after a column that was marked stuck on the previous target.

## Special cases

A column that never passes is marked stuck and does not hold the others back, except in the calibration.
A calibration traverse or a move that reaches STEP_LIMIT steps ends, and every column that had not passed
(or was not below) is marked stuck for the rest of the run. A column stuck below code 992 therefore makes
the up traverse run all STEP_LIMIT steps, past the span. When the down step is shorter than the up step
(e > 0), the STEP_LIMIT down steps need not bring the ramp back below code 32, and every column is then
marked stuck for the run. In an excursion, once half of the active columns have passed, the ramp reverses
at most BOUND_STEPS steps later, and the columns that had not passed are marked stuck for that target. At
the slowest step of the range (138.3 uV down) 96 steps are 17 LSB, more than 8 LSB of column spread and a
code of 4 LSB.
STEP_LIMIT also ends an excursion in which half the columns never pass.

When the last reversal of a target comes while the previous frame is still being shifted, STEP goes low
and the ramp holds until the frame is out, then takes the shadows and goes on after a hold cycle (or
after a refresh when refresh is set). No count is ever overwritten, and with a fast enough shift clock
the ramp never waits.

With refresh set, each reversal of the calibration and of the excursions starts a refresh, followed by
a hold cycle, as in ramp_ctrl. A move is not a reversal and gets none.

## Array bench

`bash bench/array.sh [out]` (command bench `array` in signoff/ramp.toml) compiles bench/array_tb.sv
with Icarus and runs every case side by side on one clock. Each case (bench/array_case.sv) has its own
controller, ramp model, 16 column ADCs (bench/array_adc.sv) and tester (bench/array_tester.sv). The
script then runs bench/array_reconstruct.py on the three normal runs. A compile error, a crash, a
missing summary line, a missing readout or truth file or a failed reconstruction fails the script. The
normal runs use tests/cases/array_targets.txt, the tester's list, and the script fails without it.

Each column ADC is a binary-weighted SAR. Bit i weighs 2^i LSB plus a seeded error of up to 0.05 LSB
for bit 0 and 0.65 LSB for bit 9, and the code is the largest k whose weight sum is at or below the
input. Offsets are up to 4 LSB and gain errors up to 1 % about mid-scale (0 V), since the column samples OUTP and OUTN, over 0.8 V of full scale centred on 0 V.
Transition noise of 0.15 LSB rms is drawn at every sample. With seed 1 the DNL of the 16 columns lies
between -1 and +1.1 LSB and three columns have missing codes. The runs at the ends of the step range
use seeds 2 and 3, so they see other columns. The ramp model starts from a preset
of -0.43 V, below code 0 of every column.

Every case checks that the run ends, that done rises only after the last frame and never during one,
that no step is taken after done, that every control changes only at a CLK fall, that every search
starts with each column below its target, and that no step of a target is taken before every earlier
frame is out. The bench also reads the counts itself, from the steps the model latched and the codes of
the columns, and every count of every target frame must equal that reading. Counts are further checked
against each column's own curve and the model's steps. On each
target a column reads between floor(W/s) and ceil(W/s) levels per excursion for a code of width W and
a step s, widened by 5 sigma of noise on each edge in the noisy runs. The calibration counts must lie
within 2 steps (plus the noise band) of T(992) - T(32) over the step.

| Case | Model, columns | List | What it shows |
|---|---|---|---|
| normal_tt | tt parameters of the model bench in the CI run of 141f31c, noise | target list | A normal run, counts within bounds, no column stuck. Sets test_cycles |
| normal_step_150 | 150 uV, e = +11.7 uV (161.7 up, 138.3 down), noise | target list | The slow end of the step range |
| normal_step_400 | 400 uV, e = -11.7 uV (388.3 up, 411.7 down), noise | target list | The fast end |
| stuck_low | tt, column 5 stuck at code 0 | target list | Column 5 stuck in the calibration and at every target, the other 15 counted |
| stuck_high | tt, column 9 stuck at 1023 | target list | Same for column 9 |
| offset_40 | tt, column 12 off by +40 LSB | target list | Column 12 calibrated, then stuck at every target by the 96-step bound, the other 15 counted |
| descending | ideal | 700 600 500 | Rejected with error, no step and no frame |
| odd_excursions | ideal, 7 excursions | 255 511 767 | Same |
| empty_list | ideal | 5 bits, no whole code | Same |
| adjacent | tt | 600 601 | Both targets counted in full |
| one_code | tt | 24 | One frame after the calibration, and done after it. Code 24 lies below the calibration's end, so it needs a move |
| quiet | 272 uV, e = 4 uV | 8 codes | Reference for the three runs below |
| refresh | same, refresh at each reversal | same | Every count equal to those of quiet |
| slow_readout | same, shift clock of 2 us | same | The ramp holds for the readout, and every count equals those of quiet |
| restart | same, reset at 7 ms | same | The run after the reset gives the counts of quiet, and every output is at its reset value during the reset |
| refresh_noise | tt, noise, refresh at each reversal | same | The level read again after each refresh, which noise can put back on the target, counts once |

The stuck cases, adjacent, one_code and the comparisons run without transition noise, so that the
counts are held to whole levels. The bench prints one line per case, the test time of each stuck case against normal_tt,
`failures = N` (row array_bench, at most 0) and `test_cycles = N`. The script adds the Icarus CPU time
and the reconstruction's inl_error_lsb (row array_inl_error, at most 0.5 LSB), dnl_error_lsb and
codes_measured_pct.

In the CI run of 7b9757a (Icarus, model and behavioural columns) every case passed (failures = 0,
test_cycles = 19983). The normal run at tt took 19,983 cycles from the release of reset to done, the
150 uV run 33,749 and the 400 uV run 12,608. stuck_low took 23,634 cycles, since its calibration traverse
up runs to the step limit, stuck_high 26,447, since the first move does, and offset_40 30,780, since every
target needs a longer move and ends its down excursions on the bound. Icarus took 81.7 s of CPU. The reconstruction gave
inl_error_lsb 0.189, dnl_error_lsb 0.232 and codes_measured_pct 3.91 (40 codes).

tests/faults/array_reverse_on_any.patch makes a traverse end when any column is ready in place of
every column. Every case that runs a search then fails (29 failures on d80c1a0), and the normal runs
leave columns marked stuck, which the reconstruction rejects. The script then prints the failures and no
inl_error_lsb, so row array_bench fails on its figure and row array_inl_error as not measured. A
reconstruction that fails while the bench has no failure ends the script with an error.
