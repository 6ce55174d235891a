// =============================================================================
// mocir_model.sv    Real-number model of the MOCIR macro
// =============================================================================

`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// Window comparator
// -----------------------------------------------------------------------------

// The preamp integrates the overdrive past a trip point, and the output
// flips once that integral reaches area (V ns), so a step of overdrive od
// flips it delay + area / od later. The delay is a transport delay.
module mocir_comparator_model (
    input  logic clk_step,
    output logic out
);

    real margin;
    real trip_up;
    real trip_down;
    real delay;
    real area;
    real step_ns;
    real integral;
    logic decided;

    // The parent sets the trip points, delay, area and step at time zero.
    initial begin
        integral = 0.0;
        decided  = 1'b0;
        out      = 1'b0;
    end

    always @(clk_step) begin
        if (!decided) begin
            integral = (margin > trip_up) ? integral + (margin - trip_up) * step_ns : 0.0;
            if (margin > trip_up && integral >= area) begin
                decided  = 1'b1;
                integral = 0.0;
            end
        end else begin
            integral = (margin < trip_down) ? integral + (trip_down - margin) * step_ns : 0.0;
            if (margin < trip_down && integral >= area) begin
                decided  = 1'b0;
                integral = 0.0;
            end
        end
    end

    always @(decided)
        out <= #(delay) decided;

endmodule

// -----------------------------------------------------------------------------
// Macro
// -----------------------------------------------------------------------------

module mocir_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] wcode,
    input  logic       hold_a,
    input  logic       hold_b,
    output logic       iso_a,
    output logic       iso_b
);

    localparam int  NODES     = 15;
    localparam int  SLOTS     = 4;
    localparam real STEP_NS   = 0.1;
    localparam real T_ROOM    = 27.0;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Nominal values are the plan's targets. The model bench fits the level,
    // window, comparator, switch and strike values from its block runs and
    // passes them in through +params=FILE. The offsets and slopes come from
    // the mismatch record, and restart_ns, which no block run fits, keeps
    // the plan's 1 us.
    real vout_room      = 0.600;      // V, buffered core output at 27 C
    real tc_linear      = 0.0;        // V/C
    real tc_square      = 0.0;        // V/C^2
    real tc_cube        = 0.0;        // V/C^3
    real leak_v         = 0.0;        // V, npn leakage term at 125 C
    real leak_c         = 10.0;       // C, its e-fold
    real offset_a       = 0.0;        // V, branch A against the curve
    real offset_b       = 0.0;        // V
    real slope_a        = 0.0;        // V/C, branch A against the curve
    real slope_b        = 0.0;        // V/C
    real window_hi_step = 2.0e-3;     // V per code step, upper edge
    real window_lo_step = 2.0e-3;     // V per code step, lower edge
    real trip_up        = 0.8e-3;     // V, margin that sets a comparator
    real trip_down      = -0.8e-3;    // V, margin that clears it
    real compare_ns     = 20.0;       // comparator and pin buffer, fixed part
    real compare_area   = 0.0;        // V ns of overdrive the preamp integrates
    real drive_ns       = 5.0;        // pin buffer and gate driver
    real r_branch       = 50.0e3;     // ohm, rppd and closed gate
    real c_hold         = 61.0e-12;   // F, hold capacitor and load
    real q_open         = 0.0;        // C into VOUT as a gate opens
    real q_close        = 0.0;        // C into VOUT as a gate closes
    real restart_ns     = 1000.0;     // held core back to running
    real strike_fc      = 200.0;      // charge of the fitted responses

    // Window edges of each code, where a ladder run gave them
    real  window_hi_code [0:15];
    real  window_lo_code [0:15];
    logic window_table = 1'b0;

    // Strike responses, one per node and sign
    // error(t) = a_fast (e^-t/tau_fast - e^-t/tau_rise)
    //          + a_slow (e^-t/tau_slow - e^-t/tau_rise)
    real a_fast   [0:NODES-1][0:1];
    real tau_fast [0:NODES-1][0:1];
    real a_slow   [0:NODES-1][0:1];
    real tau_slow [0:NODES-1][0:1];
    real tau_rise [0:NODES-1][0:1];
    logic fitted  [0:NODES-1][0:1];

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real temperature = T_ROOM;
    real push_a      = 0.0;           // V, held error a bench adds to branch A
    real push_b      = 0.0;           // V
    real vout;
    real vbuf_a;
    real vbuf_b;
    real window_hi;
    real window_lo;

    // Active strike modes of each branch
    real mode_fast [0:1][0:SLOTS-1];
    real mode_slow [0:1][0:SLOTS-1];
    real mode_rise [0:1][0:SLOTS-1];
    real decay_fast [0:1][0:SLOTS-1];
    real decay_slow [0:1][0:SLOTS-1];
    real decay_rise [0:1][0:SLOTS-1];
    int  next_slot [0:1];

    logic step;
    logic ok_a;
    logic ok_b;
    logic en_a;
    logic en_b;
    logic hi_a;
    logic lo_a;
    logic hi_b;
    logic lo_b;
    logic hi_d;
    logic lo_d;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    task automatic load_parameters(input string path);
        int    file;
        int    count;
        int    node;
        int    sign;
        string line;
        string name;
        real   value;
        real   fields [0:4];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mocir_model: cannot open %s", path);
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%s %g", name, value);
            if (count < 1 || name.substr(0, 0) == "#")
                continue;
            if (name == "window") begin
                count = $sscanf(line, "%s %d %g %g", name, node, fields[0], fields[1]);
                if (count != 4 || node < 0 || node > 15)
                    $fatal(1, "mocir_model: bad window line: %s", line);
                window_hi_code[node] = fields[0];
                window_lo_code[node] = fields[1];
                window_table = 1'b1;
                continue;
            end
            if (name == "strike") begin
                count = $sscanf(line, "%s %d %d %g %g %g %g %g", name, node, sign,
                                fields[0], fields[1], fields[2], fields[3], fields[4]);
                if (count != 8 || node < 0 || node >= NODES || sign < 0 || sign > 1)
                    $fatal(1, "mocir_model: bad strike line: %s", line);
                a_fast[node][sign]   = fields[0];
                tau_fast[node][sign] = fields[1];
                a_slow[node][sign]   = fields[2];
                tau_slow[node][sign] = fields[3];
                tau_rise[node][sign] = fields[4];
                fitted[node][sign]   = 1'b1;
                continue;
            end
            if (count != 2)
                $fatal(1, "mocir_model: no value in line: %s", line);
            if (name == "vout_room")      vout_room = value;
            else if (name == "tc_linear")      tc_linear = value;
            else if (name == "tc_square")      tc_square = value;
            else if (name == "tc_cube")        tc_cube = value;
            else if (name == "leak_v")         leak_v = value;
            else if (name == "leak_c")         leak_c = value;
            else if (name == "offset_a")       offset_a = value;
            else if (name == "offset_b")       offset_b = value;
            else if (name == "slope_a")        slope_a = value;
            else if (name == "slope_b")        slope_b = value;
            else if (name == "window_hi_step") window_hi_step = value;
            else if (name == "window_lo_step") window_lo_step = value;
            else if (name == "trip_up")        trip_up = value;
            else if (name == "trip_down")      trip_down = value;
            else if (name == "compare_ns")     compare_ns = value;
            else if (name == "compare_area_vns") compare_area = value;
            else if (name == "drive_ns")       drive_ns = value;
            else if (name == "r_branch")       r_branch = value;
            else if (name == "c_hold")         c_hold = value;
            else if (name == "q_open")         q_open = value;
            else if (name == "q_close")        q_close = value;
            else if (name == "restart_ns")     restart_ns = value;
            else if (name == "strike_fc")      strike_fc = value;
            else
                $fatal(1, "mocir_model: unknown parameter %s", name);
        end
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Core level over temperature
    // -------------------------------------------------------------------------

    // The exponential is the npn13G2 leakage that bends the curve upwards at
    // the hot end.
    function automatic real core_level(input real celsius);
        real dt;
        dt = celsius - T_ROOM;
        return vout_room + tc_linear * dt + tc_square * dt * dt + tc_cube * dt * dt * dt
             + leak_v * $exp((celsius - 125.0) / leak_c);
    endfunction

    // A branch's mismatch moves its level and its slope about 27 C.
    function automatic real branch_level(input int branch, input real celsius);
        if (branch == 0)
            return core_level(celsius) + offset_a + slope_a * (celsius - T_ROOM);
        return core_level(celsius) + offset_b + slope_b * (celsius - T_ROOM);
    endfunction

    // -------------------------------------------------------------------------
    // Strikes
    // -------------------------------------------------------------------------

    // The fitted response scales with the charge, which holds while the
    // struck node stays in its small-signal range.
    task automatic strike(input int branch, input int node, input int sign, input real charge_fc);
        int  slot;
        real scale;

        if (!fitted[node][sign])
            $fatal(1, "mocir_model: no fitted response for node %0d sign %0d", node, sign);
        scale = charge_fc / strike_fc;
        slot  = next_slot[branch];
        next_slot[branch] = (slot + 1) % SLOTS;

        mode_fast[branch][slot]  = scale * a_fast[node][sign];
        mode_slow[branch][slot]  = scale * a_slow[node][sign];
        mode_rise[branch][slot]  = -scale * (a_fast[node][sign] + a_slow[node][sign]);
        decay_fast[branch][slot] = $exp(-STEP_NS * 1.0e-9 / tau_fast[node][sign]);
        decay_slow[branch][slot] = $exp(-STEP_NS * 1.0e-9 / tau_slow[node][sign]);
        decay_rise[branch][slot] = $exp(-STEP_NS * 1.0e-9 / tau_rise[node][sign]);
    endtask

    function automatic real branch_error(input int branch);
        real sum;
        sum = 0.0;
        for (int slot = 0; slot < SLOTS; slot++)
            sum += mode_fast[branch][slot] + mode_slow[branch][slot] + mode_rise[branch][slot];
        return sum;
    endfunction

    task automatic decay_modes();
        for (int branch = 0; branch < 2; branch++)
            for (int slot = 0; slot < SLOTS; slot++) begin
                mode_fast[branch][slot] *= decay_fast[branch][slot];
                mode_slow[branch][slot] *= decay_slow[branch][slot];
                mode_rise[branch][slot] *= decay_rise[branch][slot];
            end
    endtask

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------

    string parameter_file;

    initial begin
        for (int node = 0; node < NODES; node++)
            for (int sign = 0; sign < 2; sign++)
                fitted[node][sign] = 1'b0;
        for (int branch = 0; branch < 2; branch++) begin
            next_slot[branch] = 0;
            for (int slot = 0; slot < SLOTS; slot++) begin
                mode_fast[branch][slot]  = 0.0;
                mode_slow[branch][slot]  = 0.0;
                mode_rise[branch][slot]  = 0.0;
                decay_fast[branch][slot] = 0.0;
                decay_slow[branch][slot] = 0.0;
                decay_rise[branch][slot] = 0.0;
            end
        end
        if ($value$plusargs("params=%s", parameter_file))
            load_parameters(parameter_file);
        void'($value$plusargs("temp=%g", temperature));

        vbuf_a = branch_level(0, temperature);
        vbuf_b = branch_level(1, temperature);
        vout   = 0.5 * (vbuf_a + vbuf_b);
        step   = 1'b0;

        high_a.trip_up = trip_up;  high_a.trip_down = trip_down;  high_a.delay = compare_ns;
        low_a.trip_up  = trip_up;  low_a.trip_down  = trip_down;  low_a.delay  = compare_ns;
        high_b.trip_up = trip_up;  high_b.trip_down = trip_down;  high_b.delay = compare_ns;
        low_b.trip_up  = trip_up;  low_b.trip_down  = trip_down;  low_b.delay  = compare_ns;
        high_d.trip_up = trip_up;  high_d.trip_down = trip_down;  high_d.delay = compare_ns;
        low_d.trip_up  = trip_up;  low_d.trip_down  = trip_down;  low_d.delay  = compare_ns;
        high_a.area = compare_area;  low_a.area = compare_area;
        high_b.area = compare_area;  low_b.area = compare_area;
        high_d.area = compare_area;  low_d.area = compare_area;
        high_a.step_ns = STEP_NS;  low_a.step_ns = STEP_NS;
        high_b.step_ns = STEP_NS;  low_b.step_ns = STEP_NS;
        high_d.step_ns = STEP_NS;  low_d.step_ns = STEP_NS;
    end

    // -------------------------------------------------------------------------
    // Running flags
    // -------------------------------------------------------------------------

    // A held core drops its flag at once and raises it restart_ns after the
    // hold ends.
    initial begin
        ok_a = 1'b1;
        ok_b = 1'b1;
    end

    always @(hold_a)
        if (hold_a) ok_a <= 1'b0;
        else        ok_a <= #(restart_ns) 1'b1;

    always @(hold_b)
        if (hold_b) ok_b <= 1'b0;
        else        ok_b <= #(restart_ns) 1'b1;

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------

    // hi trips when VOUT passes the branch's upper edge, lo when the branch's
    // lower edge passes VOUT. The shared pair sets branch B against A's edges.
    mocir_comparator_model high_a (.clk_step(step), .out(hi_a));
    mocir_comparator_model low_a  (.clk_step(step), .out(lo_a));
    mocir_comparator_model high_b (.clk_step(step), .out(hi_b));
    mocir_comparator_model low_b  (.clk_step(step), .out(lo_b));
    mocir_comparator_model high_d (.clk_step(step), .out(hi_d));
    mocir_comparator_model low_d  (.clk_step(step), .out(lo_d));

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    mocir_seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .hi_a  (hi_a),
        .lo_a  (lo_a),
        .hi_b  (hi_b),
        .lo_b  (lo_b),
        .hi_d  (hi_d),
        .lo_d  (lo_d),
        .ok_a  (ok_a),
        .ok_b  (ok_b),
        .iso_a (iso_a),
        .iso_b (iso_b)
    );

    // -------------------------------------------------------------------------
    // Gate drivers
    // -------------------------------------------------------------------------

    // An unknown iso before reset reads as closed, as the bench's bridge does.
    initial begin
        en_a = 1'b1;
        en_b = 1'b1;
    end

    always @(iso_a) en_a <= #(drive_ns) (iso_a !== 1'b1);
    always @(iso_b) en_b <= #(drive_ns) (iso_b !== 1'b1);

    // Switching charge
    always @(en_a) if ($realtime > 0) vout += (en_a ? q_close : q_open) / c_hold;
    always @(en_b) if ($realtime > 0) vout += (en_b ? q_close : q_open) / c_hold;

    // -------------------------------------------------------------------------
    // Branches and merge
    // -------------------------------------------------------------------------

    // A held core's buffer loses its bias and follows VOUT, so it carries no
    // error of its own.
    always begin
        #(STEP_NS);
        decay_modes();

        vbuf_a = hold_a ? vout : branch_level(0, temperature) + branch_error(0) + push_a;
        vbuf_b = hold_b ? vout : branch_level(1, temperature) + branch_error(1) + push_b;

        window_hi = window_table ? window_hi_code[wcode] : window_hi_step * (wcode + 1);
        window_lo = window_table ? window_lo_code[wcode] : window_lo_step * (wcode + 1);

        // C dVOUT/dt = sum of (vbuf - VOUT) / r_branch over the closed gates,
        // solved exactly over the step.
        begin
            real conductance;
            real target;
            conductance = (en_a ? 1.0 / r_branch : 0.0) + (en_b ? 1.0 / r_branch : 0.0);
            if (conductance > 0.0) begin
                target = ((en_a ? vbuf_a : 0.0) + (en_b ? vbuf_b : 0.0)) / r_branch / conductance;
                vout = target + (vout - target) * $exp(-conductance * STEP_NS * 1.0e-9 / c_hold);
            end
        end

        high_a.margin = vout - (vbuf_a + window_hi);
        low_a.margin  = (vbuf_a - window_lo) - vout;
        high_b.margin = vout - (vbuf_b + window_hi);
        low_b.margin  = (vbuf_b - window_lo) - vout;
        high_d.margin = vbuf_b - (vbuf_a + window_hi);
        low_d.margin  = (vbuf_a - window_lo) - vbuf_b;
        step = !step;
    end

endmodule
