.. ==============================================================================
.. design_review.rst    MOCIR plan review findings and their coverage
.. ==============================================================================

MOCIR design review
===================

1. Findings of the plan review
------------------------------

The plan was read against the specification before any circuit was drawn.
Each finding is listed below with the case that fails, its severity, the fix
taken into the plan and the bench that covers it. The last column says
whether that bench exists in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The npn13G2 model draws one 10 % IS mismatch per instance whatever its
       Nx, so Q1 as one device and Q2 as eight give a branch difference near
       18 mV sigma.
     - blocks branch_mismatch_sigma, false_isolations
     - Q1 of 32 and Q2 of 256 separate Nx = 1 instances (bgr_qarray)
     - mismatch bench with the difference split by source
     - yes
   * - R2
     - Switches that pass 0.6 V are near threshold at ss_cold. A tap mux adds
       15 to 50 ns and a minimum isolation switch is near 1 Mohm.
     - blocks function at ss_cold
     - tap select by current steering in tap_ladder, comparators on the far
       ends; iso_switch of 20 um
     - function bench at ss_cold with the detection chain printed
     - yes
   * - R3
     - A common supply edge trips the two branches at different times, and
       the first trip opens its gate.
     - risks false_isolations
     - shared comparator pair (diff); a gate opens only on its own trip with
       diff
     - supply_step over 30 samples at each corner; skewed-trip logic bench
     - yes: supply_step, and the logic bench's skewed_common_event case
       (trips 0 to 110 ns apart, nothing opens)
   * - R4
     - A plain Miller buffer lets a 1 V/us VDDA edge move its output device's
       VSG, an input error of about 32 mV.
     - blocks false_isolations without R3
     - indirect compensation in ugbuf
     - one-branch supply-step make target
     - yes (make supply-step-branch); the core's share misses, listed as
       supply_edge_budget
   * - R5
     - The error amplifier pair is in triode at ss_cold.
     - risks tc_box, core_settle
     - Q1 spread over 32 units, pair VDS of 100 mV at ss_cold
     - tc bench at ss_cold; core operating point
     - tc yes
   * - R6
     - A plain NMOS sink at the amplifier output lets the mirror gate follow
       VDDA to 28 % only, about 32 dB of PSRR.
     - risks psrr_10k, core_loop_pm
     - cascoded amplifier output sink
     - psrr bench printing the mirror gate against VDDA; stability bench
     - yes
   * - R7
     - A slow buffer takes 22 ns to cross the window at ss_cold, so detection
       reaches 47 ns.
     - risks function
     - ugbuf of 10 MHz and 4 V/us at ss_cold
     - function bench at ss_cold printing each edge
     - yes
   * - R8
     - While A is isolated, VOUT relaxes towards B; a 3 sigma pair moves
       VOUT 2 mV in 1 us at ff_hot.
     - risks strike_peak on real parts
     - budgeted; start-up leg restarts a stopped core within 1 us
     - strike bench prints the restart time; mismatch strike make target
     - yes: make strike-worst-mismatch gave 5.72 mV (design notes 1.34)
   * - R9
     - A stranded branch and the both-trip rule drag VOUT towards the
       stranded branch.
     - minor for the rows
     - an open gate stays open while its own trip is high
     - logic bench case; transistor run with two strikes
     - yes: logic bench (long_trip_with_pulses, tripped_stays_open,
       second_branch_opens) and make two-strikes on the transistors, both
       gates open together at tt and ss_cold, peak 2.96 mV, both closed at
       the end (design notes 1.52)
   * - R10
     - A short trip during the hold is missed by the synchroniser.
     - risks logic_bench
     - every trip clears the hold count and synchroniser asynchronously
     - logic bench with short trips
     - yes (short_pulses cases of 0.5, 5, 20 and 40 ns at random CLK
       phase); the planted logic fault drops this clear and is caught
   * - R11
     - At power-up the nearer branch clears first and the other is isolated.
     - risks core_settle
     - covered by R3; RST_N through an RC in the startup bench
     - startup bench printing both gate states
     - yes
   * - R12
     - The full-circuit runs take longer than the CI aim.
     - CI time
     - reset at 0.2 us from the operating point, short runs, clock gating
     - simulation rate in the design notes
     - yes

2. Cases from the second review
-------------------------------

Two further cases were worked from the plan alone. Each was checked against
the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 25 5

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - S1
     - Unequal core start-up. Both gates open in turn while one core is
       still rising, and VOUT is left floating near 0.35 V with both trips
       high and diff low. In this circuit a stopped core also left its
       second stage on and did not restart (design notes, 1.8), and its
       unbiased buffer follows VOUT, so the windows do not see it.
     - The sequencer closes both gates whenever both trips are high and diff
       is low. XMU9 releases a stopped core's second stage, so the core
       restarts.
     - skew bench: core B stopped through reset and restarted after it
       (own rows startup_skew_gates, startup_skew_vout, startup_skew_cores)
     - yes; in a direct tt run core B, released between 4 and 5 us, rose
       from 5 mV to 0.24 V by 5.3 us, where ngspice stopped; in the CI run
       of 2026-12-24 the tt and ss_cold runs stop at 5.12 and 5.15 us, and
       the ff_hot run went through with both gates closed, VOUT 0.54 mV
       from the branch mean and the cores 0.41 mV apart
   * - S2
     - A strike that pulls the mirror gate down raises the copy current, so
       the window widens and detection slows.
     - The copy leg that feeds nbias takes its gate through an RC low-pass
       (200 ns) from the mirror gate, so a strike does not reach the window;
       strikes of both signs at every strike node in the strike and function
       benches.
     - strike and function benches, both signs
     - yes; the function run at tt detects in 27.7 ns (raised) and 35.1 ns
       (lowered); the strike runs stop before every node is struck

3. Findings of the first cut's review
-------------------------------------

The first cut was read and rerun against the revised plan. Each finding is
listed below with its failing case, the fix taken in this tree and the run
that covers it. Figures name their run in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Full-circuit transients stop with NaN solutions at fast edges, and
       run at 50 to 106 s of CPU per simulated us.
     - blocks strike_peak, function, core_settle, skew rows
     - sequencer as event-driven logic (d_cosim) with kit buffers as
       transistors at its pins and a digital clock; the supply bench and
       ``make function-transistor`` keep the transistor sequencer
     - every bench; no full-circuit transient stopped in the runs of design
       notes 1.13 and 2.4
   * - L2
     - Operating points fail for some mismatch samples.
     - blocks branch_mismatch_sigma, false_isolations
     - tap select by steered binary units, so no node lies between off
       switches (design notes 1.14, 1.15); npn array without self-heating
       and nodesets of the core's running levels (design notes 1.21), also
       in the benches' copy of the extracted core (1.32); supply_step on
       Sparse 1.3, where KLU's pivoting failed two samples (1.33)
     - mismatch and supply_step benches: all 30 mismatch and all 90
       supply_step samples converge (signoff sim of supply_step on Sparse
       and signoff run of the extracted core, 2026-12-25)
   * - L3
     - Branch mismatch near 6 mV against 6 mV.
     - blocks branch_mismatch_sigma
     - not yet built: 128 + 128 npn array and larger amplifier and mirrors
       (two revised cores failed operating points in the macro, design
       notes 1.22)
     - mismatch bench: 5.62 mV over CI's 30 samples with the first cut's
       core drawn and extracted, 5.17 mV on a second draw of 30 and
       5.65 mV over the 60 (design notes 1.32), within the 6 mV limit; the
       revision stays listed in signoff/pending
   * - L4
     - Both gates open with both trips and diff high: no rule closes either.
     - locks up the redundancy
     - both gates close after 64 CLK cycles with both open, except a branch
       whose core is not running
     - gate-level Icarus run of the sequencer (design notes 1.16), the
       mixed-mode both_open bench at tt: both closed 63.9 cycles after both
       opened (design notes 1.23), and the logic bench's both_open_release
       and release_with_dead_core cases
   * - L5, L9
     - A stopped core is never isolated, and a cross-biased buffer makes a
       symmetric state no window rule can break.
     - blocks the dead-core case
     - running flag ok from each core through kit buffers into the
       sequencer; a branch whose core is down while the other runs opens at
       once; both down keep both closed; no cross-biased buffer
     - skew bench, each core held down in turn through reset (own rows
       startup_skew_dead_isolated, startup_skew_live_connected and the
       three end rows); the logic bench's dead-core cases (through reset,
       while the other is tripped or in its hold, the 64-cycle release
       with one core down, both down)
   * - L6
     - The buffer row reads phase margin only; 3.7 dB of gain margin and a
       second crossing were possible.
     - risks ringing and false trips
     - Miller capacitor brought out as pin cm and probed; cascode sinks and
       a larger Miller capacitor tried and not kept (design notes 1.17)
     - own rows buffer_gain_margin (7.07 dB, three recorded attempts,
       listed), buffer_crossings, buffer_step_rise, buffer_step_fall
   * - L7, L11
     - The strike bench hits three nodes 1.6 us apart and judges all
       strikes against one level.
     - the strike row does not measure what it claims
     - every strike node in a sweep deck; the CI deck strikes vinit and
       three more nodes, each from a settled circuit checked by the deck,
       with its own level, return and restart times
     - make strike-sweep, 90 runs, every strike settled and back, peaks
       under 3 mV on the schematic core (design notes 1.31) and under
       3.3 mV on the extracted core, with no core stopped (design notes
       1.39); the strike bench strikes vinit and the extracted core's
       three worst nodes, pg_filt, load and a1, at 200 fC, and vinit
       alone in its 1 pC stretch runs (design notes 1.33)
   * - L8
     - No run with VDDA and VDDD apart.
     - risks function at split supplies
     - crossing corners vdda_low and vdda_high in records/crossings.toml
     - make crossings: no trip without a strike and both strikes isolated
       and reclosed either way, on the schematic core (design notes 1.29)
       and on the extracted core (design notes 1.41); the other crossing
       corners' misses are listed in signoff/pending
   * - L10
     - Four times the amplifier area puts a pole under the crossover and
       slows the restart.
     - risks core_loop_pm, psrr_10k, core_settle
     - not yet built (see L3); twice the area needed a 7 pF Miller
       capacitor and a longer RZ to keep 50 deg (design notes 1.22); the
       start-up pull-downs resized and vinit's filter made faster in three
       recorded attempts at the restart, none kept (design notes 1.36)
     - make core-restart: a stopped extracted core is back within 1 % in
       4.5 to 4.9 us against 1 us; core_revision and core_restart_time
       listed in signoff/pending
   * - L12
     - CI on 2 cores over 120 minutes.
     - fails CI's limit on 2 cores
     - event-driven sequencer (L1)
     - design notes 2.4 and 2.7 (89 minutes on 2 cores with supply_step on
       KLU); with supply_step on Sparse CI needed 219 minutes of CPU on
       8 cores (design notes 2.9), and with the model bench, the logic
       bench and the flow 236 and 222 minutes of CPU and 33.3 and 31.0
       minutes of wall time in two runs (design notes 2.10), about 120
       minutes on 2; the 2-core time was
       not measured and the budget is listed in signoff/pending as
       ci_budget
   * - L13
     - Window edges at WCODE 7 sit at 19.0 and 21.2 mV against 16.
     - every row judged on a wider window
     - cascoded copies met it but broke false_isolations; listed
     - window bench, three own rows (design notes 1.53)
