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

Every figure below is from the schematic (no layout is drawn yet) and from
the CI run of 2026-12-24 (`.ci/run` on a clean clone of the commit that
brought this table, 8 cores). "stops" means that ngspice ended the run with
"timestep too small", and "no op" that its operating point failed; signoff took no value from such a run (design notes,
sections 1.9 and 1.10).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, strike to isolation | at most 50 ns | 35.1 ns | | | met |
| function, strike to isolation | at most 50 ns | 35.1 ns | stops at 2.54 us | 33.4 ns | pending |
| strike_peak, 200 fC | at most 10 mV | stops | stops | 1.18 mV (worst branch) | pending |
| tc_box | at most 50 ppm/C | 14.5 | no op | 19.9 | pending |
| branch_mismatch_sigma, 30 samples | at most 6 mV | no value: 2 of 30 no op (5.86 mV over the other 28) | | | pending |
| false_isolations, 30 samples a corner | 0 | 0 in 24 runs, 6 no op | 0 in 25 runs, 5 no op | 0 in 23 runs, 7 no op | pending |
| psrr_10k | at least 40 dB | 58.2 dB | no op | 55.9 dB | pending |
| core_settle | at most 20 us | 9.38 us | stops at 12.19 us | 12.20 us | pending |
| supply_current | at most 250 uA | 151.4 uA | | | met |
| core_loop_pm | at least 45 deg | 59.3 | 58.4 | 50.9 | met |
| buffer_loop_pm | at least 45 deg | 68.5 | 65.3 | 66.9 | met |
| startup_skew_gates, _vout, _cores (own rows) | 2 closed, 2 mV, 16 mV | stops at 5.12 us | stops at 5.15 us | 2 closed, 0.54 mV, 0.41 mV | pending |
| strike_1pc_peak (stretch) | at most 20 mV | stops | stops | stops | not measured |
| model, logic and flow rows | | | | | not built |

The function run at tt also printed a reclose 558 ns (raising strike) and
514 ns (lowering strike) after re-entry, a peak VOUT deviation of 1.41 mV and
VOUT at 0.5993 V with both gates closed before and after the strikes.

## Commands

The main job runs the whole circuit at the typical corner through a 200 fC
strike of each sign on branch A's core output, and prints the detection time,
the reclose time, the peak VOUT deviation, VOUT's level and both gate states:

    make strike

The tests build the sequencer netlist from source, run the unit tests of the
project's scripts and then `signoff run` on every configuration in signoff/:

    make test

The CI run of commit b9c1b9a took 37 minutes on 8 cores and 125 minutes
held to 2 cores, 5 minutes over CI's limit of 120 (design notes, section
2.3; listed in signoff/pending).

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice 45, Yosys with read_slang, Python 3 and the IHP
SG13G2 PDK under `$PDK_ROOT`. signoff's last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason; the first cut ends at SIGNOFF OPEN.
CI installs pytest from PyPI for the unit tests.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, the branch and top levels, and the generated npn array |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, one per signoff bench, and the rig they share |
| scripts/ | synthesis script, netlist writer and npn array generator |
| signoff/ | signoff configuration, locked limits and the pending list |
| doc/ | design review table and design notes (the datasheet is not written yet) |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
