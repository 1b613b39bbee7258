# Crossings

`make crossings` runs the loop bench (amplifier and both common-mode loops), the window from -0.4 and +0.4 V
and the refresh bench (switches and clock generator) at the crossings of the specification's ranges, from
sweeps/crossings.toml, which CI does not run. ramp_core is extracted and the other blocks are schematics in
every run.

The refresh bench was run at the four crossings on the symmetric core with the self-timed release and the
wire estimates (`signoff sim sweeps/crossings.toml refresh`, commit 68813e3, whose netlists and layout are those of this
commit). The loop and window rows at the crossings were run with the self-timed release and the wire
estimates but on the first drawing of the core (commit a95ef0c), and were not repeated on the symmetric core.

| Figure | Limit | ss_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| Process, supply, temperature, res and cap | | ss, 1.71 V, 0 C, high | ff, 1.71 V, 85 C, nominal | ss, 1.71 V, 0 C, low | ff, 1.89 V, 85 C, high |
| Spread of the release offsets (uV), symmetric core | at most 18 | 1.66 | 11.70 | 0.49 | 9.44 |
| Smallest release gap (ns), symmetric core | at least 1 | 2.01 | 1.29 | 1.99 | 1.19 |
| Gain (dB), first drawing | at least 85 | 97.25 | 92.95 | 97.25 | 94.39 |
| Phase margin, integrating (deg), first drawing | at least 60 | 83.93 | 79.69 | 77.80 | 82.66 |
| Phase margin, auto-zero (deg), first drawing | at least 60 | 76.42 | 74.13 | 70.06 | 77.70 |
| Common-mode phase margin (deg), first drawing | at least 45 | 102.90 | 103.06 | 102.26 | 103.25 |
| Mean step from -0.4 and +0.4 V (uV), first drawing | 150 to 400 | 273.30, 273.36 | 273.53, 273.42 | 273.34, 273.52 | 273.36, 273.40 |
| Largest step deviation (%), first drawing | 10 | 0.17 | 0.12 | 0.19 | 0.15 |
| Common-mode movement in the last reset cycle (uV), first drawing | | 9 | 22 | 52 | 11 |

Every block works at every crossing and every row is met. At ss with res and cap low the release offsets
spread by 20.9 uV before the release was made self-timed, 15.0 uV with the self-timed release on the first
drawing, and 0.49 uV on the symmetric core. The window resets for 24 cycles because at that crossing, with
3 reset cycles, the outputs started at a rail and the common modes still moved by 9 mV a cycle when the steps
began.

More figures, each from the run named beside it, with the extracted core:

| Figure | Value | Run |
|---|---|---|
| Amplifier input common mode in the hold cycle after start-up | 0.885 V (tt), 0.880 V (ss_cold), 0.893 V (ff_hot) | startup, CI run of this commit |
| Both common modes within 2 mV of their final values, startup.cm_settle_us | 24.99, 23.99, 24.99 us | same |
| Amplifier noise on the held output at 85 C, held_noise_uv | 308, 296, 322 uV rms | noise, same |
| The same in a 1 MHz comparator bandwidth, held_adc_noise_uv | 114, 115, 114 uV rms | noise, same |
| Common-mode movement over the last reset cycle, window.cm_move_uv | 0.9 to 19 uV | window, same |
