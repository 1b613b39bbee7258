# Real-number model

model/ramp_model.sv is a real-number model of the integrator with the same control ports as ramp_top. Each
STEP cycle follows equation 8 of Renaud et al. (A 65nm CMOS Ramp Generator Design and its Application
Towards a BIST Implementation of the Reduced-Code Static Linearity Test Technique for Pipeline ADCs,
section 3.2), with a level term added:

    v[n] = ALPHA v[n-1] + d GAIN VREF + e + LEVEL_SLOPE v[n-1] + LEAK_V

Here d is +1 with UP high and -1 with UP low. The release offset e and the level term are added on every STEP
cycle whatever UP is, so an up step is GAIN VREF + e and a down step GAIN VREF - e at the same level. LEAK_V
is added in every cycle. While AZ is applied the output sits at its auto-zero level (0 V differential), as
the transistors do, and the release sets e from the level at which auto-zero ended:

    e = OFFSET_V + OFFSET_SLOPE v_az + OFFSET_CURVE v_az^2

The model bench (`model` in signoff/ramp.toml, bench/model_bench.py) takes every parameter from block runs
at the corner that signoff gives it, never from the windows it is compared with. ramp_core is the
extracted layout (capacitance only) and the other blocks are schematics.

| Parameter | What sets it | Run |
|---|---|---|
| GAIN | Ideal step times the charge transfer 1/(1 + 1/T) | model_amp (AC) |
| ALPHA | (1 + (1 - Cs/Cisl)/T)/(1 + 1/T), the share of the level kept by a STEP cycle | model_amp |
| LEAK_V | Drift of the held output over 20 us with the clock stopped high after the last steps at +0.4 V, per 1 us | model_params (transient) |
| OFFSET_V, OFFSET_SLOPE, OFFSET_CURVE | Parabola through the summing-node offsets after a release at -0.4, 0 and +0.4 V, times the charge gain Cs/CF | model_params and model_amp |
| LEVEL_SLOPE | Slope of the step with the output level after one release at -0.4 V: the last 8 steps at about +0.37 V against the mean of the last 8 at -0.4 V before and after | model_params |

model_amp is one AC deck. Its first part measures the amplifier's DC gain A under its integrating load, as
the core_gain deck does. Its second part holds every signal port of ramp_core, ramp_inswitch and ramp_azsw on
a source, with every switch open, and drives each node in turn with 1 V at 100 kHz, so the currents give the
capacitance between every pair. From these we get, on each side, CF (S to F), the switched capacitance Cs
(everything on the top plate except its coupling to S), the island Cisl (top plate and summing node joined,
with CF and C_AZ), C_AZ and the total on the amplifier input. The ideal step is the charge that every bottom
plate pushes into both islands for a 1 V reference, over CF, taken as P minus N. The loop gain is
T = A (C_AZ / C_amp) (CF / Cisl). As an example at tt, dC is 1.143 fF a side and CF 8366 fF, so the ideal step
is 273.14 uV, T is about 5e4, and 1 - ALPHA is 5.8e-7.

model_params is one transient of the whole circuit. It resets at -0.4 V for 24 cycles and takes 16 steps
there. Two current sources that the bench places on the summing nodes then move 3.2 pC from SP to SN, so
the output moves to about +0.37 V without a release. After 16 steps there the charge moves back and the
ramp takes 12 more steps. The release part of the step is the same at every level, and the mean of the two
low levels takes out the slow rise of the step after the release, so the level slope reads the level alone.
After every release the step rises by about 0.3 uV over some 40 cycles, and 16-step windows that each
followed their own release read that rise in place of the level and bent the model the other way
(doc/failures.md). The deck then releases at 0 and +0.4 V after 5 reset cycles each for the summing-node
offsets, and holds with the clock stopped for the leakage. The three ngspice runs of the bench go side by
side up to MODEL_JOBS at once, which .ci/run sets to 2.

The bench then compiles the model, logic/ramp_ctrl.sv and bench/model_tb.sv with Icarus. In the testbench
the controller drives the model through an ideal 10-bit ADC over 0.8 V, from a preset of -0.4 V to target
code 1022 with refresh on. A second controller drives a second model from +0.4 V to code 1. Each traverse
runs until the refresh that follows its first reversal. model.inl_mv is the larger endpoint-fit INL of the
two traverses. The in-flight level read twice after the hold cycle is not counted as a step. The same
testbench runs three model windows of 16 steps, and model_windows runs the same three windows on the
transistors in one transient, with the same reset lengths as model_params. model.step_error_pct is the
largest |model mean step - transistor mean step| / transistor mean step over the three starts.
bench/model_figures.py holds the figures and parameters and has its own tests (tests/test_model_figures.py).

## Model results

From the CI sign-off run of this commit (model bench at each corner, extracted core). The CPU times are from
`signoff sim signoff/ramp.toml model --corner CORNER --samples 0` runs of the same bench.

| Corner | model.inl_mv | model.step_error_pct | Model mean step from -0.4, 0, +0.4 V (uV) | Transistor mean step (uV) | CPU time |
|---|---|---|---|---|---|
| tt | 0.139 | 0.174 | 273.15, 272.97, 272.79 | 273.42, 273.37, 273.26 | 240 s |
| ss_cold | 0.160 | 0.195 | 272.70, 272.75, 272.76 | 273.05, 273.18, 273.29 | 248 s |
| ff_hot | 0.153 | 0.198 | 273.26, 273.19, 273.09 | 273.54, 273.61, 273.63 | 228 s |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Amplifier gain (dB) | 96.89 | 97.25 | 94.39 |
| GAIN VREF (uV) | 273.136 | 273.072 | 273.083 |
| 1 - ALPHA | 5.79e-7 | 5.51e-7 | 7.78e-7 |
| Charge gain Cs/CF | 0.03822 | 0.03816 | 0.03824 |
| Summing-node offsets at -0.4, 0, +0.4 V (uV) | -4.77, -4.35, -4.24 | -15.55, -8.37, -2.40 | -0.87, 2.68, 5.79 |
| LEVEL_SLOPE (uV per V) | 0.105 | 0.003 | 0.253 |
| LEAK_V (nV per cycle) | 3.35 | 0.62 | 0.49 |

The bow comes mostly from ALPHA. A step that falls by (1 - ALPHA) times 0.8 V, about 0.46 uV, across the span
bows a ramp of about 2,930 steps by about 0.17 mV. The model's steps sit 0.3 to 0.5 uV (0.1 to 0.2 %) below
the transistors' at every start and corner. That part is not in the capacitor table, and it has not been
traced. The CPU time is that of the three ngspice runs and Icarus inside the command, one at a time, of which
the transistor windows take about 145 s and model_params about 95 s.

## Planted model fault

tests/faults/ts_wide_with_dummies.patch puts back the 6 um top-plate switch TS with dummies (doc/failures.md).
In the CI run's faults check ramp_inl fails at all three corners, from 1.77 to 9.13 mV. The breakdown below
comes from the fault's own runs inside an earlier `signoff run signoff/ramp.toml --only faults -j 3`, whose
clean baseline was stopped before it ended.

| Corner | Level part at -0.4 and +0.4 V (uV) | LEVEL_SLOPE (uV per V) | model.inl_mv | Transistor mean step from -0.4, 0, +0.4 V (uV) | model.step_error_pct |
|---|---|---|---|---|---|
| tt | 263.2, 284.1 | 26.1 | 7.46 | 263.38, 273.65, 283.82 | 0.23 |
| ss_cold | 270.8, 276.1 | 6.6 | 1.77 | 270.53, 273.28, 275.96 | 0.20 |
| ff_hot | 260.9, 286.5 | 32.0 | 9.13 | 261.34, 273.99, 286.70 | 0.29 |

The model still agrees with the transistors under the fault. The step moves less than the 238 to 307 uV of
doc/failures.md, because that figure was taken before the auto-zero release and the second stage were
changed. At ss_cold the fault clears the limit by only 0.27 mV.

## Whole-span traverse

`make traverse CORNER=tt` runs 2,930 steps up from a reset at -0.4 V on the extracted core, about 2 h of one
core, outside CI. A short `signoff sim sweeps/traverse.toml traverse` run gives the deck and the cells, the
make target raises the count and runs ngspice directly, and then runs the model bench at that corner.
bench/traverse.py prints the signed endpoint-fit INL and the fitted first and last step of both into
build/traverse/CORNER/compare.txt. No traverse finished in this session. The design review's traverse gave
-0.082 mV at tt (steps growing from 273.60 to 273.91 uV), -0.014 mV at ss_cold (273.26 to 273.38 uV) and
+0.110 mV at ff_hot (273.64 to 273.43 uV). The model follows the sign at tt and ss_cold and not at ff_hot,
which stands in signoff/pending.
