.. ==============================================================================
.. datasheet.rst    MOCIR radiation-hardened 0.6 V reference, datasheet
.. ==============================================================================

MOCIR datasheet
===============

1. Description
--------------

MOCIR is a 0.6 V reference macro for IHP SG13G2 satellite payload and
housekeeping chips, hardened against single-event transients. Two
current-mode (Banba) bandgap branches run side by side and drive one merged
output, VOUT, each through a unity-gain buffer, 50 kohm of rppd and a
transmission gate. 60 pF of MIM capacitance holds VOUT, so with both gates
closed VOUT is the mean of the two branches behind 25 kohm.

Each branch is watched against VOUT by a pair of continuous-time window
comparators, and a shared pair watches the two branches against each other.
A heavy-ion strike on one core moves that branch out of its window while the
branches disagree, so the sequencer opens that branch's gate within 50 ns
and closes it again once the branch has been back inside its window for
500 ns. VOUT holds on the capacitor meanwhile and follows the healthy
branch. An event common to both branches, such as a supply step or
start-up, opens no gate. Each core also brings out a running flag, so a
core that has stopped is isolated although its window cannot see it.

.. code-block:: text

    VDDA ──────────────────────────────────────────────────── branch B (same)
     │  branch A                                                   │
     │  bgr_core ─vinit─► ugbuf ─vbuf_a─┬──────► iso_switch ──┐    │
     │     │ nbias                      │        TG + 50k     │    │
     │     ▼                            ▼                     ▼    ▼
     │  tap_ladder: vbuf_a ± W ──► win_comp hi, lo ──► trip_a    VOUT ── 60 pF
     │     ▲ WCODE[3:0]       └──► win_comp hi, lo (vs vbuf_b) ──► diff
    VDDD ─────────── mocir_seq (sg13g2_stdcell) ◄── CLK, RST_N, ok_a, ok_b
                        iso_a, iso_b ──► tg_drive ──► iso_switch;  ISO_A, ISO_B

The figures in this datasheet come from three sources, named in every
table: the schematic (transistor-level netlists of every block with the
drawn core's extraction in its place, which signoff calls "met on the
schematic"), the extracted core alone, and the real-number model. The runs
that made them are listed in section 12.

The final CI run ended SIGNOFF OPEN for the macro (signoff/mocir.toml):
every row that fails, the three window rows of section 4.2 and the
buffer's gain margin, is listed as pending, and its three planted faults
were caught. The drawn core alone (signoff/bgr_core.toml) ended SIGNOFF
PASS.

2. Pins
-------

The macro's pins are listed below. VOUT is a high-impedance node and must
only drive gates.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - cores, buffers, comparators, ladders and gate drivers
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer
   * - VSS
     - ground
     - 0 V
     - common ground and substrate
   * - VOUT
     - output
     - 0.6 V
     - merged reference, 25 kohm source, DC load under 10 nA
   * - CLK
     - input
     - 16 MHz
     - reclose and release counters, on VDDD
   * - RST_N
     - input
     - VDDD logic
     - asynchronous reset, both gates closed
   * - WCODE[3:0]
     - input
     - static, VDDD logic
     - window half-width, 2 mV x (WCODE + 1) nominal; the edges run 19 %
       (upper) and 32 % (lower) wider at tt (section 6)
   * - ISO_A, ISO_B
     - output
     - VDDD logic
     - high while that branch is isolated

3. Operating conditions
-----------------------

The macro is specified over the conditions below. The three locked corners
are tt (1.2 V, 27 C), ss_cold (ss MOS with wcs passives and npn, 1.08 V,
-40 C) and ff_hot (ff MOS with bcs passives and npn, 1.32 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDDA and VDDD
     - 1.08 to 1.32 V, either one at either end of the range
   * - Junction temperature
     - -40 to 125 C
   * - CLK
     - 16 MHz, 0.5 ns edges; it must run whenever a gate is open
   * - WCODE
     - 7 (16 mV nominal, edges at 19.0 and 21.2 mV at tt) for every figure
       below unless stated
   * - VOUT load
     - 1 pF of gate (an LDO error amplifier)

With CLK stopped an isolated branch stays isolated and VOUT is still held,
but the gate does not reclose and the 64-cycle release cannot fire.

4. Electrical characteristics
-----------------------------

4.1 Rows of the specification
.............................

The table below lists the specification's rows with their conditions.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Conditions
     - Limit
     - Source
   * - strike_peak
     - Peak VOUT deviation
     - 200 fC (20 ps, 200 ps), either sign, either branch, at vinit, pg_filt, load and a1
     - at most 10 mV
     - schematic
   * - tc_box
     - Box TC of VOUT
     - -40 to 125 C, untrimmed, gates closed
     - at most 50 ppm/C
     - schematic
   * - branch_mismatch_sigma
     - Branch difference sigma
     - 30 fixed-seed samples, 27 C, untrimmed
     - at most 6 mV
     - schematic
   * - false_isolations
     - False isolations
     - 1 V/us steps of VDDA and VDDD to 1.32 V, to 1.08 V and back, 30
       samples; the margin printed is the least distance of vbuf_b from
       branch A's ladder edges during the steps, without comparator offset
     - 0
     - schematic
   * - psrr_10k
     - PSRR at 10 kHz
     - VDDA to VOUT, gates closed
     - at least 40 dB
     - schematic
   * - core_settle
     - Core settling
     - each core within 1 % after a 10 us supply ramp
     - at most 20 us
     - schematic
   * - supply_current
     - Supply current
     - VDDA and VDDD, idle, sequencer as kit transistors
     - at most 250 uA
     - schematic
   * - function_tt, function
     - Strike to isolation
     - 200 fC at branch A's vinit, both signs
     - at most 50 ns
     - schematic
   * - core_loop_pm
     - Core loop phase margin
     - Tian probe at the loop break
     - at least 45 deg
     - schematic
   * - buffer_loop_pm
     - Buffer loop phase margin
     - with its load
     - at least 45 deg
     - schematic
   * - model_strike_agreement
     - Model against transistors
     - difference of peak VOUT deviation, 200 fC raised at branch A's vinit
     - at most 3 mV
     - model
   * - strike_1pc_peak (stretch)
     - Peak VOUT deviation at 1 pC
     - 1 pC at vinit, both signs, both branches
     - at most 20 mV
     - schematic
   * - psrr_10k_stretch (stretch)
     - PSRR at 10 kHz
     - as psrr_10k
     - at least 50 dB
     - schematic

The figures below are from the final CI run, each row at the three locked
corners with the window code at 7 and the drawn core's extraction in every
bench, and the worst of the seven crossing corners of section 4.3 where
the row's bench ran there. A row with no line at a corner has no run
there.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
   * - strike_peak
     - tt
     - 1.93 mV
   * - strike_peak
     - ss_cold
     - 2.19 mV
   * - strike_peak
     - ff_hot
     - 3.20 mV
   * - tc_box
     - tt
     - 14.9 ppm/C
   * - tc_box
     - ss_cold
     - 29.9 ppm/C
   * - tc_box
     - ff_hot
     - 20.7 ppm/C
   * - tc_box
     - crossings, worst
     - 55.5 ppm/C at ff_hot_wcs (missed)
   * - branch_mismatch_sigma
     - tt
     - 5.62 mV
   * - false_isolations
     - tt
     - 0 of 30, least margin 4.22 mV
   * - false_isolations
     - ss_cold
     - 0 of 30, least margin 4.26 mV
   * - false_isolations
     - ff_hot
     - 0 of 30, least margin 2.68 mV
   * - psrr_10k
     - tt
     - 56.0 dB
   * - psrr_10k
     - ss_cold
     - 44.0 dB
   * - psrr_10k
     - ff_hot
     - 56.0 dB
   * - psrr_10k
     - crossings, worst
     - 34.7 dB at ss_hot (missed)
   * - core_settle
     - tt
     - 8.92 us
   * - core_settle
     - ss_cold
     - 11.36 us
   * - core_settle
     - ff_hot
     - 11.70 us
   * - supply_current
     - tt
     - 163.8 uA
   * - function_tt, function
     - tt
     - 32.6 ns
   * - function_tt, function
     - ss_cold
     - 38.7 ns
   * - function_tt, function
     - ff_hot
     - 30.5 ns
   * - function_tt, function
     - crossings, worst
     - 56.1 ns at ss_hot, and the lowered strike not isolated at ff_hot_wcs (missed)
   * - core_loop_pm
     - tt
     - 55.7 deg
   * - core_loop_pm
     - ss_cold
     - 55.0 deg
   * - core_loop_pm
     - ff_hot
     - 48.1 deg
   * - core_loop_pm
     - crossings, worst
     - 40.3 deg at ff_cold (missed)
   * - buffer_loop_pm
     - tt
     - 69.3 deg
   * - buffer_loop_pm
     - ss_cold
     - 65.8 deg
   * - buffer_loop_pm
     - ff_hot
     - 67.8 deg
   * - buffer_loop_pm
     - crossings, worst
     - 57.5 deg at ss_cold_bcs
   * - model_strike_agreement
     - tt
     - 0.107 mV
   * - model_strike_agreement
     - ss_cold
     - 0.109 mV
   * - model_strike_agreement
     - ff_hot
     - 0.112 mV
   * - strike_1pc_peak (stretch)
     - tt
     - 1.90 mV
   * - strike_1pc_peak (stretch)
     - ss_cold
     - 1.74 mV
   * - strike_1pc_peak (stretch)
     - ff_hot
     - 1.85 mV
   * - psrr_10k_stretch (stretch)
     - tt
     - 56.0 dB
   * - psrr_10k_stretch (stretch)
     - ss_cold
     - 44.0 dB (missed)
   * - psrr_10k_stretch (stretch)
     - ff_hot
     - 56.0 dB
   * - psrr_10k_stretch (stretch)
     - crossings, worst
     - 34.7 dB at ss_hot (missed)

VOUT over temperature and its supply rejection at the three corners are
plotted below (schematic, tc and psrr benches of the final CI run).

.. image:: plots/vout_temperature.png
   :width: 60 %

.. image:: plots/psrr.png
   :width: 60 %

4.2 Own rows
............

The project holds the rows below beside the specification's. They guard
the window ladder's steps, the buffer's settling, the running flags and the
both-open release, and the model's temperature curve.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - Source
   * - window_upper_code7, window_lower_code7
     - each edge of one branch's ladder at WCODE 7, gate closed
     - 14.4 to 17.6 mV (16 mV within 10 %)
     - schematic
   * - window_step_error
     - worst edge against 2 mV x (WCODE + 1), WCODE 0 to 15
     - at most 10 %
     - schematic
   * - buffer_gain_margin
     - buffer loop with its load
     - at least 10 dB
     - schematic
   * - buffer_crossings
     - 0 dB crossings of the buffer loop up to 1 GHz
     - at most 1
     - schematic
   * - buffer_step_rise, buffer_step_fall
     - excursions out of 1 % after a 10 mV step
     - at most 1 each
     - schematic
   * - startup_skew rows
     - each core held down through reset and released at 7 us: dead branch isolated, live branch connected, gates closed at the end, VOUT against the mean, cores apart
     - 1, 1, 2, at most 2 mV, at most 16 mV
     - schematic
   * - both_open rows
     - both branches pushed apart and held: both open, cycles to both closed, closed while pushed
     - 1, 63 to 66, 2
     - schematic
   * - model_tc_box
     - the model's VOUT from -40 to 125 C
     - at most 50 ppm/C
     - model
   * - logic_bench
     - 28 cases and the reset test on the RTL and the netlist
     - 0 failures
     - model
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - routed sequencer, slow and fast Liberty corners, 5 % derate
     - 0, at least 0 ns, at least 0 ns
     - flow

Their figures in the final CI run are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
   * - window_upper_code7, window_lower_code7
     - tt
     - 19.00, 21.18 mV (missed)
   * - window_upper_code7, window_lower_code7
     - ss_cold
     - 17.58 (met), 18.99 mV (missed)
   * - window_upper_code7, window_lower_code7
     - ff_hot
     - 20.01, 22.53 mV (missed)
   * - window_step_error
     - tt
     - 33.3 % (missed)
   * - window_step_error
     - ss_cold
     - 22.9 % (missed)
   * - window_step_error
     - ff_hot
     - 41.5 % (missed)
   * - buffer_gain_margin
     - tt
     - 7.40 dB (missed)
   * - buffer_gain_margin
     - ss_cold
     - 7.52 dB (missed)
   * - buffer_gain_margin
     - ff_hot
     - 7.08 dB (missed)
   * - buffer_gain_margin
     - crossings, worst
     - 6.61 dB at ff_cold (missed)
   * - buffer_crossings
     - tt
     - 1
   * - buffer_crossings
     - ss_cold
     - 1
   * - buffer_crossings
     - ff_hot
     - 1
   * - buffer_step_rise, buffer_step_fall
     - tt
     - 0, 0
   * - buffer_step_rise, buffer_step_fall
     - ss_cold
     - 0, 0
   * - buffer_step_rise, buffer_step_fall
     - ff_hot
     - 0, 0
   * - startup_skew rows
     - tt
     - 1, 1, 2, 0.71 mV, 1.48 mV
   * - startup_skew rows
     - ss_cold
     - 1, 1, 2, 0.76 mV, 1.38 mV
   * - startup_skew rows
     - ff_hot
     - 1, 1, 2, 0.66 mV, 1.16 mV
   * - both_open rows
     - tt
     - 1, 63.0, 2
   * - model_tc_box
     - tt
     - 13.9 ppm/C
   * - model_tc_box
     - ss_cold
     - 30.6 ppm/C
   * - model_tc_box
     - ff_hot
     - 19.4 ppm/C
   * - logic_bench
     - no corner
     - 0 failures in 28 cases, 0 unknown outputs
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - slow and fast Liberty corners
     - 0, 29.98 ns, 0.192 ns

The buffer's gain margin misses its own row by about 3 dB at every corner
after three recorded attempts, and is listed as pending. The window rows
are missed at every corner after three recorded attempts (section 6) and
are listed as pending.

4.3 Crossings
.............

Each block's shortest bench also ran at seven corners beyond the three
locked ones (make crossings, section 12): slow MOS hot (ss_hot), fast MOS
hot at the lowest supply (ff_hot_low), fast MOS cold (ff_cold), slow MOS
cold with bcs passives (ss_cold_bcs), fast MOS hot with wcs passives
(ff_hot_wcs), and VDDA at one end of its range with VDDD at the other
(vdda_low, vdda_high). The misses are listed below; every other figure of
these benches met its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Misses (schematic)
   * - ss_hot
     - psrr_10k 34.7 dB against 40; strike to isolation 56.1 ns on the
       lowered strike against 50
   * - ff_hot_low
     - psrr_10k 39.86 dB against 40
   * - ff_cold
     - core loop phase margin 40.3 deg against 45
   * - ss_cold_bcs
     - core loop phase margin 44.4 deg against 45
   * - ff_hot_wcs
     - tc_box 55.5 ppm/C against 50; isolation 53.8 ns on the raised
       strike, and the lowered strike not isolated (VOUT moved 2.63 mV)
   * - vdda_low, vdda_high
     - none: both strikes isolated in 26.9 to 35.0 ns and reclosed

The buffer's gain margin (6.6 to 9.5 dB) misses its own row at every
crossing as at the locked corners. These crossings are not locked corners,
and no block was changed for them.

5. Isolation timing
-------------------

The sequencer opens a gate asynchronously and closes it on CLK. The table
below gives its rules (iso = 1 is open).

.. list-table::
   :header-rows: 1

   * - Condition
     - Result
   * - RST_N low
     - both closed
   * - trip_x and diff high, both gates closed, trip_y low
     - x opens at once
   * - trip_a and trip_b high with both gates closed
     - both stay closed (common event)
   * - x open and trip_x high
     - x stays open whatever y does
   * - x open, trip_x low for 8 CLK cycles
     - x recloses, 500 to 562.5 ns after re-entry
   * - x open in its hold, then trip_y and diff rise
     - x recloses at once and y opens
   * - x open with trip_x high, then trip_y and diff rise
     - y opens too, and VOUT holds on 60 pF
   * - trip_a and trip_b high, diff low
     - both close
   * - both open for 64 CLK cycles
     - both close, except a branch whose core is not running
   * - ok_x low, ok_y high
     - x opens at once and stays open while ok_x is low
   * - ok_a and ok_b both low
     - both closed

Any trip pulse, however short, clears its branch's hold count. The timing
figures below come from the 200 fC strike on branch A's core output. With
both branches pushed apart and held, both gates closed 63.0 CLK cycles
after both opened at tt (schematic, both_open bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Isolation, worse strike (schematic, function bench)
     - Isolation, first strike (schematic, model bench)
     - Isolation, first strike (model)
     - Re-entry to reclose (schematic, function bench)
     - Re-entry to reclose (model)
   * - tt
     - 32.6 ns
     - 25.7 ns
     - 25.2 ns
     - 505 and 524 ns
     - 530 ns
   * - ss_cold
     - 38.7 ns
     - 26.0 ns
     - 24.9 ns
     - 503 and 550 ns
     - 555 ns
   * - ff_hot
     - 30.5 ns
     - 27.8 ns
     - 29.4 ns
     - 527 and 560 ns
     - 541 ns

The function bench strikes 2 us apart, so its second strike meets a branch
that has not settled; its worse time is the second strike's. The reclose
comes 8 or 9 CLK cycles after re-entry, depending on the phase of CLK.

6. Window code
--------------

The window half-width is set by WCODE. The ladder carries a copy of the
core current, so the half-width is a ratio of rppd resistors times the
reference and holds over process and temperature. The table below gives the
ladder's edges from the window bench (final CI run), and what a 200 fC vinit
strike does at each code on the transistors (make window-codes, section 12)
and in the model (make model-strikes), at tt.

.. list-table::
   :header-rows: 1

   * - WCODE
     - Corner
     - Nominal W (mV)
     - Upper, lower edge (mV, schematic)
     - 200 fC vinit strike (schematic, window-codes record)
     - Raised vinit strike (model)
   * - 0
     - tt
     - 2
     - 2.38, 2.67
     - isolated in 12 to 16 ns; the branch is not back inside its narrow
       window by the run's end at 4.5 us, so the gate is still open
       (with the strikes 6 us apart it recloses)
     - isolated in 17.1 ns, peak 0.14 mV
   * - 3
     - tt
     - 8
     - 9.50, 10.63
     - both isolated and reclosed, 20.9 ns
     - isolated in 19.3 ns
   * - 7
     - tt
     - 16
     - 19.00, 21.18
     - both isolated and reclosed, 32.6 ns (second strike)
     - isolated in 25.2 ns, peak 1.78 mV
   * - 9
     - tt
     - 20
     - 23.74, 26.38
     - both isolated and reclosed, 54.7 ns (missed, at most 50 ns)
     - isolated in 33.7 ns
   * - 10
     - tt
     - 22
     - 26.11, 29.00
     - raised strike isolated in 69.7 ns (missed), lowered not isolated,
       peak 3.04 mV
     - isolated in 55.9 ns (missed), peak 2.63 mV
   * - 11 to 15
     - tt
     - 24 to 32
     - 28.48, 31.63 to 37.97, 42.07
     - not isolated, peak 4.97 mV
     - not isolated, peak 5.01 mV

The edges at WCODE 7 run 19 % (upper) and 32 % (lower) above their
nominal 16 mV at tt, 10 and 19 % at ss_cold and 25 and 41 % at ff_hot,
from the drain voltages of the ladder's copies of the core current, and
lie within 0.3 mV of a straight line in WCODE + 1. The own rows that hold
them within 10 % (section 4.2) are missed and listed, as a window of
16 mV leaves too little margin for false_isolations with the cores'
present mismatch (design notes 1.53). Over every code, node and sign the model's
worst peak deviation is 6.81, 5.30 and 8.18 mV at tt, ss_cold and ff_hot
(make model-strikes), on strikes that stay inside the wide windows of
codes 11 to 15.

7. Supply current
-----------------

The macro draws the currents below at tt, idle with both gates closed,
averaged over 32 whole CLK cycles after reset with the sequencer as kit
transistors, so that its VDDD current counts (schematic, supply bench).

.. list-table::
   :header-rows: 1

   * - Supply
     - Current at tt
   * - VDDA
     - 163.5 uA
   * - VDDD
     - 0.22 uA
   * - Total (limit 250 uA)
     - 163.8 uA

The sequencer's counters and synchronisers are clocked through the kit's
clock gate only while a gate is open or a trip is high.

8. Real-number model
--------------------

model/mocir_model.sv is a real-number SystemVerilog model of the macro that
runs in Icarus. VOUT's level over temperature is a cubic about 27 C plus an
exponential leakage term at the hot end. A strike adds to its branch a rise
through the buffer and two decaying modes, each fitted to a block run of one
branch struck at that node. Each comparator integrates its overdrive past a
trip point and flips after a fixed delay, and the gates drive the RC merge
of 2 x 50 kohm into the hold and load capacitance, with the switching charge
of each edge. The sequencer is the synthesisable RTL itself. The model bench
fits every parameter at the run's corner from the block runs below and
prints the model's figures beside the transistors'.

The table below gives the parameters fitted at each corner (model bench,
final CI run). The branch curve, windows, comparator, switch and strike
response come from the block runs on the transistors; VOUT and the first
box TC are the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT (model)
     - Box TC, model and branch curve
     - Window edges at WCODE 7
     - Comparator trip points
     - Comparator delay, integrated overdrive
     - Branch resistance, hold capacitance
     - Switching charge, opening and closing
     - vinit fit error, rms
   * - tt
     - 0.6006 V
     - 13.9, 13.9 ppm/C
     - 19.0, 21.2 mV
     - +1.11, -1.01 mV
     - 12.3 ns, 45.5 mV ns
     - 50.3 kohm, 61.1 pF
     - -5.24, -2.15 fC
     - 0.113 mV
   * - ss_cold
     - 0.6035 V
     - 30.6, 32.0 ppm/C
     - 17.6, 19.0 mV
     - +0.51, -1.23 mV
     - 11.3 ns, 46.0 mV ns
     - 57.7 kohm, 67.2 pF
     - -2.51, -2.18 fC
     - 0.143 mV
   * - ff_hot
     - 0.6003 V
     - 19.4, 19.5 ppm/C
     - 20.0, 22.5 mV
     - +1.32, -0.99 mV
     - 14.3 ns, 53.6 mV ns
     - 46.0 kohm, 54.8 pF
     - -8.86, -0.95 fC
     - 0.115 mV

The model's peak VOUT deviation for the 200 fC strike raised at branch A's
vinit is set against the whole circuit's in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, model
     - Peak, whole circuit (schematic)
     - Difference (limit 3 mV)
   * - tt
     - 1.783 mV
     - 1.890 mV
     - 0.107 mV
   * - ss_cold
     - 1.590 mV
     - 1.698 mV
     - 0.109 mV
   * - ff_hot
     - 1.715 mV
     - 1.827 mV
     - 0.112 mV

.. image:: plots/strike.png
   :width: 60 %

On the records, the model's box TC over 1000 mismatch-drawn parameter sets
of two branches at tt is 17.9 ppm/C mean, 6.7 ppm/C sigma and 47.2 ppm/C
at worst, none over 50 ppm/C, and its branch difference sigma is 6.14 mV
(make model-temperature). Struck at every node, the model comes within
1.22 mV of the transistor strike sweep at WCODE 7 and every corner, and is
low on the amplifier nodes, whose responses its two modes follow less well
(make model-strikes, design notes 1.50).

9. Sequencer
------------

mocir_seq is synthesised to sg13g2_stdcell and taken through the kit's
stock OpenROAD flow (scripts/flow_seq.sh). Its window, running-flag and
reset inputs are constrained as asynchronous, as they reach the clock
domain only through the flops' asynchronous set and clear, the re-entry
synchroniser and the clock gate's enable. The self-checking testbench around
the model and the Icarus reset test are described in section 11.

The routed sequencer gave the figures below (flow bench, final CI run).
Timing is from OpenSTA on the routed database with its extracted
parasitics, one Liberty corner at a time, with cells and nets derated by
5 % early and late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
     - Limit
   * - Worst setup slack (ns)
     - 29.976
     - 30.714
     - at least 0
   * - Worst hold slack (ns)
     - 0.460
     - 0.192
     - at least 0
   * - Routing and antenna violations
     - 0
     - 0
     - 0

The worst setup path is the clock to the iso outputs, whose output delay
is half a period; the worst hold path is the re-entry synchroniser into the
hold count.

10. Layout of the drawn core
----------------------------

bgr_core is drawn by layout/bgr_core.py: the 32 + 256 npn13G2 array in
common centroid with dummies, R0 to R3 in one mirrored interleave of rppd
units with dummies, the amplifier pair as a cross-coupled quad and the
mirrors interdigitated. Its extraction (capacitance only) replaces the
schematic core in every bench.

.. image:: ../layout/bgr_core.png
   :width: 60 %

The drawn core gave the figures below (signoff run of
signoff/bgr_core.toml in the final CI run, and the own kit-rule check).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC errors, kit deck
     - 0
   * - LVS against the schematic
     - match
   * - Drawn area
     - 135 200 um2
   * - Extracted core output at the operating point, tt, ss_cold, ff_hot
     - 0.6005, 0.6037, 0.6000 V (limit 0.57 to 0.63 V)
   * - Farthest N+ area from a substrate tie (own check, LU.b, limit 20 um)
     - 18.4 um
   * - Closest space beside a wide Metal1 line (own check, M1.e, limit 0.22 um)
     - 0.275 um

11. Verification
----------------

The specification's rows, the project's own rows and the planted faults
are judged by signoff, and the project's scripts have their own unit tests
(187 in the final CI run). The four planted faults below are patches that
signoff applies to a copy of the tree; each must turn a passing item into
a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ugbuf_miller_typo
     - the buffer's Miller capacitor typed 2.9 um square in place of 29 um
     - buffer_loop_pm
   * - core_r0_length
     - R0 resized to 76 um in place of 67 um in the core's schematic and
       layout
     - model_tc_box (189 ppm/C)
   * - seq_trip_clear_dropped
     - the trip term dropped from the clear of the sequencer's re-entry
       synchroniser
     - logic_bench (31 failures)
   * - array_ties_sparse
     - the npn array's tie strips drawn every eighth row
     - the own LU.b check in bgr_core.toml

The logic bench drives the model through 28 cases: every rule of the
table in section 5, trips of branch A and B skewed by 0 to 110 ns on a
common event, a long trip with pulses of the other branch inside it, trip
pulses of 0.5, 5, 20 and 40 ns at random CLK phase inside and outside the
hold, the both-open release, a stopped CLK, and the running flags (a core
down through reset, while the other is tripped or in its hold, the release
with one core down, both down). The reset test runs the RTL and the
synthesised netlist through reset and 20,000 random input events and counts
every unknown output.

The plan's review findings, with the failing case, its fix and the test
that covers it, are kept in the design review table (doc/design_review.rst,
findings R1 to R12 and L1 to L13). Each design failure met on the way is
in the design notes with its cause and fix.

12. Runs
--------

The figures of this datasheet come from the runs below, on 2026-12-25
and, for the final CI run, 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Run
     - What ran
   * - Final CI run
     - .ci/run on a clean clone of commit e799596 on 8 cores with an
       empty HOME: the unit tests and signoff run of signoff/mocir.toml and
       signoff/bgr_core.toml (design notes 2.11)
   * - make crossings
     - each block's shortest bench at the seven crossing corners, tree of
       commit b68a4df (design notes 1.51)
   * - make model-temperature, make model-strikes
     - tree of commit 21885f3 (design notes 1.50)
   * - make window-codes
     - WCODE 0 to 15 at tt and ss_cold on the extracted core (design notes
       1.40)
   * - make strike-sweep
     - every strike node, both signs and branches, every corner, on the
       extracted core (design notes 1.39)
   * - make strike-worst-mismatch
     - the strike bench at ff_hot on the worst of 30 mismatch samples,
       5.72 mV (design notes 1.34)
