==============================
Quavel design failures
==============================

1. Notes
========

Each note below records a failure met while the first transistor loop was
built, with its cause and the fix. The run that showed it is named. All runs
are schematic netlists at tt unless a corner is given.

1.1 Ring far above the band with real loads
-------------------------------------------

The first ring ran near 28 GHz in band 0 once the real clkbuf and d2s inputs
were connected (vco bench). The inputs are only about 1.5 fF per node, far
less than the estimate the stage was sized for. A fixed 4 fF capacitor to vdd
on each stage output now sets band 0, and the band capacitors of 0.6, 1.2
and 2.5 fF sit on top of it.

1.2 Ring start from an initial condition
----------------------------------------

An .ic on a ring node made the operating point fail (vco bench). The benches
now start the ring with a 20 uA, 20 ps current pulse across op0 and on0.

1.3 rshunt on the ring decks
----------------------------

The operating point of every deck that holds the ring and its loads failed
without rshunt. The d2s mirror node named in the first notes was never the
cause, because it has a DC path through its diode. When every node is NaN,
ngspice names the first node of its list. The kit's cards set RSHS and RSHD
to zero, so the model clamps every source and drain resistance to 1 mOhm,
and a node touched only by off devices has almost no conductance beside
neighbours tied by 1000 S. Short ring decks failed the operating point at tt
and ff without the option and with rshunt = 1e11 and 1e12, and ran at
rshunt = 1e10 (vco fixture decks with the new div2). The benches keep
rshunt = 1e9, which puts at most 0.7 nA on any node. A run without the
option cannot converge, so no figure was compared with and without it, and
no cell was changed for it.

1.4 d2s without gain at high common mode
----------------------------------------

The first d2s used a plain enable tail. At a common mode of 0.675 V (vctl at
the pump's upper limit) its gain was about 1 and it stopped toggling
(divider block bench). The tail gate now follows the mirror node, so the tail
current falls as the common mode rises, and the converter toggles with a
0.05 V swing at 2.5 GHz.

1.5 Pump current high by 9%
---------------------------

With a 12-fin copy of the reference diode the pump gave 49.2 uA at code 9
(pfdcp block bench). The copy that feeds the NMOS unit diode now has 11 fins,
which gives 45.2 uA.

1.6 Pump mismatch from output resistance
----------------------------------------

Plain mirrors at l = 60n changed their current by about 7% over 0.25 V of
drain voltage, so up and dn could not match within 3% over the window. A
replica branch and an amplifier now set the PMOS gate so that the replica
node equals out. The worst mismatch over the window is 0.36% at tt (pfdcp
block bench).

1.7 Duty-cycle trim as a fixed pull
-----------------------------------

A fixed 16-unit pull on the clkbuf's output node left 66 uA standing in each
branch and gave 14% duty (clkbuf block bench). The fixed share now pushes the
mirror node, and the binary trim legs cancel it at code 16.

1.8 Trim stops the buffer at the slow end of the window (open)
--------------------------------------------------------------

At 3.0 GHz with vctl = 0.55 V the input swing is 0.15 V, and at code 0 the
trim offset exceeds it, so the buffer output stops (clkbuf block bench).
Codes 1 to 7 were not simulated there. The trim step also doubles to 1.23%
per code at that swing. A trim in the CMOS (time) domain, or a smaller unit
with more bits, is the intended fix. It is not made yet, and the duty bench
that would judge it is on the pending list. On the resized ring at ff the
buffers stop at the window's top (0.585 V, 0.15 V of swing) at the middle
code 16 as well, in every band, while the ring runs at 0.15 V (model bench,
ff), so the ring runs that fit the model now read the ring's own nodes.

1.9 Loop filter sized for the planned gain
------------------------------------------

The plan's filter (45 uA, 2.0 kOhm, 100 pF, 2.5 pF) assumed 6 GHz/V. The vco
bench measured 14 to 20 GHz/V at the lock points, which puts the crossover
near 15 MHz. The filter was first resized for 15 uA (code 3) with 2.0 kOhm,
80 pF and 2.0 pF, which gives about 5 MHz and 68 degrees from the open-loop
expression with the measured Kvco and half a reference period of delay (a
hand calculation with NumPy, not the model, which is not built yet).

1.10 Static offset at the 15 uA pump code
------------------------------------------

With 15 uA the settling run converged on a static phase error of about
-12 ps at tt, from above after the 150 ps step and from below before it
(loop bench, settling run). The offset is the pump's fixed charge error and
the leakage on vctl, so it scales with 1/Icp, and it left little room under
the 15 ps of the lock row and none for mismatch at ss. The pump now runs at
code 6 (30 uA) with 1.0 kOhm, 160 pF and 4.0 pF, which keeps every time
constant and so the crossover (5.2 to 5.5 MHz over N = 12 to 18) and the
phase margin (68 degrees), and halves the offset.

1.11 Bare output nodes abort the transient
------------------------------------------

The kit's cards carry no junction capacitance, so a net touched only by
drains is about 0.04 fF (a one-fin inverter output, AC run at ff). div2's qb,
which no level uses, and the pfd's win, which leaves the core unloaded, were
such nets. When one switches, the BSIM-CMG model, which does not limit its
Newton steps, throws the node tens of volts outside the rails in one
iteration, and the next evaluation is NaN everywhere. This is why 40 ps
source edges, a 0.5 ps step or removing the div2 loads only seemed to help.
Both outputs now carry a wire-load capacitor in their cells, and so does the
duty detector's dout, which is the same kind of net. A d2s and div2 deck
aborted 13 times in 20 at ff with qb bare and never with 0.15 fF on it, and
the loop's settling deck at cwire = 0.30 fF aborted 6 times in 6 with win
bare and never with it loaded. With both fixes no deck of 24 aborted, with
15 ps or 40 ps reference edges at 0.15 and 0.30 fF.

1.12 Detector set at power-up
-----------------------------

The divider output sits high at the operating point, so the detector came up
with dn set and the pump pulled vctl up by about 25 mV before the first
reference edge (loop bench, transistor run). The loop then spent 30 ns
reacquiring, and the count over ten cycles was 12 to 13 too high. The bench
now finds this state in a 1.5 ns run and places one clearing reference pulse
right after power-up before the periodic reference starts. The settling
run met the same state when its behavioural div started high, which cost a
cycle slip at start-up, so its first div edge now falls in the first half
of a reference period and the div starts low. In the product
the sequencer holds vctl at vmid with the pump off until the band search is
done, so the state is harmless there.

1.13 Divider start state
------------------------

Every d2s output sits high when its inputs are balanced, as they are at the
ring's operating point at every corner. With clk high, div2's nodes first
and second float in every logic state, so gmin and source stepping fail and
the vco bench's operating point failed at ss (group band7b0). div2 now
carries .ic v(first)=0 v(second)=0, which is valid at either clk level.
Without it the d2s and div2 deck failed its operating point at tt in 10 runs
of 10, and with it every run passed.

1.14 Replica bias at the pump's lower limit
-------------------------------------------

With vctl at 0.10 V the replica's low level cannot follow below about
0.27 V, and the operating point does not converge there (vco bench,
ring_max point). The bench finds the operating point at 0.30 V and steps
vctl to 0.10 V. The ring then runs at 11.8 GHz in band 0 and the divider
chain still divides exactly, so the case holds, but the replica amplifier's
input range is still to be widened.

1.15 APB write lost after reset
-------------------------------

pready was tied high while the reset synchroniser still held the registers
in reset, so a ratio write in the first cycles was dropped and the cold
starts at N = 12, 14 and 16 stayed at N = 18 (logic bench). pready is now
registered and low until one cycle after the synchroniser releases, and the
read data is held until the transfer completes.

1.16 Pump released at the window's end
--------------------------------------

After the end-band window on band 0 the pump started with vctl still at the
window's fast end, and N = 18 locked in 2.54 us in the logic bench. The
sequencer now holds vctl at vmid for 8 reference cycles on the chosen band
before it releases the hold, which gives 2.04 us in the same bench with the
filter's C1 following through R.

1.17 Plant lost an aligned divider edge
---------------------------------------

The logic bench's plant dropped a div_clk edge that fell exactly on a
reference cycle boundary, which its own test of aligned edges caught. The
first edge of each cycle is now taken modulo one period.

1.18 Hold switch too weak for the filter
----------------------------------------

The first hold was one transmission gate from the bias block's vmid
divider (about 2.3 kOhm), so from power-up the held vctl needed several
times 0.5 us to reach vmid with C1 behind the filter's R, against a 0.1 us
bias share of the lock time. vhold now holds vctl through a two-stage
amplifier that senses vctl and selects vmid or one of the window's ends
from a string gated on with hold. A 32-fin transmission gate in the output
path dropped 0.12 V at 0.35 mA, and an slvt pull-up wired straight to vctl
leaked 135 nA at ss, so the selection moved to the source side and a
512-fin rvt device in series blocks the released path. The hold bench gives
15.3 ns from power-up and 20.0 ns for a level step at ss, and 4.65 nA of
off leakage at ss. The bench's transient uses a 5 ps step, because steps of
20 ps or more stopped at the level-select edges with "timestep too small".

1.19 Frozen ring without an operating point
-------------------------------------------

The model bench freezes the ring at instants of its cycle for .noise. With
the converters and dividers on the held nodes the operating point failed at
some instants (phases 0.5/16 and 8/16 at tt, model bench), most likely
with a pair held at its crossing and its converter at the trip point. The
frozen decks now hold only vco_ring and its bias, so qmax and the ISF both
use the ring's own node capacitance.

1.20 Lock-window latch held against its input
---------------------------------------------

The loop decks set the pfd's window latch (ok high, miss low) in their
start state while the window input holds ok low at the operating point,
which gave a singular matrix at the internal drain node of one latch device.
The latch is now left to its own operating point, and the warning is gone in
the settling deck (loop bench, tt).

1.21 Resized ring stalls at the slow end at ss
----------------------------------------------

The ring and replica were scaled 34 times (5.44 mW at the N = 18 lock point,
tt) and a fixed-bias load of 170 fins (gate vfix) was placed beside each
symmetric load, which brought Kvco at the lock points to 6.5 to 8.9 GHz/V
(vco bench, tt). At ss the ring then decayed at vdd - 0.05 V. Above the
window the replica's n pair cannot pull vbn below its own tail node, so the
swing stays near 130 mV there instead of following vctl (DC sweep of
vco_bias, private decks). At 125 °C that swing leaves the stage gain too low
against the fixed load. Band 7 at ss decayed at a 131 mV swing and settled
in about 8 ns at 153 mV (private transients).

vco_bias now holds a swing floor. A second pair compares vrep with vclamp
(0.85 vdd from R4 and R5) and lifts vbn through the follower N37 once vrep
rises past the floor, so the tail current stays near its value at the
window's top. The pair is unequal (3:1) and its offset grows with
temperature, so the floor is 170 mV at ss and 160 and 158 mV at tt and ff.
C5 keeps the floor loop from ringing at ff. Bands 0 and 7 now settle at
vdd - 0.15 V and vdd - 0.05 V at ss, tt and ff (vco bench at ss and tt,
private transients at ff). Kvco at the tt lock points is unchanged at 6.50,
7.90, 8.91 and 8.70 GHz/V (vco bench, tt).

Three other changes were tried and not taken. Half of the vfix current
taken from a copy of the tail current left band 7 still growing at 10 ns at
vdd - 0.05 V (ss) and raised Kvco to 22 GHz/V. Fixed loads of 136 and 102
fins at the same fixed current still grew slowly at the upper limit and
raised Kvco to 10.2 and 11.9 GHz/V. Stacked devices on the amplifier's vctl
input moved the top of the window by 35 to 58 mV and raised the replica
error to as much as 153 mV (private decks, band 1 at tt for Kvco).

1.22 Oscillator noise above its budget
--------------------------------------

The model bench gives 3.78 ps of jitter at tt, of which the oscillator is
3.61 ps (estimate from the ring's ISF and .noise of the frozen ring), with a
free-running L(1 MHz) of -76.7 dBc/Hz and a 1/f^3 corner near 735 kHz. The
.noise contributions at 100 kHz are led by the bias devices: the vfix diode
and its mirror, the reference mirror of vco_bias and the bias block's
reference branch. A 200 kOhm, 2 pF filter on vfix lowered the oscillator
term only to 3.42 ps (model bench, tt, on a scratch copy, not committed).
Filtering vbn and the reference current is the next step. On the present
ring with the swing floor the oscillator term is 3.57 ps of 3.73 ps at tt,
2.27 of 2.63 ps at ss and 3.50 of 3.60 ps at ff (model bench, CI run of 22
December), so the jitter row holds but the term stays above its budget.
With the wider bands and the search of note 1.27 it is 3.18 of 3.39 ps at
tt, 2.26 of 2.62 ps at ss and 2.32 of 2.56 ps at ff (model bench, second CI
run of 22 December).

1.23 Model against the whole-core run
-------------------------------------

The whole-core run powers up with the detector's dn set, and about 2.9 fC
reaches C2 before the clearing reference pulse, so vctl starts 0.72 mV above
the zero node and the ring is about 10 MHz slow at the first reference edge,
fading with R C2. The bench gave the model this as a lasting offset and the
comparison read 37.1% (loop bench, tt). The bench now reads vctl and the
zero node at the start edge, measures the ring frequency from ph0 before
it, and starts the model from that C2 charge, after three reference cycles
on the divider's edges (the ring also drifts about 1 MHz over its first
10 ns). Recomputed from a run's files this gives 1.04%; the mended bench
itself has not been rerun. A pump current or Kvco off by a factor of 2 gives
32 to 35% on the same data.

1.24 Bench time-outs when every corner runs at once
---------------------------------------------------

In CI every bench runs at its three corners side by side on eight cores.
The vco bench passed its 20 minutes at tt, ss and ff, and the loop bench
passed its 30 minutes at tt while it ran the model's loop part, so the two
lock rows at tt had no value and CI failed (CI run of 22 December, 33
minutes for the rows). Run alone, the vco bench took 12.6 minutes at tt.
Most of its points spent their time growing from the 20 uA start kick, which
moves the ring by about 2 mV. The vco bench now starts the ring with the
same 0.7 mA kick as the other benches, and the same figures came out in 9.1
minutes of wall time (vco bench, tt). The bench limits are now 40 minutes
for the vco and model benches and 90 for the loop bench, whose whole-core
runs at tt and ss took about an hour under that load (CI run of 22
December, 71 minutes in all).

1.25 Ring runs abort at ff with a 4 ps step
-------------------------------------------

The model bench's ring runs aborted at ff with "timestep too small" at the
bias block's enb, a quiet node, in every band at 0.30 V and again at the
window's top, at 11.6 and 4.1 GHz alike (model bench, ff). The same deck
passed with 3, 2 and 1 ps steps, and with the gear method at 4 ps, so the
step itself, not the points in a cycle, sets the failure. A 4 ps step also
read band 0 at 11.6 GHz 4.5% low against 1 ps, and 3 ps 0.5% low. The ring
runs now take a 60th of the expected period, between 1 and 2 ps, and 1 ps
where no frequency is expected yet.

1.26 Band 7 below the loop fit's run length at ss
-------------------------------------------------

The loop bench picks its band from runs of every band at mid-window. At ss
band 7 gave three ring edges in its 2 ns, below the four the fit needs, and
the bench stopped (CI run of 22 December, loop bench, ss). A band that slow
is below every target, so the band search now reads it as 0 GHz and goes on,
while the runs that set the lock point still require four edges.

1.27 Lock points beyond the window's top at ff
---------------------------------------------

At ff the tuning curves are steep from 0.30 V to mid-window and nearly flat
above it (band 4 falls only from 4.26 to 4.02 GHz over the upper half), and
band 7 reached only 2.99 GHz at the window's top (vco bench, ff). N = 12
therefore locked in band 7 at 0.591 V, past the top, with Kvco 1.46 GHz/V,
and the model gave 1.50 MHz and 44.7 degrees there (model bench, ff). The
band search then kept the band whose count at mid-window was nearest the
target, so a lock point could lie up to half a band step above mid-window,
while the whole upper half at ff holds only about 5% of tuning.

Attempt 1 widened the band capacitors by 1.3 (58, 120 and 244 fF, switches
scaled with them). Band 7 then reached 2.52 GHz and N = 12 locked in band 6
at 0.421 V with 4.52 GHz/V (vco bench, ff, on a branch), but N = 14 moved
to band 4 (3.70 GHz at mid-window against 3.5) and past its flat upper half
(model bench, ff, on that branch). Not taken.

Attempt 2 changed the form of the fixed load on private ring decks (ring
and bias alone, 1.5 fF on each output, band 4 at five points across the
window). The present load, gate at vfix with 5 uA a fin, acts as a current
source over most of the swing, and as the biased load turns off its share
of the stage current grows while the swing falls, which holds the
frequency up: 3.48, 3.28 and 3.27 GHz from mid-window to the top at ff. A
load in triode (gate at vss) keeps the upper half steep (24 fins: 3.50 to
2.42 GHz at ff) but stops the ring at the slow end of band 7 at ss from
0.41 V up, and 32 fins still stop it at the top at ss. A load with its gate
at the mid-window voltage stopped the ring from mid-window up at tt. Not
taken, since each needs the swing floor of note 1.21 designed again.

Attempt 3, taken: the search keeps the slower band of its last pair, whose
count at mid-window is below the target, so every lock point lies below
mid-window, where the curves are steep at every corner, and the band
capacitors grow by 1.2 (54, 110 and 226 fF, switches 82, 166 and 338 fins)
so that band 7 is below 3.0 GHz at mid-window at ff (2.77 GHz, and 2.66 GHz
at the top; vco bench, ff). The rule is the same in pll_ctrl, in the
model's band search, in the loop bench's fit and in the vco bench's lock
points. At ff the lock points now lie at 0.38 to 0.43 V with 4.75 to
13.9 GHz/V, and the model gives 3.31 to 7.39 MHz and at least 62.4 degrees
(model bench, ff). At tt the bandwidth is 5.39 to 5.63 MHz and at ss 4.56
to 5.04 MHz, with 71 and 72 degrees (model bench, tt and ss). The pump
codes were kept: the N = 18 bandwidth at ff is the closest to a limit, at
7.39 MHz against 8.

Because the lock points now sit below mid-window, Kvco at the tt lock points
rose from 6.5 to 8.9 GHz/V to 8.1 to 10.3 GHz/V (vco bench, tt), above the
6 to 8 GHz/V that the plan aims at. The resistor's jitter term rose from
0.80 to 0.84 ps at tt and the jitter row holds at 3.39 ps (model bench, tt).
The ring and replica power at the N = 18 lock point went from 5.45 to
6.14 mW at tt and from 9.57 to 12.04 mW at ff (vco bench, tt and ff), where
that lock point moved to 0.38 V. The Tcl form of the rule is written twice,
in loopparts::loop_part and in the loop bench's pick_band, with no unit test
of its own; the logic bench and the model's tests cover the RTL and Python
forms.

1.28 Whole-core run aborts at ss with a 2 ps ceiling
----------------------------------------------------

The loop bench's transistor run stopped at 24.2 ns at ss with "timestep too
small" at the enable source's branch (loop bench, ss). The same deck with a
1 ps ceiling ran through at exactly one point a picosecond (63841 points for
63.8 ns), while abstol at 1e-10 A did not help on the ff ring deck of note
1.25, which points at the step rather than at a current tolerance. After
the swing floor of note 1.21 the 2 ps run at ss no longer stopped at 24 ns
but was still running after 35 CPU-minutes, against 24 minutes for the
whole 1 ps run. At tt and ff the 2 ps runs take 31800 to 35500 points, close
to one a step. The bench therefore runs the core with 1 ps at ss and 2 ps
elsewhere, where 1 ps is the second try after an abort. The cause inside the
model's Newton iteration was not found.
