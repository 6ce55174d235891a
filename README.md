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

Every figure below is from the schematic (no layout is drawn yet) and comes
from the full `signoff run` of 2026-12-24 on commit f40f1f9, whose circuit and
benches equal those of 95179b0. "stops" means that ngspice ended the run with
"timestep too small" or a failed operating point, so signoff took no value
from it; the figure in brackets is what the run printed before it stopped.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, strike to isolation | at most 50 ns | 33.1 ns | | | met |
| function, strike to isolation | at most 50 ns | 33.1 ns | stops (27.6 ns, first strike) | stops (27.1 ns, first strike) | pending |
| strike_peak, 200 fC | at most 10 mV | stops (1.49 mV) | stops (1.17 mV) | stops (1.51 mV) | pending |
| tc_box | at most 50 ppm/C | 14.3 | stops (operating point) | 19.1 | pending |
| branch_mismatch_sigma, 30 samples | at most 6 mV | 7.2 mV over 23 samples, 7 stop | | | pending |
| false_isolations, 30 samples a corner | 0 | 0 in 21 runs, 9 stop | 0 in 17 runs, 13 stop | 0 in 24 runs, 6 stop | pending |
| psrr_10k | at least 40 dB | 58.2 dB | stops (operating point) | 56.6 dB | pending |
| core_settle | at most 20 us | stops at 12.9 us | stops at 11.1 us | 12.5 us | pending |
| supply_current | at most 250 uA | 151.4 uA | | | met |
| core_loop_pm | at least 45 deg | 59.3 | 58.4 | 51.0 | met |
| buffer_loop_pm | at least 45 deg | 68.5 | 65.3 | 66.9 | met |
| startup_skew_gates (own row) | 2 closed | 0 | stops at 8.2 us | 1 | pending |
| startup_skew_vout (own row) | at most 2 mV | 750 mV | stops at 8.2 us | 274 mV | pending |
| strike_1pc_peak (stretch) | at most 20 mV | stops (0.92 mV) | stops (1.55 mV) | stops (0.95 mV) | not measured |
| model, logic and flow rows | | | | | not built |

The function run at tt also printed a reclose 501.6 ns (positive strike) and
519.2 ns (negative strike) after re-entry, a peak VOUT deviation of 1.49 mV
and VOUT at 0.5993 V with both gates closed before and after the strikes.

## Commands

The main job runs the whole circuit at the typical corner through a 200 fC
strike of each sign on branch A's core output, and prints the detection time,
the reclose time, the peak VOUT deviation, VOUT's level and both gate states:

    make strike

The tests build the sequencer netlist from source, run the unit tests of the
project's scripts and then `signoff run` on every configuration in signoff/:

    make test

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
