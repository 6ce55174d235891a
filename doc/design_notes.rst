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
converged) gave a sigma of 6.7 mV for vbuf_a - vbuf_b, against 6 mV. The core
outputs alone differ by 6.6 mV sigma and the Q1 VBE difference by 1.1 mV
sigma, so the npn array (about 3.6 mV through a gain of 5) is not the main
share. The error amplifier pair (32u/15u) and the PMOS mirrors (16u/8u) are
the next suspects; neither was enlarged in this first cut.
