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

1.3 Singular operating point at the d2s mirror
----------------------------------------------

The d2s mirror node went to NaN in the operating point of every deck that
holds the ring and its loads. The benches set rshunt = 1e9, which gives each
node a 1 GOhm path to ground and removes the singularity. The d2s itself was
not changed.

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
that would judge it is on the pending list.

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

1.11 Whole-core run aborts at a sharp reference edge
----------------------------------------------------

With 15 ps source edges into the kit buffer, the whole transistor core
aborted with "timestep too small" exactly at a falling reference edge, while
the same deck without the duty detector ran (loop bench, transistor run).
The detector alone with the same source did not fail. The cause was not
found. The source edges are now 40 ps, which the kit buffer sharpens, and the
run completes.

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

1.13 Ring benches abort at ss and ff (open)
-------------------------------------------

The vco bench and the loop bench's ring fit abort at ss (the transient's
operating point fails in every deck) and at ff (timestep too small within
the first 0.3 ns). ngspice names xring.xbias.vrep, but that is only the
first node of its list. With ngspice's debug output every node is NaN at the
failure, and vrep itself is quiet. Removing the div2 loads behind the d2s
converters makes both corners run, and a d2s with div2 alone, driven by an
ideal sine, aborts the same way at ff but not at ss. A 0.5 ps step lets the
ff decks run. The NaN comes from the BSIM-CMG evaluation during Newton
iterations on the small d2s and div2 nets, and its cause inside the model
is not found. A div2 that is easier to solve, or a start from uic with
initial conditions on the divider nets, are the routes left to try. Until
then the range rows and the loop rows at ss and ff are on the pending list.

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
