# Crossings

`make crossings` runs the loop bench (amplifier and both common-mode loops), the window from -0.4 and +0.4 V
and the refresh bench (switches and clock generator) at the crossings of the specification's ranges, from
sweeps/crossings.toml, which CI does not run. All runs are on the extracted core (`make crossings` on the
circuit of the previous landing; this landing added the controller and the model and left the ramp's
netlists and layout as they were, so the crossings were not run again).

| Figure | Limit | ss_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Process, supply, temperature, res and cap | | ss, 1.71 V, 0 C, high | ff, 1.71 V, 85 C, nominal | ss, 1.71 V, 0 C, low | ff, 1.89 V, 85 C, high |
| Gain (dB) | at least 85 | 97.2 | 93.0 | 97.2 | 94.4 |
| Phase margin, integrating (deg) | at least 60 | 84.1 | 79.8 | 77.9 | 82.8 |
| Phase margin, auto-zero (deg) | at least 60 | 76.6 | 74.3 | 70.3 | 77.9 |
| Common-mode phase margin (deg) | at least 45 | 102.9 | 103.1 | 102.3 | 103.3 |
| Mean step from -0.4 and +0.4 V (uV) | 150 to 400 | 273.2, 273.5 | 273.5, 273.8 | 273.3, 273.7 | 273.5, 273.6 |
| Largest step deviation (%) | 10 | 0.15 | 0.15 | 0.24 | 0.14 |
| Common-mode movement in the last reset cycle (uV) | | 9 | 11 | 44 | 10 |
| Spread of the release offsets (uV) | at most 18 | 14.2 | 11.2 | 20.9, missed | 2.1 |

Every block works at every crossing, and every row but one is met. At ss with res and cap low the release
offsets spread by 20.9 uV (-20.1 uV after a start at -0.4 V, +0.7 uV after a refresh at +0.4 V), which is
listed in signoff/pending (crossing_release_offset) and not mended yet. With the 3 reset cycles that the
window deck had before this issue, that crossing started with its outputs at a rail and its common modes
still moved by 9 mV a cycle when the steps began, which is why the window now resets for 24 cycles.

More figures, each from the run named beside it, with the extracted core:

| Figure | Value | Run |
|---|---|---|
| Amplifier input common mode in the hold cycle after start-up | 0.885 V (tt), 0.880 V (ss_cold), 0.893 V (ff_hot) | startup, CI run of this commit |
| Both common modes within 2 mV of their final values, startup.cm_settle_us | 24.99, 23.99, 24.99 us | same |
| Amplifier noise on the held output at 85 C, held_noise_uv | 308, 296, 322 uV rms | noise, same |
| The same in a 1 MHz comparator bandwidth, held_adc_noise_uv | 114, 115, 114 uV rms | noise, same |
| Common-mode movement over the last reset cycle, window.cm_move_uv | 0.9 to 19 uV | window, same |
