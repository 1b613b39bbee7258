# Servo-loop controller

logic/ramp_ctrl.sv closes the loop between the column ADC and the ramp. It reads the ADC code at every
falling edge of CLK, steps the ramp toward a target code and reverses each time the code passes the
target in the direction of travel. Each reversal ends one excursion, and the levels read on the target
code are counted until the requested number of excursions is done, as in section 4.2 of Renaud et al.
A code that the ramp steps over is never read, so a missing code reports zero steps and still reverses
the ramp.

Every output is launched from a CLK fall, which is what ramp_clkgen expects. One step is always in
flight: a step launched at fall k is latched at the next rise, moves in the low phase after it and is
read at fall k + 2. When the code passes the target, the step launched one fall earlier still goes on,
so the ramp overshoots by one level before it comes back. For example, with a code 32 steps wide a leg
takes about 34 steps up and 35 down.


| Parameter | Default | Meaning |
|---|---|---|
| HOLD_CYCLES | 32 | Whole clock cycles of RST and AZ at the ramp after reset |
| REFRESH_CYCLES | 2 | Length of an auto-zero refresh |
| STEP_LIMIT | 6400 | Steps allowed in one traverse |
| HIT_BITS | 16 | Width of hits |

## Operation

After reset RST and AZ stay high for 32 whole clock cycles at the ramp. The count starts at the first CLK
rise after rst_n rises, because the ramp latches its controls at the rise, and RST and AZ are launched low
at the 32nd fall after it. For example, with rst_n released at 10.2 us (falls at whole microseconds) RST
and AZ go low at the fall at 42 us. The cycle that follows is the hold cycle, with STEP low. At the fall
that ends it (43 us in the example) the controller sets the direction from the preset level, up when the
code is at or below the target, and launches the first step.

The controller reverses when the code passes the target, that is when it reads above the target while
stepping up or below it while stepping down. Leaving the target is not enough, because a missing code
is never on the target, so it is never left. With refresh high, each reversal also starts an auto-zero refresh of REFRESH_CYCLES cycles, followed by a hold cycle,
and the ramp goes on in the new direction. Codes read while RST or AZ is applied show the preset or the
auto-zero level and not the ramp, so they are never counted and never compared. A level is counted
once, at the first valid read after it moved, so the preset level and the level read again after a
hold cycle do not count.

The step limit restarts at every reversal, so it bounds one traverse of the span and not the whole
run. It is sized on the slower direction. The release offset e adds to every step whatever UP says, so
a part with 150 uV up steps and e = +11.7 uV steps down by 126.6 uV and needs up to 6,320 steps for
0.8 V. When a traverse reaches STEP_LIMIT steps without passing the target, STEP goes low and done and
limit_hit are asserted, so a target the ramp can't reach ends the run instead of hanging it. Note that
code 0 and code 1023 can never be passed, so a run with one of them as its target always ends this way.

## Logic bench

The logic bench (`bench/logic.sh logic`, in signoff/ramp.toml as the command bench `logic`) runs the
controller around model/ramp_model.sv and a behavioural 10-bit ADC (bench/adc_model.sv) in Icarus.
The ADC samples the model's OUTP minus OUTN in the middle of the high phase. Its transfer curve is read
from tests/cases/adc_*.txt, one line per code from 1 to 1023 with the code's lower transition in volts
and, where a transition flickers, the half-width of the band around it. Inside that band the code is
drawn afresh from a fixed seed at every sample. bench/adc_curves.py writes the curves, and a missing or
unreadable line, a falling transition or a missing file stops the bench.

Each case is a separate instance of bench/logic_case.sv with its own controller, model and ADC, all on
one clock. Every case checks the same set of rules, with expectations taken from the curve and the
model's parameters and not from the controller:

- the run ends, with limit_hit as expected,
- the number of reversals equals the excursions asked for (0 for an unreachable target),
- hits lies within the sum, over the traverses, of the code width over the step of that direction,
  rounded down and up (widened by the flicker bands),
- every reversal is made with the level read already beyond the far edge of the target code, which
  also means one reversal per pass,
- the first traverse takes exactly the steps to the far edge plus the one in flight, or STEP_LIMIT
  steps when the target is unreachable,
- RST and AZ are held into at least 32 falls after the release, each release of AZ is followed by a
  hold cycle, and every refresh is 2 cycles long,
- every control changes only at a CLK fall,
- no read taken while RST or AZ is applied changes hits or the direction,
- no step is taken after done, and done stays high.

| Case | Curve and model | Target, preset, excursions | What it shows |
|---|---|---|---|
| ideal_up | ideal, 272 uV steps | 300 from -0.3 V, 8 | Normal run upwards, reset released 1 ns after a CLK fall |
| ideal_down | ideal | 700 from +0.3 V, 5 | Normal run downwards, reset released 1 ns after a CLK rise |
| wide | code 600 of 2 LSB | 600 from 0 V, 8 | Hits follow a wide code (5 or 6 levels a pass) |
| narrow | code 601 of 0.5 LSB | 601 from +0.2 V, 8 | Hits follow a narrow code (1 or 2 levels a pass) |
| missing | code 400 missing | 400 from -0.3 V, 6 | Zero hits, and the ramp still reverses on every pass |
| beyond_swing | ideal, model swing 0.3 V | 1000 from 0 V | The flag after exactly 6,400 steps, and the run ends |
| beyond_curve | ADC gain 1.15 | 1010 from 0 V | Same, with the target beyond the ADC's curve inside the 0.44 V swing |
| flicker | transitions 300 and 301 flicker within 150 uV | 300 from -0.3 V, 12 | One reversal per pass and hits within bounds while the edges flicker |
| slow_down_step | 138.3 uV and e = 11.7 uV | 1 from +0.4 V, 16 | A 6,314-step first traverse with no flag, and 16 excursions that take the run past 6,400 steps in all |
| refresh_900, no_refresh_900 | ideal, e = 4 uV | 900 from 0 V, 6 | A refresh at every reversal, where the auto-zero level reads code 512 |
| refresh_512, no_refresh_512 | same | 512 from -0.3 V, 6 | Same, where the auto-zero level reads the target itself |
| refresh_900_count, refresh_512_count | | | Hits with refresh equal hits without |
| restart | ideal | 200 from 0 V, 4 | A second reset in the middle of a run starts a clean run |
| one_excursion | ideal | 800 from +0.35 V, 1 | The run ends at the first pass |
| preset_on_target | ideal | 512 from +0.2 mV, 4 | The preset level, read twice, counts as no step |

The bench prints one line per case and then `failures = N`, the number of failed checks, which the row
logic_bench holds at 0. It takes about 1 s. Among the checks, the ramp must latch RST and AZ for at least
32 cycles after the release. The first controller gave 31 in ideal_down, where the release comes just
after a rise (doc/failures.md).

The reset test (`bench/logic.sh reset`, command bench `logic_reset`) holds the controller in reset with
every input but clk and rst_n unknown, releases it off a clock edge with the inputs driven, runs it
through reversals, refreshes and its end against a code that follows the steps, and then resets it
again in the middle of a run. It checks every output bit after each fall and prints
`unknown_outputs = N`, the number of output bits that were ever X or Z, which the row logic_reset holds
at 0.

Both benches are Verilog simulations with no transistors, so they run once, with no corner. The
wrapper exits non-zero, with no figure, when compilation fails, the simulation stops before its last
line or the summary line is missing.

The CI run of this commit gives failures = 0 and unknown_outputs = 0.

## Planted logic fault

tests/faults/reverse_on_leaving_target.patch makes the controller reverse when the code leaves the
target instead of when it passes it. A missing target code is then never left, so the missing case runs
on to the step limit with no reversal, and logic_bench fails with 3 failed checks.

## Controller in the whole circuit

The top and startup decks run ramp_ctrl inside ngspice (d_cosim with Icarus, bench/controller.inc) with a
bench quantizer on OUTP minus OUTN whose code is 32 steps wide, so the controller holds the reset, steps
up 33 times, refreshes the auto-zero for 2 cycles and steps down 35 times. bench/steps.py takes each leg from
the controller's recorded STEP and UP and accepts 32 to 36 steps a leg. The power at ss_cold and ff_hot is
printed by the same top bench but judged at tt only. The start-up figure is set by the schedule, RST and AZ
high for 32 cycles after the 10 us supply ramp, where the controller's reset is released. The startup bench
also prints cm_settle_us, from which both common modes stay within 2 mV of their final values.
