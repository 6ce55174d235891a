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

RESULTS_TABLE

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
listed in signoff/pending with its reason.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, the branch and top levels, and the generated npn array |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, one per signoff bench |
| scripts/ | synthesis script, netlist writer and npn array generator |
| signoff/ | signoff configuration, locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | unit tests of the scripts, with their inputs in tests/cases/ |
