# MOCIR

MOCIR is a radiation-hardened 0.6 V reference macro for IHP SG13G2
satellite payload and housekeeping chips. Two Banba bandgap branches run side
by side and drive one merged output (VOUT) through 50 kohm and a transmission
gate each, and 60 pF of MIM capacitance holds VOUT. Window comparators watch
each branch against VOUT, and a shared pair watches the two branches against
each other. A heavy-ion strike on one core trips its own window while the
branches disagree, so the sequencer opens that branch's gate within 50 ns and
closes it again 500 ns after the branch returns. An event common to both
branches (a supply step, start-up) isolates nothing.

```
 VDDA ─────────────────────────────────────────────────────────── branch B (same)
  │  branch A                                                           │
  │  bgr_core ─vinit─► ugbuf ─vbuf_a─┬────────► iso_switch ──┐          │
  │     │ nbias                      │           TG + 50k     │          │
  │     ▼                            ▼                        ▼          ▼
  │  tap_ladder: vbuf_a ± W ──► win_comp hi, lo (vs VOUT) ──► trip_a   VOUT ── cout 60 pF
  │     ▲ WCODE[3:0]       └──► win_comp hi, lo (vs vbuf_b) ──► diff   │
 VDDD ──────────────────── mocir_seq (SystemVerilog, sg13g2_stdcell) ◄── CLK, RST_N
                              iso_a, iso_b ──► tg_drive ──► iso_switch A, B;  ISO_A, ISO_B
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure
with its conditions, source and run, the crossings beside the locked
corners, and the plots. Every figure below is from the final CI run of this
tree (.ci/run on a clean clone of e799596 on 8 cores, 2026-12-26; design
notes 2.11), which gave the same figures as the CI runs of a09e619 and
c929008 (design notes 2.10) for every row that both ran. That run ended
SIGNOFF OPEN for signoff/mocir.toml, with every failing row (the window
rows and buffer_gain_margin) listed in signoff/pending and its three
faults caught, and SIGNOFF PASS for signoff/bgr_core.toml. In every bench
bgr_core is the drawn core's extracted netlist (Magic's capacitance, with
the schematic's selft=0 and nodesets added); the other cells are
schematics, so signoff calls each row "met on the schematic". The model
rows' figures come from the real-number model, fitted at each corner to
block runs of the same netlists. The bgr_core row is from
signoff/bgr_core.toml, the drawn core alone, in the same run. The crossings
column gives the worst of the seven crossing corners (make crossings,
design notes 1.51) where the row's bench ran there. Where a cell is blank
the row has no run at that corner.

| Row | Limit | tt | ss_cold | ff_hot | Crossings | Status |
|---|---|---|---|---|---|---|
| function_tt, strike to isolation | at most 50 ns | 32.6 ns | | | | met |
| function, strike to isolation | at most 50 ns | 32.6 ns | 38.7 ns | 30.5 ns | 56.1 ns at ss_hot, and the lowered strike not isolated at ff_hot_wcs, missed | met |
| strike_peak, 200 fC, vinit, pg_filt, load and a1, both signs, both branches | at most 10 mV | 1.93 mV | 2.19 mV | 3.20 mV | | met |
| tc_box | at most 50 ppm/C | 14.9 | 29.9 | 20.7 | 55.5 at ff_hot_wcs, missed | met |
| branch_mismatch_sigma, 30 samples | at most 6 mV | 5.62 mV | | | | met |
| false_isolations, 30 samples a corner | 0 | 0, least margin 4.22 mV | 0, least margin 4.26 mV (sample 20 ran with the clock stopped, listed) | 0, least margin 2.68 mV | | met |
| psrr_10k | at least 40 dB | 56.0 dB | 44.0 dB | 56.0 dB | 34.7 dB at ss_hot, missed | missed at ss_hot and ff_hot_low, listed |
| core_settle | at most 20 us | 8.92 us | 11.36 us | 11.70 us | | met |
| supply_current | at most 250 uA | 163.8 uA | | | | met |
| core_loop_pm | at least 45 deg | 55.7 | 55.0 | 48.1 | 40.3 at ff_cold, missed | met |
| buffer_loop_pm | at least 45 deg | 69.3 | 65.8 | 67.8 | 57.5 at ss_cold_bcs | met |
| model_strike_agreement (model against transistors) | at most 3 mV | 0.107 mV | 0.109 mV | 0.112 mV | | met |
| logic_bench, 28 cases and the reset test | 0 failures | 0 | | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 29.98 ns, 0.192 ns | | | | met |
| model_tc_box (own, model) | at most 50 ppm/C | 13.9 | 30.6 | 19.4 | | met |
| window_upper_code7, window_lower_code7 (own), each ladder edge at WCODE 7 | 14.4 to 17.6 mV | 19.00, 21.18 mV | 17.58, 18.99 mV | 20.01, 22.53 mV | | pending, three recorded attempts |
| window_step_error (own), every edge against 2 mV x (WCODE + 1) | at most 10 % | 33.3 % | 22.9 % | 41.5 % | | pending, three recorded attempts |
| buffer_gain_margin (own) | at least 10 dB | 7.40 dB | 7.52 dB | 7.08 dB | 6.61 dB at ff_cold | pending, three recorded attempts |
| buffer_crossings, buffer_step_rise and _fall (own) | 1, 1, 1 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | | met |
| startup_skew rows (own), each core held down in turn | isolated, connected, 2 closed, 2 mV, 16 mV | met | met | met | | met |
| both_open rows (own), release after 64 cycles | both open, 63 to 66 cycles, 2 closed | 1, 63.0, 2 | | | | met |
| strike_1pc_peak (stretch), vinit, both signs | at most 20 mV | 1.90 mV | 1.74 mV | 1.85 mV | | met |
| psrr_10k_stretch (stretch) | at least 50 dB | 56.0 dB | 44.0 dB | 56.0 dB | 34.7 dB at ss_hot | printed, missed at ss_cold |
| bgr_core drawn: DRC, own kit rules, LVS, extracted core output | 0, 0, match, 0.57 to 0.63 V | 0 errors; 18.4 um and 0.275 um against 20 and 0.22 um; match; 0.6005 V | 0.6037 V | 0.6000 V | | met |

The window ladder's edges run 19 % (upper) and 32 % (lower) over their
nominal 2 mV steps at tt, so every row is judged on a window wider than
the specification's 16 mV. A window of 16 mV leaves too little margin
for false_isolations with the cores' present mismatch, so the three
window rows are listed (design notes 1.53).

The planted faults (a Miller capacitor typo, an R0 resize carried into
the core's schematic and layout, a dropped trip term in the sequencer, and
sparse tie strips in the core's layout) are each caught, by
buffer_loop_pm, model_tc_box, logic_bench and the own LU.b check. The
strike bench at ff_hot on the worst of 30 mismatch samples (branch
difference -14.66 mV) gave 5.72 mV (make strike-worst-mismatch, design
notes 1.34). On the model, 1000 mismatch-drawn parameter sets at tt gave a
box TC of 47.2 ppm/C at worst, and a strike at every node, corner and
window code a peak of 8.18 mV at worst (design notes 1.50).

## Commands

The main job runs the whole circuit at the typical corner through a 200 fC
strike of each sign on branch A's core output, and prints the detection time,
the reclose time, the peak VOUT deviation, VOUT's level and both gate states:

    make strike

The tests build the sequencer netlist and its event-driven form from source,
run the unit tests of the project's scripts and then `signoff run` on every
configuration in signoff/:

    make test

The function deck with the sequencer as kit transistors, at tt and ss_cold,
is a record outside CI:

    make function-transistor

Two more records run outside CI: the function deck at every window code at
tt and ss_cold, and the strike sweep of every core and buffer node, both
signs, both branches, at every corner (about 6 hours of CPU):

    make window-codes
    make strike-sweep

One branch through the supply edges, without the sequencer, prints the
core's and buffer's largest step per edge at every corner:

    make supply-step-branch

A mirror-gate strike of 1 pC on branch A and 200 fC on branch B's core
output 1 us later, at every corner:

    make two-strikes

One core and its buffer, stopped by a hold on the mirror gate and
released, print the time to the running flag's return and to vinit's
return within 1 % at every corner:

    make core-restart

Each block's shortest bench at the crossing corners of
records/crossings.toml (a configuration used by this target only):

    make crossings

The function deck at window codes 0 to 4 with its two strikes 6 us apart,
so that the struck gate can reclose between them, and the strike bench at
ff_hot on the mismatch sample with the largest branch difference out of 15
draws of two (through records/worst_mismatch.toml, used by this target
only):

    make window-codes-narrow
    make strike-worst-mismatch

CI (.ci/run on a clean clone) of the tree before the extracted core took
29 to 32 minutes on 8 cores and 89 minutes on 2 cores (design notes,
sections 2.6 and 2.7). The final CI runs of this tree took 33.3 and
31.0 minutes and 236 and 222 minutes of CPU on 8 cores, over the aims of
30 minutes and 220 minutes of CPU, so a 2-core run would need about the
whole of the 120 minutes allowed; the 2-core time was not measured, and
the budget is listed in signoff/pending (design notes 2.10). The final CI
run of this tree, with the window bench added, took 39.7 minutes and
281 minutes of CPU (design notes 2.11).

The model's records run the real-number model on parameters fitted from
block runs at each corner: one branch over temperature at every corner and
1000 mismatch-drawn parameter sets of two branches, and a strike at every
node, both signs, at every corner and every window code:

    make model-temperature
    make model-strikes

The drawn core and its own kit-rule check build with

    make layout

The datasheet's plots are drawn from the files of the last `signoff run`
of signoff/mocir.toml (matplotlib, from PyPI):

    make plots


## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice 45 with its Icarus co-simulation library, Icarus
Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`, and KLayout for
the drawn core. signoff's last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason. CI installs pytest, klayout and numpy
from PyPI for the unit tests, the own kit-rule check and the model bench.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, the branch and top levels, and the generated npn array |
| layout/ | the klayout.db script that draws bgr_core and a picture of the result |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the macro, its testbenches for the model bench and records, the sequencer's self-checking bench and the reset test |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the sequencer |
| benches/ | ngspice testbenches, one per signoff bench, the rig they share, and the model bench's block decks in benches/model/ |
| scripts/ | synthesis script, netlist writers, cell-model and clock writers for the event-driven sequencer, strike source writer, own kit-rule check, the benches' copy of the extracted core, the worst mismatch draw's choice, the model bench and records, the logic bench and flow scripts, the plot script |
| signoff/ | signoff configurations, locked limits and the pending list |
| records/ | configurations used by the record targets only |
| doc/ | datasheet and its plots, design review table and design notes |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
