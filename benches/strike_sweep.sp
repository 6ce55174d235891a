MOCIR strike sweep: one node raised then lowered
* ==============================================================================
* strike_sweep.sp    One strike node of the sweep, both signs
* ==============================================================================

* strike_node picks the node, in the order of scripts/gen_strikes.py.
.param n_strikes    = 2
.param gap_us       = 9
.param slot_vinit   = {strike_node == 0 ? 0 : -1}
.param slot_pg      = {strike_node == 1 ? 0 : -1}
.param slot_a1      = {strike_node == 2 ? 0 : -1}
.param slot_load    = {strike_node == 3 ? 0 : -1}
.param slot_tail    = {strike_node == 4 ? 0 : -1}
.param slot_leg1    = {strike_node == 5 ? 0 : -1}
.param slot_leg2    = {strike_node == 6 ? 0 : -1}
.param slot_zero    = {strike_node == 7 ? 0 : -1}
.param slot_sink    = {strike_node == 8 ? 0 : -1}
.param slot_casc    = {strike_node == 9 ? 0 : -1}
.param slot_nbias   = {strike_node == 10 ? 0 : -1}
.param slot_pg_filt = {strike_node == 11 ? 0 : -1}
.param slot_x       = {strike_node == 12 ? 0 : -1}
.param slot_cp      = {strike_node == 13 ? 0 : -1}
.param slot_out     = {strike_node == 14 ? 0 : -1}

.include $ROOT/benches/strike_rig.spice

.end
