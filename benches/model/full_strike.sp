MOCIR model block: whole circuit through one strike of the strike bench
* ==============================================================================
* full_strike.sp    Transistor strike for the model's agreement
* ==============================================================================

* The strike bench's first strike: 200 fC raised on branch A's core output,
* from the operating point with reset released at 0.2 us, and judged as the
* strike bench judges it over the 9 us to its next slot.
.param strike_branch = 1
.param strike_fc     = 200
.param n_strikes     = 1
.param gap_us        = 9
.param slot_vinit    = 0
.param slot_pg_filt  = -1
.param slot_load     = -1
.param slot_a1       = -1
.param slot_pg       = -1
.param slot_zero     = -1
.param slot_nbias    = -1
.param slot_tail     = -1
.param slot_leg1     = -1
.param slot_leg2     = -1
.param slot_sink     = -1
.param slot_casc     = -1
.param slot_x        = -1
.param slot_cp       = -1
.param slot_out      = -1

.include $ROOT/benches/strike_rig.spice

.control
wrdata full_strike.dat v(vout) v(xtop.xa.vinit) v(xtop.xa.en)
.endc

.end
