# Supply ripple

The psr bench runs 16 steps without ripple and then with 30 mV peak to peak of 1 MHz square ripple on
VDD, present through reset and auto-zero, at each of four phases, given as the delay of the rising ripple
edge (the falling edge follows 500 ns later, and CLK rises at 500 ns). The phases are 999, 499, 998 and
498 ns, the worst ones of the 1 ns sweeps below. IBIAS comes from the bench's PMOS mirror on the rippled
supply (bench/bias_source.inc, below). The bench and every sweep below run their windows from 0 V. The
shift grows toward the ends of the span, which they do not run. At tt without mismatch the psr deck read
1.12 % from +0.4 V (`signoff sim signoff/ramp.toml psr --corner tt --at vstart=0.4 --samples 0` on commit
8ece924, extracted core, outside CI), against 0.016 % from 0 V in the CI run of that commit. No other
start, corner or sample was run from the span's ends.

## Worst phases of the mismatch samples

The shift of a mismatch sample peaks about 4 ns wide, so `make ripple-sweep` now places the rising edge
every 1 ns within 10 ns of each CLK edge, 42 phases (`bench/ripple_sweep.py run --edges 0,500 --coarse 500
--fine 1 --reach 10`). It sweeps the three worst samples of a 30-sample run at tt (seed 0) and ss_cold
without mismatch. The 30-sample run that ranked the samples ran at the earlier phases 998, 498, 486 and
986 ns, on this circuit with the bench mirror at its first size of 4/4 um (0.11 to 1.83 %, sigma 0.42 %,
worst samples 2, 30 and 12); the sweeps ran with the final 8/2 um mirror. Every run below has the extracted
core and the other blocks as schematics, on the circuit of this commit.

| Sweep | Worst phases (ns: shift) | Table |
|---|---|---|
| tt, sample 2 | 999: -1.841 %, 998: -1.837 %, 499: +1.830 %, 498: +1.729 % | ripple/tt_sample_2_fine.csv |
| tt, sample 30 | 999: -1.537 %, 998: -1.457 %, 499: +1.286 %, 498: +1.130 % | ripple/tt_sample_30_fine.csv |
| tt, sample 12 | 999: +1.450 %, 998: +1.315 %, 499: -1.139 %, 498: -0.947 % | ripple/tt_sample_12_fine.csv |
| ss_cold, no mismatch | 999: -0.0133 %, 498: +0.0130 %, 998: -0.0130 %, 499: +0.0126 % | ripple/ss_cold_fine.csv |

Every sweep peaks 1 to 2 ns before a CLK edge, and 997 and 497 ns already read about a quarter less. The
union of the worst phases is 999 and 499 ns, and 998 and 498 ns fill the bench's other two places.
`make ripple-mismatch` at those four phases (30 samples at tt, seed 0, after the CI run of b09466e) reads
0.072 to 1.841 %, sigma 0.438 %, none over 2.5 % and no reversal, worst in samples 2, 30 and 12. In the CI
run of b09466e the psr rows read 0.016, 0.013 and 0.016 % at tt, ss_cold and ff_hot, and 0.32 to 1.84 % over
the six samples, with no reversal.

![1 ns ripple sweeps](ripple/sweep_fine.png)

## Symmetric core, before the 1 ns sweeps

The sweep of the extracted core places the rising edge every 2 ns within 20 ns of the CLK edges, where every
top-plate switch edge falls, and every 50 ns elsewhere, 60 phases in all (`bench/ripple_sweep.py run
--edges 0,500 --coarse 50 --reach 20`). It ran at tt without mismatch on the symmetric core before the wire
estimates and the self-timed release were added (the core of commit c8225fd with the clock generator of the
previous landing). Its table is doc/ripple/tt_extracted.csv and its plot doc/ripple/sweep_extracted.png.
Every phase moves the step by at most 0.013 % (998 ns), against 2.55 % on the first drawing of the core, and
the four worst phases sit within 14 ns before a CLK edge. That sweep was not repeated at ss_cold or for the
worst mismatch samples; the 1 ns sweeps above did that later, on the final circuit.

![ripple sweep of the extracted core](ripple/sweep_extracted.png)

| Run | Circuit | Result | Command |
|---|---|---|---|
| Sweep, tt, 60 phases | symmetric core, extracted | worst 998 ns: -0.0126 %, 498 ns: +0.0119 %, 486 ns: -0.0103 %, 986 ns: +0.0096 % | `make ripple-sweep` (tt part) |
| psr at 998, 494, 488, 498 ns | same | 0.0126 % (tt), 0.0137 % (ss_cold), 0.0114 % (ff_hot) | `signoff sim signoff/ramp.toml psr --corner C` |
| 30 samples at tt, seed 0, at 998, 494, 488, 498 ns | same | 0.039 to 2.05 % (sample 3 at 998 ns), sigma 0.53 %, none over 2.5 %, no reversal | `make ripple-mismatch` with those phases |
| CI psr at 998, 498, 486, 986 ns | this commit, extracted core | 0.013, 0.013 and 0.013 % at tt, ss_cold and ff_hot, 0.18 to 2.35 % over the six samples at tt (sample 1), no reversal | CI run of this commit |
| 30 samples at tt, seed 0, at 998, 498, 486, 986 ns | circuit of eee935b, extracted core | 0.094 to 2.35 % (sample 1 at 998 ns), sigma 0.57 %, none over 2.5 %, no reversal; 24 samples worst at 998 ns, 5 at 498 ns, 1 at 486 ns | `make ripple-mismatch SWEEP_JOBS=8` |

The same 30 samples read 1.32 to 4.64 % on the first drawing (14 over 2.5 %). Every sample is worst at 998 ns,
2 ns before the CLK falls and phi2 begins. A first repeat of the 30-sample run at the new psr phases was stopped by the bench's
time-out on a machine loaded by other runs, and bench/ripple_sweep.py now refuses such partial level files.
The run at the new phases on the circuit of this commit, with the wire estimates and the self-timed release,
reads 0.094 to 2.35 %.

## Bias source on the rippled supply

Every deck built on bench/stimulus.inc or bench/state.inc now takes IBIAS from bench/bias_source.inc, the
bench's model of the chip's bias source. A 1:1 PMOS mirror (8/2 um) sits on the rippled VDD, its diode side
takes a 10 uA ideal sink that stands for the reference generator, and its output reaches the pin through
500 um of metal2 (the kit's metal2 resistor with 25 fF at each end). Ripple now reaches the pin through the
mirror's output resistance (7 to 9 Mohm) and its capacitances, where the ideal source let none through.

| psr run, extracted core | Ideal source | Bias source, this branch |
|---|---|---|
| tt | 0.0130 % (7d3692b, signoff sim) | 0.0128 % |
| ss_cold | 0.013 % (CI run of the ripple landing) | 0.0130 % |
| ff_hot | 0.013 % (same) | 0.0123 % |
| six samples at tt | 0.18 to 2.35 % (same) | 0.32 to 1.84 % (sample 2) |
| reversals | none | none |

The runs on this branch are `signoff sim signoff/ramp.toml psr --corner tt --samples 6` and `--corner
ss_cold,ff_hot --samples 0`, with the drivers of this branch. The two mirror devices add mismatch draws
to the deck and can move those of the other devices, so the samples compare as a set only. The psr
deck with the ideal source was run again here only at tt without mismatch.

## Earlier sweeps

The psr bench runs 16 steps without ripple and then with 30 mV peak to peak of 1 MHz square ripple on VDD,
present through reset and auto-zero, at each of four phases. The phases are the union of the worst ones that
`make ripple-sweep` found without mismatch at tt and ss_cold and for mismatch sample 3 at tt, the worst of
the six CI samples (seed 3). The sweep places the rising ripple edge at 100 delays over the clock period,
every 2 ns within 20 ns of the CLK, phi1a and phi2a edges and every 25 ns elsewhere. Its tables
(doc/ripple/*.csv) and plot (doc/ripple/sweep.png) are written by bench/ripple_sweep.py and
bench/ripple_plot.py. They were made on the schematic of the core, with the second-stage loads on VBP but
before the auto-zero release sequence changed. tt_sample_3_before.csv is the same sweep before the loads
moved.

![ripple sweep](ripple/sweep.png)

| Run | Circuit | Worst phases (rising edge in ns: shift) or spread | Command |
|---|---|---|---|
| Sweep, tt sample 3, before the fix | schematic, loads on CMC2 | 994: -4.77 %, 996: -4.66 %, 494: +4.50 % | `bench/ripple_sweep.py run --corner tt --sample 3` |
| Sweep, tt sample 3 | schematic, loads on VBP | 998: -0.38 %, 494: -0.33 %, 992: +0.32 % | `make ripple-sweep` |
| Sweep, tt | same | 488: -0.0094 %, 486: -0.0090 % | same |
| Sweep, ss_cold | same | 498: +0.0103 %, 998: -0.0097 % | same |
| 30 samples at tt, seed 0, before the fix | schematic, loads on CMC2, edges 494 and 994 ns | 0.15 to 9.49 %, sigma 2.42 %, 19 over 2.5 %, 11 over 5 % | `signoff sim signoff/ramp.toml psr --corner tt --samples 30 --seed 0` |
| 30 samples at tt, seed 0 | schematic, loads on VBP, edges 494, 994, 998 ns | 0.010 to 0.82 %, sigma 0.19 %, none over 2.5 % | `make ripple-mismatch` |
| CI psr, edges 998, 494, 488, 498 ns | extracted core | 2.15 to 2.48 % at the three corners, 1.33 to 4.64 % over the six samples at tt | CI run of this commit |
| 30 samples at tt, seed 0, edges 998, 494, 488, 498 ns | extracted core | 1.32 to 4.64 %, sigma 0.84 %, 14 over 2.5 %, none over 5 % | `make ripple-mismatch` |

No step reversed in any of these runs. On the extracted core the step moves more than on the schematic
even without mismatch, because the drawn amplifier inputs are not balanced (AN has 2.8 fF to VDD against
0.57 fF for AP). Two rebalanced drawings cut that shift but broke the release-offset row or the loop's sign,
so they were taken back (doc/failures.md). The 30-sample target of 2.5 % is met on the schematic and missed
on the extracted core, where the row's own limit of 5 % holds. The item stays in signoff/pending.

Before the fix the second-stage loads took their gate from CMC2, which sat on the CMFB hold capacitors and
followed only half of a supply edge, so the output and summing-node common mode moved within nanoseconds of
the edge and mismatch of the minimum top-plate switches turned that into step charge (doc/failures.md). The
loads now take VBP and an NMOS pair on CMC2 sets the output common mode.
