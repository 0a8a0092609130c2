Design review: cases from a second reading of the plan
======================================================

Cases found by reading the plan (the project's architecture and its specification) that held
for the plan, each with what the project does about it and the run that shows it. Figures are
schematic, at the corner named.

1. The trim on a starved first stage
------------------------------------

*Case.* With vddl valid and en high, a slow VIN ramp (0 to 1.8 V in 1 ms, or a slow return from a
brown-out) would let the calibration start as soon as the bias passes half its current, near 1 V
of VIN, while the first stage's tail is still in triode. All six bits would be decided on a
starved pair in about 24 us, in which VIN moves only some 40 mV, and the wrong code would be held
once VIN is up. The regulator bench raises en only after VIN is up, so it could not show this.

*Fix.* ok_h (bias block) also requires VIN high enough to keep the first-stage tail saturated,
sensed by a replica: a copy of the tail at a tenth of its current into a copy of one pair device
at the pair's current density with its gate on vref, and a triode detector on the replica tail,
with hysteresis (bias_blk at tt: ok_h rises at VIN 1.23 V, falls at 1.18 V, with the replica
tail 75 mV inside saturation when it rises).

*Run.* The ramp bench (benches/ramp.sp): en high and vddl valid before VIN, VIN ramped 0 to
{vdd} over 1 ms, 1 mA load; the project's own row vout_trimmed_slow_ramp holds |VOUT - 1.2 V|
at 1 mA to 8 mV over a fixed-seed mismatch run of 10 samples at typical. In ``signoff run
signoff/ldo.toml`` of 2026-12-25 (schematic): ok_h rose at VIN 1.21 to 1.25 V, ready at 1.25 to
1.29 V, and |VOUT - 1.2 V| was 0.13 to 1.24 mV, codes 29 to 33.

The same bench found a second way to calibrate on a starved stage: with VIN at 0, the vddl-side
shifter of ok_h (dshift) had a second DC state and read ok high, so the logic calibrated and
raised ready with VIN at 0.04 V in 4 of 10 samples. dshift is now ratioed, with no latch, and
holds ok low whenever ok_h is undriven (doc/failures.md). The project's row ready_after_vin now
holds VIN at 1.2 V or more at ready's first rise in the same run.
