Design review
=============

One table of every finding met in review: the plan's review (O, L, B), a second reading of the
plan (S), the review of the first whole circuit (R), a review by reading of the power-good
change (P), the review of the built specification by short runs outside the scored points (D),
and the review by reading of the modes' plan (M; M1 and M4 belong to the 0.9 V range, not built). Each row gives the failing case, its severity, the fix or the reason for none, and the
bench, row or run that covers it. Figures are schematic unless marked extracted; "CI" is the run
of `signoff run signoff/ldo.toml` that the README's table reports.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - O1
     - the pass gate's own capacitance does Cm2's job and halves the gain margin at light load
     - high
     - Cm2 6.3 pF, 4 to 6 times the pass device's Cg (0.96 pF at 0.1 mA, tt); the pass device
       sized for dropout with about 1.3x margin, not more
     - rows phase_margin and gain_margin (loop bench, 0.1 and 10 mA, every corner); cg_pf printed
   * - O2, B1
     - a class-A sink on g cannot slew it within the quiescent budget
     - high
     - class-AB sink on g, boosted when v1 falls; stage 2 about 5 uA static
     - rows load_step (regulator, every corner) and quiescent (iq, tt)
   * - O3, B2
     - the feedforward as budgeted gives no left-half-plane zero
     - high
     - gm2 degenerated to about 60 uS, feedforward about 55 uA and 0.4 mS
     - `make loopfit` (outside CI, tt): the zero on the first non-dominant pole; not printed by the
       loop bench itself, not run at slow or fast
   * - O4
     - g follows VIN; an lv device on g would see VIN
     - high
     - every device on g is hv
     - row lv_stress (regulator, generated probes of every lv device's terminal pairs)
   * - O5
     - the step rows would be scored on the 0.1 to 10 mA edge, which the specification does not set
     - medium
     - scored edges 0.1 to 5 and 5 to 0.1 mA; 10 mA through an unscored edge
     - regulator: dip10_mv printed, not bound
   * - L1
     - the pass-off state needed VDDL and the bias
     - high
     - g held at VIN by calsw unless run_h and ok_h; lshift's set path needs vddl
     - regulator starts with VIN alone for 20 us; shift_blk covers vddl absent and lost
   * - L2
     - disable under load drags v1 below ground through Cm1
     - high
     - v1 low clamp; see R3 for Cm1's free plate
     - row node_low (regulator, every corner)
   * - L3, B5
     - the sequencer knew nothing of VIN or the bias
     - high
     - reset while en is low, en and ok through two flops, ok falling restarts calibration
     - ramp bench (rows vout_trimmed_slow_ramp, ready_after_vin, 10 samples); cal_ctrl_blk
   * - L4
     - recovery from dropout overshoots
     - high
     - see R2
     - row vout_peak_dip
   * - L5
     - a fast VIN ramp hides a dead start-up
     - high
     - start-up bench from the zero-current state, a 1 ms ramp and a dip
     - row bias_startup; fault startup_gate (the injector's gate on nb) is caught by it
   * - B3
     - the loop equations left out beta = 1/2
     - medium
     - crossover and Cm1 sized with beta = 1/2
     - loop bench prints ugf_mhz and lg_10k_db; psrr_10k (stretch)
   * - B4
     - the trim range and the comparator's resolution did not follow from stage 1 or the kit
     - high
     - DAC full scale 2.05 uA of a 10 uA tail; Cm1 isolated from v1 while calibrating; 3 clocks
       a bit
     - row vout_trimmed_mismatch (10 samples); the range was not swept at -20 C with mismatch
   * - S1
     - a slow VIN ramp with en high lets the trim run on a starved first stage
     - high
     - ok_h also needs a replica of the tail saturated, with hysteresis; dshift ratioed (its latch
       read ok high with VIN at 0)
     - ramp bench, rows vout_trimmed_slow_ramp and ready_after_vin
   * - R1
     - ready said calibration done, not VOUT in band: it rose with VOUT at -1 mV, and stayed high
       in the VIN dip with VOUT at 1.030 V (slow)
     - high
     - ready = calibrated and pg; pg from a quarter-unit tap of the divider (falling trip 97.2%,
       rising 98.4% at tt), two flops, falls after 2 low samples, rises after 4 high
     - rows vout_at_ready, ready_through_steps, ready_dip_fall, ready_back (regulator, every
       corner); pgood_blk; cal_ctrl_blk
   * - R2
     - dropout recovery overshoots to 1.457 V at fast (1.362 tt, 1.305 slow)
     - high
     - overshoot catch (a second pair on fb and ref sourcing into g once the ref side carries 1.6
       times the fb side) and the boost released while v1 is on its low clamp; three attempts
       recorded in doc/failures.md
     - row vout_peak_dip (at most 1.26 V): 1.306 V tt, 1.285 slow, 1.335 fast (CI), not met, on
       signoff/pending; the linestep bench prints the 1.6 to 2.2 V step
   * - R3
     - disable at 10 mA drags Cm1's free plate to -0.728 V and S1 pulls v1 to -41 mV
     - high
     - S2 holds the free plate at vss, 10u/0.45u hv, sized for Cm1 dVOUT/dt
     - row node_low (at least -0.3 V, generated probe over every net of the IP, the simulator's own
       points; a 5 ns maximum step gave the same figure at fast)
   * - R4
     - lv_stress missed at slow (v1 to the pair's source with VDDL absent) and fast (the
       comparator's xo1 below vss)
     - high
     - v1 high clamp (lv PMOS, gate on vd); comparator with slower clock edges and loads on xo, q,
       qb; 24 fF on the DAC's complements; 14 fF on lshift's ab
     - row lv_stress, every corner
   * - R5
     - `make typ` failed on a fresh machine: no matplotlib
     - medium
     - the Makefile builds a pinned virtual environment (requirements.txt) where missing, and
       installs python3-venv where missing
     - `make typ` on a clean clone
   * - R6
     - at slow, 10 mA, g sits at 0.33 V and stage 2's sink cascode is near triode: DC loop gain 75 dB
     - low
     - none: 75 dB is above the 60 dB the loop wants; a larger pass device would cost Cg
     - loop bench lg_dc_db at slow, 10 mA
   * - R7
     - edge B (5 to 0.1 mA) at fast rings for about 1 us
     - low
     - none beyond the larger Cm1 and Cm2 and the catch; settle_pct is met
     - row load_step_settle
   * - R8
     - the bench's load plateaus were 0.13, 1.16, 5.35 and 10.4 mA
     - low
     - reference currents trimmed at tt; the plateaus' currents are printed
     - regulator: iload_*_ma
   * - R9
     - the loop and noise benches printed vout_op_v from an operating point taken before their reset
     - low
     - the figure is read from the pass device's own state after the analysis
     - loop, noise, psrr
   * - P1
     - a divider on vref would load its 1 kOhm source; an offset pair drifts with temperature
     - high
     - the threshold is a tap of the divider itself; hysteresis inside the comparator
     - pgood_blk trips at tt, slow, fast
   * - P2
     - pg read as good with no bias (the failure dshift once had)
     - high
     - pg = 1 needs the bias current; a weak pull-up inside, a kit inverter out
     - pgood_blk: pg below 0.1 mV with VIN absent or the bias dead
   * - P3
     - pg low restarting calibration would deadlock (calibration holds VOUT at 0)
     - high
     - pg only gates ready in the done state
     - cal_ctrl_blk with pg held low: run rises, ready stays low
   * - P4
     - the deglitch against the 4 us dip and the 1 us load steps
     - medium
     - 2 low samples to fall, 4 high to rise
     - rows ready_dip_fall and ready_through_steps; cal_ctrl_blk with 0.9 us pulses at five phases
   * - P5
     - a false ready from stale filter history or a combinational ready
     - medium
     - filter cleared on reset, on ok low and outside the done state; ready a flop
     - row vout_at_ready; cal_ctrl_blk
   * - P6
     - the unscored 0.1 to 10 mA edge may drop ready
     - low
     - none: a drop there is true (VOUT about 5% low); not scored
     - regulator, printed
   * - P7
     - the clock stopped after ready freezes ready
     - medium
     - none in the circuit: the clock must run while en is high (a condition of use)
     - not covered by a bench
   * - P8
     - pg's slow edge could chatter into the first flop; d_cosim's bridge cannot show metastability
     - low
     - positive-feedback hysteresis and a kit inverter before the two flops
     - pgood_blk edge times on a slow ramp
   * - P9
     - VDDL returning with en high leaves the flops unknown
     - low
     - none: en must be low until VDDL is valid (a condition of use)
     - the logic's reset test (not built yet, signoff/pending)
   * - P10
     - the new devices' lv stress and their load on the divider
     - medium
     - probes regenerated; the pair's gate about 17 fF on the tap
     - rows lv_stress, phase_margin, gain_margin, noise
   * - D1
     - at light load the overshoot catch (x48 into g) and the class-AB boost close a relay loop
     - high
     - the catch sinks from vout under the feedforward's cascode (x16, at most 64 uA) and no longer
       reaches g; Cm1 12.2 pF in two cap_cmim; a pull-up boost on g for releases. Loop at no load,
       extracted: 56.9 / 61.4 / 51.0 deg and 13.8 / 15.7 / 11.6 dB at tt / slow / fast
     - rows phase_margin_noload, gain_margin_noload (loop, iload = 0), vout_ring and
       vout_ring_mismatch (enable bench at no load, 0.1 and 1 mA, and 10 samples at no load)
   * - D2
     - VOUT passes 1.26 V in cases that no row bound: enable, line steps, load release; ready high
       through an overshoot
     - high
     - the same repair; pg a window with an upper trip at about 3.2% over 1.2 V. Enable and release
       met; the line step is not (down step at no load 1.288 V at tt), nor the VIN dip (1.385 V tt,
       1.472 V fast), whose peak rose once the catch stopped pulling g up
     - rows vout_peak_enable, vout_peak_release, ready_over (met); vout_peak_line and
       vout_peak_dip on signoff/pending with their attempts (doc/failures.md)
   * - D3
     - small-signal figures at slow came from ngspice's transient-fallback operating point
     - medium
     - the fallback off in the loop, noise, psrr, dropout and ea_loop benches and the model's decks,
       so a failed operating point is an error; nodesets on the controls and latches; each bench
       voids its figures unless VOUT is within 1% and run_h, ok_h and calsw's sel are at vin
     - those benches' own checks, every corner and load they run
   * - D4, M3
     - en low was not power-down (about 43 uA at tt); holding nb at vss turns the start-up
       pull-up stack fully on
     - high
     - en shifted to vin by a second lshift; en_h low holds the bias at zero current (pb at vin,
       nb, cb and the flag nodes at vss), the start-up pull-ups cut at their foot; an hv NMOS of
       about 2 kOhm discharges VOUT
     - rows shutdown, discharge, bias_startup_en; fault discharge_vin (the discharge device's drain
       on vin) caught by shutdown
   * - M2
     - in power-down the logic's clock still toggles its flops, and d_cosim draws no current, so a
       shutdown row would pass blind
     - high
     - cal_ctrl gates its clock with sg13g2_lgcp_1 while en is low; the shutdown bench runs the
       flow's final netlist as the kit's transistor cells (scripts/vlog2spice.py, compared by
       signoff's rebuilt check). The logic's own leakage at ff, 85 C is about 1.06 uA
     - row shutdown (every corner); the logic bench and reset test count gated clock edges
   * - D5
     - vref through 10 kOhm: at slow, as en rises, ea's XWM goes over lv_stress's 1.3 V
     - medium
     - no circuit change; source resistance specified at most 1 kOhm, as every regulator bench
       drives it
     - a one-off run, not in CI

Review of the light-load repair and of mode changes, and of the repair's plan
-----------------------------------------------------------------------------

Two later reviews number their findings afresh: L1 to L8 (a reading of the light-load repair, the
mode changes and CI's run) and P1 to P5 (a reading of the plan for the large-signal repair, with
hand calculation). The ids below are theirs; the L and P of the table above are other findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L1
     - VOUT follows VIN back out of dropout: 1.473 V at fast after the dip (10 mA, 1 us edges)
     - high
     - a dropout anti-windup in ea (its own fb comparator, a g-near-vss detector on stage 2's sink
       cascode, armed only with run_h and ok_h), holding v1 at vd, lifting it to the pull-up's
       trigger and cutting stage 2's mirror and the pull-up; with the VIN-slope feed
     - rows vout_peak_dip and vout_dip_low (regulator bench, every corner); the development dip
       bench's runs in doc/failures.md
   * - L2
     - a line step moves V_SG with VIN: 1.277 to 1.288 V, the down step dipping 64 to 102 mV
     - high
     - the VIN-slope feed: 0.73 pF from VIN into a stacked diode, class-AB, times 7 into g both
       ways; no capacitor on g, no path from VOUT, off in power-down
     - rows vout_peak_line and vout_low_line (every corner, no load, 0.1 and 10 mA); fault
       feed_cut caught by vout_peak_line
   * - L3
     - the ring rows had never failed
     - medium
     - fault catch_into_g: the catch's output into g as before the light-load repair. It is not
       caught: the enable runs ring by 0 mV with it, and with the catch's old direct path
     - a listed miss on signoff/pending (doc/failures.md, Benches)
   * - L4
     - CI past its 30-minute aim
     - low
     - the shutdown bench at 20 us; linestep and release one copy a run, the load swept by the
       rows; the new faults aimed at the linestep and supplies benches and vout_ring. Not met: the
       new benches and faults took CI to 41 and 43 minutes on 8 cores in its last two runs
     - CI's own time line (README)
   * - L5
     - linestep and release started from the transient fallback
     - medium
     - a converged operating point with hints, the fallback off; each run voids its figures
       unless VOUT is within 12 mV of 1.2 V and the controls are at their rails
     - those benches' start checks, every corner and load
   * - L6
     - after VDDL is lost and restored with en high, ready and the pass device come back before
       any calibration
     - high
     - the power-on reset por on vddl into cal_ctrl's reset beside en; ok stays synchronous
     - rows ready_after_vddl, ready_after_brownout, lv_stress_supplies and node_low_supplies
       (supplies bench, every corner); fault por_cut caught by ready_after_vddl
   * - L7
     - a trim DAC unit's drain read 3.5 V in the lv probe as VDDL returned
     - medium
     - each unit steered by transmission gates, so no unit source floats in any state
     - row lv_stress_supplies; trimdac_blk before and after (doc/failures.md)
   * - L8
     - VOUT's fall below 1.2 V after a line step or a load release was bound by no row
     - medium
     - the repairs of L1 and L2; the catch's mirror at 1.3:1 and the pull-up at 16 times for the
       release
     - rows vout_low_line (met) and vout_low_release (1.131 V at fast, on signoff/pending with six
       attempts)
   * - P1
     - a dropout detector on VIN - VOUT, or on a pass replica, never lets go
     - high
     - the anti-windup reads fb against VREF and g near vss, never v1 or VIN - VOUT
     - rows vout_trimmed_slow_ramp and ready_after_vin (1 ms ramp), vout_peak_dip, tail_saturated
   * - P2
     - a class-A feed sources its standing current into g at VSS and holds g off VSS in dropout
     - high
     - the feed class-AB, its followers at some 60 nA standing
     - rows dropout and vout_dip_low
   * - P3, P4
     - a reset on ok instead of on VDDL; a runt of ok must keep the code
     - medium
     - por on vddl resets the logic; ok stays synchronous
     - rows ready_after_vddl and ready_back (ready falls in the brown-out and returns without a
       new calibration while ok stays high)
   * - P5
     - the feed's low-impedance node pulled below vss as VIN falls with the bias off
     - medium
     - the feed's capacitor switched from VIN by XFT, its plate floating in power-down
     - row node_low_supplies (VIN removed with en low, the brown-out with en high)
