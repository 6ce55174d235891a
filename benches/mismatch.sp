MOCIR mismatch: branch difference at the operating point
* ==============================================================================
* mismatch.sp    Buffered branch difference, one mismatch sample
* ==============================================================================

.include $ROOT/benches/rig.spice

* Supplies, reset held so both gates stay closed
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1
Vrst rst_n 0 0

.control
set num_threads=1
op

* Difference and its shares by source
let branch = (v(xtop.vbuf_a) - v(xtop.vbuf_b)) * 1e3
let core = (v(xtop.xa.vinit) - v(xtop.xb.vinit)) * 1e3
let buffer = branch - core
let vbe_q1 = (v(xtop.xa.xcore.leg1) - v(xtop.xb.xcore.leg1)) * 1e3
let vbe_q2 = (v(xtop.xa.xcore.q2) - v(xtop.xb.xcore.q2)) * 1e3

echo "branch_diff_mv = $&branch"
echo "core_diff_mv = $&core"
echo "buffer_diff_mv = $&buffer"
echo "q1_vbe_diff_mv = $&vbe_q1"
echo "q2_vbe_diff_mv = $&vbe_q2"
.endc

.end
