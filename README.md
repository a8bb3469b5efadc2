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

The tables below hold the figures measured on the present design. All come
from schematic netlists with 0.15 fF on every local net, run through
`signoff sim`. Model figures
come from the phase-domain model (model/) with parameters that the model
bench measured at the same corner; jitter and phase noise are estimates from
simulated sensitivities and device noise. Limits are the specification's.

The table below gives each figure at the three corners (tt 0.70 V 25 °C, ss
0.665 V 125 °C, ff 0.735 V -40 °C). An empty cell is a figure not measured
at that corner.

| Figure | tt | ss | ff | Limit | Bench | Netlist |
|--------|----|----|----|-------|-------|---------|
| Lowest band at the window's slow end (GHz) | 1.644 | 1.224 | 2.657 | at most 3.0 | vco | schematic |
| Highest band at the window's fast end (GHz) | 7.263 | 5.097 | 11.58 | at least 4.5 | vco | schematic |
| Least overlap of adjacent bands (%) | 64.9 | 60.1 | 66.1 | at least 10 | vco | schematic |
| Kvco at the lock points, N = 12, 14, 16, 18 (GHz/V) | 7.75, 9.03, 9.89, 9.71 | 6.45, 7.16, 8.89, 8.53 | 5.69, 4.75, 5.91, 12.18 | | model | schematic |
| Pump current at codes 10 and 12 (uA) | 50.1, 60.0 | 42.9, 51.4 | 65.1, 78.1 | | model | schematic |
| Ring and replica power at the N = 18 lock point (mW) | 6.14 | 5.95 | 12.04 | | vco | schematic |
| Ring at the pump's lower limit, divided exactly by 18 (GHz) | 11.42, yes | 7.49, yes | 18.09, yes | | vco | schematic |
| Ring at the pump's upper limit (GHz) | 1.597 | 1.071 | 2.678 | | vco | schematic |
| Replica regulation error, 0.10 V to vdd - 0.05 V (mV) | 115.5 | 123.5 | 114.6 | | vco | schematic |
| Loop bandwidth, worst over N (MHz) | 5.63 | 5.04 | 7.39 | 2.5 to 8 | model | model |
| Phase margin, worst over N (deg) | 71.2 | 72.1 | 62.4 | at least 55 | model | model |
| Jitter at 4.5 GHz, 10 kHz to 100 MHz, estimate (ps) | 3.39 | 2.62 | 2.56 | at most 4 | model | model |
| Oscillator, resistor, pump shares, estimate (ps) | 3.18, 0.84, 0.80 | 2.26, 0.99, 0.86 | 2.32, 0.73, 0.79 | | model | model |
| Free-running L(1 MHz) at 4.5 GHz, estimate (dBc/Hz) | -77.4 | -81.2 | -78.7 | | model | model |
| Ring figure of merit at 1 MHz, estimate (dB) | -142.6 | -146.5 | -141.0 | | model | model |
| Lock time from start-up, worst over N (us) | 1.54 | 1.95 | 1.97 | at most 3 | model | model |
| Reference spur (dBc) | -81.0 | -80.3 | -81.4 | at most -35 (stretch) | model | model |
| Phase error held, settling run (ps) | 5.06 | 10.81 | 1.39 | at most 15 | loop | schematic, ring behavioural |
| Output cycles over 10 reference cycles less 10 N | 0 | 0 | 0 | 0 | loop | schematic, whole core |
| Model against the loop's step responses (%) | 6.9 | 14.9 | 2.1 | at most 20 | loop | model and schematic |
| Logic bench scenarios, failures | 13, 0 | | | at least 6, 0 | logic | RTL |
| Outputs unknown after reset | 0 | | | 0 | logic | RTL |
| Hold settling from power-up (ns) | | 15.3 | | | hold | schematic |
| Hold leakage into vctl (nA) | | 4.65 | | | hold | schematic |

Every figure above except the hold rows comes from the second CI run of
22 December on a clean clone (`signoff run`, schematic netlists), and the
vco, model and loop figures equal those of the `signoff sim` runs made while
the band search was changed. The hold rows come from an earlier run of the
hold bench, which CI does not run. With the wire loads doubled
(`--at cwire=0.3e-15`) the loop bench at tt holds 6.28 ps with a count
error of 0, and the model agrees with its step responses within
5.7% (loop bench, tt, `signoff sim`). The figure of merit is
L(1 MHz) - 20 log(4.5 GHz / 1 MHz) + 10 log(P / 1 mW), with L the model's
free-running estimate and P the ring's power above.

The loop (R = 1.1 kOhm, C1 = 160 pF, C2 = 2.5 pF, pump codes 10, 10, 10 and
12 in rtl/pump_codes.svh) was sized from the measured Kvco. At ff the tuning
curves are nearly flat over the upper half of the window, so the band
search keeps the slower band of its last pair and every lock point lies
below mid-window (Quavel design failures, note 1.27). The N = 18 bandwidth
at ff, 7.39 MHz against 8, is the figure closest to its limit. The
oscillator term of the jitter is 3.18 ps at tt against the 1.2 ps that the
plan gave it, and the row holds with 0.61 ps of margin (note 1.22).
signoff/pending lists every open row with its figures.

### 2.1 First loop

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
   the bias block choose the band that the logic's search keeps for 4.5 GHz,
   measure the tuning curve around it and the divider's delay, and refine the
   lock point with a run there.
2. Settling run. The pump, detector, filter, hold switch and bias are
   transistors, and the ring and dividers are a phase integrator with the
   fitted tuning curve and delay. The loop starts at the lock point with the
   reference 100 ps ahead, settles for 400 ns, then the reference edge moves
   by 150 ps and the loop settles for 480 ns more. `lock_error_ps` comes from
   this run.
3. Transistor run. The whole pll_core starts at the fitted lock point with
   the reference 30 ps ahead of div and runs for twelve reference cycles.
   `count_error` comes from this run, and the phase error's move from the
   first to the last cycle with vctl moving down shows a correction of the
   right sign. Two short runs before it find the detector's power-up state and
   the first regular divider edge.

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

## 3. Running it

The main job netlists every cell and locks the PLL at tt, then writes the
lock plot `doc/lock_transient.png`:

    make lock

The tests build everything from source, run the unit tests of the
measurement and plot code, run `signoff run signoff/quavel.toml` whole and
print `signoff/pending`. `.ci/run` calls this target:

    make test

The benches run at their three corners side by side, so CI takes longer
than the 30 minutes it aims at. In the CI run of 22 December on the eight
cores of this machine the vco bench took 22 to 25 minutes a corner, the
model bench 18 to 22, and the loop bench 24 minutes at ff and about an hour
at tt and ss, where its whole-core run is the longest single simulation. The
bench limits in signoff/quavel.toml (40 minutes for vco and model, 90 for
loop) leave room for that load. The whole run took 71 minutes, and the
second run of that day 66 minutes.

Other targets: `make vco` (tuning curves and `doc/tuning_curves.png`),
`make blocks` (the divider, pfdcp and clkbuf design benches, which no row
reads), `make unit`, and `CORNER=ss` on any bench target.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which
judges every bench against the locked limits. Only `SIGNOFF PASS`, its last
line, is signed off; `SIGNOFF OPEN` means that all that failed is on the
pending list. It also needs ngspice 45 with the OSDI BSIM-CMG model of the
ASAP7 kit under `$PDK_ROOT`, xschem 3.4, tclsh 8.6 with tcltest, and Python 3
with NumPy, SciPy, matplotlib, pytest and cocotb, and Icarus Verilog for
the logic bench (`.ci/run` installs the Python packages, and iverilog where
it is missing).

## 5. Logic

pll_ctrl (rtl/pll_ctrl.sv) runs on ref_clk and holds the start-up sequencer,
the band search by frequency count with the end-band windows at the
window's ends (hold_sel), lock and loss-of-lock detection, the reference-loss
detector, the chopped duty trim, the ready output and the APB registers. A
cycle slip is called only when the running difference between the div_clk
and ref_clk counts moves by two or more, because in lock the Gray count
changes right at the sampling edge. Of the last two bands counted, the
search keeps the slower one, whose count at vmid is below the target, so
every lock point lies below vmid, where the tuning curves are steep at
every corner (Quavel design failures, note 1.27). ready rises when all
eight phases are trimmed, and the PHY must wait for it. The logic bench (`make logic`) runs 13
cocotb scenarios around a phase-domain plant fed by
tests/cases/model_params_tt.json, and an Icarus reset test.
