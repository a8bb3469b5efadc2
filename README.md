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
`spice/`. Every device comment on a schematic gives the reason for its size.

## 2. Results

The table below holds every figure measured so far. All come from schematic
netlists with 0.15 fF on every local net, run through `signoff sim` at tt
(0.70 V, 25 °C). Limits are the specification's.

RESULTS_TABLE

The loop bench uses the two-run form that the specification allows where the
whole transistor run would pass 30 minutes. LOOP_FORM

Nothing at ss or ff is met yet. The vco bench aborts there at the replica
bias node (doc/failures.rst, note 1.12), and the loop bench runs but is not
tuned there. signoff/pending lists every open row and every part not built
yet, and the make test target prints it.

## 3. Running it

The main job netlists every cell and locks the PLL at tt, then writes the
lock plot `doc/lock_transient.png`:

    make lock

The tests build everything from source, run the unit tests of the
measurement and plot code, run `signoff run signoff/quavel.toml` whole and
print `signoff/pending`. `.ci/run` calls this target:

    make test

Other targets: `make vco` (tuning curves and `doc/tuning_curves.png`),
`make blocks` (the divider, pfdcp and clkbuf design benches, which no row
reads), `make unit`, and `CORNER=ss` on any bench target.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which
judges every bench against the locked limits. Only `SIGNOFF PASS`, its last
line, is signed off; `SIGNOFF OPEN` means that all that failed is on the
pending list. It also needs ngspice 45 with the OSDI BSIM-CMG model of the
ASAP7 kit under `$PDK_ROOT`, xschem 3.4, tclsh 8.6 with tcltest, and Python 3
with NumPy, SciPy, matplotlib and pytest (`.ci/run` installs the Python
packages).

## 5. Logic (not built yet)

pll_ctrl runs on ref_clk and holds the start-up sequencer, the band search by
frequency count, the duty-cycle trim, lock and loss-of-lock detection and the
APB registers. Two rules bind it beyond the plan. A cycle slip is called only
when the running difference between the div_clk and ref_clk counts moves by
two or more, because in lock the Gray count changes right at the sampling
edge. A ready output and status bit rise when all eight phases are trimmed,
and the PHY must wait for ready before it uses a phase; lock keeps its
meaning for the lock-time limit.
