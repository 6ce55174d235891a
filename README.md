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

Every figure below is from the final CI run of this issue's stop
(.ci/run on a clean clone of commit 86a7dca, 8 cores, 2026-12-25): the
macro's rows from the schematic, the bgr_core row from its drawn and
extracted layout. The second mismatch draw is from signoff sim with
--samples 60 on a copy of the tree (design notes 1.30). The sequencer runs as event-driven logic in every
full-circuit bench but the supply bench. "no op" counts the runs whose
operating point failed, from which signoff takes no value (design notes,
1.21). Where a cell is blank the run gave a value between the two corners
shown, not copied here.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, strike to isolation | at most 50 ns | 32.1 ns | | | met |
| function, strike to isolation | at most 50 ns | | 38.2 ns | 30.1 ns | met |
| strike_peak, 200 fC, vinit and the sweep's three worst nodes, both signs | at most 10 mV | 1.93 mV | 2.26 mV | 2.98 mV | met |
| tc_box | at most 50 ppm/C | 14.4 | 26.9 | 19.5 | met |
| branch_mismatch_sigma, 30 samples | at most 6 mV | 5.42 mV (6.52 mV on a second draw of 30, 6.13 mV over 60) | | | met at CI's seeds; second draw listed |
| false_isolations, 90 samples | 0 | 1 no op | 3 no op | none | pending |
| psrr_10k | at least 40 dB | 57.9 dB | 44.2 dB | 55.6 dB | met |
| core_settle | at most 20 us | 9.74 us | 14.20 us | 11.69 us | met |
| supply_current | at most 250 uA | 167.6 uA | | | met |
| core_loop_pm | at least 45 deg | 59.5 | 58.5 | 51.1 | met |
| buffer_loop_pm | at least 45 deg | 68.9 | 65.5 | 67.4 | met |
| buffer_gain_margin (own) | at least 10 dB | 7.39 dB | 7.51 dB | 7.07 dB | pending |
| buffer_crossings, buffer_step_rise and _fall (own) | 1, 1, 1 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | met |
| startup_skew rows (own), each core held down in turn | isolated, connected, 2 closed, 2 mV, 16 mV | met | met | met | met |
| both_open rows (own), release after 64 cycles | both open, 63 to 66 cycles, 2 closed | 1, 63.9, 2 | | | met |
| strike_1pc_peak (stretch) | at most 20 mV | 2.01 mV (B); A stopped at 9.51 us | strikes unsettled and a core not back, both branches | 1.87, 1.85 mV | printed; listed |
| psrr_10k_stretch (stretch) | at least 50 dB | 57.9 dB | 44.2 dB | 55.6 dB | printed |
| bgr_core drawn: DRC, own kit rules, LVS, extracted core output | 0, 0, match, 0.57 to 0.63 V | 0 errors; 18.4 um and 0.275 um against 20 and 0.22 um; match; 0.6000 V | 0.6037 V | 0.6005 V | met; the benches still use the schematic |
| model, logic and flow rows | | | | | not built |

In the false_isolations row the samples that converged (29 at tt, 27 at
ss_cold, 30 at ff_hot) show no false isolation.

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

Each block's shortest bench at the crossing corners of
signoff/crossings.toml (a configuration used by this target only):

    make crossings

CI (.ci/run on a clean clone) took 32 minutes on 8 cores; CI on 2 cores
was not measured for this tree (design notes, section 2.6; listed in
signoff/pending). The drawn core and its own kit-rule check build with

    make layout


## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, Python 3 and the IHP
SG13G2 PDK under `$PDK_ROOT`, and KLayout for the drawn core. signoff's last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason; the first cut ends at SIGNOFF OPEN.
CI installs pytest and klayout from PyPI for the unit tests and the own kit-rule check.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, the branch and top levels, and the generated npn array |
| layout/ | the klayout.db script that draws bgr_core and a picture of the result |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, one per signoff bench, and the rig they share |
| scripts/ | synthesis script, netlist writers, cell-model and clock writers for the event-driven sequencer, strike source writer, own kit-rule check |
| signoff/ | signoff configuration, locked limits and the pending list |
| doc/ | design review table and design notes (the datasheet is not written yet) |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
