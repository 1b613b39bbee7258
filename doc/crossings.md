# Crossings

`make crossings` runs the loop bench (amplifier and both common-mode loops), the window from -0.4 and +0.4 V
and the refresh bench (switches and clock generator) at the crossings of the specification's ranges, from
sweeps/crossings.toml, which CI does not run. ramp_core is extracted and the other blocks are schematics in
every run.

All rows below come from `make crossings` on the circuit of commit eee935b (the symmetric core, the self-timed
release and the wire estimates). Its loop rows were taken with the switches frozen, so the amplifier had no
CMFB charge-capacitor load. The loaded figures are in the next section.

| Figure | Limit | ss_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Process, supply, temperature, res and cap | | ss, 1.71 V, 0 C, high | ff, 1.71 V, 85 C, nominal | ss, 1.71 V, 0 C, low | ff, 1.89 V, 85 C, high |
| Gain (dB) | at least 85 | 97.25 | 92.95 | 97.25 | 94.39 |
| Phase margin, integrating (deg) | at least 60 | 84.88 | 80.92 | 79.14 | 83.71 |
| Phase margin, auto-zero (deg) | at least 60 | 78.28 | 76.31 | 72.51 | 79.60 |
| Common-mode phase margin (deg) | at least 45 | 102.88 | 102.99 | 102.13 | 103.23 |
| Mean step from -0.4 and +0.4 V (uV) | 150 to 400 | 273.55, 273.48 | 273.71, 273.43 | 273.63, 273.63 | 273.57, 273.44 |
| Largest step deviation (%) | 10 | 0.029 | 0.031 | 0.026 | 0.024 |
| Common-mode movement in the last reset cycle (uV) | | 8.3 | 19.6 | 42.8 | 9.3 |
| Spread of the release offsets (uV) | at most 18 | 1.66 | 11.70 | 0.49 | 9.44 |
| Smallest release gap (ns) | at least 1 | 2.01 | 1.29 | 1.99 | 1.19 |

Every block works at every crossing and every row is met. At ss with res and cap low the release offsets
spread by 20.9 uV before the release was made self-timed, 15.0 uV with the self-timed release on the first
drawing of the core, and 0.49 uV on the symmetric core. The window resets for 24 cycles because at that
crossing, with 3 reset cycles, the outputs started at a rail and the common modes still moved by 9 mV a cycle
when the steps began.

## Loop under the CMFB load

The loop bench now adds each CMFB charge capacitor of both stages as its averaged resistor, 1/(fclk C) or
10.0 Mohm at nominal cap, from the output to its control node in all three frozen states. The table gives
each loop figure with the switches frozen (the bench as it was) and then with that load, on this branch.
The corners come from `signoff sim signoff/ramp.toml loop --corner tt,ss_cold,ff_hot --samples 0` and the
crossings from `signoff sim sweeps/crossings.toml loop --corner ss_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
--samples 0`, both with the extracted core. ss_cold gives the same figures in both runs.

| Corner | Gain (dB) | Phase margin, integrating (deg) | Phase margin, auto-zero (deg) | Common-mode phase margin (deg) |
|---|---|---|---|---|
| tt | 96.89, 92.14 | 81.51, 81.51 | 76.94, 76.95 | 102.74, 101.68 |
| ss_cold | 97.25, 91.99 | 84.88, 84.88 | 78.28, 78.29 | 102.88, 101.91 |
| ff_hot | 94.39, 90.65 | 78.34, 78.35 | 73.97, 73.98 | 102.50, 101.27 |
| ff_hot_low | 92.95, 89.09 | 80.92, 80.93 | 76.31, 76.32 | 102.99, 101.84 |
| ss_cold_rc_low | 97.25, 93.01 | 79.14, 79.15 | 72.51, 72.52 | 102.13, 100.97 |
| ff_hot_rc_high | 94.39, 89.72 | 83.71, 83.72 | 79.60, 79.61 | 103.23, 102.17 |

The load costs 3.7 to 5.3 dB of gain, and the lowest is 89.09 dB at ff_hot_low against the 85 dB limit. The
resistor follows the kit's MIM corner, so the crossings with cap low lose less gain than those with cap
high. The differential margins move by less than 0.02 degree because the crossover is at 6 to 10 MHz, where
10 Mohm is nothing beside the hold capacitors. The common-mode margins lose about 1 degree.

## Other figures

More figures, each from the run named beside it, with the extracted core:

| Figure | Value | Run |
|---|---|---|
| Amplifier input common mode in the hold cycle after start-up | 0.885 V (tt), 0.880 V (ss_cold), 0.893 V (ff_hot) | startup, CI run of this commit |
| Both common modes within 2 mV of their final values, startup.cm_settle_us | 24.99, 23.99, 24.99 us | same |
| Amplifier noise on the held output at 85 C, held_noise_uv | 308, 296, 322 uV rms | noise, same |
| The same in a 1 MHz comparator bandwidth, held_adc_noise_uv | 114, 115, 114 uV rms | noise, same |
| Common-mode movement over the last reset cycle, window.cm_move_uv | 0.9 to 19 uV | window, same |
