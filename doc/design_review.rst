=====================================
Quavel design review findings
=====================================

1. Findings
===========

The plan was read by reviewers who had no part in writing it. They worked
concrete cases through it by hand and reported only faults they could show.
The table below keeps each finding with its failing case, its severity, the
fix taken and the run that covers it. A run named here is a bench of
signoff/quavel.toml; "not built yet" means the part that would cover it is
still on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pump current proportional to N does not hold the bandwidth, because
       switched-capacitor bands make Kvco follow f_out. At ff with N = 12 the
       loop falls to 2.3 to 2.9 MHz and 46 to 51 degrees.
     - serious
     - One pump code for each ratio, fitted to the measured Kvco. The pump's
       reference current is set by a resistor of the same kind as R.
     - The bias block holds the resistor reference (pfdcp block bench,
       iref_cp_ua). Model rows loop_bandwidth and phase_margin at every
       corner and ratio: 4.81 to 7.00 MHz and 70.6 degrees at tt, 4.66 to
       4.99 MHz and 72.0 degrees at ss, 3.33 to 6.04 MHz and 62.4 degrees at
       ff (model bench, local CI run of 23 December).
   * - R2
     - The symmetric load's gain can be 15 to 20 GHz/V at mid-window, which
       gives 10.7 to 13.7 MHz and under 55 degrees with the planned filter.
     - serious
     - Kvco is measured at each ratio's lock point before the filter is sized.
     - vco bench (kvco_nNN_ghz_per_v); loop bench fits its ring to
       transistor runs at the corner.
   * - R3
     - NMOS band switches barely conduct, because the ring nodes live
       between vctl and vdd, so every band counts alike.
     - serious
     - PMOS switches with the capacitors returned to vdd.
     - vco bench tuning curves at tt. Band steps at ss and ff are printed by
       the same bench and are not yet met.
   * - R4
     - Binary capacitors give uneven steps and a 3-step search can stop 16 to
       20% from target.
     - serious
     - Capacitors sized for even steps, a neighbour-band window and an
       end-band window in the band search.
     - vco bench (overlap_pct, 60.6% least, at ss). The band search is in
       pll_ctrl, and the logic bench runs it at every ratio and with a
       target beyond either end of the bands (cal_fail).
   * - R5
     - Lock from counts alone reads a slipping loop as locked.
     - serious
     - Lock needs 64 cycles with win high and no slip.
     - The pfd holds win. The logic bench's scenario with the pump
       disabled never declares lock, and the model's lock_time is taken
       from the phase error.
   * - R6
     - With the reference stopped, the ref_clk logic freezes with lock high
       while the pump rails vctl.
     - serious
     - A reference-loss detector in the div_clk domain.
     - Logic bench scenario with the reference stopped and restarted.
   * - R7
     - The band search visits bands faster than the target, where a TSPC
       divider past its limit drops edges and drives the search the wrong way.
     - serious
     - d2s, div2 and div_m work to the highest frequency the ring can reach.
     - vco bench (ring_max_ghz, divider_reach_ok); divider block bench
       (reach_ghz).
   * - R8
     - A step comparison from presets measures the preset error and the
       static offset, so a correct design fails.
     - serious
     - Lock first, then move the reference edge by 150 ps, and compare the
       responses less their own settled values.
     - loop bench moves the reference by 150 ps after lock, and
       step_error_pct compares the responses less their settled values
       with the model (row model_agreement: 2.5, 4.9 and 10.1% at tt, ss
       and ff, local CI run of 23 December).
   * - R9
     - The oscillator's 2 ps share of jitter needs a figure of merit near
       -153 dB at the planned power, which the cited design does not reach.
     - serious
     - Ring power set from measured phase noise, and a revised jitter budget.
     - model bench jitter row with the share of each source, from the
       ring's ISF and .noise at each corner (estimate): 2.44, 2.89 and
       3.04 ps at tt, ss and ff (local CI run of 23 December).
   * - R10
     - A 4-bit trim at 0.8% steps reaches only +/-6%.
     - minor
     - trim[4:0] at 0.6% steps.
     - clkbuf block bench (duty_step_pct, duty_min_pct, duty_max_pct), and
       the duty bench at every corner with five seeds; the logic bench's
       scenario with a trim at its range end sets cal_fail.
   * - R11
     - A duty bench that runs the detector in the loop needs about 12
       CPU-hours, and the loop after the model is a 40-minute critical path.
     - serious
     - Duty codes from short parallel runs, and the whole transistor loop in
       CI only where it takes 30 minutes or less.
     - loop bench uses the two-run form (its CPU time is in the README).

2. Second review
================

A second reading of the plan and the specification produced the five cases
below. Nothing was simulated in that reading. Each case was then checked
against the circuits where they exist, with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In lock the div_clk Gray count changes a fixed delay after each
       reference edge. Clock-tree delays that differ by about one
       clock-to-output delay make ref_clk sample it as it changes, so jitter
       reads 0 edges and then 2 in successive cycles, which the logic takes
       for a slip.
     - serious
     - A slip is called only when the running difference between the
       div_clk and ref_clk counts moves by two or more. A real single slip
       already holds win low for more than four cycles.
     - pll_ctrl and the logic bench's slip_rule scenario. At N = 18 with
       pump code 11 that scenario failed (review_slip_code, failures note
       1.31); the cause is in failures note 1.41.
   * - S2
     - In lock up and dn both last at least the reset pulse, so a window
       applied to each pulse's full width is nearly filled at tt and
       overfilled at ss, lock is never declared and the time-out sets
       cal_fail.
     - serious
     - The pfd compares XOR(up, dn) with the 60 ps window. The reset pulse
       measures 60.0 ps at tt, 82.0 ps at ss and 45.8 ps at ff, so the old
       definition would have failed at every corner.
     - pfdcp block bench at tt, ss and ff: win_at_zero = 1 and
       win_at_100ps = 0. The threshold sweep is built: win falls at 47.5
       and 59.5 ps at tt, 65.5 and 79.5 ps at ss and 35.5 and 44.5 ps at
       ff (div late and early), so it follows the chain's delay and is not
       near 60 ps at ss and ff (failures note 1.36, open).
   * - S3
     - During acquisition Icp·R can pull vctl below the window's fast end,
       where the ring runs faster than the dividers were checked for. If they
       drop edges, the loop runs vctl to ground and cannot recover.
     - serious
     - The divider chain is checked at the pump's lower limit (0.10 V) in
       band 0, the fastest case of all bands.
     - vco bench at every corner: ring_max_ghz = 12.04, 7.97 and 18.80 GHz
       at tt, ss and ff, each with divider_reach_ok = 1 (local CI run of
       23 December).
   * - S4
     - With the reference lost, dn stays on and vctl heads past the window's
       slow end. If the ring stops, div_clk stops too and the
       reference-loss detector never fires.
     - serious
     - A fixed PMOS load (1 fin, gate at vss) on each stage side keeps the
       ring running up to the pump's upper limit, and the d2s keeps toggling
       at the small swing there.
     - vco bench at every corner: ring_min_ghz = 1.702, 1.149 and 2.831 GHz
       at tt, ss and ff in band 7 at vdd - 0.05 V (local CI run of
       23 December). divider block bench at tt, ss and ff: d2s_slow_ok = 1
       at 0.05 V of swing.
   * - S5
     - Lock rises before the duty trim, which then moves the duty cycle of
       phases already in use by up to 4.8%. No output tells the PHY when the
       trim has ended.
     - serious
     - A ready output and status bit rise when all eight phases are trimmed,
       and the PHY must wait for ready. Lock keeps its meaning for the 3 us
       limit.
     - pll_ctrl raises ready after the trim of all eight phases, and the
       logic bench checks it.

3. Review of the first loop
===========================

The first closed loop was read from its netlists, bench decks and logs at
tt, ss and ff, and from the open-loop expression with the landed values. A
second reading of the plan of work after that loop found five faults between
the parts (W1 to W5); W3 and W5 belong to the duty bench. The table below keeps each finding
with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring and its replica drew 0.172 mW at the N = 18 lock point
       (vco bench, tt). At a figure of merit of -155 to -160 dB the ring
       alone gives 3.3 to 5.9 ps of the 4 ps jitter limit.
     - serious
     - Ring and replica devices and the fixed and band capacitors scaled 34 times, to 5.45 mW at the N = 18 lock point (6.14 mW since the wider bands of note 1.27, 8.47 mW since the smaller capacitors of note 1.31). The oscillator term is 2.19 ps at tt and 2.94 ps at ff against its 1.2 ps budget (failures note 1.22).
     - model bench jitter row with each source's share: 2.44, 2.89 and 3.04 ps at tt, ss and ff (CI run of 23 December).
   * - L2
     - Kvco stayed at 14 to 20 GHz/V, and the filter moved to 1.0 kOhm. The
       resistor's noise through Kv/s/(1+L) gives 1.9 ps at N = 18 and
       125 °C against a 1.0 ps budget.
     - serious
     - A fixed-bias load (170 fins, gate vfix from the replica bias) beside each symmetric load. Kvco at the lock points was 6.5 to 8.9 GHz/V at tt, 8.1 to 10.3 GHz/V once the band search kept the slower band (note 1.27), and is 6.9 to 12.4 GHz/V since the smaller ring capacitors of note 1.31. Filter 1.1 kOhm, 160 pF, 2.5 pF with pump codes 10, 10, 10, 12, sized from the measured Kvco. The resistor term is 0.98 ps at tt (model bench, tt, CI run of 23 December).
     - vco bench Kvco at the lock points; model bench bandwidth, margin and jitter at tt, ss and ff. At ff N = 12 locked past the window's top and missed bandwidth and margin until the band search kept the slower band and the band capacitors grew by 1.2 (note 1.27). The fixed load stalled the ring at the slow end at ss until the swing floor of note 1.21.
   * - L3
     - The vco bench aborted at ss (transient operating point) and at ff
       (timestep too small at 0.29 ns), and the loop's ring fit aborted at
       ss, so the range and lock rows stood at tt alone.
     - serious
     - Wire-load capacitors on the bare outputs (div2 qb, pfd win, duty_det dout) and a start state for div2's floating nodes (notes 1.11 and 1.13). A swing floor in the replica bias keeps the ring running above the window at ss (note 1.21). Ring runs take a step from the expected period, at most 2 ps, and the whole-core run 1 ps at ss (notes 1.25 and 1.28).
     - vco, model and loop benches at tt, ss and ff (CI run of 22 December).
   * - L4
     - The replica could not follow vctl below about 0.27 V, so the tail
       current was undefined where acquisition drives vctl.
     - moderate
     - Not fixed. A two-stage amplifier gave 27 mV but stopped the ring at the slow end at ss, so it was not taken.
     - vco bench replica_error_mv (115.5, 123.5 and 114.6 mV at tt, ss and ff); listed in the pending list.
   * - L5
     - The vco bench placed vco_ring directly, so the ring nodes and phase
       nets carried no wire load.
     - minor
     - The vco bench adds the wire load on every net it makes.
     - vco bench deck.
   * - L6
     - Every ring deck set rshunt = 1e9 because a d2s node had no DC path at
       the operating point.
     - minor
     - The cause is the kit's 1 mOhm contact resistors beside nodes held only by off devices (note 1.3). The option stays. A run without it does not converge, so no figure was compared.
     - note 1.3 with the runs named there.
   * - L7
     - The whole-core transistor run is already a phase-step response, and
       comparing the model with the settling run alone judges it against a
       partly behavioural loop. A preset 0.1% off in frequency adds about
       23 ps to a 30 ps response (W1).
     - moderate
     - The loop bench compares the model with the settling run's 150 ps step and with the whole-core run, each named, and the row takes the larger. The model starts from the run's measured C2 charge and ring frequency (note 1.23).
     - loop bench step_error_pct: 11.8, 8.6 and 3.7% at tt, ss and ff (CI run of 22 December).
   * - L8
     - One pump code for every ratio hid which code each ratio needs, and a
       table kept in two places can drift.
     - moderate
     - The table is rtl/pump_codes.svh. pll_ctrl includes it for the reset
       values of its PUMP register, and the model reads the same lines.
       Codes 10, 10, 10 and 12 for N = 12 to 18.
     - logic bench (reset values), model bench (every ratio's code and
       current), the pump-leg fault.
   * - L9
     - With the wire loads doubled the loop bench aborted at tt, after a
       falling reference edge, and the operating point reported a singular
       matrix inside a PFD device.
     - serious
     - Same cause as L3 (note 1.11). The singular matrix came from the start state holding the window latch against its input (note 1.20).
     - loop bench at tt with cwire = 0.30 fF: lock error 2.13 ps, count error 0 (first ring), 10.16 ps, count error 0 and 12.0% agreement on the resized ring with the swing floor, and 6.28 ps, count error 0 and 5.7% since the wider bands and search of failures note 1.27 (signoff sim).
   * - W1
     - The twelve-cycle transistor run never settles, and its preset comes
       from the behavioural fit, so a comparison from presets fails a good
       loop.
     - serious
     - The model starts from the run's own measured phase and frequency
       error, and the settled value subtracted is the settling run's at the
       same corner.
     - loop bench step_error_transistor_pct.
   * - W2
     - The benches of the plan sum to about 204 CPU-minutes and the fault
       reruns to 47 more, over 30 minutes on 8 cores once ss and ff run in
       full.
     - serious
     - The model bench takes about 9 CPU-minutes a corner. CI time is recorded in the README.
     - CI wall time in the README.
   * - W4
     - A slip in the pump-code table moves the bandwidth by a code or two and
       fails no row, and 75 uA is already the top code.
     - serious
     - The model-moving fault is a circuit slip, one binary leg of the cp
       cell drawn at a quarter of its fins. The pump code sits mid-range.
     - fault cp_leg_quarter on loop_bandwidth: 7.2 MHz clean and 1.9 MHz patched at tt, every ratio at code 8, first ring (model bench on copies). On the present loop the patched copy gives 1.62 to 2.30 MHz at tt, ss and ff, every corner outside the row (second CI run of 22 December).
   * - W3
     - No row checked the duty detector's sign: a bench that applied its own
       sign to each decision would pass a swapped comparator input or a
       wrong dsel decode, and the trim would run to its range end in the
       chip.
     - serious
     - The duty bench reads every decision from the transistor detector's
       dout at that code and dsel, and the project row duty_decisions
       allows none that disagrees with the measured duty. Its first deck
       found such a fault: the detector swapped dout back with chop, so
       every chopped decision would tie (note 1.37). dout now inverts with
       chop.
     - duty bench, every corner. On the buffer before note 1.30 it ran at
       tt with 45 disagreeing decisions. On the present detector (note
       1.38) and bench (note 1.39) it gives 16 at tt, 32 at ss and 15 at
       ff. Every one reads a phase at 50.19 to 52.17% crossing duty as not
       above, inside the detector's edge-shape gap plus its comparator
       offset, so none points to a swapped sign or decode (duty bench at
       tt, ss and ff in the local CI run of 23 December; pending).
   * - W5
     - Phase spacing was judged only before trim, while a trim of five
       codes moves a rising edge by about 6.7 ps.
     - serious
     - The duty bench prints the spacing of the eight phases at their final
       codes, held to 3 ps by the project row spacing_after_trim.
     - duty bench, every corner: 11.91 ps at tt on the buffer before note
       1.30; 1.018 ps at tt, 0.783 ps at ss and 1.164 ps at ff on the
       present detector and bench (duty bench in the local CI run of
       23 December, note 1.39).

4. Review of the margins
========================

The design with the resized ring, the model, the logic and the margin benches
was read from its leaf schematics, bench decks, logs of a clean CI run at tt,
ss and ff, the model's report and the plots. A second reading of the plan of
work after it found five faults between the parts (W6 to W10). The table
below keeps each finding with the fix and the run that covers it. M2, M3,
M4, M7, W6 and W9 belong to later parts of the work and are listed as open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - CI took 339 CPU-minutes and 61 minutes of wall time against 240
       CPU-minutes for 30 minutes on eight cores, because benches repeated
       each other's runs and the cp fault reruns the whole model bench.
     - serious
     - Every bench prints its own CPU time (scripts/timed), the README keeps
       a CPU table from a clean run, and benches run what their own rows
       read: the loop bench no longer reruns the model bench's tuning of
       every band and searches bands only up to the lock band, the vco bench
       runs no lock points and only the ends of each band, the duty bench
       reads its first decisions from the ring runs, and the model bench's
       ring runs step at up to 3 ps. The settling run steps at 5 ps with a
       tighter charge tolerance (notes 1.47 to 1.57).
     - README CPU table, from the local CI run of 24 December on 18818d3:
       379.2 CPU-minutes and 71.6 minutes of wall time, against 107 minutes
       for the CI run before the cuts of notes 1.47 to 1.57. The whole check
       stays above 300 CPU-minutes and is listed as ci_cpu_minutes.
   * - M2
     - The ring's 1/f^3 corner is 892 kHz at tt and bias flicker leads the
       oscillator's share of the jitter, which misses its 1.2 ps budget.
     - serious
     - Bias lines outside the tuning path filtered, the replica amplifier
       sized for its own noise, noise printed by device group.
     - Open, with the bias start-up bypass of W6.
   * - M3
     - Phase spacing misses at 4.458 ps at ss, set by each buffer's own bias
       reference, and the phases bench kept the nominal band for every seed.
     - serious
     - One bias for the eight buffers; the phases bench picks each seed's
       band by the logic's rule.
     - Partly closed. The phases bench takes each seed's band by the
       search's rule (note 1.111), and phase_spacing reads 2.850 ps at ss in
       run I, the local CI run of 25 December on 53a573a, with the margin
       that the band 0 change of note 1.111 gave it. The one bias for the
       eight buffers is not built.
   * - M4
     - The duty detector averages the phase voltage, which reads below the
       duty at the vdd/2 crossings, so decisions point the wrong way inside
       that gap.
     - serious
     - Square each phase with a full-swing gate before the averaging.
     - Open; duty bench at every corner (pending duty_decisions).
   * - M5
     - Kvco at the same lock point differed between the vco and model
       benches by up to 16% at ff, because each found its lock point its own
       way on a three-point curve.
     - moderate
     - One procedure, loopparts::ring_locks: interpolate, run the ring there,
       run again where it reads more than 0.5% off, interpolate again; the
       slope from runs 20 mV either side only where a row reads Kvco, in the
       model bench and the loop bench's fit, which run the same decks
       (failures notes 1.44 and 1.45).
     - Unit tests in tests/loopparts.test on a curve with a known crossing
       and slope. Kvco at N = 18 of the model bench and the loop bench's fit
       from the same decks: 13.31 and 13.31 GHz/V at tt, 12.93 and 12.93 at
       ff, before the second run of note 1.45 (signoff sim), and 13.43 and
       13.43 at tt, 13.94 and 13.94 at ff on the present procedure (local CI
       run of 24 December). The model bench reads 8.44 GHz/V at ss, where
       the loop bench's run had not finished when this was written.
   * - M6
     - At doubled wire loads the model bench stopped at ss on its bias
       start-up, and the pfdcp bench stopped because the lock window's
       threshold passed 128 ps at ss.
     - serious
     - The start-up reading takes its final value over the last tenth of
       the run, and the deck uses Gear (note 1.43). The window chain is two
       gate-loaded stages and the flag is sampled at the falling reference
       edge by a static flop (note 1.42).
     - model bench at ss with cwire = 0.30 fF (all rows met, signoff sim);
       detector bench at tt, ss and ff at 1x and 2x; pfdcp bench at ss at
       1x and 2x. The loop at ss and ff and the duty bench were not run at
       2x (pending wire_load_report).
   * - M7
     - The tuning-curve plot has three points a band, so the slope change
       that M5 turns on cannot be seen.
     - minor
     - A finer sweep in `make vco`, outside CI, at every corner.
     - Open.
   * - M8
     - tb/loop.tcl set the ratio and msel apart, so a run at another ratio
       divided by 18.
     - minor
     - msel follows from the ratio through loopparts::msel in the loop,
       power, duty and whole-core decks.
     - Unit tests of the whole-core deck's sources (tests/power.test). The
       loop bench at N = 12 was not run.
   * - W6
     - A bias filter with a time constant near 0.5 us would still settle
       while the band search counts, which no bench starting from an
       operating point would see.
     - serious
     - A start-up bypass across each filter resistor until a bias-ready
       count in pll_ctrl runs out, with a power-up run at every corner.
     - Open, with M2.
   * - W7
     - Taking a slope at every lock point in every bench would cost 120 to
       180 ring runs, and the loop bench's whole-core run at ss sets a wall
       time near 48 minutes with the faults after it.
     - serious
     - Kvco only in the model bench and the loop bench's fit; CI aimed at
       240 CPU-minutes and never past 300, with the critical path measured.
     - README CPU table; ci_cpu_minutes in the pending list. Kvco at N = 18
       from the model bench and the loop bench's fit agree within 0.2% at
       tt, ss and ff in the local CI run of 24 December on 18818d3.
   * - W8
     - At N = 18 and pump code 11 the slip_rule scenario failed for a
       reason not found, and the plant read a parameter file that no step
       regenerated.
     - serious
     - The slip is called on the spread of the count difference since it
       was cleared, not on its distance from zero, because the first sample
       decides which two values it wobbles between (note 1.41). `make plant`
       regenerates the plant file from a model bench run at tt and stamps it
       with that run.
     - logic bench: 15 scenarios, 0 failures, the slip rule and the N = 18
       cold start at codes 11 and 12.
   * - W9
     - The flow order timed div_clk six times faster than pll_ctrl can
       count it.
     - serious
     - div_clk constrained at the ring's highest frequency at the pump's
       lower limit over the smallest ratio, with the 5% derate.
     - Open, with the flow.
   * - W10
     - At ss the lock window's threshold passed 128 ps at doubled wire
       loads, so wires set the window chain's delay.
     - moderate
     - Devices set the chain's delay (M6), and the project rows
       window_late and window_early hold the threshold within 30 to 100 ps
       at every corner.
     - detector bench at tt, ss and ff: 50.5 and 62.5 ps, 63.5 and 78.5 ps,
       42.5 and 52.5 ps at 0.15 fF; 56.5 and 70.5 ps, 70.5 and 90.5 ps,
       47.5 and 58.5 ps at 0.30 fF (signoff sim, schematic).

5. Review after the CPU cuts
============================

The design after the CPU cuts of 24 December was read from its pump,
replica and stage schematics, pll_ctrl's sequencer, the bench logs and model
report of a clean CI run, the tuning curves and the lock transient, with
extra runs at the crossings and at doubled wire loads (C1 to C10). Two
readings of the plan of work after it found ten faults between the parts
(W11 to W20). The table below keeps each finding with the fix and the run
that covers it. Only C4, W18 and W19 were worked on in the change that
added this section. C8, W11, W12, W15, W16 and W17 were then closed with
the flow and the logic's search again (run D), C1, C6, C9 and W14 with the
detector and pump (run E), and the others are listed as open with the part
that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - static_phase_error, met at 10.72 ps, read 15.34 ps at ss after the
       window chain redrew the pump's offsets, so a redraw could tip the row.
     - serious
     - Size the matching loop, the mirror diodes and the sources' overdrive
       for the spread, to mean + 3 sigma of at most 15 ps over 20 seeds.
     - Closed. The pump was sized for its spread: a ten-unit replica,
       sinks of 2 um, wider sources, a larger amplifier and a dummy buffer
       that follows out (notes 1.102 to 1.105). `make pump-seeds` reads
       |mean| + 3 sigma of 8.21 ps at 125 C and 11.83 ps at -40 C over 20
       seeds (README section 2.4), and the row reads 3.782 ps in run E, the
       local CI run of 25 December on d8ae101.
   * - C2
     - At ff every band's tuning curve turns back above 0.53 to 0.56 V,
       inside the pump's reach, and a lost lock carried past the turn ends in
       fail_lock.
     - serious
     - One sign of tuning gain over the pump's reach, and a band search
       again after a failed acquisition.
     - Closed for the ring. A lift pair in vco_bias weakens the fixed loads
       above the swing floor, so the gain keeps one sign to the pump's
       limits (note 1.109). The rows tuning_sign_top and tuning_sign_bottom
       hold the least gain of a ladder above the window and of pairs at the
       pump's lower limit, bands 0 and 7, at tt, ss, ff and both crossings.
       The search again after a runaway or a time-out is built (W11, W16).
   * - C3
     - Four repairs measured on a private branch were cited while none had
       landed, and bundled they failed three operating points.
     - serious
     - Each repair lands alone on main with its runs.
     - Open, with the circuit repairs of phase spacing, the duty decisions
       and the bias filters. The pump sizing and the reset delay each landed
       alone with their bench runs, and the reset delay passed a local CI run
       (3baf477) before the pump's sizing landed.
   * - C4
     - CI took 379.2 CPU-minutes and 71.6 minutes of wall time, and the
       settling run at ff ran a second time at 3 ps after the whole-core run.
     - serious
     - The benches cut to what their figures need, each fault aimed at a
       short bench, and the settling run at ff at 3 ps from the start, so no
       run goes twice (notes 1.72 to 1.76).
     - README CPU table from run C, the local CI run of 25 December on 224f436.
   * - C5
     - The README kept the first loop's figures and a stale pump code, and
       the failures notes ran long.
     - minor
     - A datasheet for the figures, a shorter README and notes.
     - Open (datasheet).
   * - C6
     - The pfdcp bench stops at ss and -40 C on its deck start at
       xbias.enb.
     - serious
     - A deck start that holds at every corner, crossing and seed, and a
       cold pfdcp row.
     - Closed. Every pfdcp, detector and reset deck starts from the nominal
       circuit's operating point at its own corner, code and vctl (note
       1.94); start decks ran at tt, ss, ff and the four crossings at 0.15
       and 0.30 fF for seeds 1 to 20. The bias block starts from a supply
       ramp at ss and -40 C (note 1.95), and the row static_phase_error_cold
       read 7.582 ps in run E. The block also starts from en edges of 1 ns
       and 1 us with the ring attached at tt, ss, ff and ss and -40 C, once
       the decks bound their step (note 1.108).
   * - C7
     - range_high has 2.1% of margin at ss and -40 C, which CI does not run.
     - moderate
     - The vco bench at ss and -40 C before every ring change lands.
     - Closed. The vco bench runs at ss and -40 C in CI, and the row
       range_high_slow_cold holds band 0 at 4.95 GHz or more there (5.263
       GHz on 525ec03, note 1.111).
   * - C8
     - div_count's carry chain met setup by 19 ps without the 5% derate.
     - moderate
     - A counter structure or flow repair that holds the derate at 2.0 GHz.
     - Closed. The count is two nibbles with the carry into the upper one
       registered a cycle ahead (note 1.78). Flow bench in run D, the local CI run of 25 December on 8433880: 81.9 ps of
       setup slack at slow with the derate.
   * - C9
     - The reset pulse grows by 29 to 34% at doubled wire loads, and the
       static error with it.
     - serious
     - A reset delay set by devices.
     - Closed. A 56-fin inverter behind the NAND sets the delay (note
       1.99). The reset pulse moves by 6.3, 7.5 and 5.2% at tt, ss and ff
       between 0.15 and 0.30 fF, and reads 42.66 ps at ff in run E.
   * - C10
     - The duty and phases benches stop at ss and -40 C.
     - serious
     - Range margin and run lengths that hold at ss and -40 C, with project
       rows there.
     - Open (crossings, ring_seed_range). The curve turned back with a
       settled bias (note 1.107) and is mended (note 1.109), the lock
       searches stay inside the window, and the range rows hold at ss and
       -40 C (note 1.111). The phases bench there stops on seeds 2 and 5,
       whose band 0 is 11 and 21% slow.
   * - W11
     - A search started only by the acquisition time-out relocks 5.4 to
       6.0 us after a runaway.
     - serious
     - A runaway seen in the frequency count starts the search at once.
     - Closed. Logic bench, runaway scenarios at 1.0% and 2.6%: relock
       2.904 us after the loss at worst, held to 3 us by the row
       relock_after_runaway (run D, the local CI run of 25 December on 8433880).
   * - W12
     - ready stays high through a new acquisition and band search.
     - serious
     - ready falls within a few cycles of every exit from lock.
     - Closed. ready is ready_reg and lock, and a relock in another band
       trims again. Logic bench: the runaway and loss-of-lock scenarios
       check ready at every loss.
   * - W13
     - A tuning-gain row from dense points in CI costs 110 to 220
       CPU-minutes.
     - serious
     - Judge the turn by DC and close pairs at the reach's ends.
     - Closed. The vco bench runs a ladder of five points from vdd - 0.20 V
       to the pump's upper limit and pairs at 0.10 and 0.12 V in bands 0 and
       7, and prints the replica's regulation limits from its DC sweep
       (note 1.109).
   * - W14
     - Pump seeds at 125 C alone size the pump where its error is least.
     - serious
     - pump-seeds at 125 C and at -40 C, with a cold project row.
     - Closed. `make pump-seeds` runs both temperatures, the sizing was
       judged at the colder one, and static_phase_error_cold holds the
       pfdcp bench at ss and -40 C in CI.
   * - W15
     - div_clk constrained at 1.6 GHz rests on a replica out of regulation.
     - moderate
     - div_clk at 2.0 GHz and a vco bench row below 24 GHz.
     - Closed. flow/constraint.sdc times div_clk at 500 ps, and the row
       ring_max_div_clk read 18.81 GHz at ff in run D, the local CI run of 25 December on 8433880.
   * - W16
     - A runaway past the turn at ff reads 32 or 33 counts, so a rule of
       two windows never fires.
     - serious
     - Detect the runaway from the running count difference.
     - Closed. The rule counts the cycles regained since the running
       difference was last at its lowest and fires at three. The model's
       healthy acquisitions regain at most 0.872 cycles (row acquire_regain,
       every corner).
   * - W17
     - ready stays high while the reference is lost.
     - serious
     - ready falls with ref_lost.
     - Closed. Logic bench, reference-loss scenario: ready falls with lock
       in the 11th reference period of the outage.
   * - W18
     - Offsets were drawn in the order ngspice expands the deck, so a
       device added anywhere redrew every offset behind it.
     - serious
     - Each offset is drawn from the seed and the device's instance path
       (note 1.71).
     - tests/mismatch.test (an added device leaves the others unchanged, two
       seeds differ). pfdcp, phases and duty benches on the new draws in
       run C, the local CI run of 25 December on 224f436.
   * - W19
     - The CPU cut planned last would leave CI over 300 CPU-minutes once the
       flow and the cold rows are added.
     - serious
     - The CPU cut first.
     - README CPU table: run D, the local CI run of 25 December on 8433880 took 199.8 CPU-minutes with the flow and its
       fault. No run pinned to two cores was made on it.
   * - W20
     - The replica leaves regulation inside the control window, and a DC
       row can accept a pump bound above band 7's turn.
     - moderate
     - Judge the bound by close tuning pairs in band 7 at each corner.
     - Closed. The sign is judged by the ladder and the pairs in bands 0 and
       7, not by the regulation figure. The window's top did not move.
