MOCIR strike: the core output and the worst nodes, both signs
* ==============================================================================
* strike.sp    Strike peak deviation over the scheduled strike nodes
* ==============================================================================

* Schedule
* The core output and the three nodes that the recorded sweep on the
* extracted core found worst (design notes 1.39: pg_filt, load and a1, at
* ff_hot, ss_cold and ss_cold), each raised then lowered, 9 us apart.
* a1 goes last: after its lowered strike VOUT needs more than 9 us at
* ss_cold to come within 0.5 mV, so the next strike would meet an
* unsettled circuit, while the run's end still checks its return (design
* notes 1.43). Every other node sits out (slot -1). The 1 pC stretch runs
* strike vinit alone, both signs, 15 us apart: at 1 pC the amplifier nodes
* stopped cores that took up to 6.7 us to come back, so at 9 us their
* strikes met unsettled circuits (design notes 1.33).
.param big         = {strike_fc > 500 ? 1 : 0}
.param n_strikes   = {big ? 2 : 8}
.param gap_us      = {big ? 15 : 9}
.param slot_vinit  = 0
.param slot_pg_filt = {big ? -1 : 1}
.param slot_load   = {big ? -1 : 2}
.param slot_a1     = {big ? -1 : 3}
.param slot_pg     = -1
.param slot_zero   = -1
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
