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
| LEAK_V | Drift of the held output over 20 us with the clock stopped high after the last steps from +0.4 V, per 1 us | model_windows (transient) |
| OFFSET_V, OFFSET_SLOPE, OFFSET_CURVE | Parabola through the summing-node offsets after a release at -0.4, 0 and +0.4 V, times the charge gain Cs/CF | model_params, model_windows and model_amp |
| LEVEL_SLOPE | Slope of the step with the output level after one release at -0.4 V: the last 8 steps at about +0.37 V against the mean of the last 8 at -0.4 V before and after | model_params |

model_amp is one AC deck. Its first part measures the amplifier's DC gain A under its integrating load, as
the core_gain deck does, plus the CMFB charge capacitors of both stages averaged at the clock (10.0 Mohm from
each output to its control node, as in the loop bench). Its second part holds every signal port of ramp_core, ramp_inswitch and ramp_azsw on
a source, with every switch open, and drives each node in turn with 1 V at 100 kHz, so the currents give the
capacitance between every pair. From these we get, on each side, CF (S to F), the switched capacitance Cs
(everything on the top plate except its coupling to S), the island Cisl (top plate and summing node joined,
with CF and C_AZ), C_AZ and the total on the amplifier input. The ideal step is the charge that every bottom
plate pushes into both islands for a 1 V reference, over CF, taken as P minus N. The loop gain is
T = A (C_AZ / C_amp) (CF / Cisl). As an example at tt, dC is 1.143 fF a side and CF 8368 fF, so the ideal step
is 273.19 uV, T is about 2.9e4, and 1 - ALPHA is 1.0e-6.

model_params is one transient of the whole circuit. It resets at -0.4 V for 3 cycles from the settled reset
state (bench/settled.inc) and takes 16 steps there, which are also the transistor window from -0.4 V. Two
current sources that the bench places on the summing nodes then move 3.2 pC from SP to SN, so
the output moves to about +0.37 V without a release. After 16 steps there the charge moves back and the
ramp takes 12 more steps. The release part of the step is the same at every level, and the mean of the two
low levels takes out the slow rise of the step after the release, so the level slope reads the level alone.
After every release the step rises by about 0.3 uV over some 40 cycles, and 16-step windows that each
followed their own release read that rise in place of the level and bent the model the other way
(doc/failures.md).

model_windows is the second transient. It resets at 0 V for 3 cycles from the settled state and takes 16
steps, then resets at +0.4 V for 6 cycles and takes 16 more, and then holds with the clock stopped for the
leakage. The summing-node offset and the auto-zero level are read late in phi1 of the hold cycle after each
of the three releases, and each deck also prints how far the common modes moved over the last reset cycle.
The two transients and model_amp go side by side up to MODEL_JOBS at once, which .ci/run sets to 2.

The bench then compiles the model, logic/ramp_ctrl.sv and bench/model_tb.sv with Icarus. In the testbench
the controller drives the model through an ideal 10-bit ADC over 0.8 V, from a preset of -0.4 V to target
code 1022 with refresh on. A second controller drives a second model from +0.4 V to code 1. Each traverse
runs until the refresh that follows its first reversal. model.inl_mv is the larger endpoint-fit INL of the
two traverses. The in-flight level read twice after the hold cycle is not counted as a step. The same
testbench runs three model windows of 16 steps, and the transistor windows are the first 16 steps of
model_params and the two windows of model_windows. model.step_error_pct is the
largest |model mean step - transistor mean step| / transistor mean step over the three starts.
bench/model_figures.py holds the figures and parameters and has its own tests (tests/test_model_figures.py).

## Model results

The tt figures come from `signoff sim signoff/ramp.toml model --corner tt --samples 0` on this branch, with
the CMFB load in model_amp, and one ngspice run at a time. The ss_cold and ff_hot figures come from the CI
sign-off run of commit eee935b, whose model_amp had no CMFB load, with two ngspice runs at a time. All use
the extracted core. The time is the wall time of the command.

| Corner | model.inl_mv | model.step_error_pct | Model mean step from -0.4, 0, +0.4 V (uV) | Transistor mean step (uV) | Time |
|---|---|---|---|---|---|
| tt | 0.046 | 0.181 | 273.24, 273.17, 273.10 | 273.55, 273.57, 273.59 | 528 s |
| ss_cold | 0.073 | 0.189 | 273.24, 273.10, 272.96 | 273.55, 273.52, 273.48 | 541 s |
| ff_hot | 0.064 | 0.235 | 273.29, 273.13, 272.96 | 273.64, 273.62, 273.60 | 522 s |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Amplifier gain (dB) | 92.07 | 97.25 | 94.39 |
| GAIN VREF (uV) | 273.180 | 273.114 | 273.137 |
| 1 - ALPHA | 1.0e-6 | 6e-7 | 8e-7 |
| Charge gain Cs/CF | 0.03871 | 0.03859 | 0.03878 |
| Summing-node offsets at -0.4, 0, +0.4 V (uV) | -0.15, -0.19, -0.45 | 0.61, -0.20, -1.26 | 1.76, -0.20, -2.36 |
| Level part of the step at -0.40, about +0.37, -0.39 V (uV) | 273.145, 273.812, 273.153 | 273.305, 273.519 (at +0.29 V), 273.309 | 273.255, 273.763 (at +0.47 V), 273.278 |
| LEVEL_SLOPE (uV per V) | 0.865 | 0.310 | 0.572 |
| LEAK_V (nV per cycle) | -1.45 | -1.81 | -1.80 |

The step rises with the output level at every corner once the release transient is taken out. The level
part is the step less what the release, ALPHA and the leakage put in, so the loaded gain moves about 0.4 uV
per V from ALPHA to LEVEL_SLOPE at tt and leaves the model's steps and INL as they were. The model's
windows sit 0.3 to 0.6 uV (0.1 to 0.2 %) below the transistors' at every start and corner. That part is not in
the capacitor table, and it has not been traced.

## Held-level drift

LEAK_V reads more than the leakage. We read the held output every few us of the stopped clock at tt, in
copies of the decks run outside the bench. In each the output first settles within 0.5 us of the first
read, by -27 nV one cycle after a release at +0.4 V (the earlier model_params, which stopped there) and by
+12 or +29 nV after 16 steps from +0.4 V (model_windows with 5 or 6 reset cycles at +0.4 V). After that it
rises by 0.105 to 0.109 nV per us in all three, which is the leakage. The 20 us reads hold both, so LEAK_V
moved from -1.24 to +1.53 nV per cycle at tt when the stop moved behind the steps. Its part of a model step
is at most 0.003 uV. A first read 1 us after the stop would give the leakage alone (about +0.11 nV per
cycle), and this has not been made the bench's measurement.

## Planted model fault

tests/faults/ts_wide_with_dummies.patch puts back the 6 um top-plate switch TS with dummies (doc/failures.md).
In the CI run's faults check of this commit ramp_inl fails at tt and ff_hot and not at ss_cold, where the
fault bends the ramp less than the limit:

| Corner | LEVEL_SLOPE (uV per V) | model.inl_mv | Transistor mean step from -0.4, 0, +0.4 V (uV) | model.step_error_pct |
|---|---|---|---|---|
| tt | 15.3 | 4.30 | 267.68, 273.67, 279.61 | 0.19 |
| ss_cold | 3.4 | 0.82 | 272.39, 273.54, 274.68 | 0.18 |
| ff_hot | 20.8 | 5.82 | 265.72, 273.76, 281.81 | 0.27 |

The model still agrees with the transistors under the fault. The step moves less than the 238 to 307 uV of
doc/failures.md, because that figure was taken before the auto-zero release, the second stage and the
switch wire loads were changed. The fault is a row failure at two corners, so signoff counts it as caught.

## Whole-span traverse

`make traverse CORNER=tt` runs 2,930 steps up from a reset at -0.4 V on the extracted core, outside CI. A short
`signoff sim sweeps/traverse.toml traverse` run gives the deck and the cells, the make target raises the count
and runs ngspice directly, and then runs the model bench at that corner. bench/traverse.py prints the signed
endpoint-fit INL and the fitted first and last step of both into build/traverse/CORNER/compare.txt.

The traverses below ran on the netlists of eee935b (before the driver resize and the bench's bias mirror),
with KLU and the settled start (commits b444bbc and ebeb467), and took 7,451 s (tt), 7,528 s (ss_cold) and
6,956 s (ff_hot) of CPU beside other runs. The model came from the model bench of commit b09466e, with
the loaded gain in ALPHA.

| Corner | Transistor INL (mV) | Transistor first and last step (uV) | Model INL (mV) | Model first and last step (uV) |
|---|---|---|---|---|
| tt | +0.043 | 273.55, 273.43 | +0.047 | 273.27, 273.15 |
| ss_cold | +0.072 | 273.55, 273.36 | +0.072 | 273.26, 273.06 |
| ff_hot | +0.074 | 273.63, 273.44 | +0.060 | 273.32, 273.15 |

The model now bends the same way as the transistors at every corner run, and at ff_hot, where the last
landing's model bent the other way, the steps of both shrink by 0.16 to 0.19 uV along the span. The design
review's traverse, on the circuit before eee935b's wire loads and self-timed release, gave -0.082 mV at tt,
-0.014 mV at ss_cold and +0.110 mV at ff_hot.
