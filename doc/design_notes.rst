.. ==============================================================================
.. design_notes.rst    MOCIR design failures, causes and fixes
.. ==============================================================================

MOCIR design notes
==================

1. Design failures
------------------

Each failure met while building the first cut is listed with its cause and
fix. Runs named "signoff sim" were made with
``signoff sim signoff/mocir.toml BENCH --corner CORNER`` on the tree of that
commit. Block runs were made with plain ngspice decks outside the tree.

1.1 Strike stepped over by the simulator
........................................

The first function run at tt showed VOUT constant to seven digits through both
strikes. ngspice places no breakpoint at the corners of an exp source, so at a
5 ns step limit it stepped over most of the 200 ps pulse. A test on a 1 ohm
load integrated 3.8 fC of the 200 fC. Each strike bench now carries an
unconnected PWL source with corners at every strike, which forces time points
there; the same test then integrated 210 fC.

1.2 Tap ladder switches wired with the wrong pin order
......................................................

The first tap_ladder netlist gave the steering switches as source, drain,
gate, so no current reached the strings and the window was zero at every
code. The kit's MOS subcircuits take drain, gate, source, bulk. With the
order mended, a block run at ss_cold gave 17.8 mV at code 7, 33.3 mV at code
15 and 2.2 mV at code 0 with a 2 uA ideal bias (res_wcs raises the steps by
about 11 %; in the macro the copy current is VREF over R3, so the ratio
cancels).

1.3 Comparators starved by a stopped core
.........................................

With each branch's comparators biased from that branch's own nbias, a core
that stops (a mirror-gate strike, a core slow to start) leaves its own window
comparators without current, and their outputs undefined exactly when its
trip is needed. Each comparator tail is now one 2 uA unit from each branch's
nbias, so a stopped core halves the comparator's current instead of removing
it.

1.4 Transient stops near gate and clock edges
..............................................

The full-circuit transient stopped with "timestep too small", naming the
first Q1 unit of the struck branch's npn array, at a gate or clock edge a
few nanoseconds to microseconds after the first strike. Function runs at tt
(tran 5n, 4.5 us) were made from the same netlist with these options:

.. list-table::
   :header-rows: 1

   * - Options
     - Result
   * - gear, reltol=1e-3, self-heating on
     - stopped at 0.511 us
   * - gear, reltol=1e-3, self-heating off
     - stopped at 0.511 us
   * - gear, reltol=3e-4, self-heating off
     - stopped at 2.135 us, a clock edge
   * - as above with KLU
     - stopped at 2.135 us
   * - as above with rshunt=1e12
     - stopped at 0.522 us, at node clk
   * - gear, reltol=1e-4, KLU
     - stopped at 3.32 us, a clock edge
   * - gear, reltol=1e-4, abstol=1e-11, KLU, itl4=60
     - stopped at 0.527 us, just after the gate opened
   * - as above, itl4=200, chgtol=1e-16
     - reclosed after the first strike, stopped before the second
   * - gear, reltol=1e-4, abstol=1e-11, KLU, itl4=60, itl1=500, tran 1n
     - ran the whole 4.5 us: detection 27.5 and 35.0 ns, reclose 554 and
       511 ns, peak VOUT deviation 1.42 mV
   * - as above, on the strike deck with mismatch sample 3
     - stopped at 0.525 us, at node clk
   * - as above with trtol=20
     - ran through both strikes of the function deck and past the first
       three strikes of the strike deck (stopped by hand to free the cores)

With trtol=20 the function run at tt gave detection 26.4 and 33.1 ns, reclose
501.5 and 519.3 ns and a peak deviation of 1.49 mV, against 27.5, 35.0, 554,
511 and 1.42 with the default trtol. The reclose times differ by most of a
clock period because the re-entry crossing moved past a clock edge; both lie
in the 500 to 562.5 ns window. The configuration keeps gear, reltol=1e-4,
abstol=1e-11, trtol=20, KLU, itl4=60 and itl1=500, with every transient capped
at a 1 ns step. The failures did not follow one node or one setting, so a run
at another corner or sample can still stop; such a run fails its row and is
listed in signoff/pending with what it printed.

The clock and reset pins were driven from 50 ohm into a few fF of gate, a
time constant under a picosecond; they now carry an estimated 50 fF of pin
and wire load (benches/rig.spice). Turning the npn13G2 self-heating off
(selft=0) was tried and reverted: it leaves each unit's thermal node on 1 Gohm
alone, 576 nearly floating nodes, and with KLU the operating point then failed
for 3 of 30 mismatch samples, for tc at ss_cold and for both strike corners.
With self-heating on, the same operating points converged (the kit prints one
NaN temperature warning during the gmin steps).

1.5 Comparison read as a redirect
..................................

The first startup run printed gate states of 0.79 instead of 0 or 1, and the
supply_step count read no edges. In an ngspice control block ``>`` after a
``let`` redirects the output to a file named by the right-hand side, so the
comparison was never made. The decks now use ``gt``, which a check run
confirmed (1 gt 0.5 gives 1, 1 gt 1.5 gives 0).

1.6 Direct solver
.................

At reltol=3e-4 the Sparse solver spent 44 s of a 69 s idle run of 0.5 us
factoring a matrix of 9194 equations. KLU cut the factor time to 1.1 s and
the run to 18 s. KLU without rshunt failed the operating point of the psrr
deck and of 6 of 30 mismatch samples; itl1=500 is set for that.

1.7 Branch mismatch over the limit
..................................

The first mismatch run at tt (signoff sim mismatch, 24 of 30 samples
converged) gave a sigma of vbuf_a - vbuf_b of 6.7 mV, and the full run of
2026-12-24 gave 7.2 mV over the 23 samples whose operating point converged,
against 6 mV. The core outputs alone differed by 6.6 mV sigma and the Q1 VBE
difference by 1.1 mV sigma, so the npn array (about 3.6 mV through a gain of
5) is not the main share. The error amplifier pair (32u/15u) and the PMOS
mirrors (16u/8u) are the next suspects; neither was enlarged in this first
cut, so no attempt at this limit is recorded yet.

In the CI run of section 2.3 (after the restart fix of section 1.8), 28 of the
30 samples converged (samples 1 and 18 failed their operating point, and
sample 12 converged only through ngspice's transient fallback). Over those 28
the printed branch differences have a sample sigma of 5.86 mV, the core
outputs 5.97 mV, the buffers 0.79 mV and the Q1 VBE 1.07 mV; these were
computed from the runs' printed figures, not by signoff, which takes no
sigma while two samples give no value. The 28 do not show the limit met: the
two missing samples could move the sigma either way.

1.8 A core held off does not restart
....................................

The own rows for the second review's first case first held core B off for
8 us through a current into its mirror gate during the 25 us start-up ramp.
In the full run of 2026-12-24 the gates ended open (none closed at tt, one at
ff_hot) with VOUT 750 mV and 274 mV from the branch mean. The case now has its
own deck (benches/skew.sp), which starts from the operating point and so
costs a third of the ramp. A direct tt run of its first form (core B held off
by 20 uA into pg through the operating point and reset, released between 1
and 2 us, run sk2 in the working folder) showed the cause: core B never
restarted. For 8 us after the release its pg sat at 1.024 V, its first-stage
output a1 at 0.665 V and its start-up request high. With the core off, nbias
and with it the amplifier's tail and cascoded sink are off too, so a1 floats
and holds the second-stage PMOS (XMS) on, and XMS outdrives the start-up
pull-down XMU3: a second stable state with the core off. A strike that pulls
pg up, or a brown-out, can leave a core there. XMU9, a weak PMOS from vdda to
a1 gated by the start-up sense node run, now takes a1 to vdda while run is
low, which turns XMS off; once the core conducts, run is high and XMU9 is off.

The same run showed that a stopped core is invisible to the windows: its
unbiased buffer output follows VOUT through the closed gate, so its own
windows and the shared pair see no difference. The skew deck therefore also
judges the two core outputs (own row startup_skew_cores). The deck's operating
point with core B held off did not converge (the sequencer and an unbiased
branch together), so its final form starts with both cores up, stops core B
from 0.1 us while reset holds both gates closed, releases reset at 3 us and
core B at 4 to 5 us. A direct tt run of it with the function deck's step
settings (run sk4) showed core B's output falling to 5 mV and, once
released, rising to 0.24 V by 5.3 us, where ngspice stopped. While core B was
down, its buffer pulled vbuf_b to 0.588 V and VOUT to 0.594 V, 5 mV under
core A, and no gate opened after reset: the shared pair saw 5 mV against its
16 mV window. A dead core thus costs up to about 5 mV at VOUT without being
isolated; this is left for the buffer's bias (section 3).

1.9 Transient stops: what they follow
.....................................

The stops of section 1.4 were looked at again on the function deck at tt, as
written by ``signoff sim signoff/mocir.toml function --corner tt`` and run
directly with ngspice in a working folder outside the tree. On the circuit of
this issue's start, with reltol 1e-3, trtol 20, KLU and a 5 ns step cap, the
run stopped at 0.521404 us, inside the window comparators' regenerative edge
after the first strike. Each change below was made alone:

.. list-table::
   :header-rows: 1

   * - Change
     - Stop
   * - none
     - 0.521404 us
   * - Sparse solver in place of KLU
     - 0.521404 us
   * - abstol 1e-10; abstol 1e-9
     - 0.521404 us; 0.521404 us
   * - rshunt 1e12; rshunt 1e9
     - 0.521404 us; 0.521405 us
   * - noopiter
     - 0.521404 us
   * - both npn arrays replaced by two ideal diodes (diagnostic netlist)
     - 0.521404 us
   * - npn13G2 self-heating off (selft=0); the same with abstol 1e-9
     - 2.5214 us, naming node clk; 0.521404 us
   * - gmin 1e-10; trtol 7; trtol 3
     - 1.375 us; 1.335 us; 0.523 us
   * - 1 ns step cap
     - 3.573 us, after both detections

The device that ngspice names at a stop is the first one in the netlist that
runs its own convergence test (the first Q1 unit, or the diode that replaced
the array), so the name says nothing about the cause. At the 0.521404 us stop
the sequencer's inputs had not yet moved. On the circuit with XMU9 (section
1.8) at reltol 1e-3 and a 5 ns cap the operating point failed; with the
sequencer replaced by two resistors (diagnostic netlist, no gate switching)
the same run went through the whole 4.5 us, its operating point by gmin
stepping, in 26 s of CPU. A window comparator alone driven through its
threshold, and the sequencer alone driven with the strike's trip pattern,
each ran through at a 5 ns cap. So the stops need the sequencer's kit cells
in the circuit together with a fast event (the comparators' edge after a
strike, or a clock edge while the hold counters run). Their cause inside the
sequencer netlist was not found.

What lowers the rate of stops is a smaller step. On the circuit with XMU9 the
function deck at tt stopped as follows (reltol 1e-4 in each):

.. list-table::
   :header-rows: 1

   * - Settings
     - Result
   * - trtol 20, 1 ns cap (the full run's settings)
     - stop at 0.525 us
   * - the same with gmin 1e-10; with cshunt 1e-16; with itl4=200
     - stops at 0.525, 0.525 and 0.524 us
   * - trtol 7, 1 ns cap
     - stop at 2.531 us
   * - trtol 20, 0.5 ns cap
     - stop at 1.240 us
   * - trtol 20, 0.2 ns cap
     - whole 4.5 us, 544 s of CPU
   * - trtol 7, 0.5 ns cap
     - whole 4.5 us, 409 s of CPU

The function deck now uses trtol 7 and a 0.5 ns cap, and
``signoff sim signoff/mocir.toml function --corner tt`` met function_tt at
35.1 ns with them. The longer decks keep trtol 20 and a 1 ns cap, which their
run time allows, and a run that stops fails its row.

The operating point is a second weak spot. Its first Newton iteration meets a
singular matrix at the PSP noise node (NOI) of a device that carries no
current at the all-zero start (the core's mirror load, in a run of the core
alone) and the npn model prints its NaN temperature warning; gmin stepping
then converges. In the full circuit at reltol 1e-3 gmin stepping, source
stepping and the transient operating point all failed for 6 of 30 supply_step
samples at tt; at reltol 1e-4 four of those six converged, and with rshunt
1e10 one did. The configuration therefore keeps reltol 1e-4.

1.10 Tie cells and the operating point
......................................

With the sequencer replaced by two resistors, the operating point of a
supply_step sample at tt whose operating point had failed (sample 6)
converged in 4.5 s by gmin stepping; with the sequencer, gmin stepping,
source stepping and the transient operating point all failed. Each of the
kit's tie cells holds a diode-connected MOS whose node carries no current
(net1 of sg13g2_tiehi, net2 of sg13g2_tielo), a node that ngspice sees as
nearly singular. With the two tie cells replaced by the rails, sample 6
converged, and over the 30 samples at tt 4 operating points failed against
6 with the tie cells. Nodesets of the sequencer's reset state on top of that
left 4 and 5 of 30 failing. But the function run at tt, which the tie cells'
netlist carries through both strikes, then stopped at 2.532 us, and
function_tt must be met; the tie cells were kept. With stops that move with
any change of the netlist (section 1.9), the operating point failures stay
listed as such.

1.11 Two operating points at ss_cold
....................................

The tc deck's operating point at ss_cold fails, as in the first full run.
Two direct runs of that deck converged: one with rshunt 1e10 (10 Gohm from
every node to ground), which gave a box TC of 15.9 ppm/C, and one with
nodesets of the sequencer's reset state, which gave 27.5 ppm/C. Their VOUT
differed by 6 mV at -30 C (0.6089 against 0.6027 V), with both cores equal
within each run, so at ss_cold the simulator finds more than one state of
the cores. Which one a part takes was not found; neither change was kept, and
tc_box and psrr_10k stay listed with their failed ss_cold operating point.

1.12 Figures printed from runs that stopped
...........................................

The CI run of commit 1c646a5 showed the decks printing figures from runs that
had not reached their end: the startup run at ss_cold, stopped at 12.19 us,
printed a settle time of 11.96 us and both gates closed; the skew runs at tt
and ss_cold printed both gates closed at their stop; the supply_step runs
whose operating point failed printed no false isolation (the count kept its
start value of 0); and the function run at ss_cold, stopped before its
second strike, printed the first strike's detection as the worst of two.
signoff took no value from any of them, since ngspice reported each stop,
but a reader of the run log would have. The startup deck also printed the
cores' settle times in seconds under a name in microseconds, and took a
settle time of 0 when a core's crossing was not found.

Fix: every transient deck (function, strike, startup, skew, supply_step,
supply) reads the last time point, and a run that ended early prints only
``stopped_at_us``. The function deck prints the worst detection only when
both strikes opened the gate, and the startup deck the worst settle time
only when both cores' crossings were found, each in microseconds. The
supply_step and function decks were run at tt after the change (signoff
sim), with the same figures for the runs that went through and
``stopped_at_us = 0`` for the six whose operating point failed.

1.13 Sequencer as event-driven logic
....................................

The transient stops of sections 1.4 and 1.9 needed the sequencer's kit cells
in the circuit. Every full-circuit deck now runs the sequencer's gate-level
netlist in Icarus through d_cosim (benches/seq_cosim.spice), on copies of
the kit's cell models with their timing checks removed
(scripts/gen_cell_models.py), with a kit sg13g2_buf_1 as transistors at
every pin, adc and dac bridges of 10 ps and 50 ps between, and the clock as
a d_source edge file whose edges sit at the midpoints of the analog clock's
(scripts/gen_clock.py). An unknown logic output drives its pin low, the
reset state of the gates. ngspice lowers the truncation tolerance to 1 for
XSPICE devices unless ``xtrtol`` is set, so each transient deck sets it to
its former trtol. The supply bench keeps the all-transistor sequencer,
whose VDDD current counts, and ``make function-transistor`` runs the
function deck with it.

In the signoff run of the tree of this change (a copy, 4 cores,
2026-12-24) every transient of every bench reached its end, where the CI
run of section 2.3 had 16 runs stop. The two sequencer views agree:

.. list-table::
   :header-rows: 1

   * - Run
     - Detection
     - Reclose (raising, lowering)
     - Peak VOUT deviation
   * - function, tt, event-driven
     - 34.84 ns
     - 557.8, 513.2 ns
     - 1.414 mV
   * - function, tt, kit transistors (make function-transistor)
     - 35.15 ns
     - 558.2, 514.1 ns
     - 1.412 mV
   * - function, ss_cold, event-driven
     - 40.28 ns
     - 504.3, 534.8 ns
     - 1.257 mV
   * - function, ss_cold, kit transistors
     - 40.85 ns
     - 505.2, 536.0 ns
     - 1.256 mV

1.14 Operating points that still fail
.....................................

With the event-driven sequencer 1 of 30 mismatch samples and 8 of 90
supply_step samples (tt 1, ss_cold 3, ff_hot 4) still fail their operating
point at the CI's seeds. Every failing log names a node of branch B's tap
ladder as singular first (a steering-tree node, a string node, the internal
node of an rppd unit or the noise node of a tree switch), and the npn13G2
model then reports a NaN temperature. At the all-zero start every npn13G2
carries no current, where its self-heating gives NaN, and the steering
tree's inner nodes are reached only through off channels, to which the
OSDI MOS model adds no gmin. With the two trees removed from a failing
deck's netlist (diagnostic, code 7 hard-wired) its operating point
converged. The outcome of the other failing cases flips with any small
change, which is why no option was kept:

.. list-table::
   :header-rows: 1

   * - Change on failing decks (operating point only)
     - Result
   * - nodesets of the cores, buffers and VOUT in the full rig
     - 30 of 30 mismatch samples converged, but tc at tt, psrr at ss_cold,
       function at ff_hot, supply and 9 supply_step samples then failed;
       removed
   * - rshunt 1e12
     - mismatch sample 3 converged, function and skew at ff_hot failed, and
       VOUT moved by 46 uV through the npn thermal nodes
   * - Sparse solver; reltol 1e-3; abstol 1e-12
     - each converged the two cases tried
   * - gmin 1e-10; gminsteps 50; noopiter; itl1 2000
     - failed

The fix that this points to is in the circuit: a tap select that leaves no
node between off switches, and a start with current in the npn units. The
tap select was changed (section 1.15); the start with current in the npn
units came as nodesets of the core's running levels (section 1.21).

1.15 Tap select without a switch tree
.....................................

The steering trees of the tap ladder left 28 nodes between off switches at
the all-zero start, and these were the first singular nodes of the failing
operating points (section 1.14). The ladder now has eight 1 kohm units a
string, with the copy current entering at the far end, and the current comes
from 0.25 uA units: an always-on unit and binary groups of 1, 2, 4 and 8
units, each group steered by a switch pair either into its string or to a
rail. One switch of each pair conducts for every code, so no node is left
between off switches, and the ladder draws the same current at every code.
All unit mirrors are 8 um long, because at 2 um the NMOS units in weak
inversion ran 25 % above their diode.

Block runs of the ladder alone at tt (vbuf 0.6 V, 2 uA into an nbias diode)
gave these window half-widths:

.. list-table::
   :header-rows: 1

   * - WCODE
     - Nominal
     - Upper
     - Lower
   * - 0
     - 2 mV
     - 2.32 mV
     - 2.61 mV
   * - 7
     - 16 mV
     - 18.55 mV
     - 20.72 mV
   * - 15
     - 32 mV
     - 37.09 mV
     - 41.15 mV

In the first cut's ladder at code 7 (operating point of mismatch sample 1
at tt) the lower string's tap sat 16.2 mV below vbuf and the upper string
rose 2.49 mV a unit, about 19.9 mV over its eight. The common 16 % comes from the nbias copy XMN1, whose
drain sits 0.47 V above its diode's. The lower string carries a second
mirror.

With this ladder the operating points of 8 of the 9 samples that had failed
in the run of section 1.13 converged (the same decks with only the ladder
changed); the one left (supply_step, tt, sample 22) names the isolation
switch's middle node as singular first, beside the internal node of its
50 kohm rppd.

1.16 Running flags and the both-open release
............................................

The sequencer takes each core's running flag (ok) and opens a branch whose
core is down while the other's runs, whatever the windows say; with both
flags low both gates stay closed. If both gates stay open for 64 CLK
cycles, a one-cycle release closes both except a dead branch, and the rules
start again. A first form, which cleared the isolation flop's D input, did
not close anything, because the asynchronous set of each branch stayed
asserted while the other branch was open. A gate-level run of the
synthesised netlist in Icarus (a scratch testbench, not part of the tree)
then showed each rule: reclose 570 ns after re-entry, a dead core's branch
open at once and reclosed 580 ns after its flag returned, both dead keeping
both closed, the release between 3.9 and 4.1 us with both open, and, with
B dead, A reopening after the release while its trip stayed high. The
logic bench of a later issue takes over these cases.

The skew bench holds each core down in turn from before reset to 7 us.
At tt (signoff sim) the held branch was isolated after reset and the live
one stayed connected for both branches, VOUT was 1.23 mV from the live
branch at 6.9 us, and both gates ended closed with VOUT 0.72 mV from the
branch mean. The held core took 5.6 us from the start of its release to be
back within 1 %, against the 1 us that the plan asks of a restart.

1.17 Buffer gain margin
.......................

The buffer loop had 7.7 dB of gain margin at every corner against the 10 dB
that the review asks for (finding L6). The stability deck now breaks the
buffer loop and, through the new pin cm, the inner loop at the Miller
capacitor, counts every 0 dB crossing and takes the worst gain margin over
every crossing of the negative real axis. The attempts below were block
runs of the stability deck (signoff sim, schematic), each against the first
cut's buffer.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain margin tt, ss_cold, ff_hot
     - Other figures
     - Outcome
   * - first cut (XM2 carries the pair's current only)
     - 7.67, 7.71, 7.39 dB
     - PM 68.5, 65.3, 66.9 deg; GBW 8.3, 7.5, 7.9 MHz
     - the pole at cp sits about 1.45 times the GBW
   * - 1: XM8 longer, 100 fF on x, wider cascodes, 2 uA sinks at cp and
       cn (tt only)
     - 6.1 to 9.8 dB
     - sinks gave 9.8 dB at 7.0 MHz
     - not kept
   * - 2: sinks of about 6 uA into cp and cn, tail 8 uA, mirror 24u/3u
       ng=4, XM15 40u/1u (about 34 uA)
     - 11.55, 12.43, 10.53 dB, one crossing
     - PM 58.5, 60.9, 55.2 deg; slew 2.8 V/us at ss_cold; offset 0.74 mV a
       buffer over 25 samples
     - met in block runs, reverted after the macro run below
   * - 3: Miller capacitor 34 um and 38 um square (about 1.8 and 2.1 pF,
       first cut's buffer otherwise; signoff sim of the stability deck on
       copies of the tree with the nodesets, 2026-12-25)
     - 8.15, 8.19, 7.88 dB; 8.58, 8.58, 8.35 dB; one crossing
     - GBW 6.2, 5.6, 5.8 MHz and 4.9, 4.5, 4.6 MHz; PM 75 to 83 deg
     - not kept: the phase crossover falls with the GBW, as the capacitor
       also loads cp, so 0.9 dB of margin cost half the GBW

With attempt 2 in the macro (signoff run on a copy, 6 cores, 2026-12-24)
the branch mismatch rose to 6.57 mV against 6, the ff_hot stability
operating point failed, the skew rows failed at tt and ff_hot (VOUT 10 to
20 mV from the branch mean at the end) and the buffer step run at tt
stopped at 2.89 us. The buffer of the first cut is kept, with the Miller
capacitor's plate on pin cm, and the gain margin rows stay listed.

1.18 Strike bench with settled strikes
......................................

The strike bench now strikes vinit, pg, a1 and nbias of the struck branch,
each raised then lowered, 9 us apart (benches/strike_rig.spice, sources
from scripts/gen_strikes.py). Each strike is judged against VOUT just
before it, must meet the struck gate closed and VOUT within 0.5 mV of the
previous strike's level, and prints its peak, the time VOUT takes to come
back within 1 mV, the time the core takes to come back within 1 % and
whether its running flag fell. A run with an unsettled strike, or a core or
VOUT that does not come back, prints no peak. The four nodes are not yet
the sweep's worst: the sweep deck (strike_sweep) exists but was not run.

At 4 us spacing (tt, signoff sim) VOUT was still 1.2 to 2.6 mV away at the
next strike after a vinit strike, because vinit returns through R3 and its
6 pF filter; at 9 us every strike at tt and ff_hot met a settled circuit,
with VOUT back within 1 mV 3.7 to 5.5 us after a vinit strike.

At ss_cold the operating point fell back to ngspice's transient operating
point, which reported success but left the d_source clock unknown (every
clock event read Uu in an event print), so no gate ever reclosed and the
deck printed seven unsettled strikes. The same failure is possible in any
deck whose operating point falls back to the transient method.

1.19 Revised core in block runs
...............................

A revised bgr_core was built in block runs outside the macro (signoff sim
of own core decks, schematic, 2026-12-24), as the first attempt at the
branch mismatch margin (finding L3): Q1 of 128 Nx = 1 and Q2 of 128 Nx = 8
units, mirrors 20u/13u, pair 48u/20u, load 20u/12u, R0 2 um wide, R1 to
R3 1 um wide, core current 1.2 times the first cut's. Over 30 samples its
buffered branch difference was 4.10 mV (npn 3.10, amplifier 1.40, mirrors
1.07 mV). Core phase margin was 66.4, 60.0 and 58.0 deg, loop gain at
10 kHz 32.2, 34.1 and 29.4 dB against the 40 dB aim, box TC 33.3, 25.8
and 33.8 ppm/C, start-up settling 13.3, 17.6 and 13.3 us, and a stopped
core's flag was back 0.24 to 0.27 us after release, with vinit back within
1 % after 5.7 to 5.9 us. Its operating point at ss_cold needed nodesets in
every deck and did not converge with a buffer attached, so it was not
brought into the macro in this change.

1.20 Drawn core
...............

layout/bgr_core.py draws bgr_core with the kit's PCells and no router
(535 x 245 um). The npn array holds 128 Q1 units (Nx = 1) and 128 Q2 units
(Nx = 8) in alternating columns, so both centroids fall on the array's
centre, inside a ring of 180 dummy units tied to vss. R0 to R3 are
interdigitated even counts of 0.5 um rppd stripes with dummies, the input
pair is a cross-coupled quad, the mirror legs and loads are interdigitated
with dummies, and ptap strips run under every third array row and beside
the MOS rows. It was drawn and matched against a schematic with the first
cut's sizes and the 128 + 128 array, without the estimated wire loads.

Checks run on it (build/gds, 2026-12-24): the kit's KLayout DRC (main,
maximal and antenna decks, no density) found no error; the own kit-rule
check (scripts/kit_rules.py) finds every N+ area within 18.4 um of a tie
against 20 um and the closest space beside a wide line 0.275 um on Metal1
against 0.22 um; and signoff's LVS matched it against that schematic
(292 devices, 6 ports), with the core output at 0.579, 0.587 and 0.573 V
on the extracted netlist at tt, ss_cold and ff_hot.

The tree's schematic still has the first cut's 32 + 256 array and now the
running flag and its port ok, which the layout lacks, so in this tree LVS,
extraction and the layout's row fail and stand in signoff/pending. The
estimated wire loads were removed from the schematic, since the block is
drawn. The extracted core is not yet in the full-circuit benches: its
shorted dummy npn13G2 carry no current, where their self-heating gives NaN
and the DC operating point fails, so the layout's own deck reads the core
after a 40 us start-up transient instead.

While writing the kit-rule check, the kit's deck was found not to flag two
wide lines too close to each other (two 0.31 um Metal1 lines 0.21 um apart,
two lines over 10 um wide 0.54 um apart): it checks each wide line against
its own metal with shielding, so the line's own edge hides the neighbour.
The own check runs without shielding and counts such a pair.

1.21 Operating points from a running start
..........................................

At the commit before this change 10 of the 159 runs of a signoff run had
no operating point (tc and psrr at ss_cold, mismatch sample 16 and 7 of 90
supply_step samples; CI run of that commit). When gmin and source stepping
fail, ngspice names the first npn13G2 unit (xq1_0) as the device in
trouble. Block runs of the core (plain ngspice, 2026-12-24) showed that this
names the device but not a cause: with the kit's VBIC npn swapped for a
plain Gummel-Poon npn, or for a VBIC model card holding the kit's own
parameters, the same operating point converged, while the kit's subcircuit
copied unchanged failed, so the outcome followed the Newton path rather
than a parameter. The nodes reported singular on the way are the PSP noise
nodes of off MOS devices (the kit's PSP model adds no gmin there), inner
nodes of rppd units and, with both gates open, VOUT between the two
transmission gates.

The table below gives the trials, each counted over the decks of the same
159 runs (the decks that a signoff run writes, with the operating point
alone where the deck is a transient, ac or dc run; the tc decks whole).

.. list-table::
   :header-rows: 1

   * - Change
     - Runs with no operating point (of 159)
     - Run
   * - none (commit before this change)
     - 10: tc and psrr at ss_cold, mismatch 16, supply_step 7
     - CI run of that commit
   * - npn13G2 self-heating off (selft=0)
     - 10: stability and psrr at ff_hot, mismatch 10 (ngspice still in its
       transient fallback after 30 minutes), supply_step 7; tc met at all
       three corners
     - signoff run on a copy, 8 cores, 2026-12-24
   * - selft=0 and nodesets of the core's running levels (vinit, leg1,
       leg2, q2, pg, a1, load, tail)
     - 6, all supply_step (tt 25, ss_cold 2, 7, 25, 28, ff_hot 15)
     - operating points of those decks, ngspice 45, 2026-12-25
   * - the same, signoff run of the tree of this change
     - 4, all supply_step (tt 25, ss_cold 2, 7, 28), and ss_cold 25
       converged only through the transient fallback; tc_box, psrr_10k and
       branch_mismatch_sigma now take a value at every corner and sample
     - signoff run on a copy, 8 cores, 2026-12-25
   * - as above, with nodesets of VOUT and both vbuf at the top level
     - supply_step decks only: 10 of 90
     - operating points of those decks, 2026-12-25
   * - as above, with rshunt 1e12 in place of the top-level nodesets
     - supply_step decks only: 5 of 90 (tt 2, 9, 11, ff_hot 6, 22)
     - as above
   * - as above, with nodesets of all 237 named analog nodes of the full
       circuit at their tt levels
     - every deck stopped: with KLU ngspice cannot place a nodeset on a
       node that has no matrix entry of its own
     - as above
   * - as above, with nodesets of the buffer's inner nodes as well
     - 10, all supply_step, and 9 more that converged only through the
       transient fallback (function, skew and strike at ff_hot)
     - as above
   * - the same nodesets with the array's self-heating on
     - 26 (mismatch 8, psrr at ff_hot, stability at ss_cold, supply_step
       16), and tc at ff_hot reached a wrong state through the transient
       fallback (box TC 101 ppm/C)
     - as above
   * - optran 0 0 0 1n 20u 0 (transient start, 1 ns steps, 20 us)
     - converged on every failing case tried, at 2 to 3 minutes each, and
       2.4 mV off when run for less than 20 us; ngspice's default 100 ns
       step failed
     - block runs, 2026-12-24

The nodesets only start the Newton iteration at the running state and are
released before it converges, so the operating point found is the
circuit's own. They are kept in bgr_core, with selft=0 on the array units:
a unit carries about 50 nA at 0.7 V and heats by under 1 mK, and its
thermal node gave NaN at the all-zero start (section 1.14). The supply_step
samples that still fail differ from the mismatch decks of the same seeds
only in the reset source's 50 ohm and the supplies' ramp sources, which
leave the operating point the same, so their failures still follow the
Newton path. The nodesets give the core's levels at tt; at ff_hot
pg sits at 0.84 V and leg1 lower, and the iteration still found them.

A DC temperature sweep from -40 C upwards lost a running core's state in
block runs of a revised core (core alone), while the sweep from 125 C
downwards held it; the tc deck's sweep from -40 C held the state at every
corner in the runs of this change.

1.22 Revised core in the macro
..............................

The revised cores below were tried in the full circuit (signoff sim of
benches on copies of the tree, npn units with selft=0); the first two on
2026-12-24 without the nodesets of section 1.21, the others on 2026-12-25
with them. None was kept; the macro keeps the first cut's core, which
section 1.27 draws.

.. list-table::
   :header-rows: 1

   * - Core
     - Figures in the macro
     - Outcome
   * - revised core of section 1.19 (128 + 128 array, larger pair and
       mirrors, a ratioed start-up gate on vinit)
     - function at tt 25.6 ns; core phase margin 66.1 deg at tt; buffer
       gain margin 7.3 and 7.0 dB at tt and ff_hot; psrr 58.4 and
       41.4 dB at tt and ff_hot; tc 31.8 ppm/C at ff_hot; tc at tt and
       every operating point at ss_cold failed; mismatch 27 of 30
       converged, sigma 3.75 mV
     - rejected: a DC temperature sweep at ss shows a second state, in
       which the start-up gate (trip about 0.43 V on vinit) turns on with
       rising temperature and pulls vinit from 0.605 V at -40 C to 0.368 V
       at 125 C
   * - first cut's devices with the 128 + 128 array, R1 and R2 600 um,
       R3 345 um (box TC of the core alone 25.5, 28.7 and 28.9 ppm/C;
       vinit 0.599 V at tt)
     - tc 27.4 and 31.1 ppm/C at tt and ff_hot (sweep from 125 C down,
       rshunt 1e12); psrr 59.6 and 54.1 dB; core phase margin 56.8 and
       48.3 deg; buffer gain margin 7.41 and 7.08 dB; function at tt
       32.4 ns; every operating point at ss_cold failed and 6 of 30
       mismatch samples failed
     - not kept while its operating points fail
   * - the same core with nodesets at its own levels (leg1 and leg2
       0.55 V, q2 0.49 V, tail 0.36 V; vinit, pg, a1 and load as in section
       1.21)
     - operating points of 52 of the 159 decks of section 1.21: 9 failed
       (buffer_step at all three corners, 5 mismatch samples, stability at
       ss_cold) and 8 converged only through the transient fallback; the
       first cut's core with its nodesets had none of either on the same
       decks
     - not kept; the rest of the decks were not run
   * - first cut's array, pair, load and mirrors at twice their area and
       the same W/L (pair 45u/21u, load 22.6u/8.5u, mirrors 22.6u/11.3u),
       Miller capacitor 68 um square and RZ 120 um to hold the loop
     - core phase margin 60.5, 50.3 and 50.4 deg (16.4 deg before the
       compensation change); mismatch sigma 4.65 mV over CI's samples,
       5.64 mV over the second draw, 5.36 mV over both (58 of 60 samples,
       4 only through the transient fallback and sample 19 still in it
       after 15 minutes); the npn share (Q1 VBE difference 1.06 mV, times
       R3/R0 of 4.8) is most of what is left
     - not kept while its operating points fail more often than the
       first cut's (signoff sim of stability and mismatch on copies,
       2026-12-25)
   * - 128 + 128 array at the first cut's current density: core current
       four times the first cut's, R0 to R3 a quarter of their length,
       mirrors 64u/8u
     - tc at ss_cold 77.8 ppm/C and ff_hot 22.3 ppm/C before R1 was tuned;
       core phase margin 51.3 deg at tt and 42.9 deg at ff_hot; the
       operating points of tc at tt and stability at ss_cold failed with
       the nodesets of section 1.21
     - not kept (signoff sim of tc and stability on a copy, 2026-12-25)

1.23 Both gates open in mixed mode
..................................

The 64-cycle release of section 1.16 now has a mixed-mode case
(benches/both_open.sp, rows both_open_reached, both_open_release and
both_open_closed at tt). 0.3 uA pushed into R3 moves a core output by about
55 mV; A is pushed up from 1 us and B down from 1.5 us, so A opens at once
and B opens while A is open, both trips and diff stay high, and no window
rule closes either gate. Both pushes hold until 7.5 us. In the signoff run
of this change (a copy, 8 cores, 2026-12-25) both gates were open together,
both closed 63.9 CLK cycles after B opened and stayed closed while the
pushes held, and VOUT ended 1.78 mV from the branch mean in the first run of
the deck (signoff sim at tt, 2026-12-24).

1.24 Planted circuit fault
..........................

The first planted circuit fault (tests/cases/faults/ugbuf_miller_typo.patch,
a [[fault]] entry guarding buffer_loop_pm) types the buffer's Miller
capacitor as 2.9 um square instead of 29 um, about 13 fF instead of
1.3 pF, with the line's comment left as it was. In the signoff run of the
tree with the self-heating change alone (section 1.21, second row) signoff
refused the entry, because buffer_loop_pm had no value at ff_hot without
the fault, so the fault could catch nothing. With the nodesets the row
holds at every corner, and the patched copy failed it with a buffer phase
margin of -49.0 to -66.2 deg over the three corners (signoff run of this
change, faults group, 24 s).

1.25 Planted layout fault
.........................

The planted layout fault (tests/cases/faults/array_ties_sparse.patch, a
[[fault]] entry of the drawn core's configuration) spaces the npn array's
tie strips every eighth row instead of every third. The kit's KLayout deck
passed the patched drawing (signoff run of the drawn core's drc group on a
patched copy, 2026-12-25), so the entry runs the own kit-rule check, which
make layout now runs on every make: on the patched copy of the drawing of
section 1.27 it found 80 places beyond the LU.b reach, the worst N+ area
26.5 um from a tie against 20 um, and printed its new failure line on
stderr (signoff run of the drawn core's configuration on a copy,
2026-12-25). With the earlier 128 + 128 array it found 72, and ties every
sixth row would still have passed there, at 19.4 um.

1.26 One branch through the supply step
.......................................

The make target supply-step-branch runs one branch with its gate closed
into the hold capacitor, with no sequencer and no second branch, through
the supply_step deck's edges (benches/supply_step_branch.sp), and prints
for each edge the largest move of vinit and of the buffer's own error (vbuf
less vinit) over the 0.6 us after it. The plan gives 4 mV of core and 3 mV
of buffer per edge. The table below gives the run of 2026-12-25 (make
supply-step-branch on a copy of the tree). At ff_hot vdd is already
1.32 V, so its first edge has no height; at ss_cold the last one has none.

.. list-table::
   :header-rows: 1

   * - Corner
     - Core, up / down / back (mV)
     - Buffer's own error, up / down / back (mV)
   * - tt
     - 1.93 / 3.91 / 2.25
     - 1.51 / 1.79 / 1.71
   * - ss_cold
     - 3.26 / 3.80 / 0.66
     - 1.61 / 1.72 / 0.00
   * - ff_hot
     - 0.00 / 4.44 / 4.88
     - 0.00 / 3.02 / 2.86

At ff_hot the core misses its 4 mV share on the falling and returning edges
and the buffer its 3 mV share on the falling edge; nothing was changed for
it, and the misses are listed in signoff/pending as own targets of the
plan. The false_isolations row, which the budget serves, held in every
supply_step sample that converged.

1.27 Drawn core with the macro's array
......................................

The drawn core now holds the macro's core: the first cut's array of 32 Q1
and 256 Q2 units (Nx = 1, two Q1 spread through each row of 16 Q2), R3 of
321 um, and the running flag's two inverters with the port ok on Metal3,
which a block run of the drawing (2026-12-24) added beside a 128 + 128
array. The array's dummies now short collector, base and emitter to vdda:
extraction writes no selft, so every extracted npn13G2 carries the kit's
self-heating, and in that block run the extracted core's plain operating
point failed at tt with the dummies on vss. The signoff run of the drawn
core's configuration (a copy of this change, 2026-12-25) found no kit DRC
error, matched the layout against the schematic, and read the extracted
core's output after its 40 us start at 0.6005, 0.6037 and 0.6000 V at tt,
ss_cold and ff_hot (as the 2-core CI run of d9c5bc3 printed them; an
earlier copy of this note had tt and ff_hot the other way round); the own kit-rule check found every N+ area within
18.4 um of a tie and the closest space beside a wide line 0.275 um against
0.22 um. The drawing is 135 200 um2. At this point the
full-circuit benches still simulated the schematic, as the extracted
netlist holds neither the array's selft=0 nor the core's nodesets of
section 1.21; section 1.32 adds both and puts it in every bench.

1.28 Window codes
.................

make window-codes ran the function deck (a 200 fC strike on branch A's
vinit raised at 0.5 us and lowered at 2.5 us, run to 4.5 us) at every
window code at tt and ss_cold, on a copy of the tree of section 1.21
(2026-12-25). Before the strike both gates were closed at every code whose
operating point converged, so nothing tripped without a strike. The table
below gives, per code, the strike-to-isolation time of the slower strike,
the time from the branch's return into its window to the gate's reclose,
and the peak VOUT move; "open" marks a gate still open at the end of the
run, "no op" a run whose operating point fell back to ngspice's transient
method, which leaves the clock unknown (section 1.18).

.. list-table::
   :header-rows: 1

   * - Code (W)
     - tt: isolation, reclose after return, peak
     - ss_cold: isolation, reclose after return, peak
   * - 0 to 2 (2 to 6 mV)
     - isolated; open
     - isolated; open
   * - 3 (8 mV)
     - 20.5 ns; 512 and 549 ns; 0.35 mV
     - first strike isolated, gate reclosed 514 ns after a return at
       3.93 us; the second strike met the gate open
   * - 4 (10 mV)
     - no op
     - no op
   * - 5 (12 mV)
     - 24.9 ns; 533 and 535 ns; 1.15 mV
     - 28.3 ns; 521 and 530 ns; 0.78 mV
   * - 6 (14 mV)
     - 27.9 ns; 504 and 520 ns; 1.53 mV
     - 32.3 ns; 532 and 539 ns; 1.13 mV
   * - 7 (16 mV)
     - 32.1 ns; 522 and 544 ns; 1.80 mV
     - 38.2 ns; 507 and 531 ns; 1.50 mV
   * - 8 (18 mV)
     - 38.8 ns; 522 and 546 ns; 2.09 mV
     - 48.7 ns; 532 and 547 ns; 1.76 mV
   * - 9 (20 mV)
     - 54.5 ns; 511 and 539 ns; 2.40 mV
     - no op
   * - 10 (22 mV)
     - not isolated; 4.98 mV
     - raised strike isolated in 50.7 ns and reclosed 505 ns after its
       return, lowered strike not isolated; 2.50 mV
   * - 11 to 15 (24 to 32 mV)
     - not isolated; under 5.0 mV
     - not isolated; under 4.4 mV

A 200 fC vinit strike is isolated and its gate recloses at codes 3 and 5
to 9 at tt and 5 to 8 at ss_cold; isolation stays within the
specification's 50 ns up to code 8. At codes 0 to 2 the struck branch had
not come back inside its window 4 us after the first strike, so its gate
stayed open to the end of the run; whether a healthy branch stays isolated
there for good was not run, and these codes, with the three runs that had
no operating point, stay listed in signoff/pending.

1.29 Crossings
..............

make crossings ran tc, psrr, stability, function and supply_step_branch at
the six crossing corners of signoff/crossings.toml on a copy of the tree
(2026-12-25): ss_hot (ss, 1.08 V, 125 C, wcs passives), ff_cold (ff,
1.32 V, -40 C, bcs), ss_cold_bcs and ff_hot_wcs (MOS and passives from
opposite corners), and vdda_low and vdda_high (tt, VDDA 1.08 V with VDDD
1.32 V and the reverse). tc sweeps -40 to 125 C, so its ss_hot and ff_cold
runs repeat ss_cold and ff_hot. The table below gives what missed a limit
or gave no value; every other figure of these benches met its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss or no value
   * - ss_hot
     - psrr_10k 34.4 dB against 40; function isolation 55.0 ns against 50;
       one branch's core moved 5.07 mV and the buffer's own error 4.33 mV
       on a supply edge against the plan's 4 and 3 mV
   * - ff_cold
     - core loop phase margin 43.9 deg against 45 (buffer gain margin
       6.6 dB); the function deck had no operating point
   * - ss_cold_bcs
     - the stability deck had no operating point; core 4.02 mV on a
       supply edge
   * - ff_hot_wcs
     - tc_box 52.2 ppm/C against 50; function isolation 54.7 ns against 50
       on the raised strike, and the lowered strike was not isolated (VOUT
       moved 2.6 mV); core 4.64 mV and buffer's own error 3.87 mV on a
       supply edge
   * - vdda_low
     - core 4.09 mV on a supply edge; the function deck isolated both
       strikes in 30.4 ns and reclosed them, with no trip before them
   * - vdda_high
     - core 4.05 mV on a supply edge; function 34.4 ns, both reclosed

With the supplies 0.24 V apart both ways (finding L8) nothing tripped
without a strike and the sequencer's interface worked. The slow corner at
125 C and the fast one at -40 C miss rows of the specification; no block
was mended for them in this change, and the misses are listed in
signoff/pending.

1.30 A second draw of mismatch samples
......................................

The mismatch bench was run over 60 samples at tt (signoff sim with
--samples 60 on a copy of the tree of section 1.21, 2026-12-25); samples
1 to 30 are CI's, 31 to 60 a second draw. Every operating point converged,
sample 38 only through the transient fallback. The sigma of the buffered
branch difference was 5.42 mV over CI's 30 samples, 6.52 mV over the
second 30 and 6.13 mV over all 60, against the specification's 6 mV, so
the row meets its limit at CI's seeds by the luck of the draw: with 30
samples a sigma is known to about 13 %. The revised core of finding L3,
which the plan sizes for 4.1 mV, is what this needs; it stays listed
(section 1.22).

The supply_step bench was run the same way over 60 samples at each corner.
CI's samples gave the four failed operating points of section 1.21; the
second draw gave two more (ss_cold 34 and 53) and one that converged only
through the transient fallback (ff_hot 39). None of the 174 runs that
converged showed a false isolation; the largest branch difference during
the edges was 18.6 mV, at ff_hot.

1.31 Strike sweep
.................

make strike-sweep struck each of the 15 nodes of the core and buffer with
200 fC, raised then lowered, on each branch at tt, ss_cold and ff_hot: 90
runs on a copy of the tree of section 1.21 (2026-12-25, about 45 minutes on
8 cores). Every strike met a settled circuit and every VOUT and core came
back. The table below gives, for each node, the larger peak VOUT move over
both signs and both branches, and the longer time for VOUT to come back
within 1 mV (0.0 where it was back within 0.05 us or never left).

.. list-table::
   :header-rows: 1

   * - Node
     - tt: peak (mV), VOUT back within 1 mV (us)
     - ss_cold
     - ff_hot
   * - vinit
     - 1.93, 4.5
     - 1.75, 5.4
     - 1.87, 3.7
   * - pg
     - 0.86, 0.0
     - 0.57, 0.0
     - 1.37, 0.7
   * - a1
     - 1.89, 5.7
     - 2.06, 6.7; core stopped, back in 3.4 us
     - 2.03, 4.9
   * - load
     - 1.87, 4.9
     - 2.26, 5.8
     - 1.73, 4.4
   * - tail
     - 1.20, 2.2
     - 1.21, 2.7
     - 1.52, 2.1
   * - leg1
     - 1.67, 4.7
     - 1.66, 6.7
     - 1.76, 3.5
   * - leg2
     - 1.88, 4.9
     - 1.89, 6.0
     - 1.59, 3.9
   * - zero
     - 1.39, 2.6
     - 1.02, 1.9
     - 2.30, 2.9
   * - sink
     - 0.37, 0.0
     - 0.21, 0.0
     - 0.59, 0.0
   * - casc
     - 0.43, 0.0
     - 0.30, 0.0
     - 0.53, 0.0
   * - nbias
     - 1.36, 0.0
     - 1.40, 0.0
     - 1.55, 2.0
   * - pg_filt
     - 1.63, 4.2
     - 1.23, 4.2
     - 2.98, 4.1
   * - x
     - 0.63, 0.0
     - 0.43, 0.0
     - 0.90, 0.0
   * - cp
     - 0.60, 0.0
     - 0.40, 0.0
     - 0.86, 0.0
   * - out
     - 0.45, 0.0
     - 0.37, 0.0
     - 0.52, 0.0

The two branches agree within 0.4 mV. Every peak is under 3 mV against the
specification's 10 mV. The only strike that stopped a core was a1 at
ss_cold, raised, on either branch: its running flag fell, and the core was
back within 1 % 3.4 us after the strike. Besides vinit, the worst nodes are
pg_filt (2.98 mV at ff_hot), zero (2.30 mV at ff_hot) and load (2.26 mV at
ss_cold), ahead of a1 (2.06 mV); the CI strike bench now strikes vinit and
those three in place of pg, a1 and nbias, with the same run length. Its
200 fC runs then gave 1.87 to 2.98 mV with every strike settled and back
(signoff sim of the strike bench on a copy, 2026-12-25; the 1 pC stretch
runs at ff_hot and one at ss_cold were stopped unfinished).

1.32 Extracted core in the benches
..................................

Every bench of signoff/mocir.toml now simulates the drawn bgr_core:
mocir.toml gives the cell its layout and, as its extracted netlist,
build/pex/bgr_core.spice. scripts/pex_bench.py writes that file from
Magic's extraction (signoff extract of signoff/bgr_core.toml, capacitance
only) and adds the two lines of the schematic that Magic does not write:
selft=0 on each of the 360 npn13G2 (288 array units and 72 dummies) and
the schematic's .nodeset line, whose nets the layout labels. The script
stops on a nodeset net that the extraction lacks. The other cells are
still schematics, so signoff labels each figure "on the schematic"; the
core in these runs is the extracted one.

The table below sets the signoff run of the tree of this change (a copy,
6 cores, 2026-12-25, extracted core) beside the CI run of 86a7dca
(schematic core). Rows not shown moved by less than their last digit.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic core: tt, ss_cold, ff_hot
     - Extracted core: tt, ss_cold, ff_hot
   * - strike_peak (mV)
     - 1.93, 2.26, 2.98
     - 1.93, 2.19, 3.20
   * - tc_box (ppm/C)
     - 14.4, 26.9, 19.5
     - 14.9, 29.9, 20.7
   * - branch_mismatch_sigma (mV, 30 samples)
     - 5.42
     - 5.62
   * - false_isolations, runs with no operating point
     - 1, 3, 0
     - 1, 0, 1
   * - psrr_10k (dB)
     - 57.9, 44.2, 55.6
     - 56.0, 44.0, 56.0
   * - core_settle (us)
     - 9.74, 14.20, 11.69
     - 8.92, 11.36, 11.70
   * - supply_current (uA)
     - 167.6
     - 163.8
   * - function (ns)
     - 32.1, 38.2, 30.1
     - 32.6, 38.7, 30.5
   * - core_loop_pm (deg)
     - 59.5, 58.5, 51.1
     - 55.7, 55.0, 48.1
   * - buffer_gain_margin (dB)
     - 7.39, 7.51, 7.07
     - 7.40, 7.52, 7.08

The wiring's capacitance costs the core loop 3 to 4 deg of phase margin
and the box TC 3 ppm/C at ss_cold; every row that was met stays met. The
mismatch samples now draw each of the extracted resistor segments apart,
so a sample's figure differs from the schematic's at the same seed. A
second draw of 30 (signoff sim --samples 30 --seed 1, tt, 2026-12-25)
gave 5.17 mV, and the 60 together 5.65 mV, against 6 mV; the schematic
core's second draw had given 6.52 mV (section 1.30). Every mismatch run
converged; mismatch sample 16 reached its operating point only through
ngspice's transient fallback, which the mismatch deck, an operating point
alone, does not depend on. The supply_step runs that found no operating
point are tt and ff_hot sample 16 (section 1.33).

1.33 Operating points on KLU, and the 1 pC stop
...............................................

With the extracted core, supply_step at tt and ff_hot sample 16 had no
operating point (section 1.32): Newton, gmin stepping, source stepping and
ngspice's transient fallback all failed. Every one of the 120 mismatch
and supply_step runs of that signoff run needed gmin stepping, because
the first Newton iteration met a singular matrix (reported at the tap
ladder's node d7, at vbuf_a and at PSP noise nodes). ngspice's KLU
interface pivots on a relative threshold alone, with no absolute one;
Sparse 1.3 has both. Operating-point copies of the tt sample 16 deck
(plain ngspice, 2026-12-25) failed on KLU with each of: no nodesets,
itl1 of 5000, pivrel 0.1 and 0.5, pivtol 1e-10, noopiter, gshunt 1e-12
and 1e-10, and the sequencer's logic replaced by fixed sources. The same
copy on Sparse 1.3 converged through gmin stepping, and so did the whole
deck. On tt sample 1, which converges on both, the two solvers printed the
same figures to every digit shown (spread 3.89542 mV, VOUT swing
1.9167 mV), in 59 s on Sparse against 20 s on KLU.

The table below gives the trials over the 90 supply_step runs.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs with no operating point (of 90)
     - Run
   * - none (KLU, extracted core)
     - 2: tt 16, ff_hot 16
     - signoff run of section 1.32
   * - rshunt 1e12 in the deck (KLU)
     - 1: ff_hot 8
     - signoff sim of supply_step, 5 cores, 2026-12-25
   * - Sparse 1.3 in the deck (option sparse before the transient)
     - 0; no false isolation in any of the 90
     - signoff sim of supply_step, 5 cores, 2026-12-25
   * - a second transient on Sparse after a failed one on KLU
     - not usable: the co-simulated sequencer did not start again (ngspice
       sat 19 minutes with no CPU), and the first attempt's errors void
       the run
     - plain ngspice, tt sample 16
   * - operating point on Sparse, then the transient on KLU
     - not usable: the transient finds its own operating point afresh, on
       KLU, and failed
     - plain ngspice, tt sample 16

supply_step now runs on Sparse 1.3; every other bench stays on KLU, whose
operating points all converged in the signoff run of section 1.32. In the
signoff run of the tree on Sparse (a copy, 6 cores, 2026-12-25) all 90
supply_step runs gave a value and none a false isolation, but ss_cold
sample 20 reached its operating point only through ngspice's transient
fallback. A copy of that deck with an event print showed the cost: the
d_source clock read Uu at 0 and had no event in the whole run, and both
isolation outputs of the logic sat at 0, so that sample ran with the
sequencer stopped (section 1.18 met the same at ss_cold). Its 0 is not a
measurement; the sample is listed in signoff/pending. The same copy with
rshunt 1e12 beside Sparse (plain ngspice, 2026-12-25) found its operating
point by gmin stepping and ran with the clock live (an edge every
31.25 ns, 0 false isolations, spread 1.62 mV); that pair has not been
run over the other 89 samples. Mismatch sample 16
also took the fallback; that deck is an operating point alone, with no
clock in it.

The 1 pC stretch run at tt on branch B stopped at 63.65 us with a
timestep too small, 150 ns after its last strike had lowered B's load.
A copy that saved every node from 63.3 us (the same deck and step cap)
stopped at the same time. No saved value was NaN or infinite; over the
last 5 ns branch B's high window comparator was regenerating (its second
stage fell 0.28 V), and just before the stop ngspice reported a singular
matrix at vbuf_a. The npn unit that ngspice named, x110 of core A, sat
still. The same deck with rshunt 1e12 ran to its end (one strike met an
unsettled circuit), so the stop follows KLU's pivoting as well. At ss_cold
the 1 pC strikes stopped cores that were not back within the 9 us
spacing, and 5 and 6 of the 8 strikes met an unsettled circuit, so that
row had no value at tt or ss_cold; these six runs were also half of the
strike bench's CPU. The 1 pC stretch runs now strike vinit alone, raised
then lowered, 15 us apart; the 200 fC rows keep their four nodes at 9 us.
In the signoff run of that tree every 1 pC strike met a settled circuit
and none stopped a core; the peaks were 1.90, 1.69 and 1.85 mV at tt,
ss_cold and ff_hot against the stretch row's 20 mV.

1.34 Strike on the worst mismatch draw
......................................

make strike-worst-mismatch ran the mismatch bench on two samples of each
of 15 draws at ff_hot (30 samples, seeds 1 to 15), and the largest branch
difference was -14.66 mV, in the first sample of draw 11 (ngspice seed
110001). The strike bench then ran at ff_hot, 200 fC, on both samples of
that draw through signoff/worst_mismatch.toml (the tree of section 1.33,
2026-12-25). On the worst sample the peak VOUT move was 5.72 mV with
branch A struck and 5.57 mV with B struck, against 3.20 mV with no
mismatch and the specification's 10 mV; every strike met a settled
circuit, no core stopped, and VOUT was back within 1 mV 5.65 us after the
worst strike. The other sample gave 3.25 and 3.18 mV. Design review
finding R8's estimate, 2 mV of VOUT drift in 1 us for a pair 13 mV apart
at ff_hot, is close to the 2.5 mV that the worst sample adds.

1.35 Narrow window codes with strikes far apart
...............................................

make window-codes-narrow ran the function deck at window codes 0 to 4
with its second strike moved from 2.5 to 6.5 us and the run to 12.5 us,
at tt and ss_cold, with the extracted core (the tree of section 1.33,
2026-12-25). Every run found its operating point without the transient
fallback, nothing tripped before the first strike, branch B's gate never
opened, and both strikes of every run were isolated and reclosed. The
table below gives, per code, the slower strike-to-isolation time, the
time from the raised strike to the struck branch's return into its
window, the two reclose times after that return, and the peak VOUT move.

.. list-table::
   :header-rows: 1

   * - Code (W)
     - tt: isolation, back in window, reclose, peak
     - ss_cold: isolation, back in window, reclose, peak
   * - 0 (2 mV)
     - 12.6 ns; 3.18 us; 522 and 546 ns; 0.19 mV
     - 13.1 ns; 3.90 us; 546 and 553 ns; 0.14 mV
   * - 1 (4 mV)
     - 14.4 ns; 2.20 us; 562 and 545 ns; 0.40 mV
     - 14.8 ns; 2.67 us; 525 and 536 ns; 0.37 mV
   * - 2 (6 mV)
     - 15.9 ns; 1.69 us; 506 and 557 ns; 0.66 mV
     - 16.4 ns; 2.06 us; 511 and 546 ns; 0.60 mV
   * - 3 (8 mV)
     - 17.6 ns; 1.35 us; 537 and 529 ns; 0.89 mV
     - 18.1 ns; 1.65 us; 553 and 534 ns; 0.81 mV
   * - 4 (10 mV)
     - 19.4 ns; 1.09 us; 546 and 541 ns; 1.12 mV
     - 19.8 ns; 1.34 us; 543 and 540 ns; 1.03 mV

At codes 0 to 2 the struck branch needs 1.7 to 3.9 us to come back within
its window, which is why the function deck's second strike, 2 us after
the first, met the gate still open (section 1.28); no healthy branch
stayed isolated. Code 4, which had no operating point on the schematic
core, converged here. The full run over all 16 codes (section 1.28) was on
the schematic core and has not been rerun on the extracted one.

1.36 Restart of a stopped core
..............................

The plan asks that the start-up leg restart a stopped core within 1 us
(architecture section 3, review findings R8 and L10); the skew bench
measured 5.6 us in the macro (section 1.16). The new record bench
benches/core_restart.sp runs one core and its buffer alone, holds the
mirror gate at VDDA through 1 kohm from 0.1 us, as the skew bench does,
cuts the hold in 10 ns at 3 us, and prints the time to the running flag's
return and to vinit's return within 1 % of its final level (make
core-restart). On the extracted core (signoff sim, 2026-12-25) it gave
4.88, 4.52 and 4.92 us at tt, ss_cold and ff_hot, with the running flag
back after 0.18 to 0.21 us.

Plain ngspice runs of a scratch form of that deck (the schematic core, no
load on the buffer, 2026-12-25) showed where the time goes at tt. The core
conducts again 0.15 us after the cut, but nbias, which feeds the
amplifier's tail and its output sink, follows the core's own current
through the 200 ns mirror-gate filter, and leg2, held down by the start-up
pull-down and loaded by Q2, lags leg1. For about 1 us the second stage's
PMOS outdrives the weak sink and pg rises again to 0.74 V, so vinit stalls
near 0.25 V until about 4 us. From there vinit's own 1 us filter (R3 with the
6 pF capacitor that holds supply edges off it) needs several time
constants to come within 1 %. The attempts below were run on that scratch
deck with copies of the schematic core; "vinit moved" is the settled
level's change against the core as drawn, at the corner where it was
largest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Restart tt, ss_cold, ff_hot (us)
     - Cost
   * - core as drawn
     - 5.04, 4.89, 4.84
     - none
   * - 1: vinit's filter faster: XMP3 twice as wide and R3 half as long;
       four times and a quarter
     - 1.86, 2.77, 2.78; 2.94, 2.90, 3.62
     - the faster filter passes more of a supply edge: one branch's core
       moved 4.83 and 4.99 mV on the falling and returning edges at
       ff_hot against 4.44 and 4.88 mV (supply_step_branch, signoff sim on
       a copy with the schematic core); a new resistor and mirror layout
   * - 2: start-up pull-downs on pg and leg2 at 1/1 um (or 1/3 um), and
       the start-up request held until vinit is higher (XMU8 at 0.3/4 um
       or 0.5/2 um)
     - 2.29, 2.62, 1.86 (1/1 um with XMU8 at 0.3/4 um); 2.90 to 4.72 for
       the milder forms
     - the pull-down on leg2 leaks out of the loop at 125 C: vinit moved
       by +6.9 mV at ff_hot (+2.0 to +4.2 mV for the milder forms)
   * - 3: the pull-down on pg alone stronger (1/1 um or 2/1 um), with or
       without the longer hold
     - 2.65, 7.25, 2.80 at best; 4.14, over 10.6, 1.64 for 2/1 um alone
     - the core rings after the release at ss_cold and takes 6 to 11 us;
       vinit moved by up to +0.9 mV at ff_hot

None reaches 1 us, and each that comes closer costs a figure that the
specification or the plan holds: the filter that makes the restart slow is
the one that keeps supply edges off vinit, and a stronger start-up
pull-down on leg2 leaks out of the loop at 125 C. The core as drawn is
kept, and core_restart_time stays listed with these three attempts.

1.37 Buffer slew and bandwidth
..............................

The plan asks of ugbuf a rising slew of 4 V/us and a GBW of 10 MHz at every
corner; the first cut's buffer gives 3.17 V/us at ss_cold and 7.5 to
8.4 MHz. The rising slew is the tail current into the Miller capacitor.
Each attempt below changed the buffer alone and ran the stability and
buffer_step benches at tt, ss_cold and ff_hot (signoff sim on copies of the
tree with the schematic core, 2026-12-25); "offset" is buffer_step's
systematic offset, the largest of the three corners.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Slew at ss_cold (V/us)
     - GBW tt, ss_cold, ff_hot (MHz)
     - Gain margin tt, ss_cold, ff_hot (dB)
     - Offset (mV)
   * - first cut, tail 6 uA, Miller capacitor 1.3 pF
     - 3.17
     - 8.37, 7.53, 7.91
     - 7.39, 7.51, 7.07
     - 0.26
   * - 1: tail 8 uA
     - 3.81
     - 10.02, 8.79, 9.52
     - 7.16, 7.33, 6.86
     - 0.59
   * - 2: tail 8 uA, Miller capacitor 32 um square (about 1.6 pF)
     - 3.50
     - 8.31, 7.36, 7.86
     - 7.70, 7.80, 7.45
     - 0.59
   * - 3: tail 10 uA
     - 4.34
     - 11.43, 9.84, 10.91
     - 7.01, 7.25, 6.72
     - 1.13

Only the 10 uA tail meets the slew, and it still misses 10 MHz at ss_cold;
each step of tail current costs gain margin, which the specification's
buffer_gain_margin row already misses (section 1.17), because the
non-dominant pole at cp stays where it is while the GBW rises, and it
raises the systematic offset about fourfold, as the cascode bias replica no longer
sits at the pair's current density. The larger capacitor buys back
0.4 dB of margin and the slew with it. With 10 uA the small steps at
ss_cold and ff_hot also left the 1 % band once each way (the rows allow
one). The first cut's buffer is kept, and buffer_slew_offset stays listed
with these three attempts.

1.38 Supply edge budget
.......................

One branch through the supply edges (section 1.26) missed the plan's
shares at ff_hot: the core moved 4.44 and 4.88 mV on the falling and
returning edges against 4 mV, and the buffer's own error 3.02 mV on the
falling edge against 3 mV. Each attempt below ran supply_step_branch and
the stability deck at tt, ss_cold and ff_hot (signoff sim on copies of the
tree with the schematic core, 2026-12-25); the table gives the ff_hot
figures, where the misses are.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core, falling / returning (mV)
     - Buffer's own error, falling (mV)
     - Other figures
   * - core and buffer as drawn
     - 4.44 / 4.88
     - 3.02
     - core phase margin 51.1 deg, buffer gain margin 7.07 dB
   * - 1: vinit's capacitor 72, 76 and 80 um square (about 7.6, 8.5 and
       9.4 pF, from 6 pF)
     - 3.65 / 4.03; 3.33 / 3.67; 3.05 / 3.35
     - 3.06; 3.08; 3.10
     - at 76 um the core's share is met at every corner (2.91 and 2.81 mV
       at tt and ss_cold); the filter grows from 1.0 to 1.4 us
   * - 2: a capacitor from pg to VDDA (about 0.6 and 1.2 pF), so that the
       mirror gates follow the edge
     - 4.43 / 4.91; 4.43 / 4.94
     - 3.02
     - core phase margin 49.6 and 48.2 deg
   * - 3: the buffer's output-stage gate x tied to VDDA by about 50 and
       100 fF; XM8 3 um wide in place of 4
     - 4.44 / 4.88
     - 3.03; 3.05 (3.19 on the returning edge); 4.77
     - buffer gain margin 5.97 and 5.46 dB with the capacitors

The core's move does not come through the mirror gate (attempt 2 changed
nothing), and the only thing that holds it is vinit's filter, the same
filter that makes a stopped core's restart slow (section 1.36) and sets
how long VOUT takes to come back after a vinit strike. A capacitor of
about 8.5 pF meets the core's share, but was not kept: it makes both of
those longer, and the figure the budget serves, false_isolations, is 0 in
every supply_step run. No attempt brought the buffer's own error under
3 mV. supply_edge_budget stays listed with these three attempts.

make supply-step-branch on the extracted core (2026-12-25) moved more than
the schematic: the core 2.48 / 5.35 / 2.97 mV at tt, 4.05 / 4.87 /
0.97 mV at ss_cold and 6.05 and 6.81 mV on the falling and returning
edges at ff_hot, so the core's share is now missed at every corner; the
buffer's own error was 1.86, 1.83 and 3.00 mV on the falling edge, within
its 3 mV. The extraction couples 27.7 fF from VDDA into leg1 and 3.9 fF
into leg2. A fourth attempt added 24 fF from leg2 to VDDA in a copy of the
extracted netlist, to balance them: the core's move fell to 4.93 mV at
tt, 4.31 mV at ss_cold and 5.91 and 6.18 mV at ff_hot, so the imbalance
is a small part of it; the rest was not traced, and the layout was not
changed for it.

1.39 Strike sweep on the extracted core
.......................................

make strike-sweep ran again once the benches took the extracted core: the
same 90 runs as section 1.31 (15 nodes, both signs, both branches, 200 fC,
at tt, ss_cold and ff_hot) on the tree of section 1.35 (2026-12-25, 73
minutes on 6 cores shared with other runs). Every strike met a settled
circuit, VOUT and every core came back, no core stopped, and no run took
the transient fallback. The table below gives, per node, the larger peak
VOUT move over both signs and both branches and the longer time for VOUT
to come back within 1 mV, as in section 1.31.

.. list-table::
   :header-rows: 1

   * - Node
     - tt: peak (mV), VOUT back within 1 mV (us)
     - ss_cold
     - ff_hot
   * - vinit
     - 1.89, 4.5
     - 1.75, 5.5
     - 1.91, 3.8
   * - pg
     - 0.94, 0.0
     - 0.59, 0.0
     - 1.48, 0.8
   * - a1
     - 1.88, 6.0
     - 2.08, 7.0
     - 2.06, 4.9
   * - load
     - 1.93, 5.0
     - 2.19, 5.9
     - 1.83, 4.6
   * - tail
     - 1.12, 1.9
     - 0.98, 0.0
     - 1.51, 1.9
   * - leg1
     - 1.71, 4.7
     - 1.67, 6.5
     - 1.94, 3.5
   * - leg2
     - 2.01, 5.0
     - 1.88, 6.2
     - 1.63, 4.1
   * - zero
     - 0.81, 0.0
     - 0.95, 0.0
     - 1.40, 2.0
   * - sink
     - 0.50, 0.0
     - 0.29, 0.0
     - 0.82, 0.0
   * - casc
     - 1.21, 0.6
     - 0.93, 0.0
     - 1.36, 0.7
   * - nbias
     - 1.29, 0.0
     - 1.32, 0.0
     - 1.48, 2.2
   * - pg_filt
     - 1.68, 4.4
     - 1.35, 4.5
     - 3.20, 4.3
   * - x
     - 0.63, 0.0
     - 0.44, 0.0
     - 0.91, 0.0
   * - cp
     - 0.60, 0.0
     - 0.41, 0.0
     - 0.87, 0.0
   * - out
     - 0.46, 0.0
     - 0.38, 0.0
     - 0.53, 0.0

The two branches agree within 0.2 mV, and every peak is under 3.3 mV
against the specification's 10 mV. The strike on a1 at ss_cold, which
stopped the schematic core for 3.4 us, no longer stops the extracted one.
Besides vinit the worst nodes are now pg_filt (3.20 mV at ff_hot), load
(2.19 mV at ss_cold) and a1 (2.08 mV at ss_cold), ahead of leg2 (2.01 mV
at tt); zero, third on the schematic core, fell to 1.40 mV. The CI strike
bench therefore strikes a1 in place of zero, with the same schedule.

1.40 Window codes on the extracted core
.......................................

make window-codes ran again on the extracted core (the 32 runs of section
1.28: codes 0 to 15 at tt and ss_cold, a 200 fC vinit strike on branch A
raised at 0.5 us and lowered at 2.5 us, run to 4.5 us; tree of section
1.35, 2026-12-25). Every operating point converged without the transient
fallback, both gates were closed before the strike at every code, and
branch B's gate never opened, so nothing tripped without a strike and no
healthy branch was isolated. The table below groups the codes by what the
strikes did; times are from strike to isolation and from the branch's
return into its window to the gate's reclose.

.. list-table::
   :header-rows: 1

   * - Codes (W)
     - tt
     - ss_cold
   * - 0 to 2 (2 to 6 mV); at ss_cold also 3
     - raised strike isolated in 12 to 16 ns; the gate still open at
       4.5 us, as the branch had not come back into its narrow window
       (it does with the strikes 6 us apart, section 1.35); peak 0.14 to
       0.17 mV
     - the same, 13 to 18 ns; peak 0.11 to 0.15 mV
   * - 3 to 9 at tt, 4 to 8 at ss_cold
     - both strikes isolated and reclosed; isolation 20.9, 22.9, 25.3,
       28.3, 32.6, 39.3 and 54.7 ns at codes 3 to 9; reclose 505 to
       561 ns; peak 0.25 to 2.43 mV
     - both isolated and reclosed; 25.7, 28.8, 32.8, 38.7 and 49.0 ns at
       codes 4 to 8; reclose 503 to 549 ns; peak 0.35 to 1.78 mV
   * - 10 at tt, 9 and 10 at ss_cold
     - raised strike isolated (69.7 ns) and reclosed after 513 ns; the
       lowered strike moved the branch less than the window and was not
       isolated; peak 3.04 mV
     - the same; peak 2.60 and 2.49 mV
   * - 11 to 15 (24 to 32 mV)
     - neither strike leaves the window, nothing isolated; peak 4.97 mV
     - the same; peak 4.41 mV

The strike-to-isolation time passes the function row's 50 ns at code 9 at
tt (54.7 ns) and at code 10; the row is judged at code 7. At codes 11 to
15 a 200 fC vinit strike is not isolated, and VOUT moved 4.97 mV at tt
and 4.41 mV at ss_cold, under the specification's 10 mV. The codes at which
the strike was isolated and its gate reclosed within the run are 3 to 9 at
tt and 4 to 8 at ss_cold, and 0 to 4 at both with the strikes 6 us apart
(section 1.35). The ss_cold code 9 and tt code 4 runs, which had no
operating point on the schematic core, converged here.

1.41 Crossings on the extracted core
....................................

make crossings ran again on the extracted core (tree of section 1.35,
2026-12-25). Every operating point converged, including the function deck
at ff_cold and the stability deck at ss_cold_bcs, which had none on the
schematic core. The table below gives what missed a limit of the
specification or a share of the plan's supply budget (4 mV core, 3 mV
buffer per edge); every other figure of these benches met its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Miss
   * - ss_hot
     - psrr_10k 34.7 dB against 40; function isolation 56.1 ns on the
       lowered strike against 50 (46.6 ns raised); supply edge: core 5.39
       and 7.42 mV, buffer's own error 3.09 and 4.32 mV
   * - ff_cold
     - core loop phase margin 40.3 deg against 45; supply edge: core 4.47
       and 4.59 mV
   * - ss_cold_bcs
     - core loop phase margin 44.4 deg against 45; supply edge: core 4.52
       and 5.32 mV
   * - ff_hot_wcs
     - tc_box 55.5 ppm/C against 50; function isolation 53.8 ns on the
       raised strike, and the lowered strike not isolated (VOUT moved
       2.63 mV); supply edge: core 5.41 and 6.67 mV, buffer's own error
       3.86 mV
   * - vdda_low
     - supply edge: core 4.74 and 5.62 mV; the function deck isolated both
       strikes in 26.9 and 30.8 ns and reclosed them
   * - vdda_high
     - supply edge: core 4.97 and 5.37 mV; function 28.7 and 35.0 ns,
       both reclosed

Against the schematic core (section 1.29), ss_hot's function time fell
under 50 ns on the raised strike, and the core loop now misses its margin
at ss_cold_bcs as well as at ff_cold, by 0.6 and 4.7 deg. No block was
mended for these corners, which are the plan's crossings and not the
specification's three; the misses stay listed in signoff/pending.

1.42 Cost of the supply step on Sparse
......................................

The 2-core CI of the tree of section 1.35 (section 2.8) ran past
120 minutes, and supply_step's 90 runs on Sparse took 55 minutes of it.
A plain ngspice run of one of its decks (tt sample 1) spent 26.5 s of
about 55 s in the operating point, which takes 500 Newton iterations
before gmin stepping; KLU finds the same operating point in 5.4 s. The
trials below ran supply_step at tt, ss_cold and ff_hot with 30 samples
each (signoff sim on copies of the tree, 2026-12-25, other runs on the
same cores), to find a deck that converges at every sample without the
transient fallback, whose stopped clock section 1.33 describes, and costs
less.

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs without a value, runs through the fallback
     - Mean run
   * - Sparse (the tree's deck)
     - none; ss_cold sample 20
     - 55 s (59 s alone, section 2.7)
   * - 1: Sparse with rshunt 1e12
     - tt sample 6 not finished in 30 minutes; ss_cold samples 4 and 9
     - not comparable (run at low priority)
   * - 2: KLU with rshunt 1e12
     - ff_hot sample 8 (no operating point); none
     - 17 s
   * - 3: KLU with rshunt 1e12 and a nodeset of 0.33 V on nbias (tt and
       ff_hot, samples 1 to 16)
     - ff_hot sample 15 (no operating point); none
     - 17 s
   * - 4: Sparse, 50 Newton iterations before gmin stepping, step capped
       at 20 ns
     - none; ss_cold sample 20
     - 42 s

In the runs that found no operating point on KLU, the first node that
KLU named singular was the shared pair's comparator tail (ff_hot sample
8) and the node inside core A's start-up leak stack (ff_hot sample 15),
both nodes fed by very small conductances at the start of the Newton
search; they were not traced further. The step cap alone (tt samples 1
and 2) changed no printed figure by more than 0.001 mV and took 85 s
against 110 s. supply_step now runs the fourth deck: every one of the 90
runs gives a value with no false isolation, and ss_cold sample 20 still
reaches its operating point only through the fallback, as before, so
supply_step_fallback_clock stays listed with these attempts.

1.43 A strike after the lowered a1 strike
.........................................

The CI run of the tree with a1 in the strike bench (.ci/run on a clean
clone, 6 cores, 2026-12-25) failed strike_peak: at ss_cold, on both
branches, the raised load strike met an unsettled circuit. It followed
the lowered a1 strike, after which VOUT took 6.97 us to come within 1 mV
and more than the 9 us gap to come within 0.5 mV, so the deck printed no
peak. Every other strike of those runs settled, and the peaks were 0.44
to 2.19 mV. In the sweep the lowered a1 strike is a run's last, which is
why the sweep did not meet this. The strike bench now strikes a1 last, so
the run's end, 9 us later, checks that VOUT came back within 1 mV; the
schedule and its length are otherwise unchanged.

1.44 Strike bench step cap
..........................

The strike bench is more than half of CI's CPU (section 2.9), because its
transient is capped at 1 ns for 72.5 us. Two copies of the tree with a
larger cap ran the strike bench at tt, ss_cold and ff_hot (signoff sim,
2026-12-25, 8 cores). With a 5 ns cap every run finished within 4 minutes
of wall time, but four of the six 200 fC runs stopped with a timestep too
small (at 9.5 to 63.6 us); with a 2 ns cap the tt run on branch B stopped
at 65.6 us, and the others gave the same peaks as the 1 ns runs within
0.01 mV. The 1 pC runs finished under both caps. The cap stays at 1 ns.

1.45 Model fit: a false operating point in the temperature sweep
................................................................

The model bench's first run at ss_cold (signoff sim, 2026-12-25) fitted a
box TC of 386 ppm/C to one branch, against 29.9 ppm/C from the tc bench.
Its dc sweep over temperature started in the running state at -40 C
(0.6034 V) and from -35 C on followed a second solution about 30 mV lower
(0.570 V), which the sweep's continuation carried to 125 C. An operating
point at -35 C from the core's nodesets gave 0.6037 V, and a transient
never shows the lower state. The deck now finds one operating point a
temperature, each from the nodesets, which costs 45 s of CPU against
15 s. Whether the lower state is a true second equilibrium of the core at
ss with wcs passives was not looked into further.

1.46 Model fit: the temperature curve's hot end
...............................................

A cubic in temperature left the branch curve's rise above 100 C, where the
npn13G2 leakage lifts the core, and gave a box TC of 10.2 ppm/C against
the curve's 13.8 ppm/C at tt (rms error 126 uV). A fifth-order polynomial
came within 0.2 ppm/C but says nothing about the cause. The model's level
is now a cubic plus an exponential leakage term with its own e-fold
temperature, fitted by a search over that temperature: rms error 0.7 uV
at tt, 2.2 uV at ff_hot, and 35 uV at ss_cold, where the curve has a
0.33 mV step between -40 and -35 C that no smooth law follows (model
30.6 ppm/C against the curve's 32.0 ppm/C).

1.47 Model agreement on the strike
..................................

The model bench compares the model's peak VOUT deviation with a whole
circuit run of the strike bench's first strike (200 fC raised on branch
A's core output). The trials below were runs of the model bench at the
three corners (signoff sim, 2026-12-25); the figure is the difference of
the two peaks.

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - ss_cold
     - ff_hot
   * - Comparator as a fixed delay and hysteresis found from the block
       strike's trip and release, transistor run of 4.5 us
     - 0.43 mV
     - no figure: VOUT was 1.23 mV off at 4.5 us, so the strike deck's
       own judgement gave no peak
     - 0.76 mV
   * - Transistor run of 9 us, the strike bench's spacing
     - 0.43 mV
     - 17.95 mV
     - 0.76 mV
   * - VOUT started at the corner's temperature
     - 0.007 mV
     - 0.029 mV
     - 0.005 mV
   * - Comparator from its own block run, integrating its overdrive (kept)
     - 0.107 mV
     - 0.109 mV
     - 0.112 mV

The 17.95 mV at ss_cold came from the model's own start: VOUT was set at
27 C's level before the run's temperature was read, and at ss_cold the
fit to the false curve of section 1.45 put the two levels 150 mV apart,
so VOUT was still moving when the strike came. The model now reads its temperature before it
settles VOUT. The fixed-delay comparator agreed closely by chance: its
delay came from one fast edge and its hysteresis from the slow return, so
the model's detection and reclose times did not follow the transistors'
(22.5 ns and one clock cycle early at tt). The comparator is now fitted
from a block run of its own, a slow ramp for its trip points and steps of
5 and 20 mV for a fixed delay plus an integral of the overdrive, and the
model's detection times come within 0.5, 1.1 and 1.6 ns of the
transistors' at tt, ss_cold and ff_hot (25.2 against 25.7 ns at tt, CI
run of section 2.10).

1.48 Two hold capacitors in one deck
....................................

The first switch deck measured the hold capacitance with a second cout
instance on a separate node. At the operating point VOUT of the first
instance then sat 9 mV under its source, with 180 nA flowing through the
closed switch into nothing that conducts, and the second node floated at
0.52 V; removing either cout instance cleared it, and one cout on a
source through 1 Mohm drew 66 fA. The cause inside ngspice or the kit's
cap_cmim was not found. The deck now measures the capacitance and the
switching charge on one load.

1.49 A resistor slip that LVS sees
..................................

The planted model fault first changed R0's length in the layout script
alone, on the reading that LVS does not compare resistor bodies. signoff
extract compares them and stopped the build (XR0 L=67 in the schematic,
76 in the layout). The fault now resizes R0 in both the schematic and the
layout, a slip carried into both views, and the model bench's fitted box
TC goes from 13.9 to 189 ppm/C at tt (signoff sim on a patched copy,
2026-12-25), which the own model_tc_box row catches; the model still
agrees with the transistors' strike there (0.11 mV).

1.50 Records on the model
.........................

make model-temperature and make model-strikes ran on the tree of commit
21885f3 (2026-12-25, 8 cores shared with the logic bench's runs); the
mismatch step's first run stopped on a relative output path and was run
again with the fix of commit b68a4df. The
first fitted one branch over temperature at each corner: the model's box
TC is 13.9, 30.6 and 19.4 ppm/C at tt, ss_cold and ff_hot, against 13.9,
32.0 and 19.5 ppm/C from the block runs' own curves. It then ran the same
block at 30 mismatch samples at tt (the signoff seeds 1 to 30), took the
spread of each curve about the samples' mean as an offset at 27 C and a
slope, and drew 1000 parameter sets of two branches from that spread
(seed MISMATCH_DRAW_SEED in scripts/model_records.py). The model's VOUT
over temperature gave a box TC of 17.9 ppm/C mean, 6.7 ppm/C sigma and
47.2 ppm/C at worst, none of the 1000 over 50 ppm/C. The samples' offset
sigma was 4.34 mV a branch and their slope sigma 9.7 uV/C, and the drawn
branch difference has a sigma of 6.14 mV, against 5.62 mV for the whole
circuit's vbuf difference over CI's 30 samples; a sigma from 30 samples is
uncertain by about 13 %, so the two agree, and the model's figure says
that the 6 mV row is met with little margin.

The second fitted every strike node and sign of branch A from block runs
and ran the model at every window code, 30 strikes a code, 9 us apart, at
each corner; every strike met a settled circuit. At code 7 the model's
worst peaks are 1.78, 1.83 and 2.87 mV at tt, ss_cold and ff_hot, and the
table below sets each node's larger peak over both signs against the
transistor sweep of section 1.39 (larger of both branches). Over every
code the worst peaks are 6.81, 5.30 and 8.18 mV, on strikes at load and
leg2 that stay inside the wide windows of codes 11 to 15 and are never
isolated. At code 7 twelve strikes of 30 (pg, tail, zero, sink, casc and
others, peaks under 1.4 mV at tt) move the branch less than the window
and are not isolated, as on the transistors.

.. list-table::
   :header-rows: 1

   * - Node
     - tt, model / transistors (mV)
     - ss_cold
     - ff_hot
   * - vinit
     - 1.78 / 1.89
     - 1.76 / 1.75
     - 1.71 / 1.91
   * - a1
     - 1.55 / 1.88
     - 1.68 / 2.08
     - 0.84 / 2.06
   * - load
     - 1.57 / 1.93
     - 1.77 / 2.19
     - 0.89 / 1.83
   * - leg2
     - 1.39 / 2.01
     - 1.83 / 1.88
     - 0.95 / 1.63
   * - nbias
     - 0.43 / 1.29
     - 0.28 / 1.32
     - 1.02 / 1.48
   * - pg_filt
     - 1.73 / 1.68
     - 1.28 / 1.35
     - 2.87 / 3.20
   * - the other nine nodes
     - within 0.33 mV
     - within 0.42 mV
     - within 0.34 mV

The model is low by up to 1.22 mV (a1 at ff_hot) on the amplifier nodes,
whose responses ring or spike faster than the model's rise and two modes
follow: the fits' rms errors reach 3 mV on a1, 3.1 mV on pg_filt and 6 to
7.4 mV on nbias and the buffer's cp (block runs at tt), against 0.11 mV on
vinit. Every node stays within the 3 mV that the specification allows the
model on its main figure, which the CI bench checks on vinit only.

At vinit the model follows the transistors' window-code record (section
1.40) at tt: the raised strike is isolated in 17.1 ns at code 0 against
12 to 16 ns, and in 55.9 ns at code 10 against 69.7 ns, and at codes 11
to 15 it is not isolated, with a peak of 5.01 mV against 4.97 mV (4.43
against 4.41 mV at ss_cold). At code 7 the model isolates it in 25.2 ns,
and the model bench's transistor run of the same first strike in 25.7 ns
(CI run of section 2.10); the function deck, with a finer step, gives
27.6 ns for its first strike and 32.6 ns for its second, which comes 2 us
after the first, before VOUT has settled.

1.51 Crossings with fast MOS hot at the lowest supply
.....................................................

records/crossings.toml gained the specification's third crossing,
ff_hot_low (ff MOS with bcs passives and npn, 125 C, VDDA and VDDD at
1.08 V), and make crossings ran at all seven corners on the tree of commit
b68a4df (2026-12-25). The six corners of section 1.41 gave the same figures. At
ff_hot_low every operating point converged and the benches gave tc_box
21.3 ppm/C, psrr_10k 39.86 dB against 40, isolation in 34.5 and 30.3 ns
with both strikes reclosed, core loop phase margin 47.6 deg, buffer
phase margin 63.1 deg with 8.6 dB of gain margin, and supply edges that
move the core 5.84 and 7.02 mV. The PSRR miss, 0.14 dB, is the ss_hot
loss of section 1.41 (the core alone gives 48.0 dB there); it is listed
with the other crossings and no block was mended for it.

1.52 A second strike while the first branch is isolated
.......................................................

The plan's review asked for a whole-circuit run of its finding R9: a
mirror-gate strike on branch A, then 200 fC on B 1 us later. make
two-strikes (benches/two_strikes.sp, 1 pC raising A's pg at 0.5 us and
200 fC raising B's core output at 1.5 us, run to 14.5 us) ran at the three
corners on the tree of commit f6551b4 with this deck added (signoff sim, 2026-12-25, 2.7 minutes
of CPU a run). The table below gives what the sequencer did.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - A isolated after its strike
     - 87.4 ns
     - 92.4 ns
     - 84.4 ns
   * - core A stopped (running flag low)
     - no
     - yes
     - no
   * - B isolated after its strike
     - 24.6 ns, with A still open
     - 25.3 ns, with A still open
     - 33.2 ns; A, back in its hold, closed at once
   * - last reclose of A and B
     - 1.70 and 2.76 us
     - 3.45 and 2.26 us
     - 1.53 and 2.51 us
   * - peak VOUT deviation
     - 2.96 mV
     - 2.94 mV
     - 1.91 mV
   * - gates closed at the end, VOUT against its start
     - both, 0.001 mV
     - both, 0.002 mV
     - both, 0.001 mV

At tt and ss_cold both gates were open together and VOUT held on the hold
capacitor, as the sequencer's table asks; at ff_hot A had come back into
its window before B's strike, so A closed as B opened. The pg strike at
1 pC isolates A slowly (84 to 92 ns), as it moves the core output through
the loop rather than directly; it is a stretch charge, and no row judges
its isolation time.

1.53 Window ladder steps
........................

The window bench (benches/window.sp) takes one branch with its gate closed
and the code pins driven by kit buffers on VDDD, finds the operating point
at each of the 16 codes and reads each edge as hi_ref - vbuf and
vbuf - lo_ref. Three own rows hold both edges at WCODE 7 within 10 % of
16 mV and every edge at every code within 10 % of 2 mV x (WCODE + 1). On
the ladder as drawn they fail at every corner (signoff sim, extracted
core, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper, lower edge at WCODE 7
     - Worst error over the codes
   * - tt
     - 19.00, 21.18 mV
     - 33.3 %
   * - ss_cold
     - 17.58, 18.99 mV
     - 22.9 %
   * - ff_hot
     - 20.01, 22.53 mV
     - 41.5 %

The edges are straight in WCODE + 1, so the error is one of gain. The
device currents at the operating point (a copy of the window deck with
the currents printed) give the cause. The ladder's copy XMN1 of the nbias
unit sits with its drain on the PMOS diode, 0.38 V (tt) to 0.66 V (ff_hot)
above the core's nbias diode, and in weak inversion it carries 15.5, 6.9
and 21.5 % more than a copy held at the diode's voltage (2.371 against
2.053 uA at tt). The PMOS units follow their diode within 0.4 %. The lower
string's NMOS units sit about 0.3 V above their diode and carry 10 to 12 %
more than a unit of it. The remaining 2.5 % at every corner is the core's
nbias unit (2.05 uA at tt) over its 2 uA design value, as the unit
resistors track R3.

Each attempt below kept the ladder's strings, code switches and pins and
mended the copies' drain voltages with cascodes. The window figures are
from signoff sim of the window bench (attempt 2's without its nodesets,
which only start the operating point) and the supply_step figures from
signoff sim of supply_step at the three corners, 30 samples each, on
copies of the tree with the attempt's ladder (2026-12-26).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Window at WCODE 7, worst error over the codes
     - supply_step
   * - 1: XMN1 cascoded, its gate from a stack that repeats the cascode
       and the nbias diode at a quarter of their width, fed by a bias leg
       of its own from nbias; one cascode between the lower string's
       switches and its far end, its gate from a stack that repeats a
       lower unit, fed from the PMOS diode
     - 16.58, 16.68 mV at tt; 16.37, 16.45 at ss_cold; 16.83, 17.02 at
       ff_hot; 6.8, 5.1 and 9.7 %
     - one false isolation (ff_hot sample 30, diff margin -3.78 mV);
       tt samples 17 and 30 stopped with the timestep too small at 1.24
       and 1.39 us; ss_cold sample 6 found no operating point; the 86
       runs that ended took 112 minutes, and tt sample 19 was stopped
       after 15 minutes
   * - 2: as 1, with a cascode for each unit group of the lower string
       ahead of its switch and nodesets at the new nodes' levels at tt
     - 16.58, 16.68 mV at tt; 16.37, 16.44 at ss_cold; 16.83, 17.03 at
       ff_hot; 4.3, 2.9 and 6.5 %
     - of the 70 runs that ended, 69 had no false isolation (least
       margin 3.82 mV, ff_hot sample 10) and tt sample 19 found no
       operating point; the run was stopped after 25 minutes, with tt
       sample 18 and ss_cold samples 8, 9, 16, 25 and 30 still in their
       operating points after 8 to 22 minutes of CPU and 14 ff_hot
       samples not ended
   * - 3: as 1, with 2 uA in each bias leg, so that the cascode gates are
       stiffer while the operating point is sought
     - 16.60, 16.70 mV at tt; 16.43, 16.51 at ss_cold; 16.81, 17.00 at
       ff_hot; 7.0, 5.4 and 9.6 %
     - the three samples that failed in attempt 1, run alone in plain
       ngspice on that run's decks with this ladder: ff_hot
       sample 30 one false isolation (branches 20.2 mV apart, margin
       -3.77 mV), tt samples 17 and 30 ran through with no false
       isolation and margins of 0.97 and -2.27 mV

Each attempt meets the window rows and breaks false_isolations, which
the ladder as drawn meets: attempts 1 and 3 with a false isolation,
attempts 1 and 2 with runs that give no figure, and each with operating
points several times slower. The margin printed by supply_step is
the least distance of vbuf_b from branch A's ladder edges during the
edges, without comparator offset. Adding devices to the ladder redraws
every mismatch sample, and the draw of attempts 1 and 3 holds a pair
18.2 mV apart at tt (sample 30, 20.2 mV at ff_hot), beyond a 16.6 mV
window before any supply edge: diff is high from the start, and the
first edge that moves VOUT past either branch's own edge opens a gate.
With the branch difference sigma at 5.6 to 5.8 mV (the tree's draw and
attempt 2's, against the 6 mV limit) a 16 mV window stands about 2.8
sigma out, so a pair beyond it
comes in about one draw of 30 samples in ten (normal estimate), and a
supply edge moves the branches apart by 2 to 3 mV more. The window the
specification names therefore holds false_isolations only with a smaller
branch difference (the core revision, listed) or a smaller supply-edge
share (listed). The ladder stays as drawn, the three window rows stay
listed with the figures above, and the margin of each supply_step sample
is now printed.

Operating points were slower with every attempt. Over the first 70
supply_step decks, the operating point alone on Sparse with a 150 s
limit found no solution within the limit in 3 decks with the ladder as
drawn, 8 with attempt 1 and 6 with attempt 3. The ladder as drawn with
only its strings shortened to give 16.75 and 17.01 mV at tt missed in 4
and took over 60 s in 11, against 3 and 4, so the narrower window by itself
makes the operating point harder. On KLU the 70 operating points of
attempt 1 took 462 s in all against about 3000 on Sparse, but two decks
ended in a NaN in an npn13G2 unit, and the supply_step deck stays on
Sparse.

2. Simulation rate
------------------

2.1 First full run
..................

The full run of 2026-12-24 (signoff run, 8 runs at a time on 8 cores) took
61 minutes of wall time and 363 minutes of CPU. The table below gives each
bench's share. A run's wall time is its CPU time, one ngspice thread each, and
includes its operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Stopped early
     - Mean run
     - Sum
     - s per simulated us
   * - supply_step
     - 90
     - 28
     - 125 s
     - 187 min
     - 61
   * - startup
     - 6
     - 3
     - 910 s
     - 91 min
     - 51
   * - strike
     - 12
     - 12
     - 351 s
     - 70 min
     - 71
   * - mismatch
     - 30
     - 7
     - 27 s
     - 14 min
     - op only
   * - function
     - 3
     - 2
     - 198 s
     - 10 min
     - 73
   * - tc, psrr, stability, supply
     - 10
     - 2
     - 52 s
     - 9 min
     -

The full circuit runs at 51 to 73 s of CPU per simulated us, four to six times
the 12 s per us that the plan needs. Three things dominate. The sequencer's
kit cells hold about 700 of the 1000 MOS, and each Newton iteration costs
about 8 ms with KLU (11 ms with the Sparse solver and 4.5 ms without the
sequencer, measured on 0.6 us idle runs). The 1 ns step cap and reltol=1e-4,
which the transients need to get through the gate edges (section 1.4), give
about 1000 time points per simulated us. The Sparse solver spent two thirds of
its time factoring, which KLU removed. Had every run finished, the benches as
they stand would need about 570 CPU minutes, about 71 minutes on 8 cores and
about 285 minutes on 2, which is over CI's 120 minutes. The run above fits only
because most long runs stopped early.

2.2 What the time goes into
...........................

One supply_step run (tt, sample 1, 2.3 us, the circuit of this issue's
start) was repeated alone with ngspice's ``rusage`` counters, each line
changing one thing against the first:

.. list-table::
   :header-rows: 1

   * - Settings
     - Accepted points
     - Rejected points
     - Newton iterations
     - CPU
   * - reltol 1e-4, 5 ns cap, 16 MHz clock
     - 2133
     - 518
     - 9403
     - 90 s
   * - the same with the clock held low
     - 512
     - 8
     - 1247
     - 22 s
   * - reltol 1e-3
     - 1409
     - 28
     - 4288
     - 46 s
   * - reltol 1e-3 and a 1 ns cap
     - 3043
     - 35
     - 7452
     - 77 s
   * - method trap
     - 1793
     - 271
     - 6771
     - 56 s
   * - bypass=1; minbreak=2n; itl4=10
     - 2133
     - 518
     - 9403
     - 75 to 93 s, as the machine's load varied

Each run spent about 13 s on its operating point. The clock edges dominate:
in idle only the clock gate cell sees them, yet ngspice cuts its step at each
of the four corners of every clock period, and three quarters of the time
points lay within a few nanoseconds of an edge. All runs printed the same
false-isolation count (0) and a branch spread within 7 uV of 7.2857 mV. A clock
without corners (a tanh of a 16 MHz sine with 0.5 ns edges) stopped at 42 ns.
The second cost is the npn array: with the 288 npn13G2 units replaced by two
ideal diodes (diagnostic netlist) the function deck reached its 0.52 us stop
in 16 s of CPU, against 27 to 33 s with the array, so the VBIC units take
about half of every Newton iteration.

2.3 CI run of this issue
........................

The CI run of commit 1c646a5 (2026-12-24, ``.ci/run`` on a clean clone, 8
cores, empty HOME, timed with ``/usr/bin/time -v``) took 34 minutes of wall
time and 232 minutes of CPU (13 915 s user and 35 s system). The decks
changed after it only in what they print (section 1.12). The table
below gives each bench's share, from the start and end times of each run's
files; a run is one ngspice thread, so its wall time is its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Stopped or no op
     - Mean run
     - Longest run
     - Sum
   * - strike
     - 12
     - 10
     - 325 s
     - 670 s
     - 65.0 min
   * - startup
     - 3
     - 1
     - 1050 s
     - 1301 s
     - 52.5 min
   * - supply_step
     - 90
     - 18
     - 34 s
     - 73 s
     - 50.7 min
   * - skew
     - 3
     - 2
     - 448 s
     - 684 s
     - 22.4 min
   * - function
     - 3
     - 1
     - 427 s
     - 503 s
     - 21.3 min
   * - mismatch
     - 30
     - 2
     - 24 s
     - 69 s
     - 12.2 min
   * - supply, tc, psrr, stability
     - 10
     - 2
     - 52 s
     - 186 s
     - 8.7 min

The runs that went through give the full circuit's rate, including the
operating point: the function run at tt 106 s of CPU per simulated us (475 s
for 4.5 us at a 0.5 ns step cap), the supply run 62 s per us (186 s for 3 us,
clock running), the skew run at ff_hot 57 s per us (684 s for 12 us), the startup
run at tt 50 s per us (1240 s for 25 us) and the supply_step runs 15 s per us with the
clock held (34 s for 2.3 us). That is 3.5 to 9 times the 12 s per us that the
plan needs, for the reasons of sections 2.1 and 2.2: the sequencer's clock
edges, which set most time points whenever the clock runs, the step caps that
the gate edges need, and the npn array, which takes about half of each Newton
iteration.

The same circuit and benches were run twice more in CI on
2026-12-24, at commit b9c1b9a, whose decks differ only in what they print:
on 8 cores in 37 minutes of wall time and 249 minutes of CPU, and held to 2
cores (``taskset -c 0,1``, so signoff ran two runs at a time) in 125 minutes
of wall time and 241 minutes of CPU, with the same verdict and figures. That
is 5 minutes over CI's limit of 120 minutes on 2 cores, so the issue's aim of
CI within the limit on 2 cores is not met; it stands as the project's own row
ci_two_cores in signoff/pending.

Halving the CPU time of the 8-core runs (116 and 125 minutes) gives about the
2-core wall time; runs two at a time were neither clearly faster nor slower
than eight at a time. The rate is the cause, and the stops hide part of it:
10 of the 12 strike runs ended early. Were they all to run their 10.1 us at
about 70 s per us, the strike bench alone would take about 140 minutes of
CPU instead of 65 to 71. No run was shortened or dropped for this issue.

One change was tried for the rate: the startup and skew decks of commit
b9c1b9a at a 5 ns step cap instead of 1 ns (direct ngspice runs of CI's run
decks, 2026-12-24). All six runs stopped with 'timestep too small', the
startup runs at 5.46 to 5.67 us (at 1 ns the tt and ff_hot runs go through
25 us) and the skew runs at 0.19 us (tt, ss_cold) and 8.61 us (ff_hot, which
goes through 12 us at 1 ns). The 1 ns cap was kept.

2.4 Event-driven sequencer
..........................

The signoff run of section 1.13 took 19 minutes of wall time on 4 cores and
73 minutes of CPU, against 241 minutes in the CI run of section 2.3. The
table below gives each bench's share, from the start and end times of each
run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - No operating point
     - Mean run
     - Sum
     - s per simulated us
   * - strike
     - 12
     - 0
     - 118 s
     - 23.6 min
     - 12
   * - supply_step
     - 90
     - 8
     - 13 s
     - 19.7 min
     - 6
   * - startup
     - 3
     - 0
     - 221 s
     - 11.0 min
     - 9
   * - skew
     - 3
     - 0
     - 124 s
     - 6.2 min
     - 10
   * - function
     - 3
     - 0
     - 103 s
     - 5.1 min
     - 23
   * - mismatch
     - 30
     - 1
     - 6 s
     - 3.0 min
     - op only
   * - supply (kit-transistor sequencer)
     - 1
     - 0
     - 134 s
     - 2.2 min
     - 45
   * - tc, psrr, stability
     - 9
     - 0
     - 17 s
     - 2.5 min
     -

The rates include each run's operating point. The function deck keeps its
0.5 ns step cap and trtol 7, so it runs at twice the strike deck's rate.
The CI time on 2 cores was not measured for this change.

2.5 Settled strikes
...................

The signoff run of the tree with the settled strike bench (section 1.18;
a copy on 8 cores, 2026-12-24) took 26 minutes of wall time and about 196
minutes of CPU, most of it in the strike bench. The table below gives each
bench's share.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - No operating point
     - Mean run
     - Sum
   * - strike (72.5 us each)
     - 12
     - 0
     - 686 s
     - 137.2 min
   * - supply_step
     - 90
     - 7
     - 11 s
     - 16.6 min
   * - skew (14 us each)
     - 6
     - 0
     - 138 s
     - 13.8 min
   * - startup
     - 3
     - 0
     - 220 s
     - 11.0 min
   * - function
     - 3
     - 0
     - 89 s
     - 4.4 min
   * - buffer_step, supply, mismatch, tc, psrr, stability
     - 43
     - 3
     -
     - 13.2 min

Two at a time on 2 cores this is about 100 minutes, close to CI's 120, and
the strike bench's 9 us spacing is what costs it. The 2-core time was not
measured.

2.6 Running start
.................

The signoff run of the tree with the nodesets of section 1.21 (a copy on
8 cores, 2026-12-25) took 38 minutes of wall time and 211 minutes of CPU;
for most of it four to six operating-point runs of section 1.21 shared the
8 cores, so each run's time below is longer than it would be alone. The
table below gives each bench's share, from the start and end times of each
run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - No operating point
     - Mean run
     - Sum
   * - strike (72.5 us each)
     - 12
     - 0
     - 899 s
     - 179 min
   * - supply_step
     - 90
     - 4
     - 18 s
     - 27 min
   * - startup
     - 3
     - 0
     - 422 s
     - 21 min
   * - skew
     - 6
     - 0
     - 203 s
     - 20 min
   * - function
     - 3
     - 0
     - 160 s
     - 8 min
   * - supply (kit-transistor sequencer)
     - 1
     - 0
     - 366 s
     - 6 min
   * - buffer_step, both_open, mismatch, tc, psrr, stability
     - 43
     - 0
     -
     - 11 min

The strike bench is two thirds of the CPU, and its longest runs set the
wall time on 8 cores. The final .ci/run of this change on a clean clone,
with an empty HOME and nothing else on the 8 cores (2026-12-25, the strike
bench on the sweep's worst nodes), took 32 minutes of wall time and 225
minutes of CPU. The 2-core time was not measured for this tree.

2.7 Two cores, the extracted core and Sparse
............................................

.ci/run on a clean clone of d9c5bc3 (schematic core, supply_step on KLU),
pinned to 2 cores with taskset and an empty HOME (2026-12-25, other runs
on the remaining 6 cores), exited 0 after 89.4 minutes of wall time and
176 minutes of CPU, inside the 120 minutes allowed. From the start and
end times of each run's files, the strike bench took 117 minutes of it,
supply_step 16, skew 13 and startup 12.

The signoff run of the extracted core on KLU (a copy, 6 cores, section
1.32) spent 249 minutes in its runs, the strike bench 173 and supply_step
23; several runs shared the cores with other work, so these sums are
upper bounds. The runs on Sparse (section 1.33) made supply_step about
three times dearer (59 s against 20 s for tt sample 1, run side by side on cores of their own), while the 1 pC stretch
runs, now 30.5 us of vinit strikes in place of 72.5 us over four nodes,
cost less. The signoff run of that tree on 6 cores took 39 minutes for its
benches (2326 s).

2.8 Two cores with Sparse
.........................

.ci/run on a clean clone of the tree of section 1.35, pinned to 2 cores
with taskset and an empty HOME (2026-12-25, with the records of sections
1.36 to 1.41 on the other 6 cores), was still running after 132 minutes
and was stopped: the skew, buffer_step and both_open benches and two of
the 1 pC strike runs were left. From the start and end times of each
run's files, the strike bench had taken 107 minutes of CPU in 12 runs,
supply_step 110 minutes in 90 (55 minutes of wall time), startup 16 and
function 7. The 2-core run of d9c5bc3 (section 2.7), with supply_step on
KLU, had taken 89 minutes in all, so Sparse alone put CI over the
120 minutes allowed on 2 cores. Section 1.42 cuts supply_step's cost by
about a quarter.

2.9 Final CI run
................

.ci/run on a clean clone of cae3ad7, pinned to 6 cores with taskset and
an empty HOME (2026-12-25), exited 0 after 45.8 minutes of wall time and
260 minutes of CPU: 152 unit tests passed, mocir ended at SIGNOFF OPEN
with only listed items failing, and bgr_core at SIGNOFF PASS. From the
start and end times of each run's files, the strike bench took 137
minutes of CPU (16.8 minutes for each 200 fC run, about 6 for each 1 pC
run), supply_step 63, skew 16, startup 16, function 7 and the rest 18.
A 2-core run of the same tree, started beside it on the other 2 cores,
was stopped unfinished to free the machine, so no 2-core time was
measured for this tree. The CPU figure of that run is high because the
2-core run shared the machine. .ci/run on a clean clone of e6ee832, which
differs from cae3ad7 in documents and signoff/pending only, on all 8 cores
with nothing else running (2026-12-25), exited 0 after 29.6 minutes of
wall time and 219 minutes of CPU, with the same figures. A 2-core run
therefore needs at least 110 minutes, within 10 minutes of the 120
allowed, and was not measured; sections 1.42 and 1.44 record the attempts
to cut the cost, and ci_two_cores is listed in signoff/pending.

2.10 CI run with the model, the logic bench and the flow
........................................................

.ci/run on a clean clone of a09e619 beside the shared folder, on all 8
cores with nothing else running and an empty HOME (2026-12-25), exited 0
after 33.3 minutes of wall time and 236 minutes of CPU (234.4 user and
1.5 system): 189 unit tests passed, mocir ended at SIGNOFF OPEN with only
buffer_gain_margin failing, which is listed, its three faults caught, and
bgr_core at SIGNOFF PASS. Every row that the CI run of section 2.9 also
ran gave the same figure. From the start and end times of each run's
files, the strike bench's 12 runs took 108 minutes, supply_step's 90 took
54, startup 15 and skew 15; the new model bench took 7.3 minutes of wall
time over its three corners, at about two and a half cores each while its
block runs go side by side (about 16 minutes of CPU), and its planted
fault, which reruns it at every corner, about as much again; the logic
bench took 1.6 minutes and the flow 1.5 minutes on 8 threads. The run is
3.3 minutes over the 30 minutes aimed at on 8 cores and 16 minutes of
CPU over 220, which puts a 2-core run at about 120 minutes, the whole of
CI's allowance; the 2-core time was not measured. The strike bench is
still the largest cost (section 1.44 records the step caps tried), and
both figures are listed in signoff/pending as ci_budget.

The same .ci/run on a clean clone of the final commit c929008, which
differs from a09e619 in documents, record targets, the plot script, a
comment in the model and the logic bench's shared clock module, exited 0
after 31.0 minutes of wall time and 222 minutes of CPU (220.3 user and
1.4 system), with every figure of values.csv the same, both verdicts the
same and every fault caught. The two runs differ by 14 minutes of CPU on
the same work, so the CPU figure moves by several per cent from run to
run; both are over the aims.

2.11 CI run with the window bench
.................................

.ci/run on a clean clone of e799596 beside the shared folder, on all 8
cores with nothing else running and an empty HOME (2026-12-26), exited 0
after 39.7 minutes of wall time and 281 minutes of CPU (279.2 user and
1.6 system): 187 unit tests passed, mocir ended at SIGNOFF OPEN with the
three window rows and buffer_gain_margin failing, all listed, and its
three faults caught, and bgr_core at SIGNOFF PASS. Every row that the
runs of section 2.10 also ran gave the same figure. The new window bench
took 1.7 minutes over its three corners. From the start and end times of
each run's files the strike bench took 127 minutes, supply_step 57,
skew 19, startup 18, function 6 and the faults 5 minutes of wall time;
the strike and skew decks did not change, and took 19 and 4 minutes more
than in section 2.10, so most of the rise from 236 and 222 minutes is
the run-to-run spread of section 2.10 and the machine, not the added
bench. At ss_cold the window bench found the operating point of code 5
only through ngspice's transient fallback; its edges, 13.19 and
14.25 mV, lie within 0.02 mV of the line through codes 4 and 6. The run
is 9.7 minutes over the 30 minutes aimed at on 8 cores and 61 minutes of
CPU over 220, so a 2-core run would take well over CI's 120 minutes;
the 2-core time was not measured, and ci_budget stays listed.

3. Seen and left alone
----------------------

These were seen while building the first cut and the changes after it, and
are not fixed:

- A stopped core's buffer loses its bias with the core and pulls VOUT by up
  to about 5 mV without tripping a window (section 1.8). A buffer biased from
  both branches, as the comparators are (section 1.3), would keep it driving.
- The transient stops and operating-point failures of sections 1.4, 1.9 and
  1.10, whose cause inside the sequencer's netlist was not found.
- The kit's tie cells, whose floating diode nodes weaken the operating point
  (section 1.10).
- The cores' operating point at ss_cold, where two converged runs differed
  by 6 mV (section 1.11).
- Four supply_step samples still find no operating point with the nodesets
  of section 1.21, and one more finds it only through ngspice's transient
  fallback; their decks differ from converging ones only in sources that
  leave the operating point the same.
- Every revised core tried (section 1.22) finds no operating point in
  more decks than the first cut's, even with nodesets at its own levels.
  The logs name the PSP noise nodes of off devices and the inner node of
  the 200 kohm rppd XRF as singular, and the kit's r3_cmc resistor model
  prints warnings of a voltage beyond its vmax on the way; why these cores'
  Newton paths differ was not found, and the core revision waits on it.
- The unselected nodes of the tap ladder's steering tree float between off
  switches, and the PSP noise nodes of those switches show as singular in
  the operating point. The tree was replaced later (section 1.15).
- In block runs of an earlier session ugbuf reached about 9.3 MHz of GBW
  against the 10 MHz aim and about 3.7 dB of gain margin; its settling was
  not worked on.
- The 6 pF filter on each core output gives a microsecond tail after a
  strike on that node (in the function run at tt, re-entry 0.7 us after the
  raising strike).
- The kit's DRC deck does not flag two wide lines too close to each other
  (section 1.20); the own kit-rule check does.
- The 1 pC strikes at ss_cold left six strikes unsettled 9 us apart (a
  stretch row, which gates nothing).
- In the signoff run of section 2.6 and again in the final CI run (strike
  bench on the sweep's worst nodes) the 1 pC strike run at tt on branch A
  stopped at 9.51 us, just after its second strike, with ngspice naming
  node wcode0. In the CI run the 1 pC runs at ss_cold met unsettled
  circuits and one core on each branch was not back before the next
  strike. It is a stretch row, listed as strike_1pc_runs; the cause was
  not looked for.
- A failed operating point that falls back to ngspice's transient method
  leaves the d_source clock unknown (section 1.18).
- The extracted core moves more on a supply edge than its schematic (up to
  6.81 mV against 4.88 mV at ff_hot); its extraction couples 27.7 fF from
  VDDA into leg1 and 3.9 fF into leg2, which explains a small part of it
  (section 1.38). The layout was not changed for it.
- A stopped core's restart waits on its own bias: nbias follows the core
  current through the mirror gate's filter, and leg2 lags leg1 while the
  start-up pull-down holds it (section 1.36).
- Where KLU found no operating point, the first singular nodes it named
  were the shared pair's comparator tail and the inside of core A's
  start-up leak stack (section 1.42); not traced further.
- A larger buffer tail raises the buffer's systematic offset, since the
  cascode bias replica is sized for the first cut's pair current
  (section 1.37).
- At window codes 9 and 10 the strike-to-isolation time passes 50 ns
  (54.7 and 69.7 ns at tt, section 1.40); the function row is judged at
  code 7.
- One branch at ss_cold has a second DC solution about 30 mV under the
  running state, which a dc sweep over temperature reached from -35 C on
  (section 1.45); whether it is a true second equilibrium of the core was
  not looked into.
- Two cout instances in one ngspice deck make the first one's node leak
  about 180 nA at the operating point (section 1.48); the cause was not
  found, and the macro holds one cout.
- The model's strike responses, a rise and two decaying modes, follow
  vinit within 0.11 mV rms but the amplifier and buffer nodes only within
  1 to 7 mV rms, and the model's peaks there run up to 1.22 mV under the
  transistor sweep's (section 1.50).
- The model's branch difference sigma from 30 one-branch samples, 6.14 mV,
  lies over the 6 mV row, while the whole circuit's 30 samples give
  5.62 mV (section 1.50); a larger draw was not run.
- In the flow, the path from a window input through the isolation flop's
  asynchronous set to iso is a false path, so static timing does not time
  how fast a gate opens; the function bench does, on the synthesised
  netlist rather than the routed one.
- The stock flow's make exits 0 even with routing violations; the flow
  script's violation figure is what catches them. KLayout's minimal deck
  on the routed sequencer gives 15 density and coverage markers of an
  unfilled 140 um block, and no other rule; the flow's DRC is not part of
  the flow rows.
- In attempt 1 of section 1.53 two supply_step samples stopped with the
  timestep too small as vbuf_b crossed branch A's ladder edge, and ngspice
  named an npn13G2 unit of core A; the first device to go NaN was not
  looked for, as the attempt was not kept.
- The ladder's copy XMN1 and the core's nbias diode are each 2 by 2 um,
  so by the kit's NMOS threshold mismatch (3.9 mV um) each copies with
  about 6 % sigma in weak inversion and the pair with about 8 %, near the
  10 % that the window rows allow (estimate, not run).
- Adding a device anywhere in the macro redraws every mismatch sample at
  signoff's fixed seeds (section 1.53), so the 30 samples of
  false_isolations change with any change of the netlist.
- On KLU two of 70 supply_step operating points ended in a NaN in an
  npn13G2 unit after gmin and source stepping failed (section 1.53); not
  traced further.
- The logic bench avoids events that land at exactly the same time in the
  zero-delay model, such as both cores restarting together, whose outcome
  depends on the simulator's event order. The reset test cannot see a
  missing reset on the both-open counter, which clears itself during reset.

