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

1.4 Transient failure at the first strike with a loose tolerance
................................................................

At reltol=1e-3 the function run at tt stopped 11 ns after the first strike
with "timestep too small" in one npn13G2 unit of Q1. Turning the npn
self-heating off did not change it. reltol=1e-4 and 3e-4 both ran through
the strike, with the detection chain within 0.2 ns of each other (trip at
12.1 and 11.9 ns, gate open at 12.9 and 12.7 ns). The configuration uses
method=gear with reltol=3e-4.
