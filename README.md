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

Every figure below is from the schematic (no layout is drawn yet), from the
signoff run of the tree of the commit that brought this table, made on a
copy of it on 4 cores on 2026-12-24. The sequencer runs as event-driven
logic in every full-circuit bench but the supply bench, and every transient
of that run reached its end. "no op" counts the samples whose operating
point failed, from which signoff takes no value (design notes, 1.14).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, strike to isolation | at most 50 ns | 34.8 ns | | | met |
| function, strike to isolation | at most 50 ns | 34.8 ns | 40.3 ns | 33.2 ns | met |
| strike_peak, 200 fC | at most 10 mV | 1.58 mV | no figure (deck measure) | 1.18 mV | pending |
| tc_box | at most 50 ppm/C | 14.5 | 27.5 | | met |
| branch_mismatch_sigma, 30 samples | at most 6 mV | no value: 1 of 30 no op (5.78 mV over the other 29) | | | pending |
| false_isolations, 30 samples a corner | 0 | 0 in 29 runs, 1 no op | 0 in 27, 3 no op | 0 in 26, 4 no op | pending |
| psrr_10k | at least 40 dB | 58.2 dB | 44.3 dB | | met |
| core_settle | at most 20 us | 9.38 us | 14.27 us | | met |
| supply_current | at most 250 uA | 151.4 uA | | | met |
| core_loop_pm | at least 45 deg | 59.3 | | 50.9 | met |
| buffer_loop_pm | at least 45 deg | 68.5 | 65.3 | | met |
| startup_skew_gates, _vout, _cores (own rows) | 2 closed, 2 mV, 16 mV | 2 closed | worst 0.89 mV, 0.87 mV | | met |
| strike_1pc_peak (stretch) | at most 20 mV | 0.52 mV | 1.38 mV | 0.69 mV | printed |
| model, logic and flow rows | | | | | not built |

Blank cells lie between the least and the worst corner that signoff's table
names and were not copied here.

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

The whole signoff run took 73 minutes of CPU (19 minutes on 4 cores) with
the event-driven sequencer; CI on 2 cores was not measured again (design
notes, section 2.4; listed in signoff/pending).

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, Python 3 and the IHP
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
