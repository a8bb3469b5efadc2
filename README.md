# Quavel

Quavel is an integer-N clock PLL for the PHY of a wide stacked-memory interface
on ASAP7 (0.7 V FinFET, pre-layout, 0.665 to 0.735 V, -40 to 125 °C). It
multiplies a 250 MHz reference by 12, 14, 16 or 18 and delivers eight phases
45 degrees apart at 3.0 to 4.5 GHz. The oscillator is a four-stage
differential ring whose delay cells carry symmetric PMOS loads with a
cross-coupled pair (fins 2k:k:k exactly) and a replica-feedback bias, so the
symmetry of the waveform sets phase spacing, duty cycle and close-in noise.
A 3-bit band switch of PMOS-switched capacitors returned to vdd covers the
spread of ring gain. The feedback path is a differential-to-CMOS converter, a
TSPC divide-by-2 and a transistor divide-by-6-to-9 counter. A tristate TSPC
phase-frequency detector drives a current-steering charge pump with a replica
amplifier into a second-order passive filter.

## 1. Block diagram

```
 ref ──► BUFx4 ─►┌─────┐ up  ┌──────┐      ┌──────┐ vctl ┌──────────────────┐ ph[7:0] ┌──────────┐
                 │ pfd ├────►│  cp  ├─────►│ lpf  ├─────►│ vco_ring         ├────────►│ clkbuf×8 ├──► PHY
            div ►│TSPC │ dn  │repl. │      │R C1 C2│     │ 4 × vco_stage    │         │ trim[4:0]│
                 └──┬──┘     └──▲───┘      └──▲───┘      │ vco_bias, band   │         └────┬─────┘
                 win│           │iref_cp      │vmid      └──────┬───────────┘              │
                    ▼      ┌────┴─────────────┴──┐        op0/on0│ (+3 dummy d2s)    ┌──────▼─────┐
                           │ bias     vhold      │               ▼                   │  duty_det  ├──► dout
                           └─────────────────────┘         ┌─────┐  ┌──────┐  ┌─────┐└────────────┘
                                                div ◄──────┤div_m│◄─┤ div2 │◄─┤ d2s │
                                                           └─────┘  └──────┘  └─────┘
```

Every block is one file. Leaf cells are xschem schematics in `cells/`, and the
levels above them (`vco_ring`, `pll_osc`, `pll_core`) are hand-written SPICE in
`spice/`. The schematics carry the reason for each size in a note beside the
device.

## 2. Results

The tables below hold the figures measured on the design. All come from
schematic netlists with 0.15 fF on every local net, run through `signoff`.
Model figures come from the phase-domain model (model/) with parameters
that the model bench measured at the same corner; jitter and phase noise are
estimates from simulated sensitivities and device noise. Limits are the
specification's.

The table below gives each figure at the three corners (tt 0.70 V 25 °C, ss
0.665 V 125 °C, ff 0.735 V -40 °C). An empty cell is a figure not measured
at that corner. Run I is the local CI run of 25 December on a clean clone
of 53a573a (section 3.1), which ran every row's bench at every corner it
binds, with the fixed-load lift of failures note 1.109, the band
capacitors of note 1.111 and each phases seed in its own band. The hold
figures come from an earlier hold bench run, since no row reads that
bench. Section 2.5 gives the ring at the two crossings that CI also runs.

| Figure | tt | ss | ff | Limit | Bench | Run |
|--------|----|----|----|-------|-------|-----|
| Lowest band at the window's slow end (GHz) | 1.420 | 1.084 | 2.261 | at most 3.0 | vco | I |
| Highest band at the window's fast end (GHz) | 8.607 | 6.156 | 13.27 | at least 4.5 | vco | I |
| Least overlap of adjacent bands (%) | 74.11 | 70.02 | 75.44 | at least 10 | vco | I |
| Band 7 at the window's middle (GHz) | 2.005 | 1.563 | 2.913 | at most 3.0 at ff (project row) | vco | I |
| Least tuning gain, vdd - 0.20 V to the pump's upper limit, bands 0 and 7 (GHz/V) | 1.153 | 1.344 | 1.566 | at least 0.5 (project row) | vco | I |
| Least tuning gain, pump's lower limit to 0.30 V, bands 0 and 7 (GHz/V) | 11.49 | 6.673 | 16.85 | at least 0.5 (project row) | vco | I |
| Kvco at the lock points, N = 12, 14, 16, 18 (GHz/V) | 7.69, 8.85, 12.21, 12.83 | 7.91, 9.32, 10.87, 11.30 | 5.56, 9.78, 11.99, 12.76 | | model | I |
| Bands of the lock points, N = 12, 14, 16, 18 | 4, 3, 3, 2 | 3, 2, 1, 1 | 7, 6, 5, 4 | | model | I |
| Pump current at codes 10 and 11 (uA) | 48.86, 53.70 | 41.56, 45.64 | 64.01, 70.36 | | model | I |
| Ring at the pump's lower limit, divided exactly by 18 (GHz) | 13.49, yes | 9.019, yes | 20.72, yes | at most 24 (project row) | vco | I |
| Ring at the pump's upper limit (GHz) | 1.129 | 0.7886 | 1.871 | | vco | I |
| Replica regulation error, 0.10 V to vdd - 0.05 V (mV) | 115.5 | 123.6 | 114.6 | | vco | I |
| Replica within 10 mV of vctl (V) | 0.220 to 0.530 | 0.239 to 0.486 | 0.219 to 0.566 | | vco | I |
| Loop bandwidth, least and most over N (MHz) | 5.37, 6.62 | 5.65, 5.90 | 4.30, 7.00 | 2.5 to 8 | model | I |
| Phase margin, worst over N (deg) | 70.8 | 71.2 | 65.9 | at least 55 | model | I |
| Jitter at 4.5 GHz, 10 kHz to 100 MHz, estimate (ps) | 2.80 | 2.61 | 2.98 | at most 4 | model | I |
| Oscillator, resistor, pump shares, estimate (ps) | 2.60, 1.04, 0.15 | 2.29, 1.23, 0.17 | 2.87, 0.79, 0.13 | | model | I |
| Free-running L(1 MHz) at 4.5 GHz, estimate (dBc/Hz) | -78.4 | -80.8 | -77.5 | | model | I |
| Lock time from start-up, worst over N (us) | 1.64 | 1.97 | 1.41 | at most 3 | model | I |
| Reference spur (dBc) | -77.6 | -77.3 | -76.4 | at most -35 (stretch) | model | I |
| Phase error held, settling run (ps) | 0.775 | 2.374 | 1.261 | at most 15 | loop | I |
| Output cycles over 10 reference cycles less 10 N | 0 | 0 | 0 | 0 | loop | I |
| Model against the loop's step responses (%) | 2.79 | 5.16 | 3.55 | at most 20 | loop | I |
| Kvco at N = 18 in the loop bench's fit (GHz/V) | 12.83 | 11.31 | 12.72 | | loop | I |
| Phase spacing at 4.5 GHz before trim, worst of five seeds (ps) | | 2.850 | | at most 3 | phases | I |
| Spacing at the ring nodes, worst of five seeds (ps) | | 0.892 | | | phases | I |
| Static phase error, worst of five seeds at three window points (ps) | | 3.782 | | at most 15 | pfdcp | I |
| Static phase error at ss and -40 °C, worst of five seeds at three window points (ps) | | 7.582 | | at most 15 (project row) | pfdcp | I |
| Lock window threshold, div late and early (ps) | 50.5, 62.5 | 62.5, 79.5 | 42.5, 52.5 | 30 to 100 (project rows) | detector | I |
| Detector reset pulse at zero offset (ps) | 50.39 | 63.92 | 42.66 | at least 40 (project row) | reset | I |
| Detector gain within 5 ps against 40 ps | 1.003 | 0.971 | 0.912 | | detector | I |
| Core power in lock at 4.5 GHz, pll_ctrl not included (mW) | 16.53 | | | at most 20 | power | I |
| Ring, buffers, d2s, dividers, pump, rest at 4.5 GHz (mW) | 7.35, 8.95, 0.049, 0.016, 0.136, 0.027 | | | | power | I |
| Duty after trim, worst phase of five seeds (%) | 50.84 | 51.30 | 50.73 | 48 to 52 | duty | I |
| Trim decisions against the crossing duty, five seeds | 14 | 27 | 10 | 0 (project row) | duty | I |
| Spacing at the trimmed codes, worst of five seeds (ps) | 0.935 | 1.141 | 0.621 | at most 3 (project row) | duty | I |
| Logic bench scenarios, failures | 19, 0 | | | at least 6, 0 | logic | I |
| Outputs unknown after reset | 0 | | | 0 | logic | I |
| Relock after a runaway past the turn, worse of the 1.0% and 2.6% rises (us) | 2.90 | | | at most 3 (project row) | logic | I |
| Healthy acquisition, most cycles regained, worst over N (cycles) | 0.595 | 0.741 | 0.582 | at most 2 (project row) | model | I |
| pll_ctrl route violations after the stock flow (no process corner) | 0 | | | 0 | flow | I |
| pll_ctrl setup and hold slack, worse of the slow and fast Liberty corners, 5% derate (ps) | 81.9, 13.8 | | | at least 0 | flow | I |
| Hold settling from power-up (ns) | | 15.3 | | | hold | earlier hold bench run |
| Hold leakage into vctl (nA) | | 4.65 | | | hold | earlier hold bench run |

Phase spacing is each phase's rising vdd/2 edge against the eighth-period
grid aligned to the mean of the eight edges, with every phase driving the
kit's INVx8 and 15 fF; at the ring nodes the edges are the rising zero
crossings of the differential pairs. It is not taken from ph0.

The reset_pulse row reads the reset bench, one nominal deck, so that the
pfd_reset_delay fault reruns only that deck (note 1.76). Kvco at N = 18 from
the model bench and from the loop bench's fit agree within 0.3% at every
corner (12.83 and 12.83, 11.30 and 11.31, 12.76 and 12.72 GHz/V in run I),
since both take it from the shared lock-point procedure. The settling run
steps at up to 10 ps with a tighter charge tolerance (note 1.47) and
trtol = 1 at every corner, since a ceiling alone of 4 to 10 ps stopped on
"timestep too small" just after an edge (notes 1.72 and 1.87), so no
settling run goes twice. Its behavioural ring is a quadratic through the
lock-point runs (note 1.73). The lock times include the bias count of note
1.67. The loop, ripple and whole-core decks start from their own operating
point at the corner (note 1.110). The ring's power at a lock point is read
from the power bench only, so the figure of merit is given at tt: -78.4 -
20 log(4.5 GHz / 1 MHz) + 10 log(7.35) = -142.8 dB (estimate).

The loop (R = 1.1 kOhm, C1 = 160 pF, C2 = 2.5 pF, pump codes 10, 10, 10 and
11 in rtl/pump_codes.svh) was sized from the measured Kvco, and the band
search keeps the slower band of its last pair, so every lock point lies
below mid-window (note 1.27). Above the swing floor a lift pair in vco_bias
weakens the fixed-bias loads as vctl rises, so the tuning gain keeps one
sign from the pump's lower limit to its upper limit at every corner and at
both crossings (note 1.109). 24 fF of each node's fixed ring capacitor moved
to the band capacitors, so band 0 reaches 5.26 GHz at ss and -40 °C with
band 7 unchanged (note 1.111). That put the N = 18 lock point at ss in band
1 at 0.357 V, lower in the window, and phase spacing now meets its row at
2.850 ps in run I with each seed in the band that the search would keep for it. The
buffers take 8.95 mW of the 16.53 mW core power. The oscillator term of the
jitter is 2.60 ps at tt and 2.87 ps at ff against the 1.2 ps that the plan
gave it, and the row holds with 1.02 ps of margin at ff (note 1.22).
signoff/pending lists every open row with its figures.

### 2.1 Crossings

`make crossings` runs each block's shortest bench once at the crossings of
the specification's ranges: slow and cold (ss at -40 °C), fast and hot at
low supply (ff at 125 °C and 0.665 V), and the passives against the
transistors (ss with resistors and capacitors at 0.8, ff with them at 1.2).
The table below was made by scripts/margins.py from those `signoff sim` runs
on the schematic netlists of 22 and 23 December, before the duty detector
of note 1.38, which none of these benches holds. The pfdcp and clkbuf
benches were not run at the crossings, so the target's own table is not
complete yet.

| Bench | Crossing | Result | Figures |
|---|---|---|---|
| vco | slow_cold | ran | f_low_ghz 1.285, f_high_ghz 4.596, overlap_pct 18.18 |
| vco | fast_hot_low | ran | f_low_ghz 2.661, f_high_ghz 10.6, overlap_pct 66.05 |
| vco | slow_passives_08 | ran | f_low_ghz 2.18, f_high_ghz 7.888, overlap_pct 57.68 |
| vco | fast_passives_12 | ran | f_low_ghz 1.544, f_high_ghz 8.558, overlap_pct 75.88 |
| divider | slow_cold | ran | divider_ok_m6 1, divider_ok_m7 1, divider_ok_m8 1, divider_ok_m9 1, reach_ghz 8.5, d2s_slow_ok 1, chain_delay_ps 137.3 |
| divider | fast_hot_low | ran | divider_ok_m6 1, divider_ok_m7 1, divider_ok_m8 1, divider_ok_m9 1, reach_ghz 8.5, d2s_slow_ok 1, chain_delay_ps 110 |
| divider | slow_passives_08 | ran | divider_ok_m6 1, divider_ok_m7 1, divider_ok_m8 1, divider_ok_m9 1, reach_ghz 8.5, d2s_slow_ok 1, chain_delay_ps 149.3 |
| divider | fast_passives_12 | ran | divider_ok_m6 1, divider_ok_m7 1, divider_ok_m8 1, divider_ok_m9 1, reach_ghz 8.5, d2s_slow_ok 1, chain_delay_ps 87.1 |
| hold | slow_cold | ran | settle_powerup_ns 9.44, settle_step1_fast_ns 13.35, settle_step2_mid_ns 6.84, settle_step3_slow_ns 10.14, settle_step4_mid_ns 10.54, settle_step_ns 13.35, error_mid_mv 0.83, error_fast_mv 0.36, error_slow_mv 0.69, leakage_na 0.102 |
| hold | fast_hot_low | failed: hold: error still above 0.005 V at 3e-07 s | settle_powerup_ns 6.55 |
| hold | slow_passives_08 | ran | settle_powerup_ns 4.02, settle_step1_fast_ns 13.32, settle_step2_mid_ns 8.71, settle_step3_slow_ns 9.96, settle_step4_mid_ns 19.71, settle_step_ns 19.71, error_mid_mv 4.76, error_fast_mv 1.68, error_slow_mv 3.71, leakage_na 4.651 |
| hold | fast_passives_12 | ran | settle_powerup_ns 6.75, settle_step1_fast_ns 8.49, settle_step2_mid_ns 6.4, settle_step3_slow_ns 6.93, settle_step4_mid_ns 7.37, settle_step_ns 8.49, error_mid_mv 0.83, error_fast_mv 0.57, error_slow_mv 0.91, leakage_na 0.316 |
| pfdcp | every crossing | not run | |
| clkbuf | every crossing | not run | |

At ss and -40 °C band 0 first reached 4.311 GHz, short of 4.5 GHz, and the
ring capacitors were made 10% smaller (Quavel design failures, note 1.31);
the row above is after that change. The hold level stays 5.0 mV off at ff,
125 °C and 0.665 V, at the edge of the hold bench's own 5 mV band (note
1.32), and the case is on the pending list.

### 2.2 Doubled wire loads

`make wires` runs every row's bench at its row's corners with cwire =
0.30 fF and writes each row's figure and margin at 1x and 2x wire load
against the last `make test`. Its runs on this design were made by hand
with the same `signoff sim` commands on commit 34d6f38, whose netlists equal
those of the CI run of 23 December that gave the 1x column, so the table
below was written from the two runs' outputs rather than by
`sweep.tcl wires-table`. Both columns come from the schematic netlists, or
from the model where the bench is model; the duty detector of note 1.38 is
not in either.

| Row | Corner | Limit | 1x | 2x | Result at 2x |
|---|---|---|---|---|---|
| range_low (GHz) | tt, ss, ff | at most 3.0 | 1.752, 1.312, 2.809 | 1.750, 1.311, 2.806 | met, margin within 0.003 |
| range_high (GHz) | tt, ss, ff | at least 4.5 | 7.652, 5.423, 12.01 | 7.649, 5.421, 12.00 | met, margin within 0.01 |
| band_overlap (%) | tt, ss, ff | at least 10 | 65.8, 60.7, 67.4 | 65.73, 60.62, 67.31 | met, margin within 0.1 |
| loop_bandwidth, most over N (MHz) | tt, ff | 2.5 to 8 | 7.00, 6.04 | 7.004, 6.049 | met, margin within 0.01 |
| phase_margin (deg) | tt, ff | at least 55 | 70.6, 62.4 | 70.49, 62.5 | met |
| jitter, estimate (ps) | tt, ff | at most 4 | 2.44, 3.04 | 2.45, 3.042 | met |
| lock_time (us) | tt, ff | at most 3 | 1.55, 1.37 | 1.554, 1.344 | met |
| reference_spur (dBc) | tt, ff | at most -35 | -76.3, -78.6 | -74.08, -76.59 | met, 2 dB less margin |
| model rows at ss | ss | as above | met | met: jitter 2.897 ps, lock time 1.893 us, bandwidth most 4.993 MHz, 71.95 deg | met (signoff sim after note 1.43; before it the bench stopped on its start-up reading) |
| phase_spacing (ps) | ss | at most 3 | 4.458 | 4.476 | missed at both |
| static_phase_error (ps) | ss | at most 15 | 15.34 | 18.57 | missed at both on the new window chain (note 1.42; the pfdcp bench now runs to its end at 2x) |
| window_late, window_early (ps) | tt, ss, ff | 30 to 100 | 50.5/62.5, 63.5/78.5, 42.5/52.5 | 56.5/70.5, 70.5/90.5, 47.5/58.5 | met (detector bench, note 1.42) |
| power (mW) | tt | at most 20 | 17.58 | 17.61 | met |
| lock_typical, lock_every_corner (ps) | tt | at most 15 | 0.92 | 0.586 | met |
| lock_count rows | tt | 0 | 0 | 0 | met |
| model_agreement (%) | tt | at most 20 | 3.5 | 2.48 | met |
| loop rows at ss and ff | ss, ff | as above | met | not run | the ss run was stopped to free the machine, and ff was not started |
| duty rows | every corner | as in section 2 | | not run | |

Two benches stopped at 2x on the netlists of this table. The model bench's
start-up reading at ss took its final value from one sample of a solver
ringing (note 1.43), and the lock window's threshold at ss passed 128 ps
because wires set the window chain's delay (note 1.42). Both are mended,
and the rows above marked so come from `signoff sim` runs of 24 December
on the mended benches. The other rows at 2x were not run again. The logic
bench and the flow carry no wire load. The phase_spacing and
static_phase_error figures of this table come from offsets drawn in device
order, before note 1.71, and were not run at 2x on the new draws.

### 2.3 First loop

The figures below come from the first ring (0.17 mW) and stay for reference.

| Figure | Value | Limit | Bench | Netlist |
|--------|-------|-------|-------|---------|
| Lowest band at the slow end of the window | 1.558 GHz | at most 3.0 GHz | vco | schematic |
| Highest band at the fast end of the window | 7.274 GHz | at least 4.5 GHz | vco | schematic |
| Least overlap of adjacent bands | 91.8% | at least 10% | vco | schematic |
| Lock points N = 12, 14, 16, 18 (band, vctl) | 4, 0.427 V; 2, 0.431 V; 1, 0.421 V; 0, 0.420 V | | vco | schematic |
| Kvco at those lock points | 14.0, 16.1, 18.3, 20.0 GHz/V | | vco | schematic |
| Ring at the pump's lower limit (band 0, 0.10 V) | 11.83 GHz, divided exactly by 18 | | vco | schematic |
| Ring at the pump's upper limit (band 7, vdd - 0.05 V) | 1.502 GHz | | vco | schematic |
| Ring and replica bias power at the N = 18 lock point | 0.172 mW | | vco | schematic |
| Phase error held over the last 20 reference cycles | 1.061 ps | at most 15 ps | loop, settling run | schematic, ring and dividers behavioural |
| Output cycles over 10 reference cycles less 10 N | 0 | 0 | loop, transistor run | schematic, whole core |
| Phase error of the transistor run, first and last cycle | 30.0 ps, 10.4 ps | | loop, transistor run | schematic, whole core |
| Divider chain reach, every M | 8.5 GHz (top of the test list) | | divider | schematic |
| Divider chain delay and power at 4.5 GHz, M = 9 | 112.5 ps, 0.018 mW | | divider | schematic |
| Detector reset pulse | 60.0 ps | at least 40 ps | pfdcp | schematic |
| Pump current at code 9, up and dn | 45.18 uA, 45.23 uA | | pfdcp | schematic |
| Worst pump mismatch, 0.30 V to vdd - 0.15 V | 0.36% | at most 3% | pfdcp | schematic |
| Lock window flag at 0 ps and 100 ps offset | 1, 0 | | pfdcp | schematic |
| Buffer duty at trim code 16, 4.5 GHz | 50.66% | | clkbuf | schematic |
| Buffer trim step and range (codes 0 to 31) | 0.58%, 40.96% to 58.95% | | clkbuf | schematic |
| Buffer delay and power at 4.5 GHz | 39.2 ps, 0.163 mW | | clkbuf | schematic |

The loop bench uses the two-run form that the specification allows where the
whole transistor run would pass 30 minutes. The whole transistor core runs
at about 11 s of CPU for each simulated nanosecond at tt (a 50 ns run took
9 min on one core). A lock from a preset phase error, the 150 ps step and a
settled window of 20 cycles take about 880 ns, or some 2.7 CPU-hours, so the
bench runs in two parts instead:

1. Fit. Short transistor runs of the ring with every load it has in the
   PLL (eight clkbufs driving INVx8 and 15 fF, four d2s with their div2) and
   the bias block choose the band that the logic's search keeps for 4.5 GHz
   and refine the lock point, with runs 20 mV either side for the gain, as
   the model bench does. A quadratic through those runs is the behavioural
   ring's tuning curve, raised or lowered to a 12 ns run at the lock point,
   which also gives the divider's delay.
2. Settling run. The pump, detector, filter, hold switch and bias are
   transistors, and the ring and dividers are a phase integrator with the
   fitted tuning curve and delay. The loop starts at the lock point with the
   reference 100 ps ahead, settles for 400 ns, then the reference edge moves
   by 150 ps and the loop settles for 480 ns more. `lock_error_ps` comes from
   this run.
3. Transistor run. The whole pll_core starts at the fitted lock point,
   runs three reference cycles in step with div and then ten with the
   reference 30 ps ahead. `count_error` comes from those ten, and the phase
   error's move from the first to the last cycle with vctl moving down shows
   a correction of the right sign. A short run before it finds the
   detector's power-up state, adds the clearing pulse where dn came up set,
   and finds the first regular divider edge.

The bench takes 14.3 minutes of wall time at tt (28.5 minutes of CPU, the
settling and transistor runs side by side). Its lock transient is below,
drawn by `scripts/plots.py` from the bench's lock.csv; the tuning curves are
drawn the same way from the vco bench.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

The loop was sized from the measured Kvco, not from the plan's 6 GHz/V. The
pump runs at code 6 (30 uA) for every ratio, into R = 1.0 kOhm,
C1 = 160 pF and C2 = 4.0 pF. With the Kvco of the vco bench and half a
reference period of delay, the open-loop expression gives 5.2 to 5.5 MHz and
68 degrees over N = 12 to 18 at tt. That is a hand calculation with NumPy;
the model rows that judge it are not built yet.

On the first ring the loop bench locked at ff as well, with 2.111 ps and a
count error of 0 in band 4 (loop bench, ff, schematic, 15.5 minutes wall
time).

signoff/pending lists every open row and every part not built yet, and the
make test target prints it.

### 2.4 Static phase error over seeds

`make pump-seeds` runs the pfdcp bench's static-error decks (the ring's
leakage deck and the static deck at the window's low end, middle and top,
at pump code 10, the smallest of the ratio table) over seeds 1 to 20 at ss,
at 125 °C and at -40 °C, outside CI. At each window point it prints the
mean, the standard deviation and |mean| + 3 sigma of the signed zero-charge
offset over the twenty seeds. The design target is |mean| + 3 sigma of at
most 15 ps at both temperatures. The table below gives `make pump-seeds`
on 4f8de0d, whose netlists equal those of run E, beside the same target
run on the pump before its sizing (a clone of 866cf39 with the earlier
pump schematic, note 1.106). Both columns come from the schematic netlists
with the device-set reset delay of note 1.99.

| Window point (V) | Temperature | Before: mean, sigma, bound (ps) | After: mean, sigma, bound (ps) |
|---|---|---|---|
| 0.30 | 125 °C | -0.94, 4.55, 14.60 | -0.19, 2.27, 6.99 |
| 0.4075 | 125 °C | 2.40, 4.40, 15.60 | 1.87, 2.11, 8.21 |
| 0.515 | 125 °C | -2.14, 5.05, 17.29 | 0.79, 2.23, 7.47 |
| 0.30 | -40 °C | -3.81, 5.73, 21.01 | -3.38, 2.82, 11.83 |
| 0.4075 | -40 °C | 1.45, 4.96, 16.33 | 1.00, 2.04, 7.13 |
| 0.515 | -40 °C | 2.04, 5.52, 18.61 | 2.70, 2.18, 9.24 |

The sized pump meets the target with 6.8 ps of margin at 125 °C and 3.2 ps
at -40 °C. The worst single seed reads 5.94 ps at 125 °C (seed 7) and 9.30
ps at -40 °C (seed 13). The replica, the sinks and the sources now carry
about a quarter of the pump's current spread each, and offsets outside the
pump (detector, input buffers, bias) leave about 1.8 ps of sigma that no
pump sizing removes (notes 1.102 and 1.105). The cold mean of -3.4 ps at
the window's low end is mostly outside the pump. The run took 8.0
CPU-minutes and 3.4 minutes of wall time for both temperatures.

The plan splits the 15 ps into 3 ps each for pump mismatch, detector
paths, leakage and injection. The seeds measure the sum, not the split. An
estimate of the pump's own part at 125 °C takes the offsets from outside
the pump (about 1.8 ps of sigma, note 1.102, on the pfd before note 1.99)
out of the 2.1 to 2.3 ps measured here, which leaves about 1.3 ps of sigma,
or about 4 ps at 3 sigma, over its 3 ps while the sum holds with 6.8 ps of
margin. The split was not measured at -40 °C.

The reset pulse now comes from a 56-fin inverter behind the NAND of up
and dn, so gate capacitance sets it (note 1.99). At cwire 0.30 fF it reads
53.56, 68.67 and 44.82 ps at tt, ss and ff against 50.37, 63.90 and 42.62
ps at 0.15 fF, a rise of 6.3, 7.5 and 5.2% (reset bench, `signoff sim` on
3baf477, whose pfd equals run E's; 26 to 32% with the earlier delay). On
the sized pump the pfdcp bench at 0.30 fF reads 4.361 ps at ss and 7.515
ps at ss and -40 °C (note 1.106), against 3.782 and 7.582 ps at 0.15 fF in
run E.

### 2.5 Ring at the crossings

The vco bench also runs in CI at the slow and cold crossing (ss, -40 °C)
and at the fast, hot, low-supply crossing (ff, 125 °C, 0.665 V), whose
project rows hold the tuning sign and the range there. The table below
gives run I.

| Figure | ss, -40 °C | ff, 125 °C, 0.665 V | Limit |
|--------|-----------:|--------------------:|-------|
| Highest band at the window's fast end (GHz) | 5.263 | 11.68 | at least 4.95 and 4.5 |
| Lowest band at the window's slow end (GHz) | 1.091 | 2.191 | at most 3.0 |
| Least overlap of adjacent bands (%) | 46.42 | 73.66 | at least 10 |
| Ring at the pump's lower limit (GHz) | 9.636 | 17.31 | at most 24 |
| Least tuning gain above the window, bands 0 and 7 (GHz/V) | 1.042 | 2.496 | at least 0.5 |
| Least tuning gain below the window, bands 0 and 7 (GHz/V) | 9.701 | 14.05 | at least 0.5 |
| Replica within 10 mV of vctl (V) | 0.189 to 0.536 | 0.239 to 0.476 | |

At ss and -40 °C the phases bench still stops, because two of its five
mismatch seeds run 11 and 21% slow in band 0 (failures notes 1.107 and
1.111, pending ring_seed_range). The model bench does not run at the
crossings in CI. `signoff sim` runs of it there (failures note 1.111)
meet every model row at ff, 125 °C and 0.665 V, but read 2.25 MHz and
6.97 ps of jitter at ss and -40 °C, where the lock points lie on the nearly
flat part of the cold curve, and 10.71 and 9.52 MHz at ff with the
resistors at 1.2 (pending model_crossings).

## 3. Running it

The main job netlists every cell and locks the PLL at tt, then writes the
lock plot `doc/lock_transient.png`:

    make lock

The tests build everything from source, run the unit tests of the
measurement and plot code, run `signoff run signoff/quavel.toml` whole and
print `signoff/pending`. `.ci/run` calls this target:

    make test

### 3.1 CPU time

Every bench runs under `scripts/timed`, which prints its CPU and wall time
as the figures bench_cpu_s and bench_wall_s (from `/usr/bin/time`, every
ngspice run the bench waited for included), and `.ci/run` prints the same
for the whole check. The table below gives each bench and fault run of run
I, the local CI run of 25 December on a clean clone of 53a573a with the
shared lock beside it, eight cores and HOME unset, beside run H, the local
CI run of 8e53b36 (the same netlists, before the vco bench's cuts of note
1.112), and run E, the local CI run of d8ae101 before the ring changes.
CPU is user plus system time. The bench runs share the eight cores, and
wall times overlap.

| Bench | Corner | Run E CPU (min) | Run H CPU (min) | Run I CPU (min) | Run I wall (min) |
|-------|--------|----------------:|----------------:|----------------:|-----------------:|
| loop | tt | 27.6 | 28.7 | 25.3 | 26.6 |
| loop | ss | 24.6 | 25.8 | 23.2 | 25.5 |
| loop | ff | 30.3 | 32.6 | 29.1 | 29.7 |
| duty | tt | 8.9 | 10.6 | 10.0 | 8.8 |
| duty | ss | 7.0 | 9.0 | 8.7 | 7.2 |
| duty | ff | 10.0 | 12.2 | 11.3 | 9.8 |
| model | tt | 5.3 | 6.4 | 6.1 | 7.6 |
| model | ss | 5.8 | 6.5 | 5.9 | 8.6 |
| model | ff | 8.0 | 9.3 | 8.6 | 12.7 |
| phases | ss | 6.5 | 9.8 | 8.3 | 9.3 |
| vco | tt | 5.8 | 10.9 | 8.9 | 6.3 |
| vco | ss | 5.5 | 11.4 | 9.7 | 8.1 |
| vco | ff | 4.7 | 10.6 | 7.5 | 5.3 |
| vco | ss, -40 °C | | 11.5 | 8.6 | 5.4 |
| vco | ff, 125 °C, 0.665 V | | 8.2 | 5.9 | 3.3 |
| pfdcp | ss | 1.8 | 1.9 | 1.6 | 2.5 |
| pfdcp | ss, -40 °C | 1.5 | 2.0 | 1.6 | 2.2 |
| power | tt | 9.2 | 8.0 | 6.5 | 8.5 |
| detector | tt | 0.6 | 0.7 | 0.6 | 0.9 |
| detector | ss | 0.7 | 0.9 | 0.6 | 0.7 |
| detector | ff | 0.6 | 0.7 | 0.5 | 0.4 |
| reset | tt, ss, ff | 0.2 each | 0.2 each | 0.1 to 0.2 each | 0.2 to 0.3 each |
| logic | — | 0.8 | 0.9 | 0.7 | 1.4 |
| flow | — | 6.9 | 8.5 | 7.8 | 8.7 |
| fault cp_leg_quarter, model | tt | 5.3 | 5.4 | 5.0 | 3.7 |
| fault pfd_reset_delay, reset | tt, ss, ff | 0.5 | 0.5 | 0.6 | 0.2 each |
| fault band_search_sign, logic | — | 0.5 | 0.5 | 0.5 | 0.6 |
| fault flow_period_ns, flow | — | 7.2 | 7.8 | 7.0 | 4.7 |
| Benches | | 172.6 | 227.7 | 197.5 | 29.7 |
| Faults | | 13.5 | 14.2 | 13.1 | 4.7 |
| Whole `.ci/run` | | 187.2 | 243.2 | 211.8 | 34.8 |

Run I took 211.8 CPU-minutes and 34.8 minutes of wall time (`ci: cpu
12604.62 s user, 103.10 s system, 2087.97 s wall`), over the 200
CPU-minutes that the check aims at, so ci_cpu_minutes stands on the pending
list with its next cut. The vco bench now runs at five conditions instead
of three, each with a ladder of tuning points above the window, two ramp
decks below it and band 7 at mid-window (notes 1.109 and 1.112), which
took its share from 16.0 to 40.6 CPU-minutes. The loop, ripple and
whole-core decks start from their own operating point (note 1.110), about
50 CPU-seconds less for each whole-core bench. Run H, on the same netlists
before the vco bench's cuts of note 1.112, took 243.2 CPU-minutes and 42.9
minutes (`ci: cpu 14471.98 s user, 118.95 s system, 2572.40 s wall`) and
failed only because the phase_spacing row, met at 2.850 ps, was still
listed as pending. Every row figure of run I equals run H's, except the
vco bench's, which moved by at most 0.2% in range and overlap and by up
to 18% in the tuning gains below the window, since those pairs are now
read from one deck. The critical path is the loop bench at ff (29.7
minutes). Run J, a second clean-clone run on aac12a5 (this README's
earlier wording, the same netlists and benches), gave every row the same
figure and took 216.3 CPU-minutes and 35.7 minutes of wall time (`ci: cpu
12874.53 s user, 100.58 s system, 2139.99 s wall`).

A bench's CPU time grows with the load on the machine. The loop bench took
20.1, 16.9 and 21.2 CPU-minutes at tt, ss and ff in `signoff sim` runs at
a load of 1 to 4 (note 1.86), against 25.3, 23.2 and 29.1 in run I, and
runs E, F and G on the same netlists took 187.2 to 206.0 CPU-minutes. No
run of the check pinned to two cores was made. At 211.8 CPU-minutes it
would need about 106 minutes of wall time on two cores if the two were
kept busy, and the loop bench at ff alone is a serial chain of about 21
CPU-minutes, so it is not known whether a two-core CI machine stays within
its 120 minutes.

The cuts, each with its runs, are in failures notes 1.71 to 1.76 (run C)
and 1.86 to 1.93 (run D), and 1.97 and 1.98 (run E). Since run C the whole core pays one operating
point for its power-up and start, with the clearing pulse added after a
stop, the whole-core run ends after its ten counted cycles and steps at up
to 2 ps at every corner, and the settling run steps at up to 10 ps with
trtol = 1 (notes 1.86 to 1.88). The ring decks of the duty, model, vco and
phases benches run on KLU, and a deck that fails on KLU runs again on
Sparse (note 1.90). The detector, ripple, pump and pfdcp decks, the .noise
decks and the whole-core decks stay on Sparse (note 1.91). The duty buffer
decks leave out the held-off ring and its bias, and the decks that read
only a ring frequency leave out the PHY's inverters but keep the routes
(note 1.92). Note 1.93 gives those benches' CPU time beside run C's.

Other targets: `make vco` (eleven points across the window in every band
at tt, ss and ff, the tuning curves with Kvco beneath them, and
`doc/tuning_curves.png` at tt; CI's vco bench runs only the two ends),
`make duty-replay` (the duty bench with its replay check of the buffer
decks, which prints replay_error_pct), `make blocks` (the divider, pfdcp, clkbuf and hold design benches),
`make wires` and `make crossings` (section 2, outside CI), `make
pump-seeds` (section 2.4, outside CI), `make bias-start` (the bias block
from a supply ramp, and from en edges of 1 ns and 1 us with the ring
attached, `TEMP=-40` for the cold crossing, outside CI), `make plant`
(the logic bench's plant file from a model bench run with every band's
tuning), `make unit`, and
`CORNER=ss` on any bench target.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which
judges every bench against the locked limits. Only `SIGNOFF PASS`, its last
line, is signed off; `SIGNOFF OPEN` means that all that failed is on the
pending list. It also needs ngspice 45 with the OSDI BSIM-CMG model of the
ASAP7 kit under `$PDK_ROOT`, xschem 3.4, tclsh 8.6 with tcltest, and Python 3
with NumPy, SciPy, matplotlib, pytest and cocotb, and Icarus Verilog for
the logic bench (`.ci/run` installs the Python packages, and iverilog where
it is missing). The flow bench needs OpenROAD-flow-scripts at `$FLOW_HOME`
with the openroad and yosys that it calls, all installed on this machine.

## 5. Logic

pll_ctrl (rtl/pll_ctrl.sv) runs on ref_clk and holds the start-up sequencer,
the band search by frequency count with the end-band windows at the
window's ends (hold_sel), lock and loss-of-lock detection, the reference-loss
detector, the duty trim, the ready output and the APB registers. A
cycle slip is called when the running difference between the div_clk and
ref_clk counts spans two or more since it was last cleared. In lock the
Gray count changes right at the sampling edge, so the difference wobbles
between two adjacent values, and which two depends on where the first
sample fell (Quavel design failures, note 1.41). Of the last two bands counted, the
search keeps the slower one, whose count at vmid is below the target, so
every lock point lies below vmid, where the tuning curves are steep at
every corner (Quavel design failures, note 1.27). The duty trim runs two
successive approximations on each phase, the first with chop low and the
second with chop high, and keeps the mean of the two codes, so the
detector's comparator offset cancels. It waits 256 cycles after each code
for the detector's 100 ns averaging poles, and the whole trim takes about
102 us after lock (note 1.38). ready rises when all eight phases are
trimmed, and the PHY must wait for it. pll_ctrl holds its bias_fast
output high for 16 reference cycles from enable, ahead of the band search,
to close the start-up bypasses of the bias filters; the analog core has no
such filter yet, so the output is not connected (note 1.67).

### 5.1 Acquisition and search again

At ff every band's tuning curve turns back at 0.528 to 0.5565 V and rises
again towards the pump's limit, by 1.0% in band 0 and 2.6% in band 7
(note 1.69). A loop carried past the turn with its target inside that rise
is driven to the pump's limit, where the ring is fast by at most that much,
0.3 to 0.8 cycle in a 32-cycle count window. In acquisition pll_ctrl
therefore keeps the div_clk cycles gained on the reference since the
running difference of the two counts was last at its lowest, and three
such cycles start the band search again at once, from band 4 with vctl held
at vmid. The detector's phase range keeps the phase that a healthy
acquisition recovers below one cycle, and counting whole edges can add one
more, so the rule fires only on two cycles or more of real gain. The
model's healthy acquisitions regain at most 0.86, 0.87 and 0.63 cycle at
tt, ss and ff over its four start phases, and 0.88, 0.89 and 0.68 over 32
(model bench runs of f55e2c9 at each corner, schematic netlist, read by
model.lock of 7b4bb4f), so the rule stands 1.11 cycles clear. The model
bench prints the first of these as acquire_regain_cycles, the project row
acquire_regain holds it below two at every corner, and the logic bench's
cold starts count at most one.

The 1024-cycle acquisition time-out (4.1 us) also starts the search again.
After a ratio write or a reference return three searches again are
allowed, and STATUS counts them. The next runaway or time-out holds vctl at
vmid, turns the pump off and raises cal_fail with fail_lock, and software
starts again with a CTRL write. The model's lock time holds every search
that the rule and the time-out start, and none starts at any corner, so the
lock times stay 1.69, 2.00 and 1.50 us at tt, ss and ff.

ready is the trim's done flag gated by lock, so it falls in the cycle that
leaves S_LOCKED and, through lock, within a few div_clk cycles of the
reference stopping. A relock in the band that was trimmed raises ready again in the
next cycle with the codes kept. A relock in another band trims every phase
again before ready rises.

### 5.2 Registers

The table below gives the APB registers. Unused bits read zero, and an
address outside the table answers with pslverr. STATUS holds the
sequencer's own lock and ready flags, while the lock and ready outputs also
fall with the reference-loss flag.

| Address | Name | Bits | Access | Content |
|---------|------|------|--------|---------|
| 0x00 | CTRL | [1:0] | read, write | Divide ratio 12, 14, 16 or 18 as 0 to 3, reset 3. A write restarts the calibration. |
| 0x04 | STATUS | [0] | read | Locked |
| | | [1] | read | Trimmed and locked (ready) |
| | | [2] | read | cal_fail |
| | | [3] | read | Reference lost |
| | | [6:4] | read | Band |
| | | [10:8] | read | Failure cause: search, lock, trim |
| | | [12:11] | read | Searches started again since the last restart |
| 0x08 | PUMP | [15:0] | read, write | Pump code of N = 12, 14, 16, 18 in four 4-bit fields from [3:0], reset from rtl/pump_codes.svh |
| 0x0C | TRIM_LO | [29:0] | read | Trim codes of phases 0 to 5, 5 bits each from [4:0] |
| 0x10 | TRIM_HI | [9:0] | read | Trim codes of phases 6 and 7 |
| 0x14 | COUNT | [7:0] | read | div_clk count of the last search window |

### 5.3 Logic bench

The logic bench (`make logic`) runs 19 cocotb scenarios around a
phase-domain plant fed by tests/cases/model_params_tt.json, and an Icarus
reset test. The slip rule and the N = 18 cold start run at pump codes 11
and 12 through the pump register. `make plant` regenerates the plant file
from a model bench run at tt, and the file names that run.

The two runaway scenarios give every band of the plant a curve that turns
back at 0.528 V and rises in a straight line to the pump's limit, by 1.0%
and by 2.6%. After lock and trim at N = 16 the ring speeds up by 18.4% over
160 us, so the lock point climbs to 1 mV below the turn, where the target
lies inside the rise (note 1.83). A charge step then carries vctl to
0.60 V. The scenario must see lock and ready fall together, vctl run to the
pump's limit, one search again before the time-out, a relock in band 3 and
a second trim before ready rises. The bench prints relock_us, the worse
time from the step to the relock, and the project row relock_after_runaway
holds it to 3 us. The table below gives the two scenarios in a run of
d600fba (logic bench, `signoff sim`).

| Rise past the turn | Ring fast at the pump's limit | Lock cleared | Search again | Relock |
|--------------------|------------------------------:|-------------:|-------------:|-------:|
| 1.0% (band 0) | 0.87% | 9 cycles | 381 cycles | 2.90 us |
| 2.6% (band 7) | 2.46% | 7 cycles | 141 cycles | 1.95 us |

The reference-loss scenario checks that ready falls with lock in the 11th
reference period of the outage and rises only after the relock and a new
trim. The loss-of-lock scenario checks that ready falls at a phase step and
at a frequency step and rises one cycle after each relock in the same band,
with the trim codes kept. With the pump off every acquisition times out,
three searches again follow, and cal_fail rises with fail_lock. The bench
took 39.8 CPU-seconds user and 0.5 system (40.2 s wall) in that run, against
11.4 for the 17 scenarios of f55e2c9 on the same machine. Run D read the
same relock time, 2.904 us, and took 0.8 CPU-minutes for the bench, as
did run E.

## 6. Flow

pll_ctrl is placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform asap7) from flow/config.mk and
flow/constraint.sdc. flow/flow.tcl runs the flow from an empty work folder
under build/flow, times the routed design and prints the figures:

    make flow

Synthesis reads the SystemVerilog through slang at the slow corner
(CORNER = WC). The flow repairs timing at the slow and fast corners
(CORNERS = slow fast, with the platform's WC and BC NLDM lists) with a hold
margin of 10 ps. Its own repair step after the clock tree is skipped, and
flow/post_cts.tcl sources the constraints again and repairs. The flow runs
on two threads, since CI shares its cores with the ngspice benches.

Sign-off timing reads 6_final.odb and the flow's SPEF into OpenROAD once
for each corner, with only that corner's Liberty loaded. The slow and fast
lists are fixed in flow.tcl and do not follow the corners that the flow was
given. Cell delays are derated by 5% (late 1.05, early 0.95). Setup and hold
are read at both corners, and each figure is the worst of the two. The
route violations are the detailed router's last count, which must agree
with its DRC report. The flow's `make lvs` fails as installed, and
flow.tcl does not call it.

### 6.1 Constraints

The constraints are in ps, as the kit's Liberty is. The table below gives
each one with its reason.

| Constraint | Value | Reason |
|---|---|---|
| ref_clk period | 4000 ps | 250 MHz reference |
| div_clk period | 500 ps | ring at the pump's lower limit over the smallest ratio, 18.80/12 = 1.57 GHz at ff, and up to about 1.9 GHz after a replica repair |
| div_clk to ref_clk and back | max delay 500 ps, clock latency ignored | keeps each Gray word within one step of its source |
| APB inputs and outputs | 800 ps against ref_clk | a fifth of the period for the bus |
| Analog control outputs | 100 ps against div_clk | a fifth of the shorter period; vctl_hold, hold_sel, icp and lock also switch from the div_clk register ref_lost |
| rst_n, win, dout | max delay 500 ps from the port | enter through two-stage synchronisers |

The vco bench's row ring_max_div_clk holds the ring at the pump's lower
limit below 24 GHz, 12 times the div_clk constraint, at every corner.

### 6.2 Results

The table below gives the flow bench's figures from run E (section 3.1),
the local CI run of d8ae101, which carries the search-again logic of
section 5. The flow routes once, so the route, cell and area figures have
one value. Slacks are printed in ns for the rows and given here in ps.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Detailed-route violations | 0 | | 0 |
| Setup slack, 5% derate (ps) | 81.9 | 245.3 | at least 0 |
| Hold slack, 5% derate (ps) | 38.3 | 13.8 | at least 0 |
| Cells, fill and tap cells not counted | 2019 | | |
| Design area (um²) | 262 | | |
| Worst setup path | ref_lost to output icp[0] | | |
| Worst hold path | | div_gray[1] to gray_meta[1] | |

The bench took 6.9 CPU-minutes and 7.7 minutes of wall time in run E, most
of it in the detailed router. Before the search-again logic, on 83e4b3d,
it read 97.4 ps of setup and 14.5 ps of hold slack for 1943 cells. The
div_count counter keeps its carry in a register between its two nibbles
(Quavel design failures, note 1.78). The fault flow_period_ns writes the
div_clk period in ns, and the flow_setup_slack row catches it: in run E the
patched flow read -359.8 ps of setup slack at slow. A fault that dropped the fast corner from the repair left
4.0 ps of hold slack at fast, which no row catches (note 1.80).
