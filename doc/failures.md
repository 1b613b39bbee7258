# Design failures

Each entry is a failure met while designing, with its cause and the fix that was made.

## Step followed the output level

The first whole-circuit window at tt gave a mean step of 238 uV from -0.4 V, 273 uV from 0 V and 307 uV from
+0.4 V, which would bend the 0.8 V ramp by about 12 mV. The extra charge arrived when the top-plate switch TS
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
