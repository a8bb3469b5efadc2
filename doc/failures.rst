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

On the buffer of note 1.30 every code toggles at 4.5 GHz at ss (42.0 to
60.74%, clkbuf bench, ss). At 3.0 GHz with 0.15 V of swing at the window's
top the low codes now toggle (36.79% at code 0), and codes 29 to 31 stop
after 81.01% at code 28 (clkbuf bench, ss). The trim runs only in lock,
where every lock point lies below mid-window (note 1.27) and the swing is
larger, but the case stays open on the pending list. The bench was not run
at tt and ff on this buffer.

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

1.29 Loop bench at a pump code the product does not use
--------------------------------------------------------

The loop bench kept the fixed pump code 6 (30 uA) of note 1.10 after the
code table moved to 10, 10, 10 and 12, so its transistor runs judged a loop
at half the product's N = 18 current. The mismatch showed when the power
bench took its code from the table. The loop bench now reads the code for
N = 18 from the table. At code 12 it gives 6.34 ps held, a count error of 0
and 7.2% model agreement (loop bench, tt, `signoff sim` on the commit that
made the change), against 5.06 ps and 6.9% at code 6.

1.30 Phase spacing set by buffer mismatch at ss
-----------------------------------------------

With five mismatch seeds the first phases bench gave 5.29, 7.51, 8.84, 28.86
and 14.97 ps against the 3 ps row (phases bench, ss). The ring's own share
stayed at or below 0.45 ps. Private decks that kept offsets on one group of
buffer devices at a time gave 2.1 to 5.3 ps from the buffer's own bias
reference (1- and 2-fin devices), 4.1 to 8.3 ps from the push and trim
legs, and 1.7 to 5.0 ps from the pair, mirror and tail. The trim moves the
rising edge from 65 to 41 ps over its 32 codes at ss, so any current error
on the mirror node turns straight into time. Seed 4 is the worst seed every time,
because its ring is 11% fast at the nominal vctl and so locks at 0.42 V,
where the swing and the slope at the crossing are smallest.

Three attempts were recorded: the bias chain eight times wider (19.39 ps),
every device four times wider with a doubled output inverter (4.42 ps), and
the pair, mirror and tail wider again (2.45 ps, but with a narrower trim
range and code 16 off centre). The buffer as built takes attempt 3 with the
trim legs, switches and push mirror 1.5 times wider, which restores the trim
range (41.9% to 59.2% at tt) and gives 1.08, 1.83, 1.58, 2.58 and 1.77 ps
(phases bench, ss). Each buffer now draws 1.07 mW at tt against 0.163 mW,
and presents 1.09 fF to its ring node against 0.18 fF, which slows the ring
by about 2% at ss. About 40% of the buffer current is its own bias
reference, so a shared buffer bias from the bias block would save most of
it. That change is not made.

1.31 Band 0 short of 4.5 GHz at ss and -40 C
--------------------------------------------

At the slow and cold crossing (ss, -40 C, 0.665 V) the fastest band reached
4.311 GHz at the window's fast end, short of 4.5 GHz (vco bench, crossing
run). At 0.665 V the ring is slower cold than hot, and its range narrows
from 5.10 GHz at 125 C. The room to move is small, because band 7 must stay
below 3.0 GHz at mid-window at ff (note 1.27), and it stood at 2.77 GHz.
Every ring capacitor was made 10% smaller (138 fF fixed, bands 50, 101 and
208 fF), which speeds the whole ring by about 8.5% with the new buffer load
of note 1.30. Band 0 now reaches 4.596 GHz at ss and -40 C, the lowest band
ends at 2.809 GHz at ff, and the least overlap is 18.2% at ss and -40 C
(vco bench, ss at -40 C and ff, on the branch before it was merged).

The lock points moved with the curves. With the pump codes kept, the model
gives 5.05 to 7.14 MHz and 70.5 degrees at tt, 4.80 to 5.14 MHz and 71.9
degrees at ss, and 3.37 to 6.12 MHz and 62.7 degrees at ff, with jitter of
2.54, 2.94 and 3.08 ps (model bench at each corner, same branch). N = 18 now
locks in band 2 at tt with 12.4 GHz/V. A code of 11 for N = 18 would centre
its bandwidth, but with it the logic bench's slip_rule scenario failed: two
extra div_clk counts were not called a slip within 12 cycles (logic bench,
tt). The code stays at 12. The cause, a slip rule measured from one
sample, is in note 1.41.

The change has two costs, both measured in the CI run of 23 December. The
phases bench's nominal lock point at ss moved from 0.355 to 0.396 V and
seed 4's to 0.477 V, near the window's top, where the swing is smallest, so
the phase spacing rose from 2.58 to 4.458 ps and the row is on the pending
list again (phases bench, ss). And the N = 18 lock point at tt moved to
band 2 at 0.363 V, so the ring and replica there draw 8.47 mW against 6.14
(vco bench, tt), and the core 17.58 mW against the 20 mW row (power bench,
tt).

1.32 Hold level off by 5 mV at ff, 125 C and 0.665 V (open)
-----------------------------------------------------------

At the fast and hot crossing with low supply the hold bench stopped with its
level still 5.0 mV above the slow reference at the end of its 60 ns dwell,
and 5.0 mV above vmid on the last dwell (hold bench, crossing run). The
error settles within 10 ns to 3 to 5 mV and then creeps, which points at
the amplifier's finite gain against the hot leakage and the fixed sink,
not at its speed. 5 mV is the bench's own band. Held 5 mV off, the ring
runs about 1% off its mid-window frequency during the band search, against
band steps of 10 to 18%. One attempt was recorded: the output source at 72 fins instead of 256, so
that its gate sits nearer the mirror's level at the sink's current, stopped
the power-up settling inside the band at the crossing and the slow dwell at
tt (hold bench, ff at 125 C and 0.665 V, and tt, on a copy). The amplifier
is not changed and the case is on the pending list.

1.33 Static phase error with seeds at ss
----------------------------------------

The first pfdcp run with five seeds gave 24.27 ps at ss (seed 4, 0.30 V)
against 15 ps, and without mismatch the offset was already 4 to 7 ps at the
window's fast end (pfdcp bench, ss). Private decks showed two causes. The
pump sources run near weak inversion at 5 uA a unit, so the one-unit
replica and the legs differ by about 10% in current, and the 82 ps reset
overlap turns that into picoseconds; with offsets on the sources alone,
seed 2 read 17.1 of its 18.4 ps. And the dn output switch turned on one
inverter after its dummy switch turned off, so the source node charged in
the gap and emptied into the filter at every pulse.

Attempt 1, replica source and sink at four units, gave 15.92 ps. Attempt 2,
with the dummy p switches driven one inverter after dnb, brought the
nominal offset to -0.6 to 1.7 ps and the worst seed to 15.52 ps. Attempt 3,
taken: the n sources, their diode and tails at 180 nm and the p sources at
120 nm, which gives 10.72 ps (pfdcp bench, ss; all sources at 180 nm gave
10.43 ps but a 4.4% DC match at the window top). The pump current at codes
10 and 12 falls by 1.4 to 2.6% (49.3 and 59.2 uA at tt, private DC decks),
the top of the compliance by 30 mV, and the worst DC match is 1.42%.

1.34 Ring leakage from an oscillating operating point at ff
-----------------------------------------------------------

At ff the operating point of the ring at 0.30 V failed gmin and source
stepping, and ngspice fell back to a pseudo-transient operating point that
leaves the ring running. Its capacitive current read as -47 to +34 nA of
leakage into vctl (pfdcp bench, ff). The bench now sweeps vctl with rshunt
and subtracts the shunt's current, which gives 0.06 to 0.56 nA, and a log
that shows a pseudo-transient operating point fails the bench.

1.35 A reset without its delay leaves no dead zone
--------------------------------------------------

The planted fault takes the four long-gate inverters out of the reset path.
Up and dn still last 27.2 ps at tt, 36.9 ps at ss and 21.1 ps at ff, long
enough for the pump, so the gain within 5 ps of zero against 40 ps stays at
0.95, 0.94 and 0.92 (0.97, 0.93 and 0.89 without the fault), and the static
phase error at ss falls to 7.2 ps. Neither the static phase error nor a gain
row catches it. The project row reset_pulse holds the detector bench's
pulse to the plan's 40 ps, and misses at all three corners with the fault
(detector bench, on a patched copy).

1.36 Lock window threshold follows the corner (mended)
------------------------------------------------------

win falls at 47.5 and 59.5 ps at tt, 65.5 and 79.5 ps at ss and 35.5 and
44.5 ps at ff, with div late and early (pfdcp bench). The threshold follows
the window chain's gate delay, and the early side sits 9 to 14 ps higher.
At ff a loop held 36 ps off would already read as out of the window.

Mended by note 1.42. The threshold is now 50.5 and 62.5 ps at tt, 63.5 and
78.5 ps at ss and 42.5 and 52.5 ps at ff, and at most 90.5 ps with doubled
wire loads (detector bench, every corner, schematic, at 0.15 and 0.30 fF).

1.37 Duty trim on the transistor detector
-----------------------------------------

The duty bench trims each phase by the successive approximation of
pll_ctrl, with every decision read from the transistor detector at that
code and dsel. Its first deck showed that the detector swapped its output
back with chop, so dout had the same sense in both chop states, while
pll_ctrl counts !dout in the chopped half, so every decision would tie and
every code would run to 31 (review W3). dout now comes from qb and inverts
with chop.

On the buffer before note 1.30 the bench then ran at tt and missed all three
of its rows: the worst phase ended at 41.32%, 45 decisions disagreed with
the measured duty, and the spacing at the final codes was 11.91 ps (duty
bench, tt, on the branch before the merge). With mismatch the duty at code
16 spread from 32.1 to 57.5%, far beyond the trim range. The 45 decisions
are not sign or decode faults: in each, the detector's mean at the selected
phase reads 1 to 2% below the crossing duty, because it measures the mean
voltage and the selection tree adds about -0.5%. Two more faults were found
and are open: the detector's averaging poles are 500 kOhm and 4 pF (about
2 us) where pll_ctrl waits 16 ns before it samples, and a tie keeps the
bit, so the trim settles about one detector offset high.

A trim unit of a sixth of the reference (with a tail of 96 fins) made every
code toggle at both ends of the window at tt and ss, but cut the range at
the fast end to 47.6 to 54.6%, so it was not taken; the buffer of note 1.30
was kept. On that buffer the bench stopped at tt, because the detector's
trip sweep found 3 level changes instead of 1 (duty bench, tt). Note 1.38
gives the cause and the detector that replaced it.

1.38 Duty detector decisions (open)
-----------------------------------

The trip sweep of note 1.37 was not monotonic because the detector's NAND
hold latch hung directly on the comparator's outputs. A short run starts
it metastable (q and qb at 0.33 V), and it resolves during the
comparator's common-mode dip and kicks back into the decision, so seed 4
read 0, 1, 0, 1 from 2 to 6 mV (private deck on the duty bench's seed 4).
Each comparator output now drives a small skewed inverter, and a NOR latch
that holds while the comparator resets follows them. The sweep is then
monotonic at every seed.

Two more causes of error were found on the same private decks. The
comparator's kickback on its inputs recovered through the two 1-fin chop
switches in its path, which differ by mismatch and change with chop, so
1 to 7 mV of the offset did not cancel. 10 fF on each comparator input holds
it (residual 0 to 1 mV, seeds 3 and 5), and the input pair is 16 fins, so
the offsets fell to 1 to 7.5 mV (0.14 to 1.1% of duty, duty bench, tt). The
averaging poles were 2 us where pll_ctrl waited 16 ns, so every decision
saw the average of earlier codes. The poles are now 100 ns each and
pll_ctrl waits 256 reference cycles (1 us) after every code. The logic
bench's plant now carries the same two poles.

A tie in the chopped majority kept the bit, so the trim settled a whole
comparator offset high. pll_ctrl now runs two successive approximations on
each phase, the first with chop low and the second with chop high, each
stopping one offset to its side of 50%, and keeps the mean of the two
codes. A pass that ends at code 0 or 31 sets cal_fail. The trim takes 8
phases, 2 passes, 5 decisions and 320 cycles each, about 102 us after lock.

The detector first averaged after its 1-fin selection tree. There the mean
read 0.24 to 2.2% (median 1.0%) below the duty measured at vdd/2 crossings
over the 400 decisions at tt, and 1.09 to 3.08% (median 1.75%) at ss, where
the worst phase ended at 52.44% against the 52% limit (duty bench, ss, on
commit bdde3f5). The buffer output's edge shape gave 0.43 to 0.53% of the
gap at tt (output mean against crossing duty in the final runs), and the
tree, whose resistance differs for rising and falling edges, gave the rest.
Each phase now has its own 500 kOhm and 200 fF ahead of the tree, so the
tree passes a settled level, and the second pole follows the tree. The
leakage of the off switches between those levels flows through 500 kOhm,
but the levels differ by a few millivolts once the phases are near 50%. At
ss the gap fell to 0.76 to 0.89% and the worst phase to 51.11%, the spacing
after trim to 0.78 ps, and the disagreeing decisions from 71 to 38 (duty
bench, ss). At tt the gap is 0.41 to 0.53%, the worst phase 50.99%, the
spacing 1.02 ps and the disagreeing decisions 18 (duty bench, tt, in the CI
run started on commit f6604c3, which gave the same ss figures). On the bench
of note 1.39 they are 16 at tt, 32 at ss and 15 at ff.

duty_decisions is still missed. The remaining gap is the buffer output's
edge shape, above the 0.5% of residual that the plan's budget gives the
detector. A pass keeps its bit on a phase whose crossing duty lies above
the accepted band but within that gap of its own trip point, and each such
decision is counted as wrong (all 18 at tt and 38 at ss are kept bits at
50.14 to 52.16%).
Attempts recorded for this row: the first deck with the swapped chop sense
corrected (45 wrong decisions at tt, on the buffer before note 1.30), the
comparator and two-pass trim above (60 wrong at tt, 71 at ss), and the
averaging ahead of the tree (38 at ss). A detector that sliced each phase
at vdd/2 before averaging would remove most of the rest; it is not built.

1.39 Duty bench at ff: ring runs crawl
--------------------------------------

At ff the seeds' rings differ by up to 30% at mid-window in the same band
(band 4: 3.06 to 5.53 GHz against 4.06 GHz nominal), so the duty bench now
picks each seed's band as the logic's search would, from the seed's own
mid-window runs. Seeds 1 and 2 need band 2, and seed 4 needs band 6. The
first ff run, which kept every seed in the nominal band, put seed 4 at
0.545 V and 5.19 GHz, where its detector deck failed the operating point
(duty bench, ff). With the band pick, seed 4's run in band 6 crawls: 0.6 ns
of its 2.8 ns took more than 6.4 minutes of CPU and did not finish, against
2.5 minutes for the same deck in band 5 (private copies of the bench's
deck).

Cause: the solver's current tolerance. With ngspice's default abstol of
1 pA, the seed-4 deck at ff took 14 Newton iterations at each time point
(1539 for 107 points over 0.1 ns) and rejected 12 points, against 3.6 at tt
(246 for 68 points). The same deck without mismatch took 3.7, and so did the
mismatch deck with abstol at 100 pA (239 for 68 points) or with vntol at
10 uV (244); gear integration did not help (1557). So some node at ff with
seed 4's offsets carries a leakage current that Newton cannot settle to
1 pA, and every step pays for it (private copies of the bench's deck, 0.1 ns
each, with rusage). Fix: the duty bench's ring and buffer decks set
abstol = 100 pA, far below any branch current that moves an edge. On the
tt deck of seed 1 the eight duties moved by less than 0.001% and the last
rising edge by 1.2 fs (full 2.8 ns run, with and without).

The same work cut the bench's cost. The trim's steps no longer run the
ring: a trim code changes only its buffer, so one ring run per seed at the
start codes gives a period of the ring's nodes, and each step drives the
eight buffers from it (twelve harmonics of each node, as sine sources),
with their inverter loads, route capacitance and the detector's 500 kOhm
input. The buffers must draw the same offsets as in the ring run, and
ngspice draws them in device order, so the buffer deck keeps the ring in
place, held off, ahead of the buffers. At the start codes the buffer deck
matched the ring run within 0.016% at tt, 0.032% at ss and 0.037% at ff on
every phase of every seed (the bench's replay_error_pct), which also shows
that the offsets are the same (a different draw moves a phase by about 1%).
The final codes still run the whole ring. The nominal band is found by
bisection (three runs instead of eight), and each seed's band search starts
from the nominal band and the next faster one.

The first ff run of this bench then stopped in a detector deck: the
operating point of seed 4's case for ph6, with its average preset 96 mV
above the reference, went to NaN in the first Newton pass (timestep too
small). abstol alone moved the failure to another case. The detector decks
now start from gmin stepping at once (noopiter) with abstol at 100 pA:
every case of the 20 ff decks of that run then solved, with the same
decisions as before on all the others, and all 50 tt decks gave the same
decisions (private copies of the bench's decks).

Results (duty bench in the local CI run of 23 December, schematic,
five seeds): worst duty 50.99% at tt, 51.11% at ss and 50.96% at ff; spacing
at the trimmed codes 1.018, 0.783 and 1.164 ps; disagreeing decisions 16, 32
and 15 (note 1.38). The `signoff sim` runs before it gave the same at tt and
ff; at ss, run before the detector decks took noopiter, they gave 38
decisions and 0.733 ps, so that option moved some ss decisions. At ff the
seeds took bands 2, 2, 4, 6 and 3. The `signoff sim` runs took 22.7, 17.8
and 21.5 minutes of wall time and 47.7, 35.7 and 47.1 minutes of CPU at tt,
ss and ff, the three side by side; inside the CI run the bench took 43.2,
31.8 and 37.6 minutes, against 83.8 and 56.4 at tt and ss before.

1.40 vco bench runs one deck at a time
--------------------------------------

The vco bench at ff was stopped at its 40-minute limit in the local CI run
of 23 December with band 1 running and band 0 not started, and in a
`signoff sim` run at ff on 23 December only the divider-reach deck was
running three minutes in, with eleven decks waiting. Cause: ngspice -o
gives up its standard output as soon as it starts, so the bench's pipe
reached end of file within 4 ms of the start (a Tcl test of the same
pattern), and the close that followed held the bench until that run ended.
The 15 ns reach deck therefore held back every tuning deck behind it, and
the pool of three ran one deck for most of the bench. Fix: each deck runs
under a shell that keeps the pipe open until ngspice exits and passes on its
exit status.

The tuning and lock-point runs also went from a 1 ps to a 2 ps step. On the
fastest point of the bench (band 0 at 0.30 V at ff, about 12 GHz) the ring
read 12.010 GHz at 1 ps, 11.974 GHz at 2 ps and 11.914 GHz at 3 ps, for
32.9, 15.9 and about 11 seconds of analysis over 2.5 ns, so 2 ps costs 0.3%
there and about 0.05% at the lock points, where the error scales with the
square of the frequency (private copies of the bench's deck, rusage). The
reach deck keeps 1 ps. With both changes the bench at ff took 8.5 minutes
of wall time beside a loop bench run, against more than 40 before
(`signoff sim`, vco bench, ff, 23 December). It gave 2.809 and 11.97 GHz
at the ends of the range, 67.28% band overlap, Kvco of 4.23 to 11.47 GHz/V
at the four lock points and divider reach at 0.10 V.

The first CI run after that change stopped in the vco bench at tt: band 6
at the window's top stopped at 6.5 ns on "Timestep too small" at the trim
source's branch with the 2 ps step (local CI run of 23 December, vco bench,
tt), a quiet node as in note 1.25. A tuning deck that stops that way is now
run again at 1 ps, the first log kept as .coarse.log, as the loop bench does
for its whole-core run (note 1.28).
The stop was at that deck's last time point (6.507 ns, an odd number of
picoseconds). In the CI run that followed, band 6 at tt again took the 1 ps
retry, and the bench gave 1.752 and 7.643 GHz at the ends of the range and
65.74% overlap at tt, against 7.652 GHz and 65.78% at 1 ps before (local CI
run of 23 December, vco bench, tt).

Two cheaper steps for the loop bench's whole-core run at ss were tried on a
private copy of that run's deck (64.3 ns, 23 December). Both ran through,
but neither gives the same response as the 1 ps trapezoidal run:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
     - Phase error over the last twelve reference edges (ps)
   * - trap, 1 ps (the bench's run in CI)
     - about 1840, from 86 s for its first 3 ns
     - -28.48 to -1.08
   * - trap, 1.5 ps
     - 936
     - -30.20 to -4.22
   * - gear, 2 ps
     - 783
     - -48.47 to -38.22

Every run counted 180 ring cycles over the last ten reference cycles. Gear
damps the ring and shifts its phase by about 20 ps, and at 1.5 ps the
trapezoidal run drifts by 3 ps over the run, so the bench keeps 1 ps at ss.

1.41 Slip rule measured from one sample
---------------------------------------

With N = 18 at pump code 11 the logic bench did not call two extra div_clk
counts a slip within 12 cycles (note 1.31). pll_ctrl clears the running
difference of the div_clk and ref_clk counts at one sample and calls a slip
when it reaches two either way. In lock the div_clk edge sits on the
sampling edge, so each sample catches the new count or the old one, and the
difference wobbles between two adjacent values. Which two depends on the
side the clearing sample fell on. At code 11 it caught the new count and
most later samples the old one, so the difference rested at -1 and 0, the
two extra counts moved it to +1, and lock dropped only 13 cycles later, when
a sample on the other side gave +2 (logic bench with the code table at 11
on a private copy, typed plant file). A move of -2 from a rest at 0 and +1
is missed the same way, so code 12 passed by the side its first sample fell
on. With the earlier rule and the scenario below, two withheld counts at
code 12 took 5 cycles and two extra counts at code 11 were not called within
6 on the typed plant file, and on the model bench's file two withheld counts
at code 11 were not called within 6 (logic bench, private copies).

pll_ctrl now keeps the lowest and highest difference seen since it was
cleared and calls a slip when they span two or more. The wobble spans one.
A real move of two spans two at once when the wobble has shown both of its
values, and otherwise at the next sample on the side it has shown.

The slip_rule scenario runs at codes 11 and 12, written to the pump register
with the code table unchanged, and N = 18 also cold-starts at code 11. After
2000 locked cycles of wobble it adds two div_clk counts, and after a relock
and another 2000 cycles it withholds two. Each must clear lock within 4
cycles of the last changed count, which is that cycle, the two crossing
flops and the sequencer's flop. The plant file is now the model bench's
output at tt (make plant), where N = 18 locks in band 2. On it lock held
through 827 to 837 uneven counts in 2000 cycles and cleared 3 to 4 cycles
after every double count, and the bench passed all 15 scenarios with no
unknown output in the reset test (logic bench, tt). With the band search
fault applied the bench fails 14 of them (private copy).

1.42 Lock window set by wires and by the clear pulse
----------------------------------------------------

The window chain was six single-fin inverters with 40 nm gates, each loading
the one before with about 0.22 fF of gate beside 0.15 fF of wire. On a
private deck of the chain alone, driven like xor and loaded like the NAND,
doubled wire loads lengthened it from 45.5 to 63.7 ps at tt, from 63.4 to
91.0 ps at ss and from 33.9 to 45.8 ps at ff. With doubled wire loads at ss
the pfdcp bench found the lock flag high at every probe up to 128 ps. The
chain is now two stages, each a two-fin inverter into the gates of a 20-fin
inverter, so gate capacitance sets its delay: 50.0 and 53.1 ps at tt, 62.7
and 67.2 ps at ss and 42.6 and 44.8 ps at ff, at 0.15 and 0.30 fF (the same
chain deck). A first version loaded each stage with 16-fin n and p gate
capacitors, whose drain and source sat on a rail. It gave the same delays,
but ngspice reported the capacitors' internal nodes as singular in the
operating point, so loaded inverters replaced them.

With the new chain the detector bench still put the early threshold at 123.5
ps at tt and found the flag high at every probe at ss, both with doubled
wire loads (detector bench, tt and ss, on the first version). The flag flop
sampled ok at the rising reference edge, in the middle of an early pulse,
and the clear pulse that follows that edge erased every long pulse that
ended before the clear did. An early pulse was therefore counted only when
it outlasted the clear pulse, a race between the clear delay and the end of
the dn pulse, and wires set both. The flag is now taken at the falling
reference edge, when no pulse is in progress, and the clear pulse follows
that edge, so every pulse lies between two samples. A TSPC flop on the
inverted reference left its inner nodes without a DC path and the operating
point failed (detector bench, tt, 0.30 fF), so a static master-slave flop is
used. Its three clock phases are one inverter apart, so the master opens
only after the slave has closed. win now changes just after the falling
reference edge and is steady at the rising edge where pll_ctrl samples it.

The first clock inverter loads ref. With four p and five n fins, the gate
load that ref drove before, the gain within 5 ps against 40 ps fell from
0.892 to 0.871 at ff, and with three p and four n fins it is 0.894 (private
copies of the detector bench's deck, ff). The detector bench gives the
following figures on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner and wire load
     - Threshold, div late and early (ps)
     - Reset pulse (ps)
     - Gain within 5 ps against 40 ps
   * - tt, 0.15 fF
     - 50.5, 62.5
     - 60.07
     - 0.975
   * - ss, 0.15 fF
     - 63.5, 78.5
     - 82.54
     - 0.934
   * - ff, 0.15 fF
     - 42.5, 52.5
     - 45.5
     - 0.894
   * - tt, 0.30 fF
     - 56.5, 70.5
     - 77.93
     - 0.980
   * - ss, 0.30 fF
     - 70.5, 90.5
     - 109.2
     - 0.949
   * - ff, 0.30 fF
     - 47.5, 58.5
     - 57.33
     - 0.860

The early side still sits 10 to 20 ps higher. With div late by 58 ps the xor
pulse lasts 70.5 ps at tt, and with div early by 58 ps only 59 ps, because
the XNOR's stacks switch in a different order in the two cases (private copy
of the bench's window deck, tt). Swapping the inputs of two XNOR stacks
narrowed the gap by 2 ps but moved the gain near zero from 0.970 to 0.994 at
tt, so it was not kept.

The threshold search moved to the detector bench, which runs at every
corner. Each step of the bisection from 0 to 128 ps runs a deck with div
late and one with div early side by side, each a settling cycle and one
probe cycle, with the flag read 0.3 ns after the probe cycle's falling edge.
Without the settling cycle the flag at tt fell at 52 ps where it stays high
with it, so it is kept. The bench now takes 3.4 to 4.1 CPU-minutes and about
2 minutes of wall time at each corner, against 0.5 CPU-minutes before. The
pfdcp bench no longer searches, and with doubled wire loads at ss it now
runs to the end. In the detector and pfdcp decks the operating point now
converges by source stepping after gmin stepping fails, where the old pfd's
decks mostly converged by gmin stepping. In the whole core the operating
point then failed outright: gmin stepping and source stepping both failed
(power bench, tt, after the merge), where the old pfd converged by gmin
stepping on a copy of the same deck. The master of the new flag flop is a
latch whose keeper holds while ref is low, as it is at the start of every
deck. With the master started in its hold state (.ic on fm and fmb, fm low)
source stepping completes. That was not enough at pump code 11: the loop
bench's whole-core deck at tt failed its operating point again in the
local CI run. With the window latch also started with ok set (ok at vdd,
miss at 0, as the ripple deck already did) the operating point converged
on the whole-core decks of the loop bench at tt, ss and ff, on the power
bench's at tt and on the settling decks at tt, ss and ff (copies of those
decks run to 5 ps). Setting the slave and win as well failed on the
settling deck at tt and the power deck. The whole-core, settling and
ripple decks now carry that start state. The operating point of the whole
core stays fragile, and which start state converges was found by trial.

Its static phase error at ss is now 15.34 ps at 0.15 fF and 18.57 ps at 0.30
fF, against 10.72 ps before, which misses the specification's 15 ps (pfdcp
bench, ss, seed 4). The detector is not the cause. Without mismatch the
zero-charge offset is 1.80 ps with the new pfd and 1.83 ps with the old. The
seeded offsets are drawn in device order through the deck, and the pfd, now
with 11 more transistors, is expanded ahead of the pump, so every pump
device draws a different offset for the same seed. With the pfd instance
moved after the pump in a private copy of the seed 4 deck, the old and new
pfd both give 5.92 ps. The row stays missed until the offsets no longer
depend on where a device sits in the deck.

1.43 Bias start-up read through a solver ringing
------------------------------------------------

The model bench stopped at ss with doubled wire loads on "noise: waveform
never settles" in its bias start-up run (`signoff sim`, model bench, ss,
cwire = 0.3 fF). The bias block is not at fault. Its pump reference current
rises without overshoot and holds within 1% of 4.301 uA from about 49 ns
after enable at ss, and its operating point is the same at 1x and 2x wire
loads (private copies of the bench's start-up deck, ss, 0.15 and 0.3 fF).

Cause: the sensed current alternated from one time step to the next by
0.57% at ss with doubled wire loads, and by 0.05 to 0.41% at the other
corners and loads. The alternation follows the step (0.5 ns in the bench's
deck, 0.05 ns in a finer copy), does not decay and is gone with Gear
integration, so it is the trapezoidal rule's ringing on the capacitive part
of the current. Its size is set by the step history, which is why it moved
with the wire load. settle_time took the final value from the last sample,
which fell on a high step, and every low step then lay 1.13% below it until
the end of the run. At 1x the same ringing was smaller than the band and
passed unseen into the settle time.

Fix: the start-up deck uses Gear with a 0.1 ns maximum step. On the ss deck
with doubled wire loads it gives 48.62 ns to 1%, against 48.72 ns from a
trapezoidal run at 0.05 ns with its alternation averaged out and 48.73 ns
from Gear at 10 ps. settle_time now reads the final value as the mean of
the last tenth of the run after start, and fails as never settled when any
sample there leaves a quarter of the band, so a waveform still ringing or
creeping at the end gives no figure. Its known-answer tests hold a ringing
that decays from above and from below, an undamped ringing, a 0.4%
alternation from step to step and a slow creep. The old measurement gave a
settle time for each of the last three.

Gear at 0.1 ns alone aborted on "Timestep too small" at the enable edge
(2.014 ns, node en) at ff with the 1x wire loads. The trapezoidal deck at
0.5 ns aborts there too at ff with no wire load and with 0.45 fF, and at tt
with no wire load, so the hazard was in the deck before and the bench's two
loads missed it. The solver's check of charge error has a floor at chgtol,
1e-14 C by default, which is over a hundred times the charge on a 0.1 fF gate
at 0.7 V, so it did not shorten the step across the 20 ps edge. The failing
ff run took steps of 2, 4 and 8 ps from the start of the edge and then
aborted. The deck now sets chgtol = 1e-16 C, and the same run takes the
same first two steps and then steps of 1 to 3 ps to the end of the edge. A
sweep of the start-up deck over tt, ss and ff at 0, 0.15, 0.225, 0.3, 0.45
and 0.6 fF then ran all 18 points
through, where Gear without it aborted on 3 and the old deck aborted on 3
(private copies of the bench's start-up deck, 0.8 s of CPU each).

The sweep gave the settle times below, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 fF
     - 0.15 fF
     - 0.3 fF
     - 0.6 fF
   * - tt
     - 25.77
     - 25.64
     - 25.50
     - 25.31
   * - ss
     - 48.95
     - 48.85
     - 48.62
     - 48.36
   * - ff
     - 8.51
     - 8.50
     - 8.37
     - 8.23

The model bench then ran through at ss with doubled wire loads and at 1x
(`signoff sim`, model bench, ss, schematic). Both met every row. The bias
settled in 48.62 and 48.85 ns, the jitter estimate was 2.897 and 2.887 ps
and the lock time 1.893 and 1.889 us. The runs took 19.1 and 17.4 minutes
of CPU and 12.0 and 11.2 minutes of wall time, one after the other with the
bench's pool at two.

1.44 Kvco differs between benches at the same lock point
---------------------------------------------------------

The model bench and the loop bench's fit read different Kvco at N = 18 for
the same band and nearly the same lock point: 12.40 GHz/V in the model bench
and 13.24 GHz/V in the loop bench at tt, 6.8% apart (model and loop benches,
tt, before the fix). At ff the vco and model benches were up to 16% apart
(N = 16: 10.33 against 8.92 GHz/V). Cause: each bench found its lock point
its own way and read the slope somewhere else. The model bench interpolated
on the band's three tuning points (0.30 V, mid-window and the window's top)
and took the slope 20 mV either side of that first point, which lay 11 mV
above the lock point at tt (0.3745 against 0.3640 V). The loop bench took a
secant over points 40 to 80 mV apart around mid-window, and the vco bench
took 10 mV either side of a crossing interpolated on log(f). The slope
changes 2.6 times across a band, so each read a different Kvco.

Fix: every bench finds the lock point with `loopparts::ring_locks`. The
procedure interpolates on the band's tuning points, runs the ring once
there, and interpolates again with that run among the points. Only where a
row reads Kvco (the model bench and the loop bench's fit) does it also run
the ring 20 mV either side of the refined point for the slope. The loop
bench now takes its band from the mid-window runs of the same fixture, so
both benches run the same decks at a corner and read the same Kvco.

The following table gives the N = 18 figures at tt before and after the fix
(`signoff sim`, schematic, QUAVEL_JOBS=3 except where noted).

.. list-table::
   :header-rows: 1

   * - Run
     - Lock point (V)
     - Kvco (GHz/V)
     - Bandwidth at N = 18 (MHz)
     - CPU (min)
   * - model bench, before
     - 0.3631
     - 12.40
     - 6.997
     - 15.2
   * - loop bench, before
     - 0.3631
     - 13.24
     - (none)
     - 56.9
   * - model bench, after (QUAVEL_JOBS=1)
     - 0.3640
     - 13.31
     - 7.490
     - 16.6
   * - loop bench, after (with note 1.45, QUAVEL_JOBS=2)
     - 0.3640
     - 13.31
     - (none)
     - 38.5

The loop bench no longer runs the model bench's tuning of every band, gain
pairs and pump runs for its step comparison. It writes a parameter file that
holds its own N = 18 entry, the filter and the divider delay, and model.step
reads only those. The higher Kvco moves the bandwidth at N = 18 and tt from
6.997 to 7.490 MHz, against the specification's 8 MHz.

With the lock point moved, the model bench at ff stopped on the frozen-ring
noise deck of bias point 15: the operating point needed gmin stepping after
the plain Newton pass, and ngspice then aborted in the noise solve on an
unfactored matrix (spSolveTransposed assertion, model bench, ff, 12.2
CPU-minutes to the abort). Held nodes at 0.73 V, next to the 0.735 V supply,
made that point hard. The frozen-ring decks now start with gmin stepping
(noopiter). On private copies of that run's decks, point 15 ran through,
and points 0, 5, 10 and 14 gave the same noise to eight digits as without
it.

1.45 Transistor run started at the shared lock point runs slow
---------------------------------------------------------------

With the shared lock point the loop bench's whole-core run at tt started
14.5 MHz slow (core_frequency_error_mhz = -14.48), its phase error moved
from 63.64 to 61.42 ps over the counted cycles against 35.14 to 11.08 ps
before, and the model comparison of that run grew from 2.5% to 8.37%
(loop bench, tt, first run after note 1.44). Cause: the shared procedure
reads the ring over about four periods of a 1 ns run, while the loop bench's
12 ns run at the same point (the one that gives the divider delay) read
4.486 GHz, 14 MHz below the target. The two runs differ in length, in the
node they read (the ring's own differential node against ph0 after its
buffer) and in the control sources. Which of these gives the 0.3% was not
separated. Fix: the settling and transistor runs start where the 12 ns run
reads the target, interpolated on the loop bench's own tuning points and
that run (0.3631 V against the shared 0.3640 V at tt). Kvco is still read
at the shared lock point, 1 mV away. The next run at tt started 2.14 MHz
slow, with 34.75 to 10.40 ps over the counted cycles, a lock error of
0.948 ps, a count error of 0 and a model comparison of 2.39% (loop bench,
tt, 38.5 CPU-minutes and 21.1 minutes of wall time beside the model bench
at ff).

The fix is not enough at ff, where the step comparison now fails (open).
There the 12 ns run at the shared lock point (0.4030 V, band 4) read
4.399 GHz, 2.2% below the target, the runs started at 0.3972 V, the
transistor run started 23.5 MHz slow, and the model comparison gave 10.87%
for the settling run and 25.62% for the transistor run, against the
specification's 20% (loop bench, ff, 43.3 CPU-minutes). Both benches read
Kvco of 12.93 GHz/V at N = 18 from the same decks. The likely cause is the
length of the shared procedure's ring runs, about four periods with the
first two edges dropped, against runs read after their first nanosecond in
the loop bench. That was not checked, and a longer run at the refined point
was not tried.

The cause at ff lay in the interpolation, not in the length of the runs.
The first run, at 0.4163 V, read 4.26 GHz, 5% slow, and the second
interpolation drew the chord from the window's end at 0.30 V to it. On a
curve that steepens toward low vctl that chord lands 7 to 8 mV above the
lock point. The short runs read close to long ones: a 4 ns copy of the run
at 0.423 V gave 4.212 and 4.187 GHz over its third and fourth cycles and
4.186 to 4.182 GHz after them, and at 0.4425 V the shared procedure's
1.26 ns run read 4.062 GHz against 4.060 GHz from the loop bench's own 3 ns
run (private copies of the loop bench's ff decks). The procedure now runs
the ring a second time where its first run reads more than 0.5% off the
target, at the point interpolated with that run, and where it reads a slope
the lock point is interpolated once more with the two runs 20 mV either
side, which bracket it. On the bent curve of the unit tests the lock point
moves from 1.7 to 0.1 mV off, for one more run. In the local CI run of 24
December, with that procedure and pump code 11, the loop bench at ff started
its transistor run 4.9 MHz slow and its model comparison gave 4.02% for the
settling run and 5.46% for the transistor run. At tt it started 2.1 MHz slow,
with 5.68% and 2.16%. The model bench and the loop bench's fit both read
13.94 GHz/V at ff and 13.43 GHz/V at tt.

1.46 Bandwidth above 8 MHz at ff once the lock point is refined
----------------------------------------------------------------

With the lock point refined by a second ring run and the slope runs (note
1.45), the model bench at ff put N = 18 in band 4 at 0.3967 V with Kvco
13.94 GHz/V, against 0.4030 V and 12.93 GHz/V before and 10.00 GHz/V with
the three-point curve of the CI run of 23 December. The curve steepens
toward low vctl, so each closer lock point read a higher gain. At pump code
12 the bandwidth at N = 18 came to 8.296 MHz against the specification's
8 MHz (model bench, ff, schematic, `signoff sim`). The pump code for N = 18
is now 11, which the logic bench's slip rule holds since note 1.41. With
that run's parameters and the N = 18 pump current scaled by 11/12, the model
gives 7.63 MHz, 64.7 degrees and 2.68 ps at ff (model.report on a copy of
the run's parameter file). The model bench at code 11 then gave 7.632 MHz,
64.7 degrees and 2.679 ps at ff (local CI run of 24 December).

1.47 Settling run ceiling above 3 ps
------------------------------------

The loop bench's settling run aborted on "timestep too small" at node refin,
the reference buffer's input, at its first reference edge (1.035 ns) with a
10 ps ceiling, and at 1.135 ns with 20 ps (private 40 ns copies of the ss
settling deck of the local CI run of 24 December). Cause: with the default
chgtol of 1e-14 C the charge check does not shorten the step across the
40 ps reference edge, as in note 1.43. With chgtol = 1e-16 C the 10 ps copy
ran through. The phase errors at the ten reference edges of those copies,
against the 3 ps deck, are given below.

.. list-table::
   :header-rows: 1

   * - Ceiling and options
     - CPU s
     - Points
     - Largest difference (ps)
   * - 3 ps
     - 127.2
     - 14937
     - reference
   * - 3 ps, chgtol 1e-16
     - 136.0
     - 14939
     - 0.000
   * - 5 ps
     - 32.8
     - 8186
     - 0.345
   * - 5 ps, chgtol 1e-16
     - 32.0
     - 8203
     - 0.181
   * - 7 ps, chgtol 1e-16
     - 24.5
     - 5996
     - 0.555
   * - 10 ps, chgtol 1e-16
     - 18.3
     - 4342
     - 0.567
   * - 10 ps, gear, chgtol 1e-16
     - 21.3
     - 4746
     - 1.256

The settling run now takes 5 ps with chgtol = 1e-16 C, and goes again at
3 ps when it stops on "timestep too small". The reference edges already
carry breakpoints from their PWL corners. Over the whole 880 ns the slow
tail moved by up to 0.5 ps. At ss the 3 ps deck of the CI run read a lock
error of 5.652 ps and a settled error of 4.463 ps (private run, 54
CPU-minutes), against 6.139 and 4.853 ps at 5 ps (`signoff sim`, loop
bench, ss, 10.4 CPU-minutes for the settling run). At tt the lock error
went from 1.385 to 1.240 ps.

At ff the 5 ps run stopped on "timestep too small" and the second try at
3 ps ran through (`signoff sim`, loop bench, ff). In the local CI run of 24
December on 18818d3 the kept first log shows the same abort at 57.0 ns at
node refin, the reference buffer's input, so at ff the charge tolerance
alone does not hold the 5 ps ceiling across that edge (open). The bench
sees that abort only when it waits for the settling run, after the
whole-core run has ended, so the 3 ps run starts about half an hour late
and runs alone. That set the critical path of that CI run (loop bench at
ff, 55.6 minutes of wall time). Either the abort should be caught while the
whole-core run goes on, or its cause at refin (a 40 ps PWL edge through
100 Ohm into a buffer gate, with no other capacitance on the node) should
be mended in the fixture. Neither was made or run.

1.48 Whole-core run at ss with a 2 ps ceiling
---------------------------------------------

With chgtol = 1e-16 C the whole-core deck at ss ran through at a 2 ps
ceiling in 13.8 CPU-minutes (32373 points for 64.3 ns), where note 1.28
had it stop at 24 ns or crawl, so the default chgtol is the likely cause
there too. Its divider edges drifted from those of the 1 ps run by 0.5 ps
at the first edge and 8.0 ps at the last, and the phase error at the last
counted edge read 9.14 ps against 1.14 ps (private copy of the loop bench's
ss deck, the same deck as the local CI run of 24 December). That is a
0.03% shift of the ring's frequency, large against the counted cycles'
phase errors, so the bench keeps 1 ps at ss.

1.50 Duty bench over its CPU budget
-----------------------------------

The duty bench took 40.3, 25.8 and 43.6 CPU-minutes at tt, ss and ff in the
local CI run of 24 December, with 129, 114 and 136 decks. Run alone, one
1.6 ns ring deck of the band pick takes 21.6 s of CPU, of which 9 s is the
operating point (about 1300 Newton iterations of dynamic gmin stepping), a
2.8 ns ring deck 32 s, a buffer deck 6.1 s and a detector deck 0.6 s for each
case (private copies of that run's tt decks, one at a time). The band picks,
lock runs and refinement runs together take about 40% of the bench.

Three kinds of run repeated others or ran longer than any row needs, and now
do not:

- At the start codes the buffer decks replayed the ring runs, whose own
  phases are the same waveforms. Step 0 now reads the ring runs, and the
  buffer decks at code 16 only serve the replay check. That check gave a
  largest duty gap of 0.028% at tt (0.003 to 0.028% over the five seeds),
  0.025% at ss (0.016 to 0.025%) and 0.029% at ff (0.011 to 0.029%) in the
  local CI run of 24 December. It now runs with `make duty-replay`, which
  prints replay_error_pct.
- Where both passes of a seed sit at the same codes (every seed at step 0),
  their detector cases now share one deck, as they share the replayed
  phases. Each case is still read from dout in its own chop state. The
  passes do not repeat each other at the same code: at step 0 at tt, seeds
  1, 3 and 4 read different decisions in the two chop states.
- The final runs stop at 2.0 ns and measure two cycles, against 2.8 ns and
  four. On the fifteen final runs of the local CI run of 24 December cut
  at 2.0 ns, the worst duty of each seed moved by 0.009% or less, each phase
  by 0.019% or less, and the spacing by 0.067 ps or less. The nominal band
  search runs as long as the seeds' band picks (1.6 ns, two cycles), and a
  ring that gives too few edges there now fails the bench instead of
  reading as slow.

With these changes the duty bench gave the figures below, with those of the
local CI run of 24 December in parentheses (duty bench, schematic, 0.15 fF
wire loads, two ngspice runs at a time):

========  ==============  ===============  ================  ==============
Corner    duty_pct (%)    decision_errors  spacing (ps)      CPU (minutes)
========  ==============  ===============  ================  ==============
tt        50.97 (50.98)   20 (20)          1.018 (1.018)     31.6 (40.3)
ss        51.06 (51.05)   39 (39)          0.721 (0.714)     18.6 (25.8)
ff        50.95 (50.96)   19 (19)          1.136 (1.127)     24.5 (43.6)
========  ==============  ===============  ================  ==============

Every final code matched the CI run at every corner, and the deck count fell
to 112, 94 and 123. The runs took 21.6, 12.9 and 16.6 wall minutes on a
machine at a load of 5 to 7, so their CPU times do not compare one for one
with the CI run's, which ran 12 to 18 ngspice runs on 8 cores.

Tried and dropped, because the figures moved or the run failed: a step
ceiling above 2 ps (note 1.51), band picks and lock runs of 1.2 or 1.4 ns
(the frequency moved by up to 0.15% at tt and 0.48% at ff, against the lock
tolerance of 0.5%), buffer decks of 3.5 periods (too few edges on the late
phases), and a .nodeset taken from another run of the same seed, band and
vctl, which still fell back to gmin stepping (1258 iterations). Only a
deck's own operating point as .nodeset converged at once (5 iterations),
and noopiter or another gminfactor saved at most 1 s of the 9 s.

1.51 Step ceiling of the duty bench's ring decks
------------------------------------------------

Every ring deck of the duty bench runs at its 2 ps ceiling (1423 points in
2.8 ns). With a 6 ps ceiling the final deck of seed 4 at tt stopped with
"timestep too small" at 1.04 ns on xosc.on0. With 4 ps it ran in 21.6 s of
CPU against 32 s, but its frequency fell by 0.14%, its worst duty rose from
50.752 to 50.808% and its spacing from 1.018 to 1.229 ps, and the spacing
moved by up to 0.4 ps between windows of the same run (private copies of
the local CI run's tt deck). The ceiling stays at 2 ps.

1.53 vco bench over its share of the CI time
--------------------------------------------

The vco bench took 30.4, 23.1 and 27.9 CPU-minutes at tt, ss and ff in the
local CI run of 24 December, against about 10 that the whole check can give
it. Every time point costs about the same (11 ms alone, about twice that on
a loaded machine), and the run held 75200, 65100 and 70600 of them. The
tuning runs were sized from a frequency fitted at tt, so at ff they ran 17
to 29 ring edges where the measure needs 8. Every tuning run took 2 ps even
at the slow end, where a period holds 380 steps. A third of them, the middle
of each band, is read by no row. The reach deck ran 15.1 ns at 1 ps at every
corner, sized for 8 GHz. Band 6 at the window's top at tt stopped on
"Timestep too small" at its last time point and its whole deck ran again at
1 ps (note 1.40), which cost 15100 more time points.

The bench now runs each point in its own deck. The frequency guess is
scaled at each corner to the lowest ratio of measured to fitted frequency
in that run (1.0, 0.71 and 1.6 at tt, ss and ff). Each run lasts ten guessed
periods, where every point of that run had its eight edges and a settled
swing within 8.9 actual periods. The stop is a whole number of steps. The
step is a 150th of the guessed period in whole picoseconds from 2 to 4, so
the fast end keeps 2 ps. A point that stops on "Timestep too small" runs
again alone at half its step. The reach deck is sized for the faster of
8 GHz and the guess at vctl = 0.10 V, with a 60th of the guessed period as
its step (2 ps at ss, 1 ps at tt and ff). The middle of each band ran only
with QUAVEL_TUNING_MIDDLE=1, for the tuning plot. Since note 1.69 `make vco`
sets QUAVEL_TUNING_POINTS=11 instead, and CI still runs the two ends.

The steps were chosen on copies of that run's decks. The table below gives
the frequencies they read.

.. list-table::
   :header-rows: 1

   * - Point
     - Reference
     - Trial
   * - band 7, 0.55 V, tt
     - 1.75174 GHz at 2 ps (39.7 s)
     - 1.75149 GHz at 4 ps (19.1 s); 6 ps stopped at 1.85 ns on "Timestep
       too small" at the replica node
   * - band 7, 0.515 V, ss
     - 1.31202 GHz at 2 ps
     - 1.31193 GHz at 4 ps
   * - band 7, 0.615 V, ss (ring_min)
     - 1.14851 GHz at 2 ps
     - 1.14845 GHz at 4 ps
   * - reach deck, ss
     - 7.9725 GHz at 1 ps, 18 ring cycles in each of 3 divider periods
     - 7.9635 GHz at 2 ps, the same counts
   * - reach deck, ff
     - 18.8005 GHz at 1 ps, 18 ring cycles in each of 9 divider periods
     - 18.6636 GHz at 2 ps, the same counts, so ff keeps 1 ps

The bench then gave the figures below (`signoff sim`, vco bench, schematic,
one deck at a time beside other runs, 24 December), against the local CI
run of the same day.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low_ghz
     - f_high_ghz
     - overlap_pct
     - ring_max_ghz
     - ring_min_ghz
     - CPU-minutes
   * - tt
     - 1.752 (1.752)
     - 7.638 (7.643)
     - 65.69 (65.74)
     - 12.04 (12.04)
     - 1.702 (1.702)
     - 8.8 (30.4)
   * - ss
     - 1.312 (1.312)
     - 5.421 (5.42)
     - 60.68 (60.64)
     - 7.963 (7.973)
     - 1.148 (1.149)
     - 9.3 (23.1)
   * - ff
     - 2.809 (2.809)
     - 11.95 (11.97)
     - 67.14 (67.28)
     - 18.80 (18.80)
     - 2.831 (2.831)
     - 10.0 (27.9)

replica_error_mv (115.5, 123.5 and 114.6 mV) and divider_reach_ok (1) did
not change. At ff the run held 29300 time points against 70600. The fast
end reads up to 0.17% lower because its run now ends after 0.94 ns instead
of 1.90 ns, and at ff its period still shortens from 83.85 to 83.52 ps over
the first 20 cycles.

1.54 Phases bench frequency runs at 1 ps
----------------------------------------

The phases bench took 18.4 CPU-minutes at ss in the local CI run of 24
December. Besides its six spacing runs it ran 23 short ring runs for the
band search and the lock of the nominal ring and the five seeds, all at the
1 ps step of the spacing runs, which only the spacing needs. The frequency
runs now take 2 ps, which reads about 0.05% low at 4.5 GHz (note 1.40), a
quarter of the 0.2% lock tolerance. The spacing runs keep 1 ps, 4 ns and the
reading from 2 ns, and every seed is still relocked before its run.

The bench then took 9.9 CPU-minutes at ss (`signoff sim`, phases bench,
schematic, one deck at a time beside other runs, 24 December). The spacing
error was 4.446 ps against 4.457 ps, with seed 4 still the worst. The seeds
read 1.251, 2.122, 1.932, 4.446 and 2.242 ps at the buffer outputs (1.250,
2.113, 1.933, 4.457 and 2.244 ps before), and their vctl moved by at most
0.8 mV. The nominal ring locked at 0.39601 V against 0.39602 V.

1.56 Ring runs abort above a 3 ps step
--------------------------------------

To cut the model bench's CPU time, its ring runs of a known frequency now
step at a 60th of the expected period up to 3 ps instead of 2 ps, and the
fast end of the eight bands runs at 2 ps instead of 1 ps, again at the finer
step where the frequency found calls for one more than 10% finer (bands 0
and 1 at ff). Copies of decks of the local CI run of 24 December, run alone,
read the following frequencies.

=====================================  =============  =============
Deck                                   Before (GHz)   After (GHz)
=====================================  =============  =============
tt, band 2 at 0.3745 V, 2 to 3 ps      4.3404         4.3380
tt, band 7 at 0.55 V, 2 to 3 ps        1.7522         1.7520
ss, band 7 at 0.515 V, 2 to 3 ps       1.3120         1.3120
ff, band 7 at 0.585 V, 2 to 3 ps       2.8101         2.8096
tt, band 0 at 0.30 V, 1 to 2 ps        7.6384         7.6295
ff, band 0 at 0.30 V, 1 to 2 ps        11.985         11.949
ff, band 0 at 0.30 V, 1 to 1.4 ps      11.985         11.974
=====================================  =============  =============

A 4 ps step on the ff deck of band 7 aborted at 0.556 ns on "timestep too
small" at the bias block's enb, as the shared ring procedure's comment
records for 4 ps. Gear at 6 ps aborted on the same node at tt and on the
replica bias's vrep at ff, and the ripple deck with a 6 or 10 ps ceiling
aborted on enb at 1.03 ns. The enb node is static in these decks, held by an
inverter from a DC enable with only its wire capacitance, and why the
solver loses it at long steps was not found. Fix: the ceiling stays at 3 ps,
which the ISF runs have used at every corner.

The high end of each band now runs after the middle, for 4.5 periods of the
middle's frequency slowed 1.3 times, where the ring slowed a further 1.05 to
1.23 times in that CI run. Runs guessed from the fast end had been 7.6 to
8.5 periods long. The frozen-ring deck, which repeated the first 1.2 ns of
the ISF reference run to the last digit, was dropped, and the bias points
are read from the reference run.

1.57 KLU fails ring operating points
------------------------------------

With ".option klu" the ring decks of the model bench read the same
frequencies to five digits as Sparse 1.3 (the solver this ngspice uses by
default) at tt, ss and ff, in 19 to 23% less CPU time, after gmin stepping
in the operating point. The ripple deck with its .ic lines got no operating
point at all ("timestep too small" at the initial time point at the
reference buffer). In the model bench at ff (signoff sim) the ring deck of
band 7 at 0.4111 V failed the same way at iref_vco, which stopped the bench.
Fix: every deck stays on Sparse.

The model bench at tt, ss and ff (signoff sim, two runs at a time, beside
the other benches' runs) gave these figures against the local CI run of 24
December.

===============================  =============  =============  =============
Figure                           tt             ss             ff
===============================  =============  =============  =============
Bandwidth before (MHz)           5.087-6.949    4.455-5.101    3.887-7.632
Bandwidth after (MHz)            5.091-6.945    4.448-5.098    3.899-7.647
Phase margin before (deg)        70.60          71.95          64.70
Phase margin after (deg)         70.61          71.95          64.74
Jitter before (ps)               2.462          2.958          2.679
Jitter after (ps)                2.460          2.947          2.752
Lock time before (us)            1.558          1.889          1.345
Lock time after (us)             1.558          1.893          1.345
Kvco at N = 18 before (GHz/V)    13.43          8.442          13.94
Kvco at N = 18 after (GHz/V)     13.42          8.429          13.97
CPU before (minutes)             20.6           24.7           25.0
CPU after (minutes)              12.2           12.9           10.8
===============================  =============  =============  =============

The jitter at ff rose 2.7% although the device noise of the frozen points
agreed to 0.3%. The lock point at N = 18 came 0.3 mV lower, so the ring of
the ISF runs ran 0.07% faster and the 20 kicks fell at other phases. The
ISF interpolated between them then changed near the cycle's start and end,
where it is steep (0.65 against 0.86 at phase 0.03 and 1.25 against 1.62 at
phase 0.97), which sets the resolution of the estimate, not a change of the
ring.

1.67 Band search through settling bias filters
----------------------------------------------

With filters on the ring's bias lines (a pole near 0.3 MHz, so a time
constant of 0.53 us) and no bypass, the band search counted a ring whose
bias was at 16% of its settled level. The first count window opens 25
reference cycles (100 ns) after enable. At N = 18 the search ended on band 0
in place of band 2 (logic bench, scenario early_search_no_bypass, whose
plant leaves the bypass open). With bias_fast tied low in a scratch copy of
pll_ctrl, no cold start locked within 3 us (tb/logic/run.py run directly on
that copy). A bias that settles in twice the bias count (128 ns) was at 90%
when the search counted, and the search kept band 1 (scenario
early_search_slow_bias).

Fix: pll_ctrl drives bias_fast from enable until its bias count
(BIAS_CYCLES) runs out, and the filters' bypass switches are closed while
it is high. A restart with the core already enabled leaves the bypasses
open. The model's lock time waits the count, read from the RTL, and the
model fails when the model bench's bias settling is longer than the count.

1.69 Tuning curves turn back at the top of the window
-----------------------------------------------------

The vco bench with eleven points a band at ff (`make vco`, schematic, one
deck at a time, 24 December) showed every band falling to a lowest
frequency at 0.528 or 0.5565 V and rising again to the window's top at
0.585 V. Band 0 read 7.388 GHz at 0.5565 V and 7.465 GHz at 0.585 V, and
band 7 read 2.760 GHz at 0.528 V and 2.809 GHz at 0.585 V. Kvco (-df/dvctl,
second-order differences) falls in every band from 17 to 35 GHz/V at 0.30 V
to -2.0 to -4.2 GHz/V at 0.585 V. Rows read only the two ends of each band,
so none saw the turn. The range_low figure is band 7 at the window's top,
49 MHz above the band's lowest point, and stays within its limit. The pump
can drive vctl to 0.685 V at ff (ring_min, 2.831 GHz in band 7), so a loop
that carries vctl past the turn meets a gain of the wrong sign there and is
driven on towards the pump's limit.

The turn lies where the replica leaves regulation. In the bench's replica
sweep at ff, vrep follows vctl within 11 mV up to 0.566 V and stops near
0.577 V. In the ring runs of band 0, vbn falls only from 0.311 to 0.305 V
between 0.528 and 0.585 V, so the tail current stays nearly fixed while the
vctl-gated loads keep weakening. Private copies of those three decks with
the lift transistor of vco_bias (N37) removed read the same frequencies to
0.01%, so the lift path plays no part.

The same runs at tt and ss (two decks at a time) fall across the whole
window. At tt the top lies past the replica's limit as well (vrep 16 mV below
vctl at 0.55 V), and Kvco falls from 9.2 to 20.2 GHz/V at 0.30 V to 0.38 to
1.43 GHz/V at 0.55 V, so the curves flatten without turning. At ss Kvco is
lowest near 0.47 V and rises again towards the top (band 0 reads 10.5, 6.7
and 7.8 GHz/V at 0.30, 0.47 and 0.515 V). The ends of every band matched
the local CI run of 24 December to the last digit at all three corners.

No fix is made with the plot. The window's top (vdd - 0.15 V) lies about
20 mV above the replica's limit, so either the window or the replica's
range must move. Whether a loop can reach the turn, and whether pll_ctrl's
slip detection then starts a new band search, was not run for this note.

1.71 Offsets redrawn by devices elsewhere in the deck
-----------------------------------------------------

Each transistor used to carry delvtrand = agauss(0, sigma, 1) in its
subcircuit, so ngspice drew the offsets in the order it expanded the deck,
and a device added anywhere ahead of another redrew that device's offset.
The 11 transistors that note 1.42 added to the pfd, which is expanded ahead
of the pump, moved seed 4's static phase error from 10.72 to 15.34 ps with
the pump unchanged (pfdcp bench, ss).

Each offset is now drawn from the seed and the device's instance path in
the deck (for example xosc.xring.xstage0.nmp1). The key "seed/path" goes
through 64-bit FNV-1a and the splitmix64 finaliser, whose two 32-bit halves
give two uniform numbers for Box-Muller. The finaliser is needed because
FNV-1a alone gives nearly equal high bits to names that differ only in
their last character. The normal variate depends on seed and path alone,
and the offset is that variate times vth_sigma_fin divided by the square
root of nfin, so a resized device keeps its normalised draw.
scripts/mismatch.tcl reads the subcircuits of the cells netlist, the
levels and the deck body (with the files that the body includes), writes a
copy of each subcircuit for every instance path that holds transistors,
with the offsets as numbers, and lets the X lines name the copies.
Transistors at the top of a bench deck are the bench's own loads (the
diodes on iref_cp and iref_vco) and carry no offset, as before. A block
placed under another instance name draws other offsets, so the same seed
gives the same die only between decks that name the block alike.

In ngspice's expanded listing of six bench decks, every transistor inside
a subcircuit carries exactly one offset and no other does. The decks were
a pfdcp static deck (286 transistors) and leakage deck (150), a phases
frequency deck (696), and a duty oscillator deck (775), buffer deck (470)
and decision deck (79). The duty buffer deck of seed 1 gives the ring, the
buffers and their loads the same offsets as the oscillator deck of seed 1.
The duty bench's decision decks name the detector xd and its oscillator
decks name it xduty, so the detector draws different offsets in the two.
Under the old draws it also took different places in the sequence.

The table below gives the rows' figures on the new draws (`signoff sim`,
schematic, one bench at a time beside other runs, 25 December) against run
A. The nominal ring of the phases bench, which takes no offset, locked at
0.39601 V, as in the run of note 1.54.

===========================================  ======  ===========  ===========
Figure (bench)                               Corner  Run A        New draws
===========================================  ======  ===========  ===========
static_phase_error, ps (pfdcp)               ss      15.34        9.929
phase_spacing, ps (phases)                   ss      4.446        3.235
spacing at the ring nodes, ps (phases)       ss      0.503        0.982
duty_cycle, % (duty)                         tt      50.97        50.87
duty_decisions (duty)                        tt      20           12
spacing_after_trim, ps (duty)                tt      1.018        0.8716
duty_cycle, % (duty)                         ss      51.06        51.47
duty_decisions (duty)                        ss      39           30
spacing_after_trim, ps (duty)                ss      0.721        1.106
duty_cycle, % (duty)                         ff      50.95        50.65
duty_decisions (duty)                        ff      19           12
spacing_after_trim, ps (duty)                ff      1.136        0.7478
===========================================  ======  ===========  ===========

The seeds' own figures on the new draws are given in the next table, with
the worst of the three window points for the static phase error, the worst
phase for the duty and the decision errors counted over both passes.

===========================================  ======  ======  ======  ======  ======
Figure                                       Seed 1  Seed 2  Seed 3  Seed 4  Seed 5
===========================================  ======  ======  ======  ======  ======
Static phase error, ss (ps)                  9.625   5.869   7.032   9.762   9.929
Phase spacing at the buffers, ss (ps)        1.285   1.756   1.285   3.235   0.850
Phase spacing at the ring nodes, ss (ps)     0.982   0.586   0.289   0.383   0.149
Duty after trim, tt (%)                      50.59   50.87   50.61   50.65   50.82
Decision errors, tt                          3       2       0       1       6
Spacing after trim, tt (ps)                  0.798   0.478   0.467   0.872   0.395
Duty after trim, ss (%)                      50.87   51.23   51.47   51.04   50.98
Decision errors, ss                          6       8       2       6       8
Spacing after trim, ss (ps)                  1.106   0.987   0.715   0.678   0.480
Duty after trim, ff (%)                      49.39   50.57   50.47   50.65   50.52
Decision errors, ff                          4       3       0       2       3
Spacing after trim, ff (ps)                  0.748   0.523   0.612   0.608   0.430
===========================================  ======  ======  ======  ======  ======

On the old draws the phases bench's seeds read 1.251, 2.122, 1.932, 4.446
and 2.242 ps at the buffer outputs (the run of note 1.54, whose worst equals
run A's). Seed 4 is still the worst seed
of the phases bench, and phase_spacing still misses. No row that was met
misses on the new draws, and static_phase_error now meets its 15 ps. The
pump itself did not change, so the fall from 15.34 to 9.93 ps is the spread
between two samples of five dies, and the pump's margin is still the one
that the design review's finding C1 describes. At ss the worst duty moved
from 51.06 to 51.47%, which leaves 0.53% to the 52% limit, and the spacing
after trim from 0.721 to 1.106 ps.

The benches took 5.25 CPU-minutes (3.95 minutes of wall time) for pfdcp at
ss, 9.86 (6.47) for phases at ss, and 22.4 (17.2), 15.9 (12.2) and 24.8
(17.2) for duty at tt, ss and ff. The copies cost about 0.1 s of Tcl for a
duty oscillator deck, which is small beside its ngspice run.

1.72 Settling run stops at an edge at ff
----------------------------------------

The loop bench's settling run at ff stopped on "Timestep too small" with
"trouble with node refin" at 57.0 ns with its 5 ps ceiling in the local CI
run of 24 December, and at 57.0125 ns in a private copy of the same deck
(loop bench, ff, schematic, deck copied from a `signoff sim` run of 1daa77e).
The bench then ran it again at 3 ps after the whole-core run (note 1.47).

The stop does not come from refin. ngspice names the first node in the
deck's order that fails its convergence test, and refin is the first node
of the settling deck that no source holds. With the reference source and
its buffer moved to the end of the deck, the same run stopped at the same
instant and named xbias.enb. Every stop fell within 90 ps after a reference
or div edge, while the detector and pump switch. The step then fell from the
ceiling to 6e-24 s without a converged point, and 50 Newton iterations a
step in place of 10 stopped at the same instant, so the state reached at the
ceiling has no nearby solution at any step. The device or node that fails
was not found. Two of the stops logged "singular matrix: check node
n.xcp.ndload#di" just before them. That is the internal drain node of the
pump's load device on dn, whose drain and source both sit on vdd.

The runs below are private copies of that deck, each run once, over the
first 62 ns unless the whole 880 ns is given.

=============================================  ===================================
Change to the deck                             Result
=============================================  ===================================
None (5 ps, tuning table, trap)                stop at 57.0125 ns, refin
Reference source and buffer moved to the end   stop at 57.0125 ns, xbias.enb
10 fF from refin to ground, 880 ns             stop at 7.0908 ns, refin
50 fF from refin to ground                     stop at 37.0263 ns, refin
A kit BUFx4 driving the 100 Ohm                no operating point
Gear integration                               stop at 53.0117 ns, refin
Default chgtol                                 stop at 1.0875 ns, refin
vntol 1e-5 V                                   stop at 53.0125 ns, refin
abstol 1e-10 A                                 stop at 53.0125 ns, refin
itl4 50                                        stop at 57.0125 ns, refin
xmu 0.4, 880 ns                                stop at 65.0125 ns, xrefbuf.n_m0_s
Quadratic tuning curve, 880 ns                 stop at 413.09 ns, refin
Quadratic tuning curve, 4 ps, 880 ns           stop at 405.05 ns, refin
=============================================  ===================================

A capacitance on refin therefore does not mend the stop. The behavioural
ring's table of tuning points has a kink in its slope at each point, one of
them 0.9 mV from the settled vctl. A quadratic in its place ran 103 reference
edges before it stopped, where the table stopped after 14, so the kinks play
a part but are not the whole cause.

Fix: the behavioural ring is now a quadratic (note 1.73). The settling run
takes 3 ps at ff, which is the ceiling the second try ran through in the CI
run, and 5 ps at tt and ss, where it has run through in every CI run since
note 1.47. There is no second try, and a stop fails the bench. The bench
runs of note 1.73 ran through at every corner, at ff with 298191 points in
19 minutes of wall time.

1.73 Loop bench over its CPU share
----------------------------------

The loop bench took 35.4, 41.2 and 39.7 CPU-minutes at tt, ss and ff in the
last clean CI run, against about 20 a corner. Its whole-core run, settling
run and fit runs took most of it. Three changes were made.

- The fit ran five 3 ns tuning runs at mid-window and 40 and 80 mV either
  side, beside the 12 ns run at the lock point. The middle one repeated the
  band search's run at the same band and vctl. They are dropped. The
  behavioural ring is now a quadratic through the shared lock-point runs
  within 30 mV of the lock point (the last refinement run and the runs
  20 mV either side), raised or lowered as a whole to the 12 ns run's
  frequency at the lock point. The short runs read their first cycles,
  which is why the level comes from the long run (fit_level_shift_mhz).
  The settling and transistor runs start where the quadratic reaches
  4.5 GHz.
- The whole-core runs of the loop and power benches stopped 3.2 ns after
  the last reference edge, where every figure ends. They now stop 0.5 ns
  after it, with that pulse cut short to fit.
- The settling run takes 3 ps at ff from the start (note 1.72).

The settling run kept its length. Its phase error comes within 1% of the
step (1.5 ps) of the mean of each interval's last ten edges after the times
below, and it still moves by 0.5 to 1 ps over those last ten edges at every
corner. That is the slow tail of the filter's zero, which fell from 9.51 to
2.00 ps between 561 and 761 ns at tt, a time constant of 128 ns against
R C1 = 176 ns. The lock row's last 20 cycles (80 ns) fit after those
times, but the model comparison does not. The step responses of the
three runs below, cut short after the step and compared again with
model.step, gave the step_error_settling_pct figures in the table.

======================  ==============  ==============  ==============
Figure                  tt              ss              ff
======================  ==============  ==============  ==============
settled_start_ns        317             309             241
settled_step_ns         377.2           393.2           301.2
Step interval 480 ns    2.81%           5.41%           0.88%
Step interval 400 ns    3.73%           6.63%           1.40%
Step interval 320 ns    5.02%           8.13%           2.00%
======================  ==============  ==============  ==============

A shorter interval therefore moves the model comparison by more than its
noise, so both intervals stay at 400 and 480 ns.

The bench then gave the figures below (`signoff sim`, loop bench,
schematic, on 4b96835, the three corners partly side by side, on eight
cores shared with other work at a load of 9 to 13). The figures in
parentheses are those of the last clean CI run.

======================  ===============  ===============  ===============
Figure                  tt               ss               ff
======================  ===============  ===============  ===============
lock_error_ps           0.917 (1.240)    6.223 (6.139)    1.064 (1.031)
count_error             0 (0)            0 (0)            0 (0)
step_error_pct          3.251 (5.66)     6.90 (6.56)      2.21 (6.56)
Settling comparison     2.808%           5.407%           0.884%
Transistor comparison   3.251%           6.90%            2.21%
Start frequency error   -1.54 MHz        +0.73 MHz        -1.89 MHz
Settling ceiling        5 ps             5 ps             3 ps
CPU (minutes)           28.4 (35.4)      32.9 (41.2)      35.1 (39.7)
Wall (minutes)          29.5             29.7             33.4
======================  ===============  ===============  ===============

No settling run stopped. The lock errors moved by 0.32, 0.08 and 0.03 ps.
Each is read over cycles where the slow tail still moves, so it follows the
behavioural ring's shape, as the ceiling moved it by 0.15 to 0.5 ps in note
1.47. The settling comparison fell at tt and ff because the behavioural
ring's slope at the operating point is now close to the gain the model reads
(13.39 against 13.43 GHz/V at tt and 14.41 against 13.94 GHz/V at ff). The
table in the ff deck of 1daa77e had chords of 17.5 GHz/V below the lock point
and 13.3 GHz/V above it. The transistor comparison subtracts the settling
run's settled value on a 30 ps scale, so each picosecond of that value moves
it by 3.3%, and it also follows the start point. In the local CI run of 24
December (note 1.45) the transistor runs started 2.1 MHz slow at tt and
4.9 MHz slow at ff.

The power bench runs the same whole-core deck. Its run fell from 23.2 to
20.5 ns and it gave 17.60 mW as before (`signoff sim`, power bench, tt,
schematic, on 679efc3), with 10.2 CPU-minutes against 10.0 and 17.1 minutes
of wall time on the loaded machine, so the saving is within the spread of
CPU time under load. Its two averaged cycles differ by 0.014%
(cycle_spread_pct), but that figure needs both, so they were kept. Its
start runs (1.5 and 6.5 ns of the whole core, each with an operating point
of about 45 s) took 5.2 of its 17.1 minutes.

The loop bench stays above 20 CPU-minutes a corner. The whole-core run
(61.6 ns, 1 ps at ss) and the settling run (880 ns) are most of it, and
neither was shortened. Not tried in a bench: running the whole core's two
start runs as one deck that stops, adds the clearing pulse and resumes
(ngspice took a changed PWL source after a stop in a small deck), which
would save one operating point of the whole core in each of the loop and
power benches.

1.74 Duty bench CPU time
------------------------

The duty bench took 26.6, 18.4 and 28.7 CPU-minutes at tt, ss and ff in the
last clean CI run, with 112, 94 and 123 ngspice decks, where about 12 a
corner is its share. Run again on commit 1daa77e on this machine (duty
bench, schematic, `signoff sim` beside other helpers' runs), it took 24.5,
14.8 and 25.1 CPU-minutes and gave the CI run's figures.

Cause: most of the time went to parts of decks that no figure reads. Every
oscillator deck carried the whole transistor detector and its reference
buffer, although only the detector decks read dout and the detector loads a
phase only through its 500 kOhm into 200 fF. The band picks and lock runs,
which read only a period, ran at the 2 ps step and the default tolerance of
the runs whose duty is read, and with the divide-by-M counter, which loads
no ring node. The buffer decks ran 4.5 periods, and the ring runs 2.8 ns.

Private copies of the bench's decks at tt, run one at a time beside other
runs, gave the times and frequencies in the table below. Their CPU times
compare only with each other.

================================================  =========  ===============
Deck                                              CPU (s)    Frequency (GHz)
================================================  =========  ===============
Seed 1, band 2 at mid-window, as on 1daa77e       25.5       3.25426
The same without the detector                     16.3       3.25425
The same at a 3 ps step                           12.4       3.25324
Seed 1, band 1 at 0.3819 V, 3 ps                  12.6       4.49132
The same with reltol = 3e-3                       9.2        4.49132
The same without the divide-by-M counter          8.6        4.49134
The same with both                                7.5        4.49135
================================================  =========  ===============

In the buffer deck of seed 1 at step 1, the duty of every phase over its
second period matched the 4.5-period reading within 0.005%, and over a
period ending at 2.5 periods within 0.006%.

Fix: the oscillator decks carry the detector's input network (500 kOhm and
200 fF on each phase, the averages started at vdd/2) in place of the
detector. The detector decks are unchanged and still read every decision
from the transistor detector. The band picks, lock runs and the nominal
band search step at 3 ps with reltol = 3e-3 and leave out the divide-by-M
counter, whose output is tied low. The ring and final runs keep the whole
pll_osc, the 2 ps step and the default tolerance. The ring runs stop at
2.0 ns and read two cycles, as the final runs have done since note 1.50.
The buffer decks run 2.5 periods of the replayed ring and read the duty of
each phase over one period near the end (duty::window_duty), whose length
the replayed sources fix exactly. No deck was dropped, since no two decks
simulated the same circuit at the same point.

The first ff run of this bench stopped in a buffer deck of seed 2 at step 2:
the window of one period ended a step before the run, and a falling edge of
ph0 lay 25 fs after its start and again 1 fs before its end, because the
buffers still drift by some femtoseconds a period. The window now starts in
the widest gap between the edges of all eight phases within a quarter
period before the last full period (duty::window_start), at least 1.25
periods after the run's start.

Tried and dropped, on the same private decks:

- A start without an operating point (uic) from every node voltage that
  wrnodev wrote from the deck's own operating point read 2.452 GHz against
  3.254 GHz. The same node voltages as .nodeset, at the same point and at
  5 mV from it, still fell back to gmin stepping (1370 iterations at 5 mV).
- Source stepping first (gminsteps = 0) took 2127 iterations and 12.8 s
  against 8.6 s for the operating point, and itl1 = 400 took 1698
  iterations in the same time.
- A second and a third transient in the same ngspice run, after alters of
  vctl by 75 mV and then 1 mV, ran dynamic gmin stepping again (1024
  iterations each time).
- Buffer decks started with uic took 2.9 s against 8.2 s, but read duties
  up to 0.012% from the decks with an operating point after 2.5 periods and
  still 0.014% after 4.5, so some node settles slowly from 0 V.

The detector decks were not shortened. At tt the last edge of dout over the
38 cases of seeds 3 and 4 came at 130 ps of their 250 ps, and ss was not
measured.

Results (duty bench, schematic, 0.15 fF wire loads, five seeds, `signoff
sim` on this machine beside other helpers' runs at a load of 8 to 12 on
eight cores): the table below gives the figures and costs on commit 4c66f99
with those of commit 1daa77e in parentheses. The runs on 1daa77e took two
ngspice runs at a time at tt and one at ss and ff. The runs on 4c66f99 took
two at ss and ff and one at tt.

========  ==============  ===============  ==============  ============  ===========
Corner    duty_pct (%)    decision_errors  spacing (ps)    CPU (min)     Decks
========  ==============  ===============  ==============  ============  ===========
tt        50.99 (50.97)   18 (20)          0.990 (1.018)   11.7 (24.5)   113 (112)
ss        51.04 (51.06)   34 (39)          0.709 (0.721)   9.8 (14.8)    94 (94)
ff        49.16 (50.95)   18 (19)          1.127 (1.136)   14.1 (25.1)   123 (123)
========  ==============  ===============  ==============  ============  ===========

The lock points came 0.1 to 0.8 mV lower, because the 3 ps runs read 0.03
to 0.07% slow, so the ring runs read 4.5033 to 4.5064 GHz at tt (4.4971 to
4.5054 before), 4.5031 to 4.5039 GHz at ss (4.5018 to 4.5029) and 4.4921 to
4.5006 GHz at ff (4.4869 to 4.4984). At the same code a measured duty moved
by at most 0.073% at tt, 0.039% at ss and 0.099% at ff, the most on phases
trimmed far from 50% (seed 5 near 41% at tt, seed 4 near 39% at ff).

At tt and ss every final code of every seed and phase matched the runs on
1daa77e, and so did every decision at tt. At tt two decisions of seed 1
(ph0 at code 14, both passes) measured 50.140% against 50.149%, inside the
dead band's edge at 50.143%, so they no longer count as wrong. At ss the
direct trip point of seed 5 moved from 0.526% to 1.128%, because the
detector read its 5 mV sweep point low instead of high. A sweep of 4.6 to
5.4 mV in 0.1 mV steps on the step-0 detector deck of each run put the trip
between 4.9 and 5.0 mV on 1daa77e and between 5.0 and 5.1 mV now, so the
detector moved by about 0.1 mV and the sweep's grid turned that into 4 mV.
The wider dead band accepts five decisions of seed 5 at 50.54 to 51.00%.
Two more changed at bit 0, at a dead band's edge (seed 3, ph7, now inside)
and by a flipped decision (seed 2, ph7, chop high, mean 49.891% against
49.900%), which leaves seed 2's final code unchanged. detector_offset_pct,
which no row reads, rose from 0 to 0.30 with it.

At ff one decision changed: seed 5's ph0 at code 18 in the chop-low pass
read a mean of 50.648% against 50.625% and now clears the bit, as its
measured duty (50.97%) and the chopped pass ask. Before, it was one of the
19 wrong decisions. That pass now ends at code 17 instead of 19, the phase's
final code is 17 instead of 18, and its duty 49.36% instead of 50.95%.
duty_pct then comes from seed 4's ph1, at 49.16% (49.15% before). All other
39 final codes are unchanged.

The replay check at tt (`make duty-replay`, commit 4c66f99, a clone of the
branch) gave a largest duty gap of 0.027% between the buffer decks and the
ring runs at code 16 (0.008 to 0.027% over the five seeds), against 0.028%
in note 1.50, with the same rows' figures as the tt run above. It was not
run at ss or ff, and the runs at 2x wire loads and at the crossings were not
run for this note. The ff run stays above the 12 minutes a corner, and
duty_decisions is still missed at every corner (note 1.38).

1.75 Model bench over its share of the CI time
----------------------------------------------

The model bench took 12.3, 13.7 and 12.6 CPU-minutes at tt, ss and ff in
the local CI run of 24 December, and the cp_leg_quarter fault reran it at
every corner for about 30 more. At tt it ran 41 ring decks besides the two
ISF runs. Three kinds of run were read by no row or repeated a run:

- Every band ran at the window's fast end, middle and high end, 24 decks.
  The lock time reads only the bands that its search tries at vmid and the
  band it keeps, and at tt and ss no row reads bands 5 to 7.
- The fast end ran 1.1 ns in every band, which gave too few edges in band 7
  at tt and in bands 4 to 7 at ss, and each of those ran a second time for
  2.2 ns.
- The ripple deck ran nine reference cycles to read three.

Fix:

- The fast ends and middles run from band 0 up, bands 0 to 3 together and
  each further band alone, until one band runs below 3 GHz (N = 12) at
  mid-window. A band past band 3 runs at the step of the frequency
  extrapolated from the slowing per band of those before it, for 4.5
  periods of 0.9 times that frequency.
- The high end runs in the bands that the ratios lock in. The bench then
  asks `python3 -m model.lock` which tuning points the band search and the
  acquisition read and lack, runs them and asks again until none is left.
  A point not run is null in the parameter file, and the model stops with
  an error if it reads one. The logic bench's plant reads every band, so
  `make plant` runs all 24 points (QUAVEL_TUNING_FULL=1), and the plant
  file tool refuses a file with a null.
- The ripple deck runs two cycles at each offset, the zero offset first,
  and reads the second of each, six cycles in place of nine.
- The ring decks start the operating point with gmin stepping (noopiter).
  The plain Newton pass failed on all 43 ring decks of the tt run before
  this change and took about 0.5 s of CPU each.

The table below gives the bench before (1daa77e, a clean copy of main) and
after (cba7c67, and again at dc44a11 for tt and ff), each one `signoff sim`
of the model bench on the schematic netlists. The two later runs gave every
figure of the first to the last digit. The runs shared the eight cores with
other runs at a load of 6 to 14, and the same deck list took 7.79 and 5.77
CPU-minutes at tt, so CPU times compare only roughly. Ring decks count the
two ISF runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring decks
     - Ring time points
     - CPU (minutes)
     - Wall (minutes)
     - Pool
   * - tt before
     - 43
     - 30436
     - 9.66
     - 6.4
     - 2
   * - tt before, again
     - 43
     - 30436
     - 10.21
     - 11.8
     - 1
   * - tt after
     - 32
     - 21853
     - 7.79
     - 8.3
     - 2
   * - tt after, again
     - 32
     - 21853
     - 5.77
     - 4.3
     - 2
   * - ss before
     - not kept
     - not kept
     - 12.90
     - 18.0
     - 1
   * - ss after
     - 32
     - 23681
     - 6.98
     - 5.5
     - 2
   * - ff before
     - 44
     - 27481
     - 11.88
     - 15.1
     - 1
   * - ff after
     - 42
     - 25984
     - 9.87
     - 9.6
     - 2
   * - ff after, again
     - 42
     - 25984
     - 9.89
     - 8.5
     - 2

At ff the ratios lock in bands 4 to 7, so every band's fast end and middle
is read and only the high ends of bands 0 and 1 fall away. The row figures
are given below, before and after.

=======================  ===============  ===============  ===============
Figure                   tt               ss               ff
=======================  ===============  ===============  ===============
lock_time_us             1.692, 1.692     2.004, 2.004     1.496, 1.496
bandwidth_mhz            6.945, 6.945     5.098, 5.098     7.647, 7.654
bandwidth_min_mhz        5.091, 5.091     not kept, 4.448  3.899, 3.900
phase_margin_deg         70.61, 70.61     71.95, 71.95     64.74, 64.74
jitter_ps                2.460, 2.461     2.947, 2.947     2.752, 2.760
spur_dbc                 -76.32, -76.32   -75.28, -75.28   -76.15, -76.08
kvco_n18_ghz_per_v       13.42, 13.42     8.429, 8.429     13.97, 13.98
=======================  ===============  ===============  ===============

The lock times lie above those of the local CI run of 24 December (1.558,
1.893 and 1.345 us) before and after this change, because since note 1.67
the model waits the bias count. At tt and ss every lock point and Kvco is
the same to the printed digits.
The ripple deck's reading moved the locked offset from -0.2944 to -0.2986
ps at tt and from 1.817 to 1.803 ps at ss, which moved the pump's noise
share and gave the 0.001 ps of jitter at tt. At ff the fast ends of bands 4
to 7 now run 0.80 to 1.12 ns at 2.6 to 3 ps in place of 1.1 ns at 2 ps, and
read 0.04 to 0.20% lower (band 4 at 6.427 against 6.440 GHz). They enter
the first interpolation of each lock point, so the lock points moved by at
most 0.02 mV and Kvco by 0.02 to 0.14%, which gave the 0.09% of bandwidth.
The ISF run then ran 0.003% faster and its kicks fell at other phases,
which moved the jitter by 0.3% (see note 1.57 for that resolution).

The cp_leg_quarter fault now names loop_bandwidth_typical, a project row
that holds model.bandwidth_mhz to the locked limits at tt alone, so the
fault reruns the model bench once. loop_bandwidth still holds every corner.
On a patched copy of the branch (`make netlist`, `signoff sim`, model
bench, tt, pool 1) the pump gave 19.70 uA at code 10 and 24.61 uA at code
11, and the bandwidth row missed at 2.184 MHz in 6.90 CPU-minutes and 9.7
minutes of wall time. The patched pump decks at ss and ff gave 16.81 and
20.98 uA, and 25.72 and 32.14 uA. With those currents in the clean runs'
parameter files the model gives 1.996 MHz at ss and 1.851 MHz at ff
(model.report on copies of the files), so the fault fails the row at
every corner. Neither corner's patched bench was run.

Tried and dropped:

- A 4 ps ceiling on the ring runs aborted at ff on xbias.enb (band 4 at
  0.40 V, band 7 at 0.4425 V), as in note 1.56. With chgtol = 1e-16 C it
  ran, but took more time points than 3 ps on rings near 4.4 GHz (493
  against 418 for band 4 at 0.40 V at ff) and fewer only on slow rings
  (776 against 1018 for band 7 at 0.55 V at tt). 5 ps with that chgtol
  aborted at ff on enb.
- A .nodeset from the operating point of band 2 at 0.3823 V, on band 2 at
  0.3639 V, band 4 at 0.3973 V and band 7 at 0.55 V, still ran gmin stepping
  and took as long.
- The ripple deck at a 6 or 10 ps ceiling with chgtol = 1e-16 C ran in half
  the time but moved the ripple by 6 to 8% and the reset width by 1.3 to
  1.7 ps. One cycle at each offset moved the locked offset by 0.057 ps,
  because each read cycle then followed one at another offset.
- A first lock-point guess interpolated on the period in place of the
  frequency lands within 0.5% of the target only for some ratios at tt and
  ss and for none at ff, and would move Kvco, so ring_locks is unchanged.

These were private copies of the bench's decks, run one or three at a time.
The ISF runs still take 3 ps, 74 steps a cycle at 4.5 GHz, and were not
changed, so the model bench at ff remains near 10 CPU-minutes (open).

1.76 Detector, reset fault and phases runs over their share of the CI time
--------------------------------------------------------------------------

The detector bench took 4.0, 3.7 and 3.9 CPU-minutes at tt, ss and ff in
the local CI run of 24 December, and the pfd_reset_delay fault ran the
whole bench again at every corner for 3.4 to 3.8 more, although its row
reads only the reset pulse. Of the 10.6 s of CPU that one window deck took
alone at tt, 3.5 s went to the operating point, where dynamic and true gmin
stepping both failed before source stepping converged. This happened in
every detector deck at tt and ss. The bisection ran seven probes on each
side at every corner.

Fix: the reset pulse has a bench of its own, reset, whose one nominal deck
runs a settling cycle and a second cycle at zero offset and stops 0.5 ns
after the second edge (1862 time points against the 8297 of the deck that
also carried the gain offsets). The reset_pulse row reads that bench, so
the fault reruns one deck. The detector bench keeps the window rows and the
gain figures. The nominal detector decks skip gmin stepping.

The window threshold is now found by a walk on the bisection's grid of
whole picoseconds. The first probe (64 ps on each side, the bisection's
first) also writes xor and its delayed copy from the window chain. The flag
falls where the xor pulse reaches 1.20 to 1.26 times the chain's delay, and
the pulse widens by 0.97 to 1.09 ps for each ps of offset (decks either
side of each threshold at tt, ss and ff), so the threshold is predicted
from the first probe with 1.23 and 1.05. Each side then probes the whole
picosecond below its prediction and walks by 1, 1, 2 and 4 ps while its
flag points the same way. Once the flag has turned, or where a stride
would leave the bracket, the side bisects, and a side without a prediction
bisects from the first probe. A flag that falls once gives the
bisection's threshold exactly, and the unit tests compare the two searches
over 35 pairs of thresholds with five kinds of prediction, failures
included.

The table below gives CPU time as the benches print it (user and system,
`signoff sim`, schematic, one ngspice run at a time beside other runs, 25
December). The runs before are of 1daa77e in a copy of the tree.

=================  ==============  ==============  =====================================
Bench and corner   CPU before (s)  CPU after (s)   Figures before and after
=================  ==============  ==============  =====================================
detector, tt       141.3           57.8            thresholds 50.5 and 62.5 ps in both
detector, ss       129.7           70.4            thresholds 63.5 and 78.5 ps in both
detector, ff       162.1           57.1            thresholds 42.5 and 52.5 ps in both
reset, tt                          5.0             60.07 ps (60.07 in the detector bench)
reset, ss                          4.2             82.54 ps (82.54)
reset, ff                          4.1             45.5 ps (45.5)
=================  ==============  ==============  =====================================

The window decks fell from 14 at each corner to 7, 10 and 6 at tt, ss and
ff. The gain figures did not change, except the far gain at ss, which moved
from 0.03769 to 0.0377 fC/ps in the fourth digit with the changed
operating-point path. At ss and -40 °C the detector bench ran 7 window decks
and gave 53.5 and 65.5 ps, and the reset bench gave 68.23 ps. No bisection
was run at that crossing. With 0.30 fF of wire load at tt the benches gave
56.5, 70.5 and 77.93 ps, the figures of note 1.42, but there the prediction
lay 4 ps low. The first version of the walk, which went on walking after
the flag had turned, took 18 window decks (157.5 s of CPU), and the present
one took 16 (126.2 s), against 14 for the bisection. With the fault patch
applied to a copy of the branch, the reset bench read 27.14, 36.87 and
21.12 ps at tt, ss and ff, so the row misses at every corner.

The attempts below were not kept. A 6 or 10 ps ceiling on the gain deck
at tt aborted on "Timestep too small" at xbias.enb at 1.03 ns, the hazard
of note 1.56. With chgtol = 1e-16 C the 10 ps run aborted on the same node
at 8.99 ns, and the 6 ps run completed but read the reset pulse 1.46 ps
longer and the charge at -5 ps 12% higher, so the ceiling stays at 3 ps.
Skipping gmin stepping in the seeded static decks of the pfdcp bench failed
the operating point of seed 3 at the window's low end at ss, where source
stepping had converged after gmin stepping, and two other decks of that
seed converge by dynamic gmin stepping, so the seeded decks keep the
default. In the vco bench a step of a 100th of the guessed period in place
of a 150th ran 16% fewer time points in the tuning decks at tt, but the
bench took 578.0 s of CPU against 581.9 s, within the spread of the loaded
machine, and the tuning points fell by up to 0.035% (band 6 at 0.30 V, from
3.1906 to 3.1895 GHz), so the step rule stays. The reach deck's 5 ns start
stays as well, because the ring at 0.10 V still slows from 12.08 GHz at
5 ns to 12.03 GHz at 12.4 ns, and a reading from 2 ns would give 12.10 GHz.

The phases bench's six spacing runs took most of its 9.3 CPU-minutes at ss
(4000 time points each at 1 ps, against 517 for each frequency run). They
read the edges from 2.0 to 4.0 ns, seven cycles, where the bench needs six.
On the seeds' runs of the bench at ss, the edges from 1.5 to 3.5 ns gave
every seed's worst error within 0.001 ps of the reading from 2.0 ns, with
the ring's periods within 0.05%. From 1.0 to 3.0 ns they spread by 0.10%
and fail the bench's 0.1% check, and the 1 ps step stays. The spacing runs
now read from 1.5 ns and stop at 3.5 ns. The pfdcp bench's figures at ss
moved only where its one nominal transient deck took the new
operating-point path (charge at 100 ps from -3.702 to -3.703 fC), and
static_phase_error stayed 15.34 ps on seed 4. Its seeded decks did not
change, so its CPU time falls by only about 3 s.

=================  ==============  ==============  =====================================
Bench and corner   CPU before (s)  CPU after (s)   Figures before and after
=================  ==============  ==============  =====================================
phases, ss         521.3           412.0           spacing_error 4.446 ps in both
pfdcp, ss          348.4           293.8           static_phase_error 15.34 ps in both
=================  ==============  ==============  =====================================

In the phases run the seeds read 1.251, 2.123, 1.932, 4.446 and 2.242 ps
(2.122 ps for seed 2 before), ring_error stayed 0.5025 ps, and every seed
locked at the same vctl. The nominal ring ran 4.5084 GHz against 4.5089 GHz,
because its window starts 0.5 ns earlier while the ring still slows, and its
spacing error rose from 0.007 to 0.016 ps. The rest of the fall in both
benches' CPU time beyond the shorter runs comes from the load of the
machine, which differed between the runs.

The phases bench at ss and -40 °C stopped before its spacing runs on 1daa77e
as well: "seed4 stays 9.19% off after 3 runs" in the relock, so the bench
gives no figure at that crossing with or without this change. Spacing decks
made from two of its rings at that crossing (the nominal ring at 0.3115 V
and seed 1 at its last relock point, 4 ns at 1 ps) read from 1.5 ns gave
six and seven cycles with periods within 0.049% and 0.073%, and seed 1's
worst error moved from 1.0049 to 1.0044 ps. The periods agreed within
0.050% at ss, so the cold crossing leaves less margin to the 0.1% check.

The pfdcp bench at ss and -40 °C stopped on the operating point of seed 1
at mid-window ("Transient op failed, timestep too small", after gmin and
source stepping both failed), on 1daa77e and on this branch alike, since
its seeded decks did not change. Its nominal transient deck converged by
source stepping on this branch and read the same reset pulse (69.37 ps) and
charges as on 1daa77e, so the cold pfdcp row still needs a start state that
converges for the seeded decks.

A spacing step of 1.11 ps, 200 steps in a cycle at 4.5 GHz, was tried on a
copy of seed 4's spacing deck at ss and read 4.4405 ps against 4.4457 ps at
1 ps (4.4420 ps at 1.25 ps). It would save about a tenth of each spacing
run, and it was not taken, so the 1 ps step stays.

1.77 CI over its 200 CPU-minutes after three cuts
-------------------------------------------------

The whole check was cut three times, each with every row, corner, seed and
load kept. Before the first cut it took 339 CPU-minutes (design review
finding M1). The first cut (the shared lock-point procedure of notes 1.44
and 1.45) came with new rows
and benches, and 18 of the 19 bench runs of its local CI run of 24 December
on c833aa2 took 460.0 CPU-minutes before the faults. The second (notes 1.47
to 1.57) gave 379.2 CPU-minutes in the local CI run of 24 December on
18818d3, and 327.7 on 1daa77e. The third (notes 1.72 to 1.76) gives 261.1
CPU-minutes and 45.9 minutes of wall time in the local CI run of 25
December on 224f436 (run C), within the 300 that the check may never pass
and over the 200 that it aims at.

Run C's table is in the README, section 3.1. The loop bench holds 114 of
the 254 bench minutes, the duty bench 49 and the model bench 31. The loop
bench's own cuts read 7.0, 8.3 and 4.6 CPU-minutes less at tt, ss and ff in
`signoff sim` runs (note 1.73), but 0.4 and 3.1 less at tt and ss and 0.8
more at ff in run C against the CI run of 1daa77e, and a bench's CPU time
grows with the machine's load. The model bench took 5.5 CPU-minutes at tt alone in the
cp_leg_quarter fault run after the benches had ended, and 9.3 in the middle
of run C. A run of the same commit pinned to two cores was stopped after
74.4 minutes, with 126.4 CPU-minutes of the loop and duty benches done
against 143.2 for the same runs in run C, so the check would run past the
110 minutes that a two-core machine leaves.

The next cut is in the loop bench. The settling run at ff needs a 3 ps
ceiling because 5 and 4 ps stop just after an edge (note 1.72), and the
singular matrix logged at the internal drain node of the pump's gate-load
device on dn (xcp.ndload) is the lead to follow, since note 1.42 met the
same fault on gate capacitors whose drain and source sat on a rail. The
whole core's power-up and start runs each pay a whole-core operating point
before the ten counted cycles, and one run that stops, adds the clearing
pulse and goes on would pay one. Neither was made.

After the cuts of notes 1.86 to 1.93 the check took 199.8 CPU-minutes and
38.0 minutes of wall time with the flow bench and its fault added, in the
local CI run of 25 December on 8433880 (run D, README section 3.1).

1.78 div_count's carry chain under the sign-off derate
------------------------------------------------------

The first flow run on pll_ctrl of f55e2c9, timed by flow.tcl at the slow
corner with the 5% derate and the constraints of this branch, missed setup
by 6.4 ps from div_count[1] to div_count[7]. Synthesis mapped the 8-bit
increment to six half adders in a row, each with an inverter, and the data
arrived 474 ps after the launching clock pin. The derate adds about 23 ps
to that path.

The carries were first written as separate AND terms of the lower bits.
Synthesis found the same half adders in them (the flow runs extract_fa
ahead of mapping) and rebuilt the chain, and setup missed by 2.6 ps.

Fix: the count is two nibbles, and the carry into the upper one is a
register set while the lower one reads 14, so at most four half adders lie
between two registers. The count and its Gray code are unchanged cycle for
cycle (an Icarus comparison over 1000 cycles against a plain counter, and
the logic bench with 17 scenarios and no failure). Setup slack at slow is
now 97.4 ps, on the path from ref_lost to the hold_sel output.

1.79 Flow constraints that OpenSTA read another way
---------------------------------------------------

The first constraints bounded the Gray crossing with set_max_delay
-datapath_only, which the installed OpenSTA rejects (STA-0563), and
synthesis stopped. OpenSTA's form is -ignore_clock_latency, which bounds
the data path alone.

Its next run timed every analog control output against ref_clk with an
output delay of 800 ps. vctl_hold, hold_sel, icp and lock also switch from
ref_lost, a div_clk register, and the crossing bound of 500 ps less the
800 ps output delay left those paths -504 ps of slack, which the flow could
not repair.

Fix: the analog control outputs are timed against div_clk, the shorter
period, with a fifth of it (100 ps) as output delay. Paths to them from
ref_clk registers fall under the crossing bound. The reset and the two
analog flags, which enter through synchronisers, get a max delay of one
div_clk period from their ports.

1.80 A dropped fast corner that no row catches
----------------------------------------------

The planned fault of the flow removed the fast corner from the flow's
repair (CORNERS = slow, no FAST_LIB_FILES). On a copy of this branch the
flow then inserted 7 hold buffers in place of 15, and sign-off read 4.0 ps
of hold slack at the fast corner (on div_gray[3] to gray_meta[3]) and
17.8 ps at slow, with setup unchanged at 97.6 ps. Every row passed, so it
is no fault at this design's size. The hold margin of 10 ps at the slow
corner is enough for the few hold paths that pll_ctrl has.

Fix: the fault writes the div_clk period in ns (0.5) where the kit takes
ps. On a copy with that patch the flow bench read -367 ps of setup slack at
slow and -172 ps at fast, and -6.9 ps of hold slack at fast, so the
flow_setup_slack row fails. The design and its constraints are unchanged.

1.82 A runaway past the turn held in fail_lock, and ready outliving lock
-------------------------------------------------------------------------

Design review findings C2, W11, W12, W16 and W17 found three faults in
pll_ctrl of f55e2c9, and the new scenarios of the logic bench (note 1.83),
run on a private copy of that pll_ctrl, showed each of them. A loop carried
past the turn of note 1.69 ran to the pump's limit, and only the 1024-cycle
acquisition time-out acted, 1031 and 1033 cycles after the step, into
fail_lock with vctl held until software wrote the ratio again. ready stayed
high after lock fell at a half-cycle phase step, at a 4% frequency step and
through the runaway. With the reference stopped, lock fell in the 11th
reference period of the outage, and ready stayed high through the outage
until the returning reference restarted the trim. ready left its high
state only on a restart seen in the ref_clk domain, and the ring's count of
32 or 33 in a window at 1 to 2.6% fast is one that no rule on single windows
can read.

In acquisition pll_ctrl now keeps the div_clk cycles gained since the
running difference of the two counts was last at its lowest, and three of
them, or the time-out, start the band search again from band 4 with vctl
held at vmid. Three searches again are allowed after a ratio write or a
reference return and are counted in STATUS[12:11], and the next runaway or
time-out ends in fail_lock. ready is gated by lock, and a relock in another
band trims every phase again. On d600fba the two runaway scenarios relock
2.90 and 1.95 us after the step, and ready falls with lock in each loss
scenario (logic bench, `signoff sim`).

1.83 A target inside the rise past the turn
-------------------------------------------

The search keeps a band whose count at vmid is below the target, so the
locked band runs slow at vmid and slower still at its turn. A rise of 1.0
or 2.6% then holds the target only where the lock point lies a few
millivolts below the turn, and a plant run from a cold start never gets
there. Two ways were tried on the plant with a fixed pump code (private
script, tests/cases/model_params_tt.json). With every band fast at vmid, so
that the search keeps band 7 by its window at the slow end, the lock point
lies above vmid and the acquisition climbs to it from below. With the
target 0.3% inside a 2.6% rise at 0.528 V, the first acquisition overshot
into the part of the rise where the ring is fast and ran to the pump's
limit. With the target 1.3% inside it locked, 34 mV of overshoot short of
that point, but the ring was then only 1.3% fast at the limit.

The scenarios therefore lock and trim at N = 16 on the plant as it is, and
then speed the ring up in lock until the lock point lies 1 mV below the
turn. The first ramp, 18.4% in 4000 cycles (16 us), dropped lock when vctl
passed 0.425 V, where the plant's Kvco falls from 13 to 3.6 GHz/V and the
phase error of the ramp reached 137 ps, and the runaway rule then fired on
the loop trailing the ramp (logic bench, private run of e5f9f88). Over
40000 cycles (160 us) the error stays near 10 ps and lock and ready hold.
At 1 mV below the turn the target lies 0.1% above the turn's frequency, so
the ring at the pump's limit is 0.87% and 2.46% fast, a little short of
the rises. The 18.4% ramp stands for whatever carries a lock point up to
the turn after calibration and is larger than any one cause of this
design has been shown to give.

1.84 Runaway rule at two cycles
-------------------------------

With two counted cycles the runaway scenarios relocked 2.44 and 1.79 us
after the step (logic bench, private run of e5f9f88). Counting whole edges
can add one cycle, so two counted cycles can fire on one cycle of real
gain. The phase-domain model's healthy acquisitions regain up to 0.86,
0.87 and 0.63 cycle at tt, ss and ff over its four start phases, and up to
0.88, 0.89 and 0.68 over 32 (model bench runs of f55e2c9 at each corner,
schematic netlist, read by model.lock of 7b4bb4f). The worst, N = 12 at ss,
sits 0.11 cycle from firing. The rule now needs three counted cycles, which
take two of real gain, 1.11 cycles above the worst healthy acquisition.
The runaway scenarios then relock in 2.90 and 1.95 us (d600fba), and the
1.0% rise leaves 0.10 us to the 3 us row. The model bench prints the most
cycles regained as acquire_regain_cycles, and the project row
acquire_regain holds it below two at every corner.

1.86 Loop bench CPU time by run
-------------------------------

The loop bench took 35.0, 38.1 and 40.5 CPU-minutes at tt, ss and ff in
run C, against about 22 a corner that the check's budget leaves it. Each
ngspice run of the bench was timed at tt and ss (`signoff sim`, loop bench,
schematic, on f55e2c9, QUAVEL_JOBS=2, each run's CPU read from /proc every
3 s). The table below gives CPU seconds. The four first ring runs at tt
started before the sampling did, so the ring line at tt holds an estimate
of about 34 s for them.

=========================================  ==========  ==========
Run                                        tt          ss
=========================================  ==========  ==========
Band search and lock-point ring runs       about 87    60
Lock-point run, 12 ns                      63          66
Settling run, 880 ns                       462         501
Whole-core power-up run, 1.5 ns            61          44
Whole-core start run, 6.5 ns               105         107
Whole-core run                             799         1177
Bench (user and system)                    1631        1989
Wall (minutes)                             19.0        27.0
Load average at start and end              0.6, 4.4    1.7, 5.8
=========================================  ==========  ==========

The whole-core run steps at its ceiling throughout (30430 points for
60.4 ns at 2 ps at tt, 61839 for 61.6 ns at 1 ps at ss), and the settling
run nearly so (181444 points for 880 ns at 5 ps). The power-up and start
runs each paid an operating point of the whole core, about 41 s at tt.
Four cuts were made, each with every row, corner and counted cycle kept.

- The start run now stops where dn is first seen high within 1.5 ns, puts
  the clearing pulse into the reference source with `alter` and resumes,
  so one operating point serves the power-up state and the first regular
  divider edge. ngspice reports the pause on the whole core as
  "doAnalyses: Too many iterations without convergence" although the run
  goes on, so that one line, between the stop's notice and "run simulation
  interrupted", is left out of the log that is judged. At tt the run took
  101 CPU-seconds against 166 for the two runs before, and its first
  regular divider edge came 0.2 ps from theirs. The power bench shares it.
- The whole-core run held eleven led cycles, of which the count read the
  last ten. The count and the model comparison now both start at the first
  led edge, which takes 4 ns off the run. Cut at the same edge, the tt run
  of the table read a count of 0 and a transistor comparison of 3.111%
  against 3.251%, and the ss run 0 and 6.04% against 6.90%.
- The whole-core run takes 2 ps and chgtol = 1e-16 C at every corner, as
  the fit's ring runs take 2 ps. At ss it had taken 1 ps, because 2 ps
  stopped there with the default charge tolerance (note 1.28). A private
  copy of the ss deck of the table ran through at 2 ps in 692 CPU-seconds
  (31027 points) with a count of 0 and a transistor comparison of 6.44%,
  its ring 1.05 MHz slower at the first led edge than at 1 ps (note 1.48).
- The settling run takes a 10 ps ceiling with trtol = 1 at every corner
  (note 1.87).

The bench then gave the figures below (`signoff sim`, loop bench,
schematic, on 5cab064), beside those of the runs of the table and, at ff,
of note 1.73. The power bench at tt gave 17.60 mW with the same shares as
in run C (8.49, 8.905, 0.048, 0.016, 0.111 and 0.025 mW) in 7.2
CPU-minutes and 7.4 minutes of wall time on 27014aa at a load of 6.8 to
5.9, against 10.2 and 13.4 in run C.

=============================  ================  ================  ================
Figure                         tt                ss                ff
=============================  ================  ================  ================
lock_error_ps                  0.917, 0.929      6.223, 5.745      1.064, 0.904
count_error                    0, 0              0, 0              0, 0
step_error_pct                 3.251, 2.983      6.90, 5.367       2.21, 2.801
Settling comparison (%)        2.808, 2.983      5.407, 5.367      0.884, 0.847
Transistor comparison (%)      3.251, 2.18       6.90, 4.521       2.21, 2.801
First and last led edge (ps)   33.2 to 9.1,      28.0 to 1.4,      32.6 to 6.3
                               33.1 to 9.8       32.2 to 10.8      (after only)
Start frequency error (MHz)    -1.54, -1.56      +0.73, -0.32      -1.89, -1.70
Settling run CPU (s)           462, 333          501, 294          660, 337
Start runs CPU (s)             166, 104          151, 76           79 (after only)
Whole-core run CPU (s)         799, 554          1177, 475         566 (after only)
Bench CPU (minutes)            27.2, 20.1        33.2, 16.9        35.1, 21.2
Wall (minutes)                 19.0, 13.7        27.0, 11.3        33.4, 14.0
Load average, start and end    0.6 and 4.4,      1.7 and 5.8,      (note 1.73),
of the after run               3.7 and 1.3       3.9 and 3.7       3.9 and 3.0
=============================  ================  ================  ================

Each pair gives the figure before and after. The ff figures before are
those of note 1.73, which run C repeated, and the ff settling run's time
before comes from the ff bench run on 27014aa, whose settling deck was
still the 3 ps one (29.3 CPU-minutes for that bench, with the first three
cuts). The three corners took 58.2 CPU-minutes against 95.5 in the runs
before, and the tt bench on 27014aa, before the settling run's change, took
22.8. The count is 0 at every corner and the phase error still falls over
the ten led cycles at each. The lock errors moved by 0.01, 0.48 and 0.16
ps, from the settling run's step control alone (note 1.87). The transistor
comparison moved by 1.1, 2.4 and 0.6 points. At tt and ss, where it was
measured by parts, the dropped led cycle gave 0.14 and 0.86 of that, and
the rest came from the whole-core run's new step options (at ss its ring
ran 1.05 MHz slower at the first led edge) and from the settling run's
settled value, which that comparison subtracts at 3.3% a picosecond (0.033
to 0.192 ps at tt, 4.899 to 4.484 ps at ss). model_agreement, the larger of
the two comparisons, reads 2.983, 5.367 and 2.801% against 20.

1.87 Settling run ceiling above 5 ps
------------------------------------

The settling run stopped on "timestep too small" at every ceiling above
5 ps that was tried without a tighter truncation check (private copies of
the tt settling deck of note 1.86, each run once, over 40 ns unless the
whole 880 ns is given). At 10 ps it stopped at 3.126 ns, 100 ps after the
first falling reference edge with no div edge near, and at 7 ps over
880 ns at 401 ns, just after the reference step.

=============================================  ===================================
Change to the 10 ps deck                       Result
=============================================  ===================================
None                                           stop at 3.126 ns
The pump's gate-load device on dn removed      stop at 3.126 ns
rshunt 1e8                                     stop at 1.027 ns
gmin 1e-10                                     stop at 3.126 ns
xmu 0.4                                        stop at 1.097 ns
Repeated PWL points 30 to 150 ps after edges   stop at 9.100 ns
KLU                                            no operating point
Gear integration                               ran through, 4941 points
reltol 1e-4                                    ran through, 5950 points
trtol 1                                        ran through, 5657 points
=============================================  ===================================

The pump's gate-load device (xcp.ndload), which note 1.77 named, is
therefore not the cause, although the singular matrix at its internal
drain node is logged in every operating point of the deck. Gear and a
tighter reltol ran through but cost as much as 5 ps. With trtol = 1 the
truncation-error check cuts the step at the detector's and pump's events,
and the ceiling applies only between them. The whole 880 ns at 10 ps and
trtol = 1 ran through at tt, ss and ff (private copies of the decks of note
1.86 and of the ff bench run on 27014aa), with these figures against the
bench's ceilings.

=======================  ==============  ==============  ==============
Figure                   tt              ss              ff
=======================  ==============  ==============  ==============
Ceiling before           5 ps            5 ps            3 ps
lock_error_ps            0.917, 0.929    6.223, 5.745    1.064, 0.904
Settling comparison      2.81%, 2.98%    5.41%, 5.37%    0.88%, 0.85%
Points                   181444, 117315  179773, 112751  298191, 122795
CPU (s)                  462, 332        501, 336        660, 370
=======================  ==============  ==============  ==============

The lock error at ss moved by 0.48 ps toward the 5.652 ps that a 3 ps copy
gave in note 1.47, and at ff by 0.16 ps. The settled_start_ns and
settled_step_ns figures moved by up to 28 ns, since the slow tail crosses
the 1.5 ps band at a shallow slope.

1.88 Whole-core run: coarser step and a saved state
---------------------------------------------------

A copy of the tt whole-core deck of note 1.86 at a 3 ps ceiling with
chgtol = 1e-16 C stopped on "timestep too small" at 27.97 ns, after 409
CPU-seconds for 10899 points, no fewer seconds for each simulated
nanosecond than the 2 ps run under the load of the time. The whole-core run
therefore stays at 2 ps.

The start run and the whole-core run both simulate the first 4 to 5 ns
from an operating point of their own. ngspice 45 has snsave and snload for
the state of a paused transient. On the ring deck of the fit, snsave wrote
a 0.6 MB snapshot at 1 ns, but snload into a new session followed by
resume ended on a segmentation fault (signal 11), so the whole-core run
cannot start from the start run's state. Saving only the six vectors that
the bench reads (.save) gave the same output and the same CPU time (148.3
against 149.8 s over 10 ns at tt), although the whole-core run at ss held
1.4 GB of waveforms in memory at 1 ps.

1.90 Ring decks spend a quarter of each run in the operating point
------------------------------------------------------------------

The duty, model, vco, power, phases and pfdcp benches took 135.6
CPU-minutes in run C, against about 85 that the check can give them beside
the loop bench and the flow. Copies of run C's decks, run alone or two at a
time on this machine at a load of 5 to 8, gave the costs below. The
operating-point and transient iterations are ngspice's own counts (rusage).

=====================================  ======  =======  =========  ==========  ======
Deck (bench, corner)                   Decks   CPU (s)  OP iter.   Tran iter.  Points
=====================================  ======  =======  =========  ==========  ======
Frequency, 1.6 ns at 3 ps (duty, tt)   30      9.96     746        2217        551
Ring run, 2 ns at 2 ps (duty, tt)      5       19.27    518        3976        1017
Final run (duty, tt)                   5       19.02    962        4000        1017
Buffer deck (duty, tt)                 37      3.95     620        1060        286
Detector deck, 16 cases (duty, tt)     37      2.01
Detector deck, 38 cases (duty, tt)     5       9.65
Ring run at 3 ps (model, tt)           30      7.57     510        1469        351
ISF reference run (model, tt)          1       61.16    511        15213       3562
ISF kicked run (model, tt)             1       61.88    511        16072       3865
Ripple deck (model, tt)                1       20.34    3575       17733       8300
Fast end, band 0 (vco, tt)             8       10.54    606        3117        766
Slow end, band 7 (vco, tt)             9       18.92    423        6241        1563
Reach deck, 1 ps (vco, tt)             1       194.71   615        49639       13155
Spacing run, 1 ps (phases, ss)         6       43.79    862        10763       3517
Frequency run, 2 ps (phases, ss)       18      10.94    862        1901        517
Static deck (pfdcp, ss)                15      16.63    2867       11966       5584
Nominal transient (pfdcp, ss)          1       58.04    308        50566       23198
Power-up run, 1.5 ns (power, tt)       1       61.28    4718       3057        768
Start run, 6.5 ns (power, tt)          1       111.42   4718       13027       3280
=====================================  ======  =======  =========  ==========  ======

In the ring decks every Newton iteration costs about the same, most of it in
loading the BSIM-CMG devices, and the operating point takes 510 to 960
iterations of gmin stepping where the transient takes 1470 to 4000. With
``.option klu`` the operating point of the duty ring run took 253
iterations against 518, and the run took 15.76 s of CPU against 19.61 s
(both side by side). The edges of every phase agreed with Sparse to 1e-8 of
the period and every duty to 1e-4%. A vco fast end took 10.25 s against
13.17 s and read 7.6377726 against 7.6377725 GHz, and a model ring deck
5.70 s against 7.65 s with its edges within 6 fs. KLU fails the
operating point of some decks, which note 1.57 met in the ripple deck and
at ff.

The duty buffer decks carried the ring, its bias and the bias block, held
off, which load nothing that the buffers see. Without them a buffer deck
took 1.83 s against 2.89 s and gave every edge and duty to the last printed
digit. The replay check of the bench with the buffer decks cut and on KLU
(QUAVEL_DUTY_REPLAY=1, as `make duty-replay` sets it, at tt on commit
5c6c5fe) gave a largest duty gap of 0.024% between the buffer decks and the
ring runs at code 16 (0.006 to 0.024% over the five seeds), against 0.027%
in note 1.74.

Fix (scripts/solver.tcl): the oscillator, ring, final and buffer decks of
the duty bench, the tuning points and reach deck of the vco bench, the
frequency and spacing runs of the phases bench, and the ring and ISF runs
of the model bench run with KLU first. A deck that fails on KLU runs again
on Sparse, with the KLU log kept as .klu.log. The model bench runs its
tuning, lock and gain runs through its own copy of loopparts::loop_part,
which hands the band search and ring_locks solver::ring_frequencies, since
loopparts::ring_frequencies has no rerun. The detector, ripple, pump and
pfdcp decks, which start from .ic states of the detector or the filter, and
the .noise decks stay on Sparse. The buffer decks leave out the ring and the
bias blocks.

In the duty bench at tt, one frequency deck of seed 1 (n18_s1_fix2_3649)
failed on KLU after dynamic gmin, true gmin and source stepping, with a
singular matrix at xosc.on3, and ran again on Sparse.

1.91 KLU on the whole core and the pump
---------------------------------------

Tried and dropped:

- The whole-core power-up deck of the power bench on KLU took 168.4 s of
  CPU against 61.3 s. Its operating point converged, but its transient took
  27636 iterations against 3057, with 224 time points rejected. The
  whole-core decks stay on Sparse.
- The power bench's ring fit on KLU put the lock point 1.6e-8 V lower
  (0.3625332939 against 0.3625333104 V), and the whole-core power-up deck
  then failed its operating point at tt (dynamic gmin, true gmin and source
  stepping all failed, "Transient op failed"). The fit was put back on
  Sparse, so the power bench is unchanged. The whole core's operating point
  depends on the eighth digit of its start value of vctl, which is a hazard
  for any change to the runs that feed it.
- A pfdcp static deck at ss on KLU took 16.18 s against 16.63 s, with the
  same charges, so the pfdcp bench stays on Sparse.
- reltol = 3e-3 on a model ring deck took 1441 transient iterations
  against 1469, so its tolerance is unchanged.

1.92 PHY inverters on the frequency decks
-----------------------------------------

Each phase carries a route of 15 fF and an INVx8 for the PHY, 128 of the
585 transistors of a duty frequency deck. The inverter lies two inverters
past the buffer's input pair, which loads the ring. Without it (route kept)
the vco fast end of band 0 took 4.42 s of CPU against 6.47 s and read
7.6377715 against 7.6377726 GHz, and the duty frequency deck of seed 1 in
band 1 took 4.01 s against 5.42 s, with the period of each phase within
2.2e-5 and each buffer edge 2.1 ps earlier (both on KLU, side by side).

Fix: the duty bench's frequency decks, the vco bench's fixture and the
model bench's tuning and lock runs (solver::phy_loads) leave out the PHY's
inverters and keep the routes. Every deck whose duty, edges or phase noise
is read keeps them: the duty ring, final and buffer decks, the phases
bench's runs and the model bench's ISF runs.

1.93 The six benches after notes 1.90 to 1.92
---------------------------------------------

The table below gives CPU time (user and system of `signoff sim`, from
/usr/bin/time, two ngspice runs at a time) on this machine beside the other
helpers' runs, with the one-minute load at the start and end of each run.
Run C ran under CI's load of 9 to 18 ngspice runs on eight cores, so its
column is not comparable one for one. The base column is commit f55e2c9
run in a clone at the same time as the run after, where there is one. At
ss the base ran beside the run with KLU alone, which took 7.7 minutes.

=================  ===========  ==========  ===========  ==========
Bench and corner   Run C (min)  Base (min)  After (min)  Load
=================  ===========  ==========  ===========  ==========
duty, tt           16.4         11.0        7.6          4.7 to 7.2
duty, ss           13.2         10.7        5.2          3.3 to 2.7
duty, ff           19.1                     8.3          5.0 to 4.2
model, tt          9.3          6.2         4.7          4.8 to 3.7
model, ss          9.8                      4.3          5.6 to 4.4
model, ff          12.3                     5.7          3.8 to 5.5
vco, tt            10.3         5.9         3.7          2.6 to 5.5
vco, ss            9.8                      3.9          6.1 to 8.1
vco, ff            8.8                      3.4          5.6 to 6.7
phases, ss         9.9                      4.5          3.8 to 6.2
power, tt          10.2                     unchanged
pfdcp, ss          6.5                      unchanged
Six benches        135.6                    68.0
=================  ===========  ==========  ===========  ==========

Every figure that a row reads came out as in run C, except those named
here. In the duty bench the frequency decks without the PHY's inverters
(note 1.92) read the ring's period within 2e-5, so each seed's lock point
moved by 0.1 mV or less and its ring by 0.033% or less. Every final code at
tt, ss and ff matched run C, and every measured duty moved by 0.02% or
less. duty_pct went from 50.85 to 50.86% at tt and stayed 51.47 and 49.39%
at ss and ff. spacing_error_ps went from 0.8447 to 0.8479 ps at tt and from
0.7507 to 0.7556 ps at ff, and stayed 1.11 ps at ss. decision_errors stayed
12, 29 and 11. With KLU alone (before note 1.92) the duty bench gave run
C's figures to every printed digit at tt, ss and ff.

In the vco bench every tuning point at tt and ff read as in run C to the
four decimals of tuning.csv. At ss band 2 at 0.515 V read 2.4946 against
2.4945 GHz, which moved no figure. ring_max_ghz at ff read 18.80500
against 18.80497 GHz (printed 18.81 against 18.8). In the model bench every
row figure matched run C except jitter_ps at ss (2.946 against 2.947 ps)
and at tt (printed 2.46 against 2.461 ps), and some shares moved in their fourth
digit (jitter_share_resistor_pct 8.99 against 8.991 at ff). The phases
bench gave run C's figures to every printed digit. One ring deck of the
model bench at tt and one at ff failed on KLU and ran again on Sparse, as
did one duty deck in the first duty run at tt (note 1.90).

The six benches' total counts power and pfdcp at run C's figures. Against
the base runs beside them the cut is 24 to 37%. Their CPU time under CI's
load was not measured, and run C's column shows how much that load adds.
The power bench (10.2 in run C) spends most of its time in the whole-core
runs of scripts/corerun.tcl, whose two start runs each pay a whole-core
operating point of about 45 s (note 1.73), and that file was not changed
here. The model bench's ISF runs (about 55 s each at tt) and ripple deck,
the duty bench's detector decks (about a quarter of that bench now) and the
pfdcp bench were not cut. The model bench's copy of loopparts::loop_part
should give way to loop_part itself once loopparts::ring_frequencies can
run its decks through solver::pool, which would also put the loop bench's
ring decks on KLU. The whole-core decks must stay on Sparse (note 1.91).

After the merge, the model bench called loopparts::loop_part with the KLU
runner in place of its own copy. Its first run at tt stopped on 'invalid
command name "4"', because loop_part's loop over the high-end runs used run
as its variable and so overwrote the runner before ring_locks was called.
The loop variable was renamed (8433880). solver::ring_frequencies then
became a call to loopparts::ring_frequencies with its own pool and deck edit,
in place of a copy of that procedure (55b0532). On 55b0532 the model bench at
tt (4.3 CPU-minutes) and the phases bench at ss (4.4 CPU-minutes) printed
every figure exactly as in run D (`signoff sim`, schematic). The phases
bench exits 1 there only for the phase_spacing row, which is pending.

1.94 pfdcp decks that stop at their operating point at ss and -40 °C
----------------------------------------------------------------------

Review C6 found seed 1's static deck at 0.4075 V stopped at ss and -40 °C
with "trouble with node xbias.enb". On 3b5da5d, whose offsets are keyed to
instance paths (note 1.71), the pfdcp bench at that crossing ran to its end
and read 12.57 ps (seed 3 at 0.30 V), so the stop moved with the draws and
was not seen with the five seeds. Private start decks, each the static
deck's circuit at the static code run for 0.3 ns, then stopped at ss and
-40 °C in 10 of 60 seeded decks over seeds 1 to 20: seed 6 at all three
window points, seed 8 and seed 16 at 0.30 V, seed 14 at 0.4075 V, seed 15
at 0.30 and 0.4075 V and seed 17 at 0.30 and 0.515 V. In each, dynamic and
true gmin stepping failed, source stepping failed after "singular matrix:
check nodes n.xpfd.nlana#t and xpfd.miss", every node read nan, and the
transient operating point stopped at its initial timepoint on xbias.enb.
As note 1.57 found for refin, xbias.enb is named because it is the first
node in the deck's order that no source holds.

The bias block is not at fault. On the deck of seed 6 at 0.30 V, the bias
block with its loads, the bias block with the pump (the detector replaced by
its reset levels) and the whole deck without the detector each converged by
dynamic gmin stepping, at vp = 0.3601 V and nb = 0.3030 V. The whole deck
stopped the same way without the .nodeset, without the detector's .ic,
without the .ic on vctl, and with no hint at all. The cause is the start.
The deck's only start values were the hints fitted at tt (vp at vdd - 0.27 V,
0.395 V here, and nb at 0.28 V) and the held nodes, and the detector's and
the kit buffers' other nodes started from zero. The operating point then
depended on gmin and source stepping through the detector and buffers,
which fail for some offset draws at cold and with doubled wire loads (table
below).

Fix: every deck of the pfdcp, detector and reset benches starts from the
nominal circuit's operating point at its own corner, pump code and control
voltage. The bias block, the pump (with up and dn at their reset levels),
the hold switch and the filter are solved first, with vctl from a source.
Their node voltages are the .nodeset of a one-picosecond run of the
nominal deck, and the operating point of that run gives every node that no
.ic holds, the detector's and the kit buffers' nodes included, as the
.nodeset of the bench's decks. The seeded decks then converge by Newton
alone, with no gmin or source stepping. The .ic lines on vctl, the filter
and the detector's dynamic nodes are kept, since those nodes have no DC
solution of their own.

The table below gives private start decks of d03cbca at each corner and
crossing of scripts/sweep.tcl, at 0.15 and 0.30 fF. Each condition ran the
nominal deck and seeds 1 to 20 at the static code's three window points
(63 decks), and the nominal deck at code 9 at the window's three points. A
deck passes when its operating point converges and its 0.3 ns run ends. The
old start, on 3b5da5d, was run at three of the conditions, without the
decks at code 9.

==================================  =========  ======================  ==================
Condition                           Wire load  Stopped, old start      Stopped, new start
==================================  =========  ======================  ==================
tt                                  0.15 fF                            0 of 66
tt                                  0.30 fF    4 of 63 (seeds 6, 8)    0 of 66
ss                                  0.15 fF                            0 of 66
ss                                  0.30 fF                            0 of 66
ff                                  0.15 fF                            0 of 66
ff                                  0.30 fF    11 of 63 (seeds 6, 8,   0 of 66
                                               14, 15, 16)
slow_cold (ss, -40 °C)              0.15 fF    10 of 63 (seeds 6, 8,   0 of 66
                                               14, 15, 16, 17)
slow_cold                           0.30 fF                            0 of 66
fast_hot_low (ff, 125 °C, 0.665 V)  0.15 fF                            0 of 66
fast_hot_low                        0.30 fF                            0 of 66
slow_passives_08 (ss, R, C 0.8)     0.15 fF                            0 of 66
slow_passives_08                    0.30 fF                            0 of 66
fast_passives_12 (ff, R, C 1.2)     0.15 fF                            0 of 66
fast_passives_12                    0.30 fF                            0 of 66
==================================  =========  ======================  ==================

At ff with 0.30 fF the three decks of seed 17 converged and ran, but took
3595 time points for 0.3 ns against 110 for the other seeds, about 3
minutes each. From the same operating point reached by source stepping
(the old hints), the first 20 ps took 19 points against 165. The node
voltages of the two solutions agree within 11 uV, so the cause was not
found. No bench runs seeded decks at ff. At ss and -40 °C the static decks
of seeds 2 to 5 took 5584 time points, as before, and those of seed 1 took
5718 to 5805 against 5584 to 5590.

The attempts below were not kept.

- One solve of the nominal circuit with no hints. Its deck stopped at tt
  with 0.30 fF (code 10 at 0.30 V, source stepping failed), so the bias
  part is now solved first.
- One solution at the window's middle for all three points. Seed 8 at
  0.30 V still stopped at ss and -40 °C, because the pump's replica nodes
  follow vctl.
- The kit buffers' 230 extracted nodes left out of the .nodeset. Seeds 6,
  8, 14, 15 and 17 stopped at ss and -40 °C (7 of 18 decks), and seed 17 at
  0.515 V at ff with 0.30 fF.

The table below gives the benches of d03cbca (`signoff sim`, schematic,
two ngspice runs at a time beside other helpers' runs, load 7 to 8 on 8
cores) against runs of 3b5da5d made beside them. Note that `signoff sim
signoff/quavel.toml pfdcp --corner ss` now runs the bench at ss and at ss
and -40 °C side by side, because the cold row binds that bench at ss.

=====================  ===================  ==================  =====================================
Bench and corner       CPU on 3b5da5d (s)   CPU on d03cbca (s)  Figures on d03cbca
=====================  ===================  ==================  =====================================
pfdcp, ss, -40 °C      386.2                360.5, 350.3        12.57 ps, seed 3 at 0.30 V
pfdcp, ss              380.9 (run D)        361.4               9.929 ps, seed 5 at 0.515 V
detector, tt           70.1, 78.6           83.6, 82.7          thresholds 50.5 and 62.5 ps
detector, ss           87.9                 103.8               thresholds 63.5 and 78.5 ps
detector, ff           69.2                 69.5                thresholds 42.5 and 52.5 ps
reset, tt              7.0                  12.0                60.07 ps
reset, ss              6.7                  11.0                82.54 ps
reset, ff              7.3                  11.2                45.5 ps
=====================  ===================  ==================  =====================================

Every figure of the detector and reset benches read as on 3b5da5d, except
the far gain at ss (0.03769 against 0.0377 fC/ps) and the gain ratio there
(0.9342 against 0.934). The pfdcp bench at ss read 9.929 ps (seed 5 at
0.515 V) as in run D, and its other figures were not compared. At ss and
-40 °C every pfdcp figure read as on 3b5da5d within 0.012 ps in the
offsets and 0.004 fC in the charges. A window deck of the
detector bench at tt took 6.1 and 6.8 s of CPU against 7.4 and 8.9 s on
3b5da5d (each run twice alone, same time points), since it no longer
steps its operating point. Each start pays one bias deck and one
one-picosecond deck for every code and control voltage a bench uses, about
6 s in all, so the reset bench, with its one deck, costs about 5 s more.

1.95 Bias block from a supply ramp
----------------------------------

No run had started the bias block from power-up. The bias_start bench
(`make bias-start`, which no row reads, so CI does not run it) ramps vdd
from 0 to the corner's supply in 1 us. en is tied to vdd in one deck, and
in the other it rises over 1 us from 0.5 us after the supply has settled.
iref_cp and iref_vco drive the two diode loads of the ring deck (12 and 24
p fins). The decks carry no .ic, no .nodeset and no rshunt, since a shunt
to ground on vp would start the block by itself. The bench prints the
settled iref_cp, iref_vco and vmid (the mean over the last 5% of the run)
against the block's operating point at the full supply, and the time from
the start of the supply's or en's rise until all three stay within 1%. A
value that settles below half its operating point fails the bench, as does
one still outside 1% in the last 5% of the run.

The table below gives the bench's runs on d03cbca (`signoff sim`,
schematic). The settled values matched the operating point within 0.001%
in every case that ran.

============  ======================  ===============  ===============  =======
Corner        Operating point         en tied, settle  en late, settle  CPU (s)
              (uA, uA, V)             (us)             (us)
============  ======================  ===============  ===============  =======
ss, -40 °C    3.952, 7.904, 0.4116    0.995            0.664            3.0
tt            5.209, 10.42, 0.4328    0.994            0.734            3.1
ff            6.785, 13.57, 0.4554    0.992            stopped          2.2
============  ======================  ===============  ===============  =======

With en tied to vdd the block follows the supply, and at ss and -40 °C it
carries 1.69 uA at 0.79 us (vdd at 0.525 V) and 3.89 uA at 0.99 us. At ff
the deck with en tied settled at 0.992 us (read from that run's waveform with
the bench's own procedures), while the late deck stopped (note 1.96), so
the bench fails at ff.

1.96 en edge that stops the solver
-----------------------------------------

A first version of the bias_start bench raised en in 1 ns. At ss and -40 °C
that deck stopped on "Timestep too small" with "trouble with node
xbias.enb" at 1.5003 us, when en was at about 0.2 V. Private copies of the
deck stopped in the same way with edges of 10 ns and 100 ns (en at 0.30 and
0.32 V), with the 1 ns edge at tt and at ss at 125 °C, with gear in place of
trap, a 0.1 ns ceiling, abstol 1e-15, vntol 1e-8, gmin 1e-15 or rshunt 1e9,
with the supply steady from the start, without the diode loads, and with any
one of Nds, Nsup, Nnboff, Nsuoff, Nms, Nvpoff, Nenp or enb's wire capacitor
taken out. A DC sweep of en at ss and -40 °C in 1 mV steps ran through the
same range, and a lone two-fin inverter on enb's wire load took the 1 ns
edge. A 1 us edge runs at ss and -40 °C and at tt, and stops at ff at
1.98 us (en at 0.35 V).

The cause was not found, so the bench raises en over 1 us, and the bias
block's start from a fast enable is not shown at any corner. A bench that
raises the block's en in 100 ns or less can meet the same stop.

1.97 pfdcp bench over its share of the CI time
----------------------------------------------

The cold row runs the pfdcp bench a second time at ss, which would add about
6 CPU-minutes to a check that stood at 199.8. Of the bench's 6.1
CPU-minutes at ss, the 15 static decks took about 4.2 and the nominal
transient about 1.0 (note 1.90). Each static deck stepped at the 3 ps
ceiling through four reference cycles of 4 ns (5584 time points),
although the detector and pump are active for only a few hundred
picoseconds after each clock edge. Its operating point took a further 2867 iterations (dynamic and true
gmin stepping fail, then source stepping converges), about 3.8 s of CPU.

ngspice takes no ceiling that changes with time, but it sets the ceiling
again on every resume: to tstep, or to a 50th of the run when the variable
nostepsizelimit is set. The paced decks therefore give `.tran 3p STOP`
with no tmax, stop just before each group of clock edges, resume at 3 ps
until 0.3 ns after the later rising edge or 0.2 ns after the later falling
edge, and resume between spans with nostepsizelimit set, where the
truncation error sets the step. The edges are corners of the clock
sources, so the step lands on them. The static decks, the nominal
transient and the detector bench's window decks are paced. A stop given
after the run has started sets no breakpoint, so it cannot force a point
at a measurement boundary (a coarse step ran to 4.017 ns past a stop at
3.984 ns). Every pause prints a "doAnalyses:" line, the first one
repeating the failed gmin message of the operating point, so
pfdcp::paced_log leaves those lines out of the judged log and checks that
the deck paused once for each of its stops.

The spans were chosen on copies of the static deck of seed 1 at 0.30 V at
ss, run two at a time. The table below gives their size and cost.

=============================  ======  =======
Spans after rise, fall (ns)    Points  CPU (s)
=============================  ======  =======
3 ps throughout                5584    18.8
1.0, 0.6                       2404    10.8
0.5, 0.3                       1348    8.8
0.3, 0.2 (taken)               953     6.9
0.2, 0.1                       685     6.5
=============================  ======  =======

All four spans read the same charges within 1e-18 C (about 0.02 ps) with
the trapezoidal reading used at the time (note 1.98), and 0.3 ns leaves
room for the 110 ps reset pulse at ss with doubled wire loads. The solver
was not tried again (a static deck on KLU took 16.18 s against 16.63 s in
note 1.91), the operating point was left to the deck start work, which
changes the start lines, and the number of cycles was kept, since the
settling cycle and the tail now cost only a few coarse steps.

Paced decks and 3 ps decks were compared with the charge probe of note
1.98, since the old reading follows the step pattern. The
table below gives the pfdcp bench at ss (`signoff sim`, schematic, two
ngspice runs at a time beside the other helpers' runs). The base is
3b5da5d. The 3 ps column is this branch with the paced control replaced
by one run at `.tran 1p STOP 0 3p`, in a copy of the tree.

============================  ==============  ==============  ==============
Figure                        Base            Probe, 3 ps     Probe, paced
============================  ==============  ==============  ==============
static_phase_error_ps         9.929           9.652           9.652
static offsets, range (ps)    -9.929, 5.869   -9.652, 6.073   -9.652, 6.073
reset_pulse_ps                83.61           83.61           83.61
charge_p0_fc                  0.07332         0.08465         0.08466
zero_charge_offset_ps         1.985           2.263           2.264
CPU (s)                       367.1           353.2           145.5
Wall (s)                      301.2           260.3           107.3
============================  ==============  ==============  ==============

Between the 3 ps and paced columns every static_offset_sN_vK_ps agreed
within 0.0005 ps (s4_v1: 0.1772 and 0.1775 ps), every charge figure
within 0.07% (charge_p10_fc: -0.2894 and -0.2892 fC), and reset_pulse_ps
to the printed digit (83.61374 and 83.61323 ps in the logs). The bench's
CPU time fell by 60% against the base, to 2.4 CPU-minutes, and a static
deck now takes about 7 s, half of it in the operating point. The moves
between the base and the 3 ps column come from the charge reading alone
(note 1.98).

Copies of eight static decks with the header's temperature set to -40 °C
or its wire load to 0.30 fF (seeds 1, 2, 4 and 5 at 0.30, 0.4075, 0.515
and 0.515 V) were run both ways. Every zero-charge offset agreed within
0.0034 ps (seed 2 at 0.4075 V and -40 °C: 4.7004 against 4.7038 ps), and
no deck stopped on its time step. A paced deck took 7.1 to 9.0 s against
16.9 to 23.7 s. A copy of the nominal transient at -40 °C gave every
charge within 0.22% (0.2558 and 0.2553 fC at +10 ps), the same window
flags and a reset pulse of 69.370 against 69.372 ps, in 19.2 against 66.1 s
of CPU. The bench itself was not run at -40 °C, where seed 1 at mid-window
still fails its operating point (finding C6), and the nominal transient
was not compared at 0.30 fF. The paced bench at ss with 0.30 fF of wire
load read static_phase_error 13.28 ps (seed 5, 0.515 V) and reset_pulse
110.3 ps in 2.6 CPU-minutes. No 3 ps run of the bench at 0.30 fF was made
on these draws.

The detector bench's window decks are paced too. They read only the window
flag and the xor pulse of the first probe, and each now runs about 530
time points against 2521 at tt. The table below gives the detector bench
on 3b5da5d and on this branch (`signoff sim`, schematic, one bench at a
time).

=================  ==============  ==============  ==========================
Bench and corner   CPU before (s)  CPU after (s)   Window decks, before, after
=================  ==============  ==============  ==========================
detector, tt       76.3            39.1            7, 6
detector, ss       90.3            41.3            10, 10
detector, ff       61.0            39.5            6, 6
=================  ==============  ==============  ==========================

Every figure of the bench read as before at each corner: the thresholds
50.5 and 62.5, 63.5 and 78.5, and 42.5 and 52.5 ps, and the three gain
figures to the printed digit. At tt the first probe's xor pulse gave a
slightly different prediction, and the early side reached its threshold
without the probe at -61 ps. Every probe run both ways gave the same flag.

The gain deck was paced as well, with the charge probe of note 1.98, and
then put back. Against the charge probe at 3 ps in copies of the decks, the
paced deck read the gain ratio 0.46%, 0.24% and 0.80% low at tt, ss and ff,
and the charge at +5 ps at ff 1.3% low. Spans of 1.0 and 0.6 ns read the
same charges as 0.3 and 0.2 ns, so the gap comes from the coarse steps
between the spans, probably because their truncation error is judged
against ngspice's default charge tolerance of 1e-14 C. Pacing that deck
saved 7 to 13 s of CPU a corner. The gain deck therefore still steps at
3 ps and reads its charges with meas integ, whose error there is large
(note 1.98).

1.98 Charge reading that follows the step pattern
-------------------------------------------------

The pfdcp bench read each cycle's charge with `meas tran integ i(vmeas)`.
ngspice 45 integrates there with Simpson's 3/8 rule wherever three
successive steps are equal to 100 ulps, with the 1/3 rule where two are,
and with the trapezoidal rule elsewhere. Under trap the pump current
through vmeas rings from step to step (in the idle part of a cycle at ss
it alternates between -4.97 and -1.69 nA at 3 ps), and the Simpson weights
turn that ringing into charge. On the base static deck of seed 1 at 0.30 V
at ss (3b5da5d, `signoff sim`), the reading of the offset-0 cycle was
-0.2286 fC, while the filter's own charge over the same cycle, taken from
its capacitor voltages plus the rshunt currents of its two nodes, was
-0.2043 fC. The gap of 0.024 fC is 0.5 ps at the pump's 0.046 fC/ps.

A trapezoidal sum of i(vmeas), through ngspice's integ function, came
within 1e-18 C of the filter's charge on that deck, but it is not the rule
the simulator used at every step: after each breakpoint the step is
backward Euler. At ss and -40 °C the static deck of seed 5 at 0.515 V read
its zero-charge offset 0.11 ps apart on the 3 ps and the paced steps,
while the filter's charges of the two runs agreed within 4e-19 C.

Fix: a probe (fprobe, a current-controlled source on vmeas with gain 1e6,
into cprobe of 1 nF, started at 0 V by an .ic) gives v(probe) in volts as
the charge through vmeas in fC. Its capacitor is integrated by the same
rule as the filter's at every step. With the probe, the same seed 5 deck
read -3.8341 and -3.8354 ps on the two step patterns. The probe loads
nothing, since it only senses the current of the existing vmeas.

The figures of the static decks and the nominal transient move with the
reading alone. In the pfdcp bench at ss (table of note 1.97),
static_phase_error went from 9.929 to 9.652 ps with the same worst seed
and window point (seed 5, 0.515 V), and the single offsets moved by -0.105
to +0.532 ps (seed 4 at 0.4075 V, -0.3548 to 0.1772 ps). In the nominal
transient charge_p0_fc went from 0.07332 to 0.08465 fC and
zero_charge_offset_ps from 1.985 to 2.263 ps. The charges at 10 ps either
side moved by about 2%, and those at 30 and 100 ps by 0.5% or less. Every
static phase error read before this note, in the README and in notes 1.33,
1.42 and 1.71, carries an error of this kind.
The detector bench's gain deck read its charges with meas integ at 3 ps,
and its gain figures carried the error too. Copies of that deck at tt, ss
and ff with the charge probe at 3 ps read the gain within 5 ps against 40
ps as 0.968, 0.978 and 0.929, against 0.975, 0.934 and 0.894 with meas
integ. The gain deck now reads the probe at fixed 3 ps steps (50493ec),
and the detector bench at ff read 0.9294 on it (`signoff sim`, ff, on the
pfd before note 1.99).

1.99 Reset delay set by wires
-----------------------------

The reset delay was a logic inverter after the NAND of up and dn and then
four single-fin inverters with 40 nm gates, each loading the one before with
a gate of the same order as its 0.15 fF of wire. Doubled wire loads
lengthened the reset pulse by 26 to 32% (reset bench at tt, ss and ff, 0.15
and 0.30 fF, on 3b5da5d), and the static phase error at ss rose from 9.929
to 13.15 ps (pfdcp bench, ss, 0.15 and 0.30 fF, seed 5 at the window's top).
Node by node in copies of the reset deck at ss, the four inverters took 46.1
ps at 0.15 fF and 64.0 ps at 0.30 fF, and the NAND and the logic inverter
took 15.2 and 18.8 ps.

Fix: the NAND drives the gates of one 56-fin inverter with 40 nm gates, which
drives rst. The NAND's series n pair, five fins each, discharges that gate,
so device capacitance sets the delay and no light node remains between the
NAND and rst. The NAND's p pair stays at two fins (note 1.101). In the same
copies of the reset deck at ss, the NAND stage took 35.2 and 35.7 ps at 0.15
and 0.30 fF and the 56-fin inverter 8.3 and 8.6 ps. Most of what still moves
lies in the flops' own reset path, from rst to the output's fall, which took
18.8 and 22.7 ps.

The table below gives the reset pulse (reset bench, schematic, before on
3b5da5d and after on the new pfd).

=================  =============  =============  =============  =============
Corner             Before 0.15    Before 0.30    After 0.15     After 0.30
=================  =============  =============  =============  =============
tt (ps)            60.07          77.93          50.37          53.56
ss (ps)            82.54          109.2          63.90          68.67
ff (ps)            45.5           57.33          42.62          44.82
ss, -40 °C (ps)    68.23                         53.45          57.39
=================  =============  =============  =============  =============

The pulse moves by 6.3, 7.5 and 5.2% at tt, ss and ff, and by 7.4% at ss and
-40 °C. The figure before at ss and -40 °C is the one of note 1.76, where
0.30 fF was not run. The ff pulse was held at 42.62 ps, 2.6 ps above the
reset_pulse row, to keep the overlap short at ss.

The detector bench gives the figures below (schematic, 0.15 fF). The
figures before are those of run D.

=================  ======================  ======================  =============  =============
Corner             Threshold before (ps)   Threshold after (ps)    Gain before    Gain after
=================  ======================  ======================  =============  =============
tt                 50.5, 62.5              50.5, 62.5              0.975          0.993
ss                 63.5, 78.5              62.5, 79.5              0.934          0.926
ff                 42.5, 52.5              42.5, 52.5              0.894          0.958
=================  ======================  ======================  =============  =============

The thresholds are div late and div early, and the gain is that within 5 ps
against 40 ps. Near and far gains after are 0.0443 and 0.04461 fC/ps at tt,
0.03472 and 0.03749 fC/ps at ss, and 0.05576 and 0.0582 fC/ps at ff.

The pfdcp bench at ss gives the seeded offsets below (ps, five seeds at the
window's low end, middle and top, code 10). Before is 3b5da5d and after is
the new pfd.

=========  =============  =============  =============  =============
Seed       Before 0.15    After 0.15     Before 0.30    After 0.30
=========  =============  =============  =============  =============
1, low     -4.718         -3.223         -5.673         -2.601
2, low     2.757          2.405          3.497          3.051
3, low     -7.032         -6.541         -8.419         -6.300
4, low     -1.673         -0.964         -1.821         -0.8385
5, low     -5.864         -4.973         -7.186         -5.148
1, mid     -2.178         -0.4617        -3.836         -0.324
2, mid     5.869          5.726          6.213          5.858
3, mid     -3.637         -2.735         -4.919         -2.532
4, mid     -0.3548        0.7538         -0.9526        0.6648
5, mid     -2.507         -1.457         -4.302         -2.103
1, top     -9.625         -6.833         -12.76         -7.684
2, top     0.8365         1.485          -0.1441        1.268
3, top     -4.753         -3.375         -6.554         -4.045
4, top     -9.762         -7.491         -12.86         -8.265
5, top     -9.929         -7.784         -13.15         -8.864
=========  =============  =============  =============  =============

static_phase_error fell from 9.929 to 7.784 ps at 0.15 fF and from 13.15 to
8.864 ps at 0.30 fF. In the same runs the pfdcp bench's own reset pulse read
83.61 and 64.86 ps at 0.15 fF and 110.3 and 69.64 ps at 0.30 fF, and the
zero-charge offset without mismatch read 1.985 and 2.433 ps at 0.15 fF and
1.783 and 2.235 ps at 0.30 fF. The pump-seeds runs over 20 seeds were not
run on the new pfd.

At ss and -40 °C the pfdcp bench ran to the end on the new pfd, with no
change to its decks, and gave a static_phase_error of 9.224 ps (seed 3 at
the window's low end) and a reset pulse of 54.42 ps (5.96 CPU-minutes, 267 s
of wall time). Its offsets at the low end, middle and top were -4.826,
-1.616 and -3.206 ps for seed 1, -0.3376, 3.792 and 4.898 ps for seed 2,
-9.224, -4.907 and -2.101 ps for seed 3, -1.92, 0.6028 and -2.128 ps for
seed 4, and -6.384, -2.417 and -2.88 ps for seed 5. Fourteen of its 15
static decks converged by source stepping. On 3b5da5d seed 1 stopped there
(note 1.76), and since the start of these decks did not change, the run
shows only that this pfd's matrix converged, not that the start holds
(note 1.100).

The power bench at tt read 17.6 mW of core power, as in run D, and its
whole-core start deck converged by source stepping (9.6 CPU-minutes, 596 s).
Copies of that deck with the ss and ff corner files, the tt lock voltage
kept, converged the same way. The loop bench was not run.

The fault patch now puts a four-fin, minimum-length inverter in place of the
56-fin one. With it the reset bench read 23.33, 31.05 and 18.45 ps at tt,
ss and ff (a copy of the tree with the patch applied), so reset_pulse misses
at every corner.

The table below gives CPU time (user and system of `signoff sim` from
/usr/bin/time, QUAVEL_JOBS=2 for the detector and pfdcp benches, beside the
other work on the machine).

=============================  ==============  ==============
Run                            CPU (min)       Wall (s)
=============================  ==============  ==============
reset, each corner and load    0.11 to 0.14    6.6 to 12.0
detector, tt                   1.40            63.5
detector, ss                   1.65            80.7
detector, ff                   1.01            41.1
pfdcp, ss, 0.15 fF, before     6.17            297.6
pfdcp, ss, 0.30 fF, before     6.04            280.6
pfdcp, ss, 0.15 fF, after      5.45            242.1
pfdcp, ss, 0.30 fF, after      5.25            232.5
=============================  ==============  ==============

The pfd has eight transistors fewer. The pfdcp runs before and after did not
run at the same time, so the fall in their CPU time is not a measured saving.

1.100 Operating point of the reset deck at tt lost at some sizes
----------------------------------------------------------------

With gmin stepping skipped, the reset deck at tt failed its operating point
at many sizes of the new stage. Source stepping failed, and the transient
stopped with "Timestep too small; initial timepoint: trouble with node
xbias.enb", the stop of finding C6 in the design review (Review after the
CPU cuts). The table below gives the result at tt on the reset bench and on
copies of its tt deck with only the pfd's sizes changed.

=============  =============  ==============================  ========================
NAND p fins    NAND n fins    Inverter fins, converged        Inverter fins, failed
=============  =============  ==============================  ========================
2              3              33, 35                          34
2              4              50, 56                          30, 36, 40, 45
2              5              56                              55, 57
2              6              66, 67, 68
4              4              30, 40, 45, 46, 50              36, 42, 43, 44, 56
6              6                                              40
=============  =============  ==============================  ========================

The fault patch's minimum-length inverter failed the same way at one, two,
three and six fins, and converged at four. The ss and ff decks converged at
every size run. The stop names the bias block's node and follows no trend in
any size, so the 56-fin inverter and the four-fin fault inverter were chosen
among the sizes that converged. Until the deck start holds at every corner,
a change to any device of the pfd must be run through the reset deck at tt,
and through the detector and pfdcp benches.

1.101 Delay stages behind the NAND, and a four-fin NAND
-------------------------------------------------------

A delay in the form of the window chain (note 1.42), placed after the NAND
and a logic inverter, did not hold the pulse within 10%. The table below
gives the reset bench with a two-fin, 40 nm inverter into a 20-fin one, then
with a four-fin one into a 40-fin one and a four-fin logic inverter, then
with the same and a six-fin NAND.

=================================  ===============  ===============  ===============
Stage                              tt (ps)          ss (ps)          ff (ps)
=================================  ===============  ===============  ===============
2 into 20 fins                     no op            67.62, 77.90     42.5, 47.19
4 into 40 fins                     no op            67.92, 75.90     42.95, 46.78
4 into 40 fins, six-fin NAND       49.08, 53.83     63.79, 70.70     40.23, 43.73
=================================  ===============  ===============  ===============

Each cell gives the pulse at 0.15 and 0.30 fF. In copies of the reset deck
at ss (four into 40 fins), the NAND's output added 1.4 ps at 0.30 fF, the
logic inverter's 1.3 ps, the delay stage 1.5 ps and the flops 3.7 ps. The
NAND's and logic inverter's outputs each carry a few fins of gate beside
their wire, so the NAND now drives the delay gate itself.

With the NAND at four fins in both pairs and a 45-fin inverter, the reset
bench read 51.52 and 54.83 ps at tt, 65.51 and 70.45 ps at ss and 43.47 and
45.73 ps at ff, the detector bench 0.952, 0.955 and 0.852 for the gain
within 5 ps against 40 ps at tt, ss and ff (thresholds 50.5 and 62.5, 63.5
and 79.5, 42.5 and 52.5 ps), and the pfdcp bench at ss 7.747 and 8.747 ps
static phase error at 0.15 and 0.30 fF. The gain at ff fell from 0.894 to
0.852. On copies of the detector bench's gain deck at ff with only the pfd
changed, the ratio read as below.

===================================  ============
NAND p, NAND n, inverter (fins)      Gain at ff
===================================  ============
before (reset chain of note 1.99)    0.894
4, 4, 45                             0.852
2, 4, 45                             0.997
2, 5, 56                             0.958
2, 6, 67                             0.934
3, 3, 34                             0.928
4, 2, 22                             0.782
2, 2, 22                             1.081
===================================  ============

An n side of two stacks of two fins in opposite order, with the p pair at
four fins and a 45-fin inverter, read 0.862, so the order of the stack is
not the cause. The p pair loads up and dn, and at four fins the gain near
zero fell, so it stays at two fins. Of the sizes with two p fins, the 2, 4,
45 set failed the reset deck's operating point at tt (note 1.100). On the tt
and ss gain decks the 2, 5, 56 set read 0.993 and 0.926 and the 2, 6, 67 set
0.996 and 0.929, so 2, 5, 56 was taken for its higher gain at ff.

1.102 Static error over twenty seeds at ss
------------------------------------------

`make pump-seeds` on 152797f, with the pump and the pfd of 3b5da5d, gave
the figures below at ss and 125 C (build/pump_seeds/ss_hot). The design
target is a bound, the magnitude of the mean plus three sigma, of at most
15 ps, and it was missed at every window point. The -40 C run was not made, because the static decks stop
at their initial timepoint there (design review finding C6).

=================  ==========  ===========  ==================
Window point (V)   Mean (ps)   Sigma (ps)   Bound (ps)
=================  ==========  ===========  ==================
0.30               -1.40       5.601        18.20
0.4075             1.729       5.556        18.40
0.515              -3.629      6.295        22.51
=================  ==========  ===========  ==================

The worst single seed read 13.71 ps (seed 19 at 0.515 V). The run took
20.1 CPU-minutes and 10.1 minutes of wall time with three decks at a time.

The pump's share was found on private DC decks of the pump at code 10,
with up and dn both on and out held at a window point. Each device's
threshold was moved by 1 mV in turn, and the change in net current, times
that device's sigma (vth_sigma_fin divided by the square root of nfin),
gives its share of the current error. The table below gives the shares as
a percentage of the pump current, the groups added in quadrature.

==================================  ==========  ==========
Devices                             ss, 125 C   ss, -40 C
==================================  ==========  ==========
Replica sink Nrsn                   4.14        6.14
Replica source Nrsp                 2.95        5.01
Sinks of the code, Nsn1 and Nsn3    2.63        3.89
Sources of the code, Nsp1 and Nsp3  1.88        3.22
Amplifier Nma, Nmb, Nmc, Nmd        0.80        0.50
Mirror diodes Nref, Nrefo, Nbias    0.02        0.01
Total                               6.08        9.41
==================================  ==========  ==========

The 125 C column is at 0.4075 V and the -40 C column at 0.30 V. The four
units of the replica carry most of the spread, because every p source is
slaved to them through the amplifier. The mirror diodes set both currents
alike and play no part in the match, although they set the spread of the
pump current itself. The sinks ran at a gm/Id of 15.6 per volt at 125 C and
23 per volt at -40 C, near weak inversion, so the cold spread is 1.55 times
the hot one.

Against the bench's twenty seeds at 0.4075 V, the DC shares predict the
offset as 3.1 ps plus 101 ps times the relative current error, with 2.0 ps
of residual sigma. The same twenty decks with the pump's offsets removed
(private copies) read a mean of 2.48 ps and a sigma of 1.76 ps, which come
from the pfd, the input buffers, the bias and the hold switch, and which
no pump sizing removes.

1.103 Pump sizing, attempt 1: dummy below out at the window top
----------------------------------------------------------------

The first sizing kept the unit current and the code table and scaled the
devices that dominate. The sinks, their diode and the tails went to 24 fins
a unit at 1 um, the sources to 48 fins a unit at 480 nm, the replica to ten
units like the code-10 array, the amplifier pair to 16 fins at 160 nm and
its mirror to 16 fins at 240 nm, and Nref and Nrefo to 24 and 22 fins. The
DC shares fell to 2.26% at 125 C and 3.45% at -40 C. `make pump-seeds` at
ss and 125 C on that pump read a sigma of 2.9 to 3.5 ps, but a mean of
-11.16 ps at 0.515 V, which gave 21.64 ps and a worst seed of 19.36 ps.
The run took 19.7 CPU-minutes.

The dummy buffer held dummy 30 mV below out at 0.515 V (private DC decks
at ss, 125 C), so each sink node moved by that much when its switch
changed from dummy to out, and three times the fins gave three times the
charge. The nominal offset without mismatch went from -4.05 to -12.30 ps
at 0.515 V (private copies of the static decks). With the buffer's mirror
Nfc and Nfd at 64 fins in place of 16, dummy follows out within 7 mV over
the window (0.3070, 0.4096 and 0.5080 V at 0.30, 0.4075 and 0.515 V), and
the nominal offsets read -0.47, 1.77 and -1.34 ps.

1.104 Pump sizing, attempt 2: offsets outside the DC match
-----------------------------------------------------------

Attempt 1 with the buffer's mirror at 64 fins read the figures below at ss
and 125 C. The worst seed was 8.79 ps (seed 19 at 0.515 V), and the run
took 20.8 CPU-minutes.

=================  ==========  ===========  ==================
Window point (V)   Mean (ps)   Sigma (ps)   Bound (ps)
=================  ==========  ===========  ==================
0.30               -0.035      3.016        9.084
0.4075             2.483       2.934        11.28
0.515              -0.3215     3.065        9.517
=================  ==========  ===========  ==================

The DC shares account for 1.9 ps of that sigma and leave 2.3 to 2.4 ps,
against 1.76 ps from the rest of the deck in note 1.102. The buffer's
input pair (Nfa and Nfb, 16 fins) gives dummy an offset of 5.3 mV sigma,
which the larger sink nodes turn into charge at every switch. At -40 C the
DC shares (3.45%) predicted about 3.8 ps of sigma from the pump alone, too
much for the target with the rest of the deck added.

1.105 Pump sizing, attempt 3: the sizes taken
---------------------------------------------

The third sizing lengthened the sinks, their diode and the tails to 2 um,
which lowers their gm/Id from 23 to about 19 per volt at -40 C, widened
the sources to 72 fins a unit at 480 nm and the buffer's input pair Nfa and
Nfb to 64 fins at 40 nm. With lvt sinks at 2 um, vbn rose by 80 to 100 mV
(0.3994 against 0.3169 V at tt, private DC decks), and the model bench's
ripple deck at tt failed its operating point ("trouble with node
xbias.enb", model bench, tt), since that deck, like the settling,
whole-core and pfdcp decks, starts vbn from a .nodeset of 0.28 V. The
sinks, their diode and the tails are therefore slvt at 2 um, which keeps
the overdrive and puts vbn at 0.333, 0.337 and 0.330 V at tt, ss and ff
against 0.317, 0.305 and 0.324 V before. Nref and Nrefo stay at 24 and 22
fins, which hold the pump current at code 9 within 0.3% at every corner.
A private copy of the failed ripple deck converged with these sizes by
source stepping, as before. The table below gives the sizes before and
after.

====================================  =====================  =====================
Devices                               Before                 After
====================================  =====================  =====================
Sinks Nsn0 to Nsn3, a unit            lvt, 8 fins, 180 nm    slvt, 24 fins, 2 um
Sources Nsp0 to Nsp3, a unit          12 fins, 120 nm        72 fins, 480 nm
Replica Nrsn, Nrsp                    4 units                10 units
Replica switches Nrwp, Nrwn           8 fins                 20 fins
Amplifier pair Nma, Nmb               4 fins, 40 nm          16 fins, 160 nm
Amplifier mirror Nmc, Nmd             4 fins, 60 nm          16 fins, 240 nm
Diode Nbias, tails Nmt, Nft           lvt, 180 nm            slvt, 2 um, 3x fins
Mirror Nref, Nrefo                    12, 11 fins            24, 22 fins
Buffer pair Nfa, Nfb                  16 fins, 20 nm         64 fins, 40 nm
Buffer mirror Nfc, Nfd                16 fins                64 fins
====================================  =====================  =====================

The replica now draws 50 uA in place of 20 uA. The DC shares fell to 1.90%
at 125 C and 2.91% at -40 C, from 6.08 and 9.41%, with the replica, the
sinks and the sources each near a quarter of the variance. The table below
gives `make pump-seeds` at ss and 125 C on these sizes with the pfd of
3b5da5d. The worst seed read 6.62 ps (seed 7 at 0.4075 V), and the run took
23.2 CPU-minutes and 12.7 minutes of wall time at a load of about 16.

=================  ==========  ===========  ==================
Window point (V)   Mean (ps)   Sigma (ps)   Bound (ps)
=================  ==========  ===========  ==================
0.30               -0.2575     2.676        8.285
0.4075             1.869       2.49         9.339
0.515              0.5733      2.658        8.547
=================  ==========  ===========  ==================

At ss and -40 C the run stopped at seed 6, whose three static decks failed
their initial timepoint at node xbias.enb, as in finding C6, after 6.0
CPU-minutes. The lvt version with sinks at 2 um stopped at the same seed.

The pfdcp bench at ss (CI's five seeds) read a static phase error of 4.255
ps (seed 2 at 0.4075 V) against 9.929 ps on 5bade49, with the same bench
run in a clone. The pump current at code 9 read 37.96 and 37.99 uA against
37.95 and 37.95 uA, the worst DC mismatch 0.086% against 1.374%, the
compliance 0.1803 to 0.5829 V against 0.1648 to 0.5618 V, the charge slope
-0.03742 against -0.03775 fC/ps and the zero-charge offset without
mismatch 1.488 against 1.985 ps. The reset pulse (83.79 against 83.61 ps),
iref_cp (4.437 against 4.406 uA), the ring leakage and the window flags
hardly moved. The bench took 6.7 CPU-minutes against 6.8.

The model bench at tt read a bandwidth of 5.067 to 6.914 MHz, a phase
margin of 70.63 degrees, jitter of 2.432 ps, a lock time of 1.692 us, a
reference spur of -76.62 dBc and 0.8606 cycles regained, against 5.09 to
6.95 MHz, 70.6 degrees, 2.46 ps, 1.69 us, -76.3 dBc and 0.857 cycles in run
D. The pump current at codes 10 and 11 read 48.86 and 53.70 uA against
49.1 and 54.0 uA, and the pump's jitter share fell from 0.44 to 0.17 ps,
since the long gates carry less flicker noise. The bench took 7.1
CPU-minutes at a load of about 16.


1.106 Pump sizing on the pfd with its device-set reset delay
------------------------------------------------------------

After main was merged (866cf39: the pfd's reset delay set by a 56-fin gate,
the pfdcp decks started from the nominal circuit's operating point at
their own corner, and paced steps), `make pump-seeds` ran at both
temperatures on the sizes of note 1.105 and, in a clone of 866cf39 with
cells/cp.sch of 3b5da5d, on the pump before. The table below gives the
figures. The design target (a bound of at most 15 ps) was missed at every
point but the 125 C low end before, and is met at every point after.

==========  =======  ================  ==========  ===========  ==================
Pump        Temp     Window point (V)  Mean (ps)   Sigma (ps)   Bound (ps)
==========  =======  ================  ==========  ===========  ==================
Before      125 C    0.30              -0.9414     4.552        14.60
Before      125 C    0.4075            2.404       4.399        15.60
Before      125 C    0.515             -2.135      5.053        17.29
Before      -40 C    0.30              -3.812      5.732        21.01
Before      -40 C    0.4075            1.449       4.962        16.33
Before      -40 C    0.515             2.039       5.523        18.61
After       125 C    0.30              -0.1877     2.268        6.991
After       125 C    0.4075            1.872       2.112        8.208
After       125 C    0.515             0.788       2.226        7.467
After       -40 C    0.30              -3.378      2.816        11.83
After       -40 C    0.4075            1.004       2.042        7.131
After       -40 C    0.515             2.695       2.18         9.237
==========  =======  ================  ==========  ===========  ==================

The worst single seed read 10.36 ps (seed 19, 0.515 V) and 12.48 ps (seed
6, 0.30 V) before, and 5.943 ps (seed 7, 0.4075 V) and 9.302 ps (seed 13,
0.30 V) after, at 125 C and -40 C. Each run took 4.2 to 4.4 CPU-minutes
and 2.2 to 2.7 minutes of wall time with three decks at a time. The cold
low end keeps a mean of -3.4 ps, as the pump before did (-3.8 ps), and the
static deck at 0.30 V without offsets read -2.84 ps with the old pump on
the old pfd (a private copy at -40 C), so most of it is not the pump's.

The pfdcp bench at ss, which now also runs the cold row, read a static
phase error of 3.782 ps at 125 C (seed 2 at 0.4075 V) and 7.582 ps at
-40 C (seed 3 at 0.30 V), against 7.784 and 9.224 ps for the old pump on
this pfd (note 1.99). At 125 C the reset pulse read 65.11 ps, the pump
current at code 9 37.96 and 37.99 uA, the worst DC mismatch 0.086%, the
compliance 0.1803 to 0.5829 V, the charge slope -0.03748 fC/ps and the
zero-charge offset without mismatch 1.415 ps. At -40 C they read 54.59 ps,
32.89 and 32.90 uA, 0.022%, 0.1265 to 0.6054 V, -0.03248 fC/ps and 1.008
ps. Both runs took 3.7 CPU-minutes and 1.9 minutes of wall time. With
doubled wire loads (cwire 0.30 fF) the bench read 4.361 ps at 125 C and
7.515 ps at -40 C, with reset pulses of 69.87 and 58.65 ps, against 8.864
ps at 125 C for the old pump (note 1.99), in 3.7 CPU-minutes.

The model bench at tt on 866cf39 read the figures of note 1.105 again,
with a reference spur of -78.06 dBc and jitter of 2.431 ps (6.4
CPU-minutes). The fault cp_leg_quarter, drawn again for the new sizes (leg
3 at a quarter of its fins), applies and is caught: the model bench at tt
on 4e1449d with the patch read a least bandwidth of 2.184 MHz against the
2.5 MHz of loop_bandwidth_typical, with 19.70 and 24.61 uA at codes 10 and
11 (6.2 CPU-minutes). The power bench at tt on 4e1449d, with the pfd of
3b5da5d, read 17.62 mW of core power against 17.60 mW in run D and 0.135
mW for the pump against 0.111 mW, the replica's 30 uA more, and its
whole-core start deck converged (9.9 CPU-minutes).

The loop bench on 866cf39 gave the figures below, with run D's in
parentheses. Its settling and whole-core decks, which start vbn from a
.nodeset of 0.28 V, converged by source stepping at every corner. It took
25.2, 20.1 and 24.9 CPU-minutes at tt, ss and ff, the ss and ff runs side
by side.

======  =====================  ===========  ===========================
Corner  Phase error held (ps)  Count error  Model against the steps (%)
======  =====================  ===========  ===========================
tt      0.6786 (0.929)         0 (0)        2.868 (2.98)
ss      4.838 (5.745)          0 (0)        5.70 (5.37)
ff      1.435 (0.904)          0 (0)        2.885 (2.80)
======  =====================  ===========  ===========================

1.107 Cold tuning curve turns back inside the window
----------------------------------------------------

At ss and -40 °C the phases bench on 1daa77e stopped because seed 4 stayed
9.19% fast after three Newton steps. Its 1 ns runs read 5.54, 4.81, 4.83 and
4.92 GHz at 0.306, 0.440, 0.497 and 0.558 V while the swing fell from 0.56
to 0.17 V (design review finding C10). Either band 0 turns back there or the
short runs read a ring whose bias had not settled. On 86ddc12 the same
crossing passed (`signoff sim`, phases bench, spacing error 2.03 ps), but
only because the relock left the window: seeds 2 and 5 locked at 0.27898 and
0.25960 V, after first steps to 0.23663 and 0.17821 V.

Private copies of that run's frequency decks (86ddc12, band 0, without the
PHY inverters, 2 ps step) ran for 20 ns at -40 °C and 12 ns at 125 °C, both
at ss and 0.665 V, for the nominal ring and seed 4 of the keyed draws. They
wrote the ring, vbn, vrep, vfix, the floor loop's vlift and the stage 0 tail
current. The table below gives the settled values, the swing being the
differential peak to peak of op0 and on0.

========  ==========================  ==============  ==========================  ==============
vctl (V)  Nominal, -40 °C             Seed 4, -40 °C  Nominal, 125 °C             Seed 4, 125 °C
          GHz, swing (V), vbn (V)     GHz, swing (V)  GHz, swing (V), vbn (V)     GHz, swing (V)
========  ==========================  ==============  ==========================  ==============
0.300     4.597, 0.600, 0.3807        4.895, 0.631    5.426, 0.565, 0.3766        5.659, 0.591
0.350     3.968, 0.458, 0.3554        4.220, 0.504    4.924, 0.466, 0.3514        5.168, 0.492
0.400     3.791, 0.303, 0.3344        4.003, 0.360    4.474, 0.369, 0.3284        4.729, 0.398
0.440     3.642, 0.229, 0.3226        3.991, 0.276    4.162, 0.295, 0.3117        4.427, 0.325
0.470     3.582, 0.196, 0.3173        4.025, 0.236    3.956, 0.243, 0.3006        4.236, 0.273
0.497     3.607, 0.173, 0.3143        4.102, 0.208    3.774, 0.208, 0.2924        4.092, 0.228
0.515     3.660, 0.157, 0.3127        4.177, 0.190    3.639, 0.199, 0.2888        4.001, 0.205
0.558     3.671, 0.151, 0.3120        4.315, 0.161    3.375, 0.198, 0.2836        3.776, 0.189
0.615     3.675, 0.150, 0.3118        4.327, 0.159    3.221, 0.198, 0.2806        3.633, 0.186
========  ==========================  ==============  ==========================  ==============

The turn is real. At -40 °C both rings fall from 0.30 V to a lowest point
between 0.44 and 0.497 V and rise again up to the pump's reach, so the
frequency has one sign only from 0.30 V to at least 0.44 V, the lower two
thirds of the window. vbn and the tail current fall across the whole range
(2.099 to 0.550 mA for the nominal ring), and the nominal ring's vrep
follows vctl within 2 mV up to 0.515 V, so the turn begins while the replica
still regulates and before the lift of the swing floor (vlift 0.229 V at
0.47 V, 0.528 V at 0.558 V). At 125 °C both rings fall over the whole reach,
though vrep lies 5 to 26 mV below vctl from 0.47 V to the window's top and
stops near 0.495 V above it.

The bias is settled in the short runs. vbn stays within 0.5 mV of its final
value from 1.0 ns at the latest, and vrep within 1 mV from 1.8 ns inside the
window (2.7 ns at 0.615 V, -40 °C). Where the first nanosecond holds two
settled edges, its frequency, read as the bench reads it, lies 0.24% low to
0.02% high against the end of the long run. A slow creep of up to 0.15%
follows at -40 °C, so the ring stays within 0.05% of its final value only
from 9.2 ns (nominal, 0.35 V), against 3.5 ns at 125 °C. All of this lies
well within the lock tolerance, and far from 9.19%.

C10's die was rebuilt to make sure of this: the agauss draws of 1daa77e at
seed 4 on the ring cells of 86ddc12 (the same as 1daa77e's), with the PHY
inverters. Its 20 ns runs read 5.540, 4.813, 4.827 and 4.913 GHz at 0.306,
0.440, 0.497 and 0.558 V with a swing of 0.554 to 0.165 V, which are C10's
figures. That die never comes below about 4.8 GHz in band 0 inside the
window. Its Newton steps followed the rising branch up to 0.558 V, outside
the window, and the bench read a miss as a slow relock.

The shared lock search now holds every step to the window (0.30 V to
vdd - 0.15 V). Newton steps of the seed relock go through one procedure in
loopparts, clamped at the window's ends. The interpolated lock point of the
band's refinement is held the same way. A ring whose target lies past a
window end it has already run at fails, and the message names the band, the
seed and the frequencies at both window ends, running the other end where
needed. The phases bench's lock runs now last six target periods instead of
four and a half, and a run counts only when its last two periods past the
start-up agree within 0.1%, half the lock tolerance. A run that does not is
run again for twice as long. Unit tests cover the clamp (known steps, both
signs, both ends), a target outside the window, two seeds in either order,
the settled check on a drifting ring and the garbled or missing inputs.

The table below gives the phases bench before and after the change
(`signoff sim`, schematic, two decks at a time).

=================  =========  ======================================  ========
Run                Commit     Result                                  CPU (s)
=================  =========  ======================================  ========
ss                 86ddc12    spacing_error 3.234 ps, ring 0.9817 ps  357.3
ss                 d96e2f1    spacing_error 3.242 ps, ring 0.9826 ps  366.2
ss, -40 °C         86ddc12    spacing_error 2.03 ps, two seeds        448.2
                              locked outside the window
ss, -40 °C         d96e2f1    fails, seeds 2 and 5 short of 4.5 GHz   173.0
=================  =========  ======================================  ========

At ss every run passed the settled check at its first length. The longer
runs read the rings within 0.04% of the 1 ns runs, which moved the nominal
lock point from 0.39601 to 0.39622 V and each seed's by 0.1 to 0.3 mV. At
-40 °C the bench now stops with "no lock point inside the window: band 0,
seed 2 runs 4.0798 GHz at 0.300 V and 2.9037 GHz at 0.515 V against 4.5000
GHz; band 0, seed 5 runs 3.6391 GHz at 0.300 V and 2.1402 GHz at 0.515 V
against 4.5000 GHz". Band 0 is the fastest band, so these two dies cannot
reach 4.5 GHz at that crossing with the ring as it stands. That range, and a
curve with one sign over the window at -40 °C, are left to the replica
redesign.

The private runs took 1840 CPU-seconds at -40 °C, 1048 at 125 °C and 575 for
the rebuilt die. The duty bench still takes a third curve point at
middle - 0.16 V (0.2475 V at ss), outside the window. Its lock search is
held by the change, but that point was not moved, and the duty, loop, model
and power benches were not run again. No tt or ff crossing was swept.

1.108 en edge that stops the solver: a Newton step without a bound
-------------------------------------------------------------------

Resolution of note 1.96. The bias block starts from its enable. What stopped
the solver is the decks' time step, not the circuit: a step that crosses a
fast switching sends Newton away, the kit's OSDI model turns the iterate
into nan, and ngspice retries every smaller step from that nan.

The runs below used private decks (ngspice 45, schematic netlists).

- The bias block with its two diode loads at tt, en rising in 1 ns at
  100 ns, stopped at 100.3 ns on "trouble with node xbias.enb", as in note
  1.96. ngspice's statistics gave 13 rejected time points, all at that
  point, each after 101 Newton iterations. itl4 from 1 to 500 changed
  nothing but the iteration count.
- ngspice under gdb, with a breakpoint on the model's eval_0 that printed
  the solution vector it is given (prev_solve, CKTrhsOld). The failing step
  ran from 100.3 to 100.7 ns, en from 0.21 to 0.49 V. Newton took enb from
  0.697 V to 0.665 V, then -2.29 V, -1.40 V and -4.00 V, dtop and mtop
  to -4.6 and -4.0 V, iref_cp to -35 V by the seventh iterate, then hundreds
  and thousands of volts, -5.5e18 V at the 21st and nan at the 22nd. The
  retries at 100.35 ns and 100.306 ns started from that nan vector. After
  the stop every BSIM-CMG instance reported nan for ids, qg and the
  capacitances.
- The same deck with a step ceiling of 25 or 50 ps ran through the edge
  with no rejected point; 100 and 200 ps stopped at 100.45 and 100.5 ns.
- A deck with no bias loop (the enable inverter, enb's wire and the five
  gates on enb, their drains held by sources) stopped in the same way,
  while each gate alone did not. The inverter with one 24-fin p gate on
  enb stopped on its internal node nms#di. The step pattern decides which
  decks stop, as in note 1.96, where taking out any one device did not help.
- Diodes from enb to both rails let the reduced deck recover after one
  rejected point, but not the bias deck, where other nodes ran away.
- en through a kit BUFx4 driven over 1 ns or 1 us stopped inside the buffer
  (xbuf_en.n_m0_g, at 100.3 and 597.5 ns), and en through 1 kOhm stopped at
  100.3 ns. A real source does not mend a step that is too long.
- The bias block and the ring with en over 1 ns, stepped freely once the
  ring ran (median step 20 ps against a 170 ps period), stopped at 700.7
  ns, again named at xbias.enb.

Why: the kit's BSIM-CMG (bsimcmg.va, compiled by OpenVAF) has no $limit,
so no junction or gate voltage is limited between iterates, and ngspice
damps node steps only in the operating point. In the transient, the built-in
models start each time point from values predicted from their own states
(MODEINITPRED); the OSDI load evaluates the model at CKTrhsOld, which
dctran.c does not restore after a failed step, so the retry starts from the
iterate where the last one failed. Past a few volts the gate current grows
without bound (a two-fin n device reads 0.92 A at 13 V and 76 kA at 100 V
on its gate), and the iterate overflows. The 1 mOhm source and drain
resistors (rshs = rshd = 0, clamped at 1e-3) make each device add two
internal nodes tied by 1000 S. ngspice names the first node in its order
that fails the test, so enb is named whether or not it diverged first. The
options of note 1.96 (gear, abstol, vntol, gmin, rshunt, a 0.1 ns ceiling)
neither bound the Newton step nor reset the iterate; the 0.1 ns ceiling
was still too long for that edge (100 ps stopped here too, 50 ps ran).

Cause, by the brief's three kinds: not a start-up circuit that does not
fire (with bounded steps the block settles 26 ns after a 1 ns edge at tt,
and kick reaches 0.65 V 0.12 ns after enb starts to fall), not a circuit
hazard (the en DC sweep of note 1.96 passes, and no node runs away once the step
is short), but a deck without a step bound across a fast switching, and,
with the ring attached, without a start: at ss and -40 C the operating
point with en low is singular at n.xbias.nvco#di without rshunt (ring
nodes that only off devices reach, as the vco bench found at tt and ff).

Fix, in the bench (tb/blocks/pfdcp.tcl, pfdcp::enable_deck and
pfdcp::ring_loads); cells/bias.sch is unchanged:

- The en decks step at no more than 10 ps from the start (.tran 10p STOP 0
  10p), which also keeps the oscillating ring to 12 to 26 points a period.
- en comes from its edge through 1 kOhm, vctl from the window's middle
  (loopparts::window) through 10 kOhm, band 0, and the ring takes en and
  iref_vco. The pump's 12-fin diode stays on iref_cp.
- The ring decks carry the vco bench's rshunt of 1 GOhm and run on KLU.
  With en low, the shunt on vp is 0.7 nA against Nvpoff, and it would take
  about 1 ms to move vp by 1 V through C1, against the 9 to 49 ns in
  which the block settles after a 1 ns edge.
- The supply-ramp deck with en tied keeps its diode loads, no rshunt and
  free steps: enb does not move there.
- start::oscillation (scripts/start.tcl, tests/start.test) reads the
  ring's op0 - on0 over the last 20 ns, and fails with fewer than 5 cycles
  or less than 0.1 V of swing.

The bias_start bench (`signoff sim signoff/quavel.toml bias_start`,
QUAVEL_JOBS=2, beside other helpers' runs) gave the figures below. The
operating point with the ring is the ring's balanced point with en high;
every settled value met it within 3e-5%. Settling counts from the start of
en's rise (of the supply's in the tied case) until iref_cp, iref_vco and
vmid stay within 1%. The ring frequency is read at the 10 ps ceiling, so it
shows that the ring runs, not its tuning.

==========  ======================  ============  ===========  ===========  ============  =======
Corner      Op. point with ring     Tied, settle  1 ns edge,   1 us edge,   Ring at end   CPU (s)
            (uA, uA, V)             (us)          settle (us)  settle (us)  (GHz, V p-p)
==========  ======================  ============  ===========  ===========  ============  =======
tt          5.21, 10.22, 0.4327     0.9943        0.0262       0.7338       5.66, 0.38    221.5
ss          4.406, 8.601, 0.4089    1             0.0494       0.8423       4.48, 0.35    226.6
ff          6.785, 13.35, 0.4554    0.9923        0.0091       0.6777       8.03, 0.40    268.3
ss, -40 C   3.952, 7.755, 0.4116    0.9953        0.0354       0.6493       3.84, 0.29    212.5
==========  ======================  ============  ===========  ===========  ============  =======

The tied case read as in note 1.95 at every corner (its deck is unchanged),
and its operating point with the diode loads is 5.209, 10.42 and 0.4328 at
tt. iref_vco is 2% lower into the ring's 4-fin reference diode than into
the 24-fin load. The 1 ns and 1 us edges end in the same oscillation at
each corner (the swings agree within 0.0004 V). Before this change the
bench failed at ff (the 1 us deck stopped, as in note 1.96) and passed at
tt, ss and ss at -40 C in 1.5 to 1.7 s of CPU. It now takes 3.5 to 4.5
CPU-minutes a corner (user and system time of `signoff sim`). The 1 us deck
runs the oscillating ring for about 0.6 us at 10 ps, the 1 ns deck for
about 0.14 us.

Not done: the ring's start was not examined. In the private decks it started
4 to 7 ns after the start of a 1 ns edge (tt and ff) with no kick, from the
solver's own asymmetry, and the bench reads only its last 20 ns. Nor was the
bench run at the other crossings or at 0.30 fF. While en is low the block is
not off: at tt vp sits at 0.533 V, since the one-fin Nvpoff loses against
Nldb, and the block draws 20.2 uA from vdd (diode-load deck, operating point
with en at 0). That was not changed here.

1.110 Loop, ripple and whole-core decks started from hints fitted at tt
-----------------------------------------------------------------------

The loop bench's settling and whole-core decks, the model bench's ripple
deck and the power bench's whole-core decks started xbias.vp and xcp.vbp
from a .nodeset at vdd - 0.27 V and xbias.nb and xcp.vbn at 0.28 V, values
fitted at tt before the pump was sized (note 1.105 puts vbn near 0.33 V).
In run E they converged at every corner, some by gmin or source stepping
(note 1.106).

Private copies of the operating-point part of each deck, written by the
benches' own procedures on 86ddc12 and run for 1 ps, showed the cost and
the hazard at tt, ss, ff, ss and -40 °C, and ff, 125 °C and 0.665 V. Each
condition used pump code 11 and the band and lock point of the power
bench's fit there (band 2 at 0.3625 V, 0 at 0.3960 V, 4 at 0.3980 V, 0 at
0.3055 V and 5 at 0.3614 V). The settling copy held a fixed ring line
(4.5 GHz at the lock point, 13 GHz/V), which only sets its behavioural
sources. Of the 20 copies none converged by
Newton alone. The ripple copy at tt converged by dynamic gmin stepping, 17
by source stepping after both gmin methods had failed, and the loop bench's
whole-core copy stopped at tt and at ff, 125 °C and 0.665 V ("timestep too
small" at the initial time point, at the reference buffer and at refin).
The loop bench at tt starts the core at its own vstart and converged in
run E, so the stop at tt is the dependence on the start value of vctl that
note 1.91 found.

Fix (scripts/start.tcl): each of these decks starts from its own operating
point at its corner, code and control voltage, as the pfdcp decks do (note
1.94). start::loop_bias solves the bias block, the pump with up and dn at
their reset levels, the filter and, where the deck has one, the hold
switch, with vctl from a source. Its bias, pump and hold nodes (under
xcore. for the whole core) seed a copy of the deck run for 1 ps
(start::own_point), and that copy's operating point gives every node that
no .ic holds as the .nodeset of the deck. The .ic lines on vctl, the filter,
the behavioural phase and the detector's dynamic nodes stay. The copy tries
source stepping alone on Sparse, then on KLU, then ngspice's default
sequence on Sparse. On the whole core both gmin methods failed before
source stepping converged, in 51 s of CPU at tt against 15 s for source
stepping alone. corerun::started keeps one start for each circuit and
control voltage, which the start runs and the core run share. A .nodeset
line holds at most 20 nodes, since the whole core has some 1700.

The table below counts the copies of 86ddc12 (old) and 85f2db9 (new) that
converged by Newton alone, read from the "Starting ... stepping" notes of
each log (`ngspice -b`, two at a time, beside other helpers' runs).

==============================  ============  =============  =======  ============
Condition                       Newton, old   Stepping, old  Stopped  Newton, new
==============================  ============  =============  =======  ============
tt                              0 of 4        3              1        4 of 4
ss                              0 of 4        4              0        4 of 4
ff                              0 of 4        4              0        4 of 4
ss, -40 °C                      0 of 4        4              0        4 of 4
ff, 125 °C, 0.665 V             0 of 4        3              1        4 of 4
==============================  ============  =============  =======  ============

The next table gives the CPU time of each operating point over the five
conditions. The start is the bias part and the 1 ps copy, which converged
by source stepping alone on Sparse in every case but one. At ff, 125 °C and
0.665 V the loop bench's whole-core copy failed that way in 12.9 s and
converged on KLU in 6.8 s.

===========================  =======================  =================  =============
Deck (bench)                 Old (s)                  Start, new (s)     Deck, new (s)
===========================  =======================  =================  =============
Settling (loop)              4.1 to 6.3               1.6 to 2.8         0.13 to 0.22
Ripple (model)               3.4 to 4.8               0.7 to 2.5         0.14 to 0.18
Whole core (loop)            27.2 to 36.5, two stops  9.0 to 12.6, 20.0  1.3 to 2.6
Sensed whole core (power)    34.1 to 42.0             7.9 to 14.6        1.2 to 3.2
===========================  =======================  =================  =============

Where both converged, the old and new operating points agreed within
0.16 mV on every node, except the sensed whole core at ff, 125 °C and
0.665 V. There the new start of both whole cores has div high and the
div_m latch between the rails (0.40 and 0.32 V), where the old sensed core
had div low. The start run's clearing pulse serves a
divider that sits high (corerun::lock_pulses), and no bench was run at that
crossing.

Tried and dropped:

- The bias part alone as the seed of the whole core with ngspice's default
  sequence. The copy took 51 s at tt and stopped at ff, 125 °C and
  0.665 V.
- The seed with the oscillator's own operating point and the settling
  copy's detector and reference buffer added (1580 of the 1700 nodes).
  The copy still stopped at ff, 125 °C and 0.665 V on Sparse, with source
  stepping alone and with the default sequence.
- KLU first. The sensed whole core failed on KLU with source stepping alone
  at every condition, and the settling copy at ss and at ff, 125 °C and
  0.665 V.

The benches on 85f2db9 (`signoff sim`, schematic, QUAVEL_JOBS=2, beside
other helpers' runs at a load of 5 to 16) gave the figures below. The power
bench at tt read 17.62 mW, with the ring, buffers, d2s, dividers, pump and
the rest at 8.49, 8.905, 0.048, 0.016, 0.135 and 0.027 mW, in 7.0
CPU-minutes (420 s) against 9.2 in run E. The model bench at ff read
bandwidths of 3.893 to 7.639 MHz, a phase margin of 64.72°, 2.738 ps of
jitter, a reference spur of -76.03 dBc and a lock time of 1.496 us (run E
3.89 to 7.64, 64.7, 2.74, -76.0 and 1.50), in 6.5 CPU-minutes (390 s)
against 8.0. The loop bench at tt read a held phase error of 0.6905 ps
against 0.6786 ps (note 1.106), a count error of 0, a model error of 2.861%
against 2.868% and Kvco of 13.43 GHz/V, in 26.2 CPU-minutes (1573 s)
against 27.6. Its settling copy failed with source stepping alone on Sparse
("timestep too small" at refin) and converged on KLU, and the settling,
start and core decks then converged by Newton alone. The held error moved
by 12 fs, although the start moved no node of the settling copy at tt by
more than 14 uV. The loop bench was not run with the old start beside it,
so that move was not traced further. Run E ran under CI's load, so its CPU
column is not comparable one for one. By the table above the start saves
some 50 s of CPU in each bench that runs the whole core and about 2 s in
the model bench. The loop bench at ss and ff, the power and model benches
at the other corners and every bench at the crossings were not run. The
pump-current decks of scripts/loopparts.tcl, the model bench's pump-noise
deck and the vco bench's decks still carry the hints fitted at tt.

1.109 Tuning gain of one sign over the pump's reach
---------------------------------------------------

At ff every band turned back above 0.528 to 0.557 V (note 1.69), and at ss
and -40 °C band 0 turned back inside the window, from 0.44 to 0.50 V (note
1.107), while the pump can take vctl to vdd - 0.05 V (design review
findings C2, W20 and W23). Private copies of the vco bench's ring decks on
86ddc12 (6 ns, bands 0 and 7, 0.43 V to vdd - 0.05 V in 30 mV steps) read
the turn at both cold conditions and one sign at the three others:

=====================  ==========================  ==========================
Condition              Band 0 (GHz)                Band 7 (GHz)
=====================  ==========================  ==========================
ff                     7.375 at 0.55 V, 7.505 at   2.762 at 0.55 V, 2.831 at
                       0.685 V                     0.685 V
ss, -40 °C             3.593 at 0.46 V, 3.676 at   1.253 at 0.46 V, 1.292 at
                       0.615 V                     0.615 V
tt, ss, ff at 125 °C   falling to the top, least   falling to the top, least
and 0.665 V            0.1 GHz/V in the last pair  0.1 GHz/V in the last pair
=====================  ==========================  ==========================

Above the turn vbn stays within a few millivolts (0.304 V at ff, 0.312 V at
ss and -40 °C), the vctl-gated load is off, and the fixed-bias load carries
most of the stage current as a current source. As vctl rises the swing
falls faster than the tail current, so the frequency rises. The replica
does not see this, since it regulates the swing, not the ratio.

A private trial lifted vfix by an ideal source, vfix + (vctl - 0.68 vdd)
above that level. The curves turned down, but the ring stopped from
mid-window up at ss and ff, because the fixed load is the positive
conductance that keeps the symmetric load from latching. At 0.3 of that
slope every band 0 curve fell to the pump's limit with the ring running.

Fix: a lift pair in vco_bias compares vctl with vclamp (vdd - 0.12 to
vdd - 0.13 V) and mirrors its current into the vfix diode, taking up to
15 of the 20 uA of N29. vfix then rises above the swing floor, the fixed
loads weaken, the replica lowers the tail current, and the frequency keeps
falling. The lift is capped below N29's current, so the fixed loads never
turn off.

- Attempt 1 (c708be4): pair of 2 fins, 13.3 kOhm between the sources. The
  sign held at all five conditions, with the last pair at 1.1 GHz/V or more
  (private decks), and at ff and ss -40 °C in the vco bench. But the pair
  leaked 2.3 uA at 0.44 V at ff, vfix rose by 6 mV at the lock points, N = 18
  moved to band 3 at 0.4361 V, and the model bench at ff read 4.092 ps of
  jitter against the 4 ps row (oscillator 4.02 ps).
- Taken (2757e7a): pair of 8 fins with 4 kOhm. Private DC sweeps give
  0.08 uA at 0.44 V at ff and 0.41 uA at 0.44 V at ss and -40 °C, and 7
  to 12 uA at the pump's limit.

The table below gives `signoff sim` runs of 2757e7a (schematic), with the
tuning sign the least of the ladder from vdd - 0.20 V to vdd - 0.05 V and
of the pairs from 0.10 V to 0.30 V, in bands 0 and 7.

======================  =============  =============  ==================
Bench, condition        Sign, top      Sign, bottom   Other figures
                        (GHz/V)        (GHz/V)
======================  =============  =============  ==================
vco, ff                 1.573          15.26          f_low 2.273 GHz,
                                                      overlap 78.56%
vco, ss, -40 °C         1.044          9.603          f_high 4.596 GHz,
                                                      overlap 52.89%
model, ff                                             jitter 2.762 ps,
                                                      4.12 to 7.69 MHz,
                                                      65.4 deg
phases, ss                                            spacing 2.971 ps
duty, ss                                              51.35%, 27
                                                      decisions
======================  =============  =============  ==================

The lock points at ff are those of run E within 8 mV (N = 18 in band 4 at
0.3963 V, 14.08 GHz/V). The replica still leaves regulation by 10 mV
below 0.219 V and above 0.566 V at ff (0.189 and 0.536 V at ss and
-40 °C), and its worst error over the pump's reach stays 114.6 mV at ff,
so the sign at the pump's lower limit rests on the pairs, not on the
regulation. The phases and duty runs at ss on 2757e7a gave 2.971 ps and
27 disagreeing decisions, against 3.234 ps and 29 in run E, because the
lock points moved by a few millivolts.

1.111 Band 0 short of range at ss and -40 °C
--------------------------------------------

Band 0 reached 4.596 GHz at the window's fast end at ss and -40 °C, 2.1%
over 4.5 GHz, and review finding W21 asks for 4.95 GHz there with band 7
at ff below 3.0 GHz at mid-window, range_low's margin kept, the ring below
24 GHz at the pump's lower limit and 10% of overlap. The spans that the
lift of note 1.109 adds (band 0 at ss and -40 °C now falls from 4.596 to
about 3.1 GHz across the window, against 3.66 GHz before) leave room for
wider band steps, so part of the fixed ring capacitor moves to the band
capacitors and band 7 keeps its total.

Private ring decks on the lift of note 1.109 (switches at 1.64 fins a fF,
as before) gave the figures below.

=======================  ====================  ====================  ====================
Fixed C7, C8 (fF)        Band 0, ss, -40 °C,   Band 0, ff, 0.30 V    Band 7, ff, mid-
and band caps (fF)       0.30 V (GHz)          (GHz)                 window (GHz)
=======================  ====================  ====================  ====================
138; 50, 101, 208        4.601                 11.98                 2.919
118; 53, 107, 219        5.138                 13.05                 2.662 at 0.455 V
110; 54, 109, 224        5.393                 13.54                 2.658 at 0.455 V
=======================  ====================  ====================  ====================

Taken (525ec03): 114 fF with 53, 108 and 222 fF, switches of 87, 178 and
361 fins. The table below gives `signoff sim` runs of 525ec03 (schematic).

=============================  ========  ========  ========  ==========  ========  =============
Condition                      f_high    f_low     Overlap   Band 7 at   Ring at   Sign, top and
                               (GHz)     (GHz)     (%)       mid (GHz)   0.10 V    bottom
                                                                         (GHz)     (GHz/V)
=============================  ========  ========  ========  ==========  ========  =============
ss, -40 °C                     5.263     1.091     46.4      1.308       9.636     1.044, 9.701
ff                             13.27     2.261     75.44     2.913       20.72     1.567, 15.39
ff, 125 °C, 0.665 V            11.68     2.191     73.67     3.221       17.31     2.494, 14.05
=============================  ========  ========  ========  ==========  ========  =============

range_low at ff keeps 24.6% of margin against 6.4% in run E, and the model
bench at ff reads 4.30 to 7.00 MHz, 65.9 deg, 2.978 ps of jitter and a lock
time of 1.408 us, with N = 18 in band 4 at 0.4035 V and 12.76 GHz/V. Band 7
at mid-window at ff keeps 2.9% of margin, the least of this budget.

The five phases seeds do not all reach the window at ss and -40 °C on this
range. Seeds 2 and 5 ran 4.080 and 3.639 GHz at 0.30 V in band 0 against
4.597 GHz nominal (note 1.107), 11 and 21% slow, and seed 5 would need about
5.7 GHz nominal. Private decks at ss and -40 °C put the spread in the
fixed-load bias chain: one sigma of threshold offset on N30, N29 and N12
moves band 0 by 4.1 to 4.4, 4.6 and 5.8%, and on the replica amplifier's
input pair by 1.3%. A trial that made N8, N10 to N13, N29, N30 and the lift
four times larger at the same current densities halved N30's share (2.1%)
but left N12's at 4.9%, and raised band 7 at mid-window at ff to 3.055 GHz,
over 3.0 GHz, so it was not taken. The spread of the bias chain is open
(pending key ring_seed_range).

On 525ec03 the phases bench at ss stopped. Band 0 is now fast enough that
the nominal ring locks 4.5 GHz in band 1 (0.3569 V), and seed 5, kept in
the nominal band, ran 4.4465 GHz at 0.30 V in band 1, short of the target.
The bench now takes each seed's band by the search's own rule from its
rings at mid-window in the nominal band and its neighbours, and relocks
the seed from there (loopparts::seed_band, with unit tests). On 5d2e0ae it read
2.850 ps at ss with seeds 2 and 5 in band 0, the other seeds in band 1 and
lock points from 0.3590 to 0.3951 V (452 CPU-seconds). The duty bench at ss
on 525ec03 read 51.3%, 27 disagreeing decisions and 1.141 ps of spacing at
the trimmed codes, against 51.47%, 29 and 1.110 ps in run E.

1.112 vco bench over its share of the CI time
---------------------------------------------

The tuning sign of note 1.109 and the crossing rows of note 1.111 took the
vco bench from 16.0 CPU-minutes at three corners in run E to 52.6 at five
conditions in run H (the local CI run of 25 December on 8e53b36), and the
whole check to 243.2 CPU-minutes and 42.9 minutes of wall time. At tt the
bench's decks ran 60,000 time points against about 33,000: the ladder
above the window about 15,000, the three bottom ramp decks about 13,000
(each with the 5 ns settling of the reach deck), and band 7 at mid-window
1,600. The frequency guess, still the fit of 24 December, read 19% high
at the ladder's top at ss and -40 °C, so four points ran twice there (vco
bench on 2757e7a).

The cuts below were read in the vco bench at tt and at ss and -40 °C
(`signoff sim` on the cut, at a load near 16, 520 and 580 CPU-seconds):

- The ladder lost its point at vdd - 0.10 V, keeping vdd - 0.20, 0.15, 0.07
  and 0.05 V, so the closing pair is unchanged.
- Band 7's bottom pair runs in one deck, 0.12 V then 0.10 V, the second
  level read 1.5 ns after its 20 mV step.
- Band 0's bottom deck steps at up to 2 ps where the ring is below about
  16 GHz (taken back in part, below).
- The guess falls by exp(-1.5 (vctl - vdd + 0.20)) above vdd - 0.20 V, so no
  ladder point ran twice.

Run I, the local CI run on 53a573a, took 40.6 CPU-minutes for the five vco
runs and 211.8 for the whole check, with 34.8 minutes of wall time. Its
range figures equal run H's within 0.2%. The least gain below the window
moved from 15.39 to 16.85 GHz/V at ff and from 11.38 to 11.49 at tt,
because band 7's two bottom levels now share one deck, whose second level
starts from the first's settled bias.

A reading of the change after run I found that band 0's pair mixed two
decks: 0.12 V from the bottom deck at 2 ps and 0.10 V from the reach deck
at 1 ps with the divider chain. The coarser step reads the faster ring low
by a fixed share, so band 0's gain below the window read 36.96 GHz/V at ff
in run I against 31.36 in run H, where both decks ran at 1 ps. Band 0 now
runs 0.12 V then 0.10 V in one deck at one step, as band 7 does, and the
reach deck gives only the ring's top frequency and the divider's reach.
`signoff sim` runs of that change read band 0's gain below the window at
30.93 GHz/V at ff, 26.95 at ff, 125 °C and 0.665 V, 13.88 at ss and 18.77
at ss and -40 °C, and every row figure as in run I, since band 7 sets the
least gain everywhere (482.8 to 588.9 CPU-seconds a run, four runs side by
side). The whole check was not run again after this change.

Private decks at ss and -40 °C showed that the ramp decks do not settle
fully in 5 ns: band 0 at 0.12 V still fell by 1.1% from 5 to 6 ns, and
band 7 by 0.04%. A start at 0.22 V read within 0.3% of the 0.30 V start's
5 ns figure after 3 ns, which is the next cut named on the pending list;
its operating point was not tried at the other conditions.

The model bench was run at the crossings on 4a37f5f, whose netlists equal
run I's (`signoff sim`, schematic, six runs side by side, model figures
with the oscillator and resistor terms estimated). The table below gives
each ratio's lock point as band, vctl (V) and Kvco (GHz/V), N = 12 to 18,
with the bandwidth and the jitter. Run I gives tt, ss and ff.

====================  =====================  =====================  =====================  =====================  ===========  ========
Condition             N = 12                 N = 14                 N = 16                 N = 18                 Bandwidth    Jitter
                                                                                                                  (MHz)        (ps)
====================  =====================  =====================  =====================  =====================  ===========  ========
tt (run I)            4, 0.4063, 7.69        3, 0.4129, 8.85        3, 0.3649, 12.21       2, 0.3839, 12.83       5.37-6.62    2.80
ss (run I)            3, 0.3664, 7.91        2, 0.3749, 9.32        1, 0.4021, 10.87       1, 0.3565, 11.30       5.65-5.90    2.61
ff (run I)            7, 0.4259, 5.56        6, 0.4051, 9.78        5, 0.4001, 11.99       4, 0.4035, 12.76       4.30-7.00    2.98
ss, -40 °C            2, 0.3386, 7.49        1, 0.3762, 4.06        1, 0.3158, 13.93       0, 0.3585, 5.57        2.25-6.48    6.97
ff, 125 °C, 0.665 V   7, 0.4316, 9.09        7, 0.3766, 9.35        5, 0.4065, 11.35       5, 0.3633, 11.98       5.99-6.76    2.37
ff, R and C at 1.2    3, 0.4205, 11.69       2, 0.4279, 11.92       2, 0.3972, 19.33       1, 0.4207, 17.32       7.68-10.71   2.75
ff, R 1.2, C 0.8      5, 0.4210, 11.65       4, 0.4148, 14.67       3, 0.4230, 14.83       2, 0.4388, 12.05       6.76-9.52    4.06
ss, R and C at 0.8    6, 0.3779, 6.96        5, 0.3622, 7.92        4, 0.3595, 9.11        3, 0.3785, 10.81       4.69-5.41    2.92
tt, R and C at 1.2    3, 0.3870, 9.72        2, 0.3952, 10.95       1, 0.4238, 10.82       1, 0.3840, 14.56       5.77-7.52    2.63
====================  =====================  =====================  =====================  =====================  ===========  ========

The gain at the lock points spans 4.06 to 19.33 GHz/V, against 3.9 to 21.1
before (review finding C11). Three crossings miss rows of the
specification in the model. At ff with the passives at 1.2, and at ff with
R at 1.2 and C at 0.8, the bandwidth reads 10.71 and 9.52 MHz against 8, as
C11 found before these changes (11.4 and 9.94 MHz), and the second reads
4.06 ps of jitter. At ss and -40 °C the bandwidth reads 2.25 MHz against
2.5 at N = 14 and the jitter 6.97 ps, with the oscillator term 6.94 ps and
L(1 MHz) -73.6 dBc/Hz free-running, against 2.52 ps before these changes
(C10). There the lock points moved from the window's bottom up into the
part of the cold curve that is nearly flat above 0.35 V (note 1.107: 3.97
GHz at 0.35 V and 3.79 GHz at 0.40 V), where the swing is small and Kvco
is 4 to 6 GHz/V. The lift of note 1.109 acts only from about vdd - 0.22 V.
These misses stand on the pending list (model_crossings).

The same vco bench at doubled wire loads (cwire 0.30 fF, `signoff sim` on
4a37f5f) read the least gain above the window at 1.041, 1.58 and 2.493
GHz/V at ss and -40 °C, ff and ff at 125 °C and 0.665 V, band 0 at the
window's fast end at 5.261 GHz at ss and -40 °C, and band 7 at mid-window
at 2.91 GHz at ff, within 0.2% of 0.15 fF.
