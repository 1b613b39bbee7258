# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Step followed the output level

The first whole-circuit window at tt gave a mean step of 238 uV from -0.4 V, 273 uV from 0 V and 307 uV from
+0.4 V. A step that changes by 69 uV (25 %) linearly across the span bows the 0.8 V ramp by about
0.25 x 0.8 V / 8 = 25 mV, endpoint fit. The extra charge arrived when the top-plate switch TS
opened: with the switch replaced by an ideal one the step was 272.5 uV at every level. The 6 um transmission
gate with dummies on both sides released enough channel charge that the amplifier's answer, which differs
between an output at 1.1 V and one at 0.7 V, left about 0.23 fC more on one side than on the other.
TS now is a minimum transmission gate without dummies. It only has to settle the 0.3 pF top plate within phi2,
which it does in about 7 ns at ss. The step then changes by 1.3 uV (0.5 %) between -0.4 V and +0.4 V.

## Looser tolerances that held only at 0 V

A window from 0 V at tt with reltol 1e-3 gave steps within 0.1 uV of a run with reltol 1e-5, at a third of
the CPU time of reltol 1e-4. The whole sign-off with reltol 1e-3 then moved the mean step at ff_hot from
+0.4 V to 254 uV (271 uV with reltol 1e-4), raised the step deviation tenfold and left the common modes of
one startup run unsettled. One comparison at one level does not show that a tolerance resolves 1 uV.
The benches stay at reltol 1e-4, vntol 1 uV, abstol 1 pA and chgtol 1e-15 C, and the tighter comparison was
made from 0 V at tt and from +0.4 V at ff_hot.

## Control latch did not write at ss

In the first cut of ramp_clkgen at ss, 1.71 V and 0 C, the stage-1 latch of AZ OR RST kept its old value.
AZS stayed high, RUN never closed and the supply drew 21 uA. The feedback inverter of each transmission-gate
latch, at 1 um, was as strong as the pass gate that writes it. The feedback inverters now have 4 um channels,
and every latch writes at all three corners.

## Common-mode feedback that could not recover from a rail

A power-up run of the amplifier with ideal phases showed two faults in the first ramp_cmfb: the switches had
gate and source pins exchanged, and NMOS-only switches could not pass the first-stage output once it started
near VDD. All CMFB switches are transmission gates now, and Cs/Ch went from 1/4 to 1/2 so that the common
modes settle in fewer cycles.

## Window that started from a railed amplifier

The first whole-circuit window at tt spent its 3 reset cycles with both outputs at a rail. At the operating
point the latches had not yet been written, so the amplifier inputs floated and the outputs railed. When
auto-zero closed, the input common mode followed the output to a rail, the input pair turned off, and the
switched-capacitor CMFB needed many cycles to pull the first stage back. The window, psr and top decks now
start from bench/initial.inc, which puts the outputs, the first-stage outputs, both CMFB hold nodes and the
floating input and summing nodes on their targets. Each hold capacitor then starts with its settled charge.
The startup deck starts everything from zero and shows the recovery, which takes about 20 cycles.

## Step set by the level at which auto-zero ended

At ss_cold the mean step was 268.5 uV in the window from -0.4 V and 275.2 uV in the one from +0.4 V. The
summing nodes kept -83 and +81 uV differential after the release, and about 54 uV either way after a refresh,
and each step carries 0.0377 of that offset. The offset was set while the switch from AP to OP opened. Part of
its charge went through C_AZ into the summing node, which was not held at that moment, because the switch to
VCM opened on the same edge. Through CF the node then showed the junctions of F, which differ between VPREP
and VPREN. The large swing when RUN closes moves no charge off the A island, as scratch runs that tracked its
charge before and after RUN showed.

Opening AP-OP first was not enough on its own. With the 10 um summing-node switch the node still moved by
millivolts during the 0.3 ns gate edge, which left -100 uV with F held by PRE and +86 uV with F floating.
AP-OP now has its own gate pair (AZA, AZAB) with edges slowed to about 1 ns, AZS opens about 2 ns later at
ss, and the summing-node switch is 40 um wide. The offset is within 5.7 uV for windows and refreshes at the
three corners on the schematic (bench refresh and window.sum_offset_uv).

## First steps of a mismatch sample that had not settled

In the CI mismatch run of the window from 0 V at tt, sample 5 stepped 309.2 uV first and settled to 306.8 uV
over about five cycles, a deviation of 0.76 % against 0.02 % at nominal. bench/initial.inc starts every
sample from the nominal common-mode levels, and in this sample the output common mode started 25 mV below its
settled level and rose for about seven cycles, while mismatch turned part of that drift into a differential
one. With the reset held for 10 cycles in a scratch run of the same sample, the first step was 306.7 uV and
the steps stayed within 0.1 uV. The window then held RST and AZ for 24 cycles, which also covered ss with res and cap low, where the
outputs start at a rail and the common modes take about 20 cycles, and it prints the common-mode
movement over its last reset cycle (window.cm_move_uv).

## Supply ripple just before a clock edge

With the 30 mV ripple edge 5 ns before a CLK edge, the worst sample of the CI mismatch run (tt, sample 3)
shifted the mean step by 4.8 %, while the circuit without mismatch moved by 0.003 %. We fed one block at a
time from a quiet supply: the core alone gave 3.8 % and the bias alone 1.8 %, and the second-stage PMOS loads
alone gave 6.3 %. Their gate CMC2 sat on the CMFB hold capacitors to the outputs, so it followed only about
half of a supply step and the load current jumped. The output common mode rose by 5 mV within 2 ns of the
edge and went on rising, the summing nodes followed it through CF, and the top plates followed them through
the minimum TS gates about 3 mV late. Mismatch makes the two TS gates unequal, so the two lags differed by
0.36 mV when TS opened, about 0.1 fC of differential charge per step.

Two cheaper cures were tried on that sample. TS twice as wide cut the shift to 1.9 %, but at three times the width
the windows from -0.4 and +0.4 V moved 2.4 % apart instead of 0.9 %. A 4 pF capacitor from CMC2 to VDD left
1.6 %, and it weakened the common-mode loop so much that two of the first eleven samples of a 30-sample run
ran away under ripple.

The loads now take their gate from VBP, which follows VDD, and an NMOS pair on CMC2 sets the output common
mode, with the CMFB charge capacitors referred to VBN. A first version with half the NMOS width let the
output common mode of one sample sit 55 mV low after auto-zero and then run away, so the pair was made as
strong as the loads had been. In the 30-sample run at the worst phases (`make ripple-mismatch`) the
largest shift went from 9.5 % to 0.82 %, on the schematic.

## Supply ripple through the drawn amplifier inputs

On the extracted core the step moves under supply ripple even without mismatch: 2.24 % at tt with the ripple
edge at 998 ns (its falling edge 2 ns before the CLK rise that ends auto-zero), where the schematic moves by
0.01 %. A scratch run showed the summing-node offset left by that release at -122 uV against -3 uV without
ripple. The drawing is not symmetric at the amplifier inputs: AN has 2.8 fF to VDD against 0.57 fF for AP,
because the AN trunk sits beside the VDD trunk, and AP has 7.2 fF to XN against 1.2 fF from AN to XP.

Two rebalanced drawings were tried. With the AP and AN trunks between the VBN and VSS trunks the ripple
shift at tt fell to 0.80 % (998 ns) and 0.16 % (494 ns), but the release offset spread of the refresh bench
rose to 19 to 25 uV at the three corners, against 18 uV. With the input-pair buses also reordered (XP, AP,
TAIL, AN, XN) the loop bench read the integrating loop as positive feedback at 10 Hz (pm_deg -180 at every
corner) and the spread was 20 uV at tt. The release offset turns out to depend on the balance of the input
nodes as much as the ripple does, so both rebalances were taken back, and the drawing stands as first drawn,
where every row is met (the ripple rows at up to 2.5 % without mismatch and 4.6 % across mismatch, against
5 %). Balancing the inputs and the summing nodes together, checked against both rows, is still open.

## Controller that counted two clock falls a cycle

In the first top deck with the controller in d_cosim, RST and AZ dropped after 16 cycles instead of 32 and
the refresh lasted one cycle. The adc_bridge that brings CLK into Icarus had its thresholds at 40 % and 60 %
of the supply, and between them it drives an unknown state, so every CLK fall went 1 to X to 0 and the
Verilog saw two falling edges. The steps still looked right, because the clock generator latches once a
cycle. Both thresholds now sit at half the supply (bench/controller.inc), and the post script counts a reset
hold under 32 cycles as a bad step.

## Reset hold one cycle short after a release in the high phase

The first controller counted 32 CLK falls after rst_n rose. The clock generator latches the controls at the
rise, so a release between a rise and the next fall left the ramp 31 latched cycles of RST and AZ (the
logic bench's ideal_down case). The controller now starts the count at the first rise after the release,
through one flip-flop on the rising edge that rst_n clears, so the ramp gets 32 cycles at any phase. A
release between a fall and the next rise, as in the top and startup decks, keeps its old timing.

## Top-plate switch fault on a changed circuit

The planted model fault puts back the 6 um top-plate switch with dummies. On the circuit with the release
sequence and the second-stage loads changed it moved the step from 263 to 284 uV between -0.4 and +0.4 V at
tt (ts_wide_with_dummies.patch, model bench), less than the 238 to 307 uV written above, and bent the model's
ramp by 7.5 mV at tt and 1.8 mV at ss_cold. With the symmetric core, the self-timed release and the switch
wire loads it moves the step from 267.7 to 279.6 uV at tt and bends the ramp by 4.3 mV at tt, 5.8 mV at
ff_hot and 0.82 mV at ss_cold, so ramp_inl now fails at two corners of three (CI run of eee935b).

## Summing-node common mode that jumps at the release

In the design review's 30-sample window run at tt on the extracted core, with another seed than CI's, the
lowest sample's step grew from 186.8 to 190.5 uV over the window (that run was not repeated). Sample 3 of the CI seed from -0.4 V shows the same shape: the
first step is 261.0 uV, the steps fall to 257.6 uV over about 8 cycles and then creep up to 258.4 uV, so the
first step sits 1.0 % above the mean of the last 16 (0.06 % at nominal). Scratch runs of that sample's deck
with every node of the loop saved showed the cause. The second-stage CMFB holds the output common mode at
VCM plus (CMC2 - VBN), which mismatch moves, to 0.871 V in this sample and 0.891 V at nominal. F is preset
about VCM, so when RUN joins F to the outputs at the release, the floating summing-node island follows F's
common mode down, by 35 mV in the sample and 11.5 mV at nominal. Only the top plates, reset to VCM in every
phi1, pull it back, about 3 % of the way a cycle, and the amplifier's input common mode moves with it.
Mismatch turns the input common-mode change into a differential summing-node offset (-191 uV in the hold
cycle, -113 uV at the end of the window, about 2.5 uV per mV), and each step carries 0.038 of it. Neither
C_AZ through the off switches nor a CMFB hold node settles there: CMC2 moves by under 1 mV after the release.

One mend was tried in a scratch run of the same sample: the charge capacitors of the second-stage CMFB
took CMC2 in place of VBN in phi1, meant to null the common-mode error. With no reference left in the loop
the output common mode was set by the starting charge, at 0.846 V, and the first step sat 3.0 % above the
last 16. The circuit is not mended yet. It needs the output common mode held at the preset's common mode,
for example by a CMFB reference that follows the level its control devices need, and the item stands in
signoff/pending (release_common_mode_step). The window bench prints step_settle_pct, the first step against
the mean of the last 16, for every run.

## Release offset moved by the preset's gate wire

With the wire estimate of its gate line (20 fF and the metal2 resistor) on PRE and PREB, the offsets left
after a reset followed the level, while those after a refresh stayed put. At ss_cold they read +9.7 and
-30.8 uV after a start at -0.4 and +0.4 V, against -14.8 and -7.2 uV after a refresh, so
refresh.offset_spread_uv rose to 40.5 uV (7.0 uV with the same circuit and no PRE wires). PRE's channel
charge lands on F, where it differs between FP and FN with the level, and reaches the amplifier inputs
through CF, the summing nodes and C_AZ while AZA is still closed. A slower PRE edge or an earlier AZA leaves
that disturbance less time to settle. Gating AZA on far-end PRE sense lines, which add another 20 fF, gave
76 uV. Doubling the PRE drivers gave 8.5 uV at ss_cold but 15.5 uV at tt, and wider AZA drivers made it
worse (19.7 and 36.6 uV at tt). The PRE drivers are now doubled, and after a reset the AZA release waits
about 2 ns behind PRE through a slow pair on the near end of the PRE drivers. The spread is 10.4, 8.0 and
9.3 uV at tt, ss_cold and ff_hot (schematic switches, first drawing of the core, refresh bench).

## Release offset of the symmetric core

The first mirror-symmetric drawing of the core had no coupling from either output to either input, and
refresh.offset_spread_uv read 18.05 uV at tt against its 18 uV. Its offsets were +8.9 and -9.2 uV after starts
at -0.4 and +0.4 V, a pure level term: each output still reaches its own input through its open auto-zero
switch, and the first drawing's stray cross coupling had happened to cancel that. A mirrored coupling from OP
to AN and from ON to AP, set by a gap under the output trunk, takes it out. At 0.033 fF the spread was
5.1 uV, but the loop bench, which breaks the loop at the outputs outside the core, then read pm_deg of -180
degrees at every corner. At 0.020 fF the spread is 10.2, 3.7 and 7.4 uV at tt, ss_cold and ff_hot, and every
loop row holds.

## Model level term read from windows after their own releases

The model bent the ramp the other way from a whole-span transistor traverse at tt and ss_cold (+0.139 and
+0.160 mV of endpoint-fit INL against -0.082 and -0.014 mV). Its level term came from 16-step windows, each
after its own release. After every release the step rises by about 0.3 uV over some 40 cycles, and after a
large move of the level it settles over 4 to 10 cycles, so those windows read the release transient and not
the level. model_params now takes the term from one release: 16 steps at -0.4 V, a charge move of 3.2 pC
between the summing nodes to about +0.37 V, 16 steps there, a move back and 12 steps, using the last 8 steps
of each level. The model's INL is then -0.069 mV at tt and -0.011 mV at ss_cold, the sign of the traverse.
At ff_hot it still reads -0.062 mV against the traverse's +0.110 mV, which stands in signoff/pending.

## Loop bench that froze the CMFB load away

The loop bench freezes every switch in one clock state, so the CMFB charge capacitors sat across the hold
capacitors and drew no current at DC. loop.gain_db then read the amplifier's gain with no output load
(96.89 dB at tt, within 0.1 dB of the core_gain bench), while the locked row asks for the gain loaded as in
the integrating phase. At 1 MHz each 100 fF charge capacitor is a 10 Mohm load from an output to its control
node, on both stages. The bench now adds that resistor, through 1 F so the operating point stays with the
DC closure, and reads 92.14 dB at tt and 89.09 dB at the worst crossing (ff_hot_low). A plain resistor
without the 1 F fought the closure's own control-node source and left the first stage at a false operating
point below ground (70.8 dB). The model's ALPHA and GAIN take the loaded gain from model_amp in the same way.
The inner loop through the drawn 0.020 fF output-to-input coupling was also read against the unloaded gain,
so it turned positive from 0.028 fF at tt. Under the load it turns positive from 0.046 fF.

## Switch halves that let go a nanosecond apart

The comments on the gate lines gave about 100 fF a line, and each pair of lines had the same driver. The
netlist's own devices put 169 fF on AZA and 194 fF on AZAB, and 296 and 345 fF on AZS and AZSB, with the
wire and sense lines. On a release the PMOS line must also swing further than the NMOS one before its half
turns off (0.25 to 0.60 V against 0.04 to 0.37 V), and AZAB comes one stage later. The refresh bench
(signoff sim at tt, ss_cold and ff_hot, extracted core, 7d3692b) showed the NMOS half of the AZA switch off
0.98 to 1.14 ns before its PMOS half, and the RUN halves up to 0.94 ns apart at ss_cold, so the dummies no
longer took the charge of both halves at once. The AZAB and AZSB drivers were widened to about five and two
times their partners and the RUN driver made the stronger one. On this branch the skews are at most 0.40 ns
(AZA at ss_cold). The release offset spread moved from 7.4 to 9.3 uV at ff_hot and the smallest release gap
from 1.16 to 1.15 ns, both inside their rows, so nothing was retuned.

## Co-simulated decks at twice the CPU of the PWL decks

In the CI run of doc/runtime.md the top and startup decks took 8.7 and 6.9 s of CPU per simulated us, against
4.9 for the window deck with the same transistors. The controller itself was not the cost. In the first 40 us
of the top deck at tt the bridges carried 81 input events (80 CLK edges and the release) and 4 output events,
and the quantizer's code did not change. With the controls driven by PWL sources carrying the same edges, the
same 40 us took 118 s of CPU against 216 s. The difference was the time-step control. ngspice lowers trtol
from its default of 7 to 1 in any circuit with an XSPICE A device (the log says "Reducing trtol to 1 for
xspice 'A' devices"), and the deck took 39,594 accepted time points instead of 20,500. Both decks now
`set xtrtol=7` in their control block, which gives them the time-step control of the PWL decks. The
co-simulated 40 us then took 121 s, within 3 % of the PWL run, and no held level moved by more than 0.01 uV.

## Mismatch samples that do not start settled

The staircase decks start from the settled reset state of their corner (bench/settled.inc), so a run without
mismatch needs only the 3 reset cycles of a running part, where the window used to reset for 24. A window run
at tt from 0 V with 8 reset cycles from that state read the same mean step as the old 24-cycle run to 0.001 uV
without mismatch, but each of the six mismatch samples still moved its common mode by 158 to 317 uV over the
last reset cycle (sample 1: 316.5 uV, against 4.4 uV with 24 cycles). A cycle-by-cycle trace of sample 1
showed why. From the nominal state its output common mode rises by 12 mV over the first four cycles, and then
it settles back with a ratio of about 0.7 a cycle, 42 uV a cycle after 16 cycles and 4 uV after 24. Each sample
has its own settled state, which a state per corner cannot hold. The window deck then reset for 3 cycles
without mismatch and kept 24 with it, told apart by the kit's mismatch switch (MC_MM_SWITCH).

The fix that followed gives each sign-off sample its own state. `make settled` also runs the settle deck in
mismatch samples 1 to 6 at tt, and bench/settled.inc picks a sample's state by the parameter settle_sample,
which the window and psr decks set to the run's seed (signoff seeds sample N with N). A sample then resets
for 3 cycles like a nominal run. In samples 1 and 2 at tt every mean step stayed within 0.003 uV of the
24-cycle run and every release offset within 0.09 uV, and cm_move_uv read 0.4 to 1.8 uV, against 0.6 to
4.2 uV with 24 cycles from the nominal state. The psr deck, which had reset a sample for 3 cycles from the
nominal state, moved its six shifts by at most 0.008 % (sample 6: 1.102 to 1.094 %, CI run of 141f31c). A sample without a state of its own (past 6, or away from tt)
keeps the 24 cycles, and the window deck stops with an error when cm_move_uv exceeds 20 uV, which is what a
state left stale by a changed circuit gives.

## Column gates at minimum width

The first column sampler had 0.42 um gates, a transmission gate to sample and an NMOS alone to reset to VCM.
Checked against ideal sources at ss_cold, a sample 10 mV either side of VCM was still 74 and 147 uV short after
the 250 ns of sampling, and the reset left 155 mV of a +225 mV sample. At 0.42 um the kit's narrow-width
threshold shift leaves both devices nearly off near VCM at ss and 0 C. With 1 um devices and a transmission
gate for the reset as well, both were complete to the microvolt at tt and ss_cold.

With a 1 um PMOS in the sampling gate the columns bench then read column_settle_uv 4.3 uV at tt from +0.4 V.
Every column held about 4 uV less than the output, although the output itself was back on its level. The P
side of the gate, carried by its PMOS at 1.1 V, lagged 1.4 ns (tt) to 2.7 ns (ss_cold) more than the N side,
carried by its NMOS at 0.7 V. Near the end of sampling the P capacitor was 5.0 uV behind OUTP and the N
capacitor 0.8 uV behind OUTN, both still closing, which we read as the slow return of the output common mode
after each kick reaching the two capacitors differently. A 3 um PMOS evens the two sides and took the figure
to 1.1 uV.

## m=16 on the column sampler

One instance of bench/column_sampler.inc with m=16, tried as a cheap stand-in for the 16 columns, ran the
window at tt in 229 s of CPU against 316 s and read column_settle_uv 0.2 uV. Fed from 1.1 V through 1 kohm,
that instance drew 26.9 fC a cycle where 16 instances drew 431 fC, so ngspice had not applied the multiplier
to our subcircuit (a subcircuit holding only the MIM did take it). The deck keeps 16 instances.

## The array script lost the bench's failures under its fault

The first bench/array.sh ran the reconstruction after the Icarus bench and stopped with an error whenever
the reconstruction failed. With tests/faults/array_reverse_on_any.patch the controller reverses as soon as
any column has passed, so every normal run leaves columns marked stuck and the reconstruction rejects the
readout. The script then exited 1 with no figure, so the bench's 29 failures never reached row
array_bench, and signoff would have seen a crash in place of a failing row, which does not count as a
catch. The script now prints failures and test_cycles and leaves out inl_error_lsb when the bench itself
failed (row array_inl_error then fails as not measured), and still ends with an error when the
reconstruction fails on a bench with no failure. tests/test_array_bench.py holds both cases, and the CI run
of 7b9757a caught the fault.

## The array controller's first netlist in the flow

The first ramp_array_ctrl went through the stock flow in 22 min of wall time and 2,461 s of CPU on two
threads, against about 70 s for ramp_ctrl, and would have made CI's tail 5 minutes longer. Synthesis gave
7,915 cells. The list store of 64 codes had three read ports, one for the target and two for the order check
that compared one pair of codes a cycle, and the detailed router began with 5,439 violations, mostly shorts
on met1. The store now holds 48 codes and the loader checks the order as the codes come in, so it has one read
port (6,751 cells), and cell padding for pin access lowered the router's first count to 3,090. The flow took
13 min 35 s outside CI, and 7 min 4 s in CI on four threads (doc/runtime.md).

## Column gain errors about the bottom code

The first behavioural columns of the array bench applied their gain error about code 0. Near the top of the
span, gain errors of 1 % then spread the columns by up to about 28 LSB, against the 8 LSB for which the 96-step
bound of a search excursion was sized, and the Python model of the search (bench/array_search_sim.py) marked
5 of 1,440 columns stuck at 150 uV steps. A column samples OUTP and OUTN, so a reference error scales its input
about mid-scale, and bench/array_adc.sv now applies the gain there, so the spread at the ends is at most
about 18 LSB (8 of offsets and 10 of gain).

## Time-outs sized on a faster machine

The CI of 246da9c (documents after 8ece924) ended with exit 2 after 6,188 s. The part of its output on record
is the tail, signoff/ramp_core.toml's SIGNOFF PASS and make's error for the signoff target, so signoff/ramp.toml
ended with an error, and which of its items failed was not read. On this machine, whose cores ran the
array bench's Icarus run 2.2 times slower than in the CI of 4b2c8cb, the CI of 8ece924 took 5,508 s with the
longest psr run at 1,034 s of its 20 min (86 %), window at 688 s of 15 min and columns at 864 s of 20 min;
the CI of 246da9c took 1.12 times as long in all. A time-out is the likely cause, inferred from these figures
and not read from that CI's runs; the time-outs had been sized for the earlier cores. Every
bench's time-out is now at least 2.5 times its longest run in the CIs of 8ece924 and cb09265 (twice the run
with ten runs sharing the 8 cores in place of eight): window 30, psr 50, columns 45, top 50, startup 25, model
40 and array_flow 60 minutes (signoff/ramp.toml, doc/runtime.md). No deck, corner, sample or tolerance changed.
