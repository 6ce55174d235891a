MOCIR strike: the core output and the worst nodes, both signs
* ==============================================================================
* strike.sp    Strike peak deviation over the scheduled strike nodes
* ==============================================================================

* Schedule
* The core output and the three nodes that the recorded sweep found worst
* (design notes 1.31: pg_filt, zero and load, at ff_hot, ff_hot and
* ss_cold), each raised then lowered. Every other node sits out (slot -1).
.param n_strikes   = 8
.param slot_vinit  = 0
.param slot_pg_filt = 1
.param slot_zero   = 2
.param slot_load   = 3
.param slot_pg     = -1
.param slot_a1     = -1
.param slot_nbias  = -1
.param slot_tail   = -1
.param slot_leg1   = -1
.param slot_leg2   = -1
.param slot_sink   = -1
.param slot_casc   = -1
.param slot_x      = -1
.param slot_cp     = -1
.param slot_out    = -1

.include $ROOT/benches/strike_rig.spice

.end
