// =============================================================================
// logic_tb.sv    Sequencer self-checking bench around the model
// =============================================================================

`timescale 1ns/1ps

module logic_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    // The model runs on its nominal values (no +params), as the sequencer's
    // timing depends only on the window edges, the detection delay and CLK.
    // The window is 16 mV at code 7, so a 30 mV push trips with margin.
    localparam real PERIOD     = 62.5;
    localparam real COMPARE_NS = 20.0;
    localparam real DRIVE_NS   = 5.0;
    localparam real RESTART_NS = 1000.0;
    localparam real HOLD_MIN   = 8.0 * PERIOD;
    localparam real HOLD_MAX   = 9.0 * PERIOD;
    localparam real BOTH_MIN   = 63.0;
    localparam real BOTH_MAX   = 66.0;
    localparam real PUSH       = 0.030;
    localparam real NEVER      = -1.0;

    // The model steps every 0.1 ns, so an edge may land one step after
    // its cause. Gate events in the timing-free cells carry no delay.
    localparam real SLACK      = 0.5;

    // Seeds
    int phase_seed = 1;
    int skew_seed  = 3;
    int long_seed  = 9;
    int pulse_seed = 10;

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    logic       clk;
    logic       clock_run;
    logic       rst_n;
    logic [3:0] wcode;
    logic       hold_a;
    logic       hold_b;

    mocir_model dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .wcode  (wcode),
        .hold_a (hold_a),
        .hold_b (hold_b),
        .iso_a  (),
        .iso_b  ()
    );

    wire [1:0] trip      = {dut.hi_b | dut.lo_b, dut.hi_a | dut.lo_a};
    wire [1:0] iso       = {dut.iso_b, dut.iso_a};
    wire [1:0] en        = {dut.en_b, dut.en_a};
    wire [1:0] ok        = {dut.ok_b, dut.ok_a};
    wire       diff      = dut.hi_d | dut.lo_d;
    wire       both_open = dut.iso_a & dut.iso_b;

    // -------------------------------------------------------------------------
    // Clock, 16 MHz
    // -------------------------------------------------------------------------

    bench_clock clock (.run(clock_run), .clk(clk));

    // -------------------------------------------------------------------------
    // Edge records
    // -------------------------------------------------------------------------

    real trip_rise  [0:1];
    real trip_fall  [0:1];
    real iso_rise   [0:1];
    real iso_fall   [0:1];
    real en_fall    [0:1];
    real ok_rise    [0:1];
    real ok_fall    [0:1];
    int  trip_rises [0:1];
    int  iso_rises  [0:1];
    int  iso_falls  [0:1];
    real diff_rise;
    real diff_fall;
    int  diff_rises;
    real both_rise;
    real both_fall;
    int  clock_rises;

    for (genvar x = 0; x < 2; x++) begin : edges
        always @(posedge trip[x]) begin
            trip_rise[x]  = $realtime;
            trip_rises[x] = trip_rises[x] + 1;
        end
        always @(negedge trip[x]) trip_fall[x] = $realtime;
        always @(posedge iso[x]) begin
            iso_rise[x]  = $realtime;
            iso_rises[x] = iso_rises[x] + 1;
        end
        always @(negedge iso[x]) begin
            iso_fall[x]  = $realtime;
            iso_falls[x] = iso_falls[x] + 1;
        end
        always @(negedge en[x]) en_fall[x] = $realtime;
        always @(posedge ok[x]) ok_rise[x] = $realtime;
        always @(negedge ok[x]) ok_fall[x] = $realtime;
    end

    always @(posedge diff) begin
        diff_rise  = $realtime;
        diff_rises = diff_rises + 1;
    end
    always @(negedge diff) diff_fall = $realtime;

    always @(posedge both_open) both_rise = $realtime;
    always @(negedge both_open) both_fall = $realtime;

    always @(posedge clk) clock_rises = clock_rises + 1;

    task automatic clear_marks();
        for (int x = 0; x < 2; x++) begin
            trip_rise[x]  = NEVER;
            trip_fall[x]  = NEVER;
            iso_rise[x]   = NEVER;
            iso_fall[x]   = NEVER;
            en_fall[x]    = NEVER;
            ok_rise[x]    = NEVER;
            ok_fall[x]    = NEVER;
            trip_rises[x] = 0;
            iso_rises[x]  = 0;
            iso_falls[x]  = 0;
        end
        diff_rise  = NEVER;
        diff_fall  = NEVER;
        diff_rises = 0;
        both_rise  = NEVER;
        both_fall  = NEVER;
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int    cases;
    int    failures;
    string case_name;

    task automatic check(input logic pass, input string what);
        if (pass !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s at %.3f ns: %s", case_name, $realtime, what);
        end
    endtask

    task automatic check_between(input string what, input real value, input real low, input real high);
        check(value >= low && value <= high,
              $sformatf("%s %.3f, outside %.3f to %.3f", what, value, low, high));
    endtask

    // An asynchronous effect must follow its cause within the model's step,
    // well short of the next clock edge.
    task automatic check_at_once(input string what, input real effect, input real cause);
        check(effect >= 0.0 && cause >= 0.0 && effect >= cause - 0.001 && effect <= cause + SLACK,
              $sformatf("%s at %.3f ns, cause at %.3f ns", what, effect, cause));
    endtask

    task automatic check_reclose(input int x, input real reentry);
        string gate;
        gate = (x == 0) ? "gate A" : "gate B";
        check(iso[x] === 1'b0, {gate, " not closed after its hold"});
        check_between({gate, " reclose after re-entry (ns)"}, iso_fall[x] - reentry, HOLD_MIN, HOLD_MAX);
    endtask

    function automatic real later(input real first, input real second);
        return (first > second) ? first : second;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic draw(inout int seed, input real low, input real high, output real value);
        int unsigned bits;
        bits  = $random(seed);
        value = low + (high - low) * (bits % 1000000) / 1000000.0;
    endtask

    task automatic push(input int x, input real volts);
        if (x == 0)
            dut.push_a = volts;
        else
            dut.push_b = volts;
    endtask

    task automatic hold(input int x, input logic value);
        if (x == 0)
            hold_a = value;
        else
            hold_b = value;
    endtask

    task automatic pulse(input int x, input real volts, input real width);
        push(x, volts);
        #(width);
        push(x, 0.0);
    endtask

    task automatic random_phase();
        real offset;
        draw(phase_seed, 0.0, PERIOD, offset);
        #(offset);
    endtask

    function automatic logic idle_level();
        real mean;
        mean = 0.5 * (dut.vbuf_a + dut.vbuf_b);
        return ok === 2'b11 && trip === 2'b00 && diff === 1'b0
               && magnitude(dut.vout - mean) < 1.0e-3;
    endfunction

    // Reset is held with no push or hold until both cores run and VOUT is
    // back within 1 mV of the branch mean.
    task automatic settle();
        int steps;
        dut.push_a = 0.0;
        dut.push_b = 0.0;
        hold_a     = 1'b0;
        hold_b     = 1'b0;
        clock_run  = 1'b1;
        rst_n      = 1'b0;
        steps      = 0;
        do begin
            #100;
            steps = steps + 1;
        end while (steps < 400 && !(steps >= 3 && idle_level()));
        check(idle_level(), "model did not settle to idle");
        rst_n = 1'b1;
        #(2.0 * PERIOD);
        clear_marks();
    endtask

    task automatic start_case(input string name);
        cases     = cases + 1;
        case_name = name;
        $display("case %s at %.3f ns", name, $realtime);
        settle();
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    task automatic reset_closes();
        real t_reset;
        start_case("reset_closes");

        push(0, PUSH);
        #200;
        push(1, -PUSH);
        #200;
        check(both_open === 1'b1, "both gates not open before reset");

        random_phase();
        t_reset = $realtime;
        rst_n   = 1'b0;
        #1;
        check_at_once("gate A closed by reset", iso_fall[0], t_reset);
        check_at_once("gate B closed by reset", iso_fall[1], t_reset);

        // Trips and a dead core under reset
        hold_a = 1'b1;
        #1000;
        check(iso === 2'b00 && iso_rises[0] == 1 && iso_rises[1] == 1,
              "a gate opened under reset");
    endtask

    // -------------------------------------------------------------------------
    // Single trip
    // -------------------------------------------------------------------------

    // The branch opens on its trip with diff, stays open while tripped and
    // recloses on the ninth edge after re-entry.
    task automatic single_trip(input int x, input real volts, input string name);
        int  y;
        real t_push;
        y = 1 - x;
        start_case(name);

        random_phase();
        t_push = $realtime;
        push(x, volts);
        #400;
        check(iso_rises[x] == 1 && iso[x] === 1'b1, "gate did not open on its trip");
        check_at_once("open after trip and diff", iso_rise[x], later(trip_rise[x], diff_rise));
        check_between("gate driven open after the push (ns)", en_fall[x] - t_push,
                      0.0, COMPARE_NS + DRIVE_NS + SLACK);
        check(iso_falls[x] == 0, "gate closed while tripped");

        push(x, 0.0);
        #(HOLD_MAX + 200.0);
        check(iso_falls[x] == 1, "gate did not reclose once");
        check_reclose(x, trip_fall[x]);
        check(iso_rises[y] == 0, "other gate opened");
    endtask

    // -------------------------------------------------------------------------
    // Clock stopped
    // -------------------------------------------------------------------------

    task automatic clock_stopped();
        int  edges;
        real t_push;
        real t_restart;
        start_case("clock_stopped");

        // Open both with no clock
        random_phase();
        clock_run = 1'b0;
        #100;
        edges  = clock_rises;
        t_push = $realtime;
        push(0, PUSH);
        #200;
        check(iso_rises[0] == 1, "gate A did not open with CLK stopped");
        check_between("gate A driven open after the push (ns)", en_fall[0] - t_push,
                      0.0, COMPARE_NS + DRIVE_NS + SLACK);
        push(1, -PUSH);
        #200;
        check(iso_rises[1] == 1, "gate B did not open with CLK stopped");
        check(clock_rises == edges, "clock edge seen while stopped");

        // No release without CLK
        #5000;
        check(both_open === 1'b1 && iso_falls[0] == 0 && iso_falls[1] == 0,
              "gate closed with CLK stopped");

        // Release counts from the restart
        random_phase();
        t_restart = $realtime;
        clock_run = 1'b1;
        #(BOTH_MAX * PERIOD + 200.0);
        check(iso === 2'b00, "gates not closed after the restart");
        check_between("release after restart (cycles)", (both_fall - t_restart) / PERIOD,
                      BOTH_MIN, BOTH_MAX);

        // Hold stops with CLK
        push(0, 0.0);
        push(1, 0.0);
        #500;
        clear_marks();
        random_phase();
        clock_run = 1'b0;
        #100;
        pulse(0, PUSH, 40.0);
        #3000;
        check(iso_rises[0] == 1 && iso[0] === 1'b1, "gate A not held open with CLK stopped");
        random_phase();
        t_restart = $realtime;
        clock_run = 1'b1;
        #(HOLD_MAX + 200.0);
        check_reclose(0, t_restart);
    endtask

    // -------------------------------------------------------------------------
    // Common event
    // -------------------------------------------------------------------------

    task automatic common_event();
        start_case("common_event");
        for (int run = 0; run < 2; run++) begin
            if (run > 0)
                settle();
            random_phase();
            push(0, run == 0 ? PUSH : -PUSH);
            push(1, run == 0 ? PUSH : -PUSH);
            #300;
            check(trip_rises[0] > 0 && trip_rises[1] > 0, "both trips not raised");
            check(diff_rises == 0, "diff raised by a common push");
            check(iso_rises[0] == 0 && iso_rises[1] == 0, "gate opened on a common event");
            push(0, 0.0);
            push(1, 0.0);
            #300;
            check(iso_rises[0] == 0 && iso_rises[1] == 0, "gate opened after a common event");
        end
    endtask

    // -------------------------------------------------------------------------
    // Tripped branch stays open
    // -------------------------------------------------------------------------

    // B trips with diff, pulses and has its core drop out while A is held
    // open by its own trip. No both-open spell reaches 64 cycles.
    task automatic tripped_stays_open();
        start_case("tripped_stays_open");

        random_phase();
        push(0, PUSH);
        #300;
        pulse(1, -PUSH, 300.0);
        #300;
        pulse(1, -PUSH, 5.0);
        #300;
        hold_b = 1'b1;
        #300;
        hold_b = 1'b0;
        #(RESTART_NS + 300.0);
        check(iso_rises[1] == 3, "gate B did not open on each of its events");
        check(iso_falls[0] == 0 && iso[0] === 1'b1, "gate A closed while tripped");
        check(iso[1] === 1'b0, "gate B left open");

        push(0, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(0, trip_fall[0]);
    endtask

    // -------------------------------------------------------------------------
    // Second branch opens, VOUT held
    // -------------------------------------------------------------------------

    task automatic second_branch_opens();
        real level;
        start_case("second_branch_opens");

        random_phase();
        push(0, PUSH);
        #200;
        random_phase();
        push(1, -PUSH);
        #(COMPARE_NS + DRIVE_NS + 10.0);
        check(both_open === 1'b1, "gate B did not open beside A");
        check_at_once("gate B open after its trip", iso_rise[1], later(trip_rise[1], diff_rise));
        level = dut.vout;
        #1500;
        check(magnitude(dut.vout - level) < 50.0e-6,
              $sformatf("VOUT moved %.3f mV with both gates open", (dut.vout - level) * 1.0e3));
        check(iso_falls[0] == 0 && iso_falls[1] == 0, "gate closed while both tripped");

        // B back first closes at once, A recloses through its hold
        push(1, 0.0);
        #200;
        check_at_once("gate B closed on its re-entry", iso_fall[1], trip_fall[1]);
        push(0, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(0, trip_fall[0]);
    endtask

    // -------------------------------------------------------------------------
    // Other branch trips during the hold
    // -------------------------------------------------------------------------

    task automatic hold_closes_on_other(input int x, input string name);
        int  y;
        real delay;
        real cause;
        y = 1 - x;
        start_case(name);

        random_phase();
        pulse(x, PUSH, 200.0);
        #(COMPARE_NS + 5.0);
        draw(phase_seed, 50.0, 450.0, delay);
        #(delay);
        check(iso[x] === 1'b1, "gate not in its hold");
        push(y, PUSH);
        #(COMPARE_NS + DRIVE_NS + 10.0);
        cause = later(trip_rise[y], diff_rise);
        check_at_once("held gate closed on the other's trip", iso_fall[x], cause);
        check_at_once("other gate opened", iso_rise[y], cause);
        check(iso[x] === 1'b0 && iso[y] === 1'b1, "gates not swapped");

        push(y, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(y, trip_fall[y]);
        check(iso_rises[x] == 1, "held gate opened again");
    endtask

    // A back at +10 mV is inside its window, and B at +20 mV trips on VOUT
    // while within the diff window of A. Without diff A keeps its hold.
    task automatic hold_kept_on_common_trip();
        real delay;
        start_case("hold_kept_on_common_trip");

        random_phase();
        push(0, PUSH);
        #200;
        push(0, 0.010);
        #(COMPARE_NS + 5.0);
        draw(phase_seed, 50.0, 300.0, delay);
        #(delay);
        check(iso === 2'b01, "gate A not in its hold");
        push(1, 0.020);
        #(COMPARE_NS + 5.0);
        check(trip[1] === 1'b1 && diff === 1'b0, "B did not trip alone");
        #(HOLD_MAX);
        check(iso_falls[0] == 1, "gate A did not reclose once");
        check_reclose(0, trip_fall[0]);
        check(iso_rises[1] == 0, "gate B opened without diff");
    endtask

    // -------------------------------------------------------------------------
    // Both trips without diff
    // -------------------------------------------------------------------------

    // With A open, B is pushed to A's side. With both open, B is moved
    // across to A's side in one step, so diff falls with both trips high.
    task automatic agree_closes();
        start_case("agree_closes");

        random_phase();
        push(0, PUSH);
        #300;
        random_phase();
        push(1, PUSH);
        #(COMPARE_NS + 1.0);
        check_at_once("gate A closed when B agreed", iso_fall[0], trip_rise[1]);
        check(iso === 2'b00, "gates not closed when both agree");
        #300;
        check(iso === 2'b00 && iso_rises[0] == 1, "gate opened while both agree");
        check(iso_rises[1] == 0 || iso_fall[1] - iso_rise[1] < SLACK, "gate B held open");

        settle();
        random_phase();
        push(0, PUSH);
        #200;
        push(1, -PUSH);
        #300;
        check(both_open === 1'b1, "both gates not open");
        random_phase();
        push(1, PUSH);
        #(COMPARE_NS + 1.0);
        check_at_once("gate A closed on diff falling", iso_fall[0], diff_fall);
        check_at_once("gate B closed on diff falling", iso_fall[1], diff_fall);
        #300;
        check(iso === 2'b00 && trip === 2'b11, "gates not held closed while both agree");
    endtask

    // -------------------------------------------------------------------------
    // Both-open release
    // -------------------------------------------------------------------------

    task automatic both_open_release();
        real level;
        start_case("both_open_release");
        for (int run = 0; run < 2; run++) begin
            if (run > 0)
                settle();
            random_phase();
            push(run, PUSH);
            #200;
            random_phase();
            push(1 - run, -PUSH);
            #(COMPARE_NS + DRIVE_NS + 10.0);
            check(both_open === 1'b1, "both gates not open");
            level = dut.vout;
            #((BOTH_MIN - 1.0) * PERIOD);
            check(both_open === 1'b1, "gates released early");
            check(magnitude(dut.vout - level) < 50.0e-6,
                  $sformatf("VOUT moved %.3f mV with both gates open", (dut.vout - level) * 1.0e3));
            #((BOTH_MAX - BOTH_MIN + 1.0) * PERIOD + 200.0);
            check(iso === 2'b00, "gates not released");
            check_between("both open (cycles)", (both_fall - both_rise) / PERIOD, BOTH_MIN, BOTH_MAX);
            check(iso_fall[0] == iso_fall[1], "gates released apart");

            // Both trips stay high and the common-event rule keeps both closed
            #1000;
            check(iso === 2'b00 && iso_rises[0] == 1 && iso_rises[1] == 1,
                  "gate opened again after the release");
        end
    endtask

    // -------------------------------------------------------------------------
    // Core down
    // -------------------------------------------------------------------------

    task automatic dead_core(input int x, input string name);
        int y;
        y = 1 - x;
        start_case(name);

        random_phase();
        hold(x, 1'b1);
        #100;
        check_at_once("gate opened on its core down", iso_rise[x], ok_fall[x]);
        check_between("gate driven open after the flag (ns)", en_fall[x] - ok_fall[x],
                      0.0, DRIVE_NS + SLACK);
        #2500;
        check(iso[x] === 1'b1 && iso_falls[x] == 0, "gate closed while its core is down");

        hold(x, 1'b0);
        #(RESTART_NS + HOLD_MAX + 200.0);
        check_reclose(x, ok_rise[x]);
        check(iso_rises[y] == 0, "other gate opened");
    endtask

    task automatic both_cores_down();
        start_case("both_cores_down");

        random_phase();
        hold_a = 1'b1;
        #500;
        check(iso === 2'b01, "gate A not open on its core down");
        hold_b = 1'b1;
        #1;
        check_at_once("gate A closed with both cores down", iso_fall[0], ok_fall[1]);
        #2000;
        check(iso === 2'b00 && iso_rises[1] == 0, "gate open with both cores down");

        // A restarts first
        hold_a = 1'b0;
        #(RESTART_NS + 100.0);
        check_at_once("gate B opened when A restarted", iso_rise[1], ok_rise[0]);
        #400;
        hold_b = 1'b0;
        #(RESTART_NS + HOLD_MAX + 200.0);
        check_reclose(1, ok_rise[1]);
        check(iso_rises[0] == 1, "gate A opened again");
    endtask

    task automatic dead_through_reset();
        real t_release;
        start_case("dead_through_reset");

        rst_n  = 1'b0;
        hold_b = 1'b1;
        #1000;
        check(iso === 2'b00 && iso_rises[1] == 0, "dead branch open under reset");
        random_phase();
        t_release = $realtime;
        rst_n     = 1'b1;
        #100;
        check_at_once("dead branch opened on reset release", iso_rise[1], t_release);
        #1500;
        hold_b = 1'b0;
        #(RESTART_NS + HOLD_MAX + 200.0);
        check_reclose(1, ok_rise[1]);
        check(iso_rises[0] == 0, "gate A opened");
    endtask

    // A is held open by its trip, B's core drops out and comes back. B must
    // close at once on its return, as A's trip and diff are high.
    task automatic dead_while_other_tripped();
        start_case("dead_while_other_tripped");

        random_phase();
        push(0, PUSH);
        #300;
        random_phase();
        hold_b = 1'b1;
        #100;
        check_at_once("gate B opened on its core down", iso_rise[1], ok_fall[1]);
        check(both_open === 1'b1, "gate A not open beside B");
        #400;
        hold_b = 1'b0;
        #(RESTART_NS + 100.0);
        check_at_once("gate B closed on its return", iso_fall[1], ok_rise[1]);
        check(iso_falls[0] == 0 && iso[0] === 1'b1, "gate A closed while tripped");

        push(0, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(0, trip_fall[0]);
    endtask

    task automatic dead_while_other_in_hold();
        real delay;
        start_case("dead_while_other_in_hold");

        random_phase();
        pulse(0, PUSH, 200.0);
        #(COMPARE_NS + 5.0);
        draw(phase_seed, 50.0, 300.0, delay);
        #(delay);
        hold_b = 1'b1;
        #(HOLD_MAX);
        check_at_once("gate B opened on its core down", iso_rise[1], ok_fall[1]);
        check_reclose(0, trip_fall[0]);

        #1000;
        check(iso[1] === 1'b1 && iso_falls[1] == 0, "gate B closed while its core is down");
        hold_b = 1'b0;
        #(RESTART_NS + HOLD_MAX + 200.0);
        check_reclose(1, ok_rise[1]);
        check(iso_rises[0] == 1, "gate A opened again");
    endtask

    // B is held open by its trip beside dead A. The release closes B alone,
    // and B opens again on the next edge, as A is still open.
    task automatic release_with_dead_core();
        real opened;
        start_case("release_with_dead_core");

        random_phase();
        hold_a = 1'b1;
        #300;
        random_phase();
        push(1, PUSH);
        #(COMPARE_NS + DRIVE_NS + 10.0);
        check_at_once("gate B opened beside dead A", iso_rise[1], later(trip_rise[1], diff_rise));
        opened = both_rise;
        #(BOTH_MAX * PERIOD + 200.0);
        check(iso_falls[1] >= 1, "gate B not released");
        check_between("both open before B released (cycles)", (iso_fall[1] - opened) / PERIOD,
                      BOTH_MIN, BOTH_MAX);
        check(iso_falls[0] == 0 && iso[0] === 1'b1, "dead gate A released");
        check(iso_rises[1] == 2, "gate B did not open again after the release");
        check_between("gate B closed by the release (cycles)", (iso_rise[1] - iso_fall[1]) / PERIOD,
                      0.5, 2.0);

        push(1, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(1, trip_fall[1]);
        hold_a = 1'b0;
        #(RESTART_NS + HOLD_MAX + 200.0);
        check_reclose(0, ok_rise[0]);
    endtask

    // -------------------------------------------------------------------------
    // Skewed start-up
    // -------------------------------------------------------------------------

    // Core A is held down from reset until 7 us, as in the skew bench.
    task automatic skewed_startup();
        real mean;
        start_case("skewed_startup");

        rst_n  = 1'b0;
        hold_a = 1'b1;
        #200;
        check(iso === 2'b00, "gate open under reset");
        rst_n = 1'b1;
        #6800;
        check(iso === 2'b01 && iso_falls[0] == 0, "dead A not isolated or live B not connected");
        hold_a = 1'b0;
        #(RESTART_NS + HOLD_MAX + 1000.0);
        check_reclose(0, ok_rise[0]);
        check(iso_falls[0] == 1 && iso_rises[1] == 0, "gates moved during the start-up");
        mean = 0.5 * (dut.vbuf_a + dut.vbuf_b);
        check(magnitude(dut.vout - mean) < 2.0e-3, "VOUT off the branch mean");
    endtask

    // -------------------------------------------------------------------------
    // Skewed common event
    // -------------------------------------------------------------------------

    // Both branches ramp together, the lagging one skew ns behind, at
    // 0.12 mV/ns. The branches then differ by 12 mV at most, under the
    // diff edge, so diff stays low whatever the skew.
    task automatic common_ramp(input int lead, input real sign, input real skew);
        real rate;
        real level_lead;
        real level_lag;
        int  steps;
        rate  = 0.12e-3;
        steps = $rtoi(PUSH / rate + skew) + 1;
        for (int step = 0; step <= steps; step++) begin
            level_lead = rate * step;
            level_lag  = rate * (step - skew);
            push(lead, sign * ((level_lead > PUSH) ? PUSH : level_lead));
            push(1 - lead, sign * ((level_lag < 0.0) ? 0.0 : (level_lag > PUSH) ? PUSH : level_lag));
            #1;
        end
        #200;
        for (int step = steps; step >= 0; step--) begin
            level_lead = rate * (step - skew);
            level_lag  = rate * step;
            push(lead, sign * ((level_lead < 0.0) ? 0.0 : (level_lead > PUSH) ? PUSH : level_lead));
            push(1 - lead, sign * ((level_lag > PUSH) ? PUSH : level_lag));
            #1;
        end
    endtask

    task automatic skewed_common_event();
        real skew;
        real draw_lead;
        real draw_sign;
        int  lead;
        real seen;
        start_case("skewed_common_event");
        for (int trial = 0; trial < 6; trial++) begin
            if (trial > 0)
                settle();
            draw(skew_seed, 0.0, 100.0, skew);
            if (trial == 0) skew = 0.0;
            if (trial == 1) skew = 100.0;
            draw(skew_seed, 0.0, 1.0, draw_lead);
            draw(skew_seed, 0.0, 1.0, draw_sign);
            lead = (draw_lead < 0.5) ? 0 : 1;
            random_phase();
            common_ramp(lead, (draw_sign < 0.5) ? 1.0 : -1.0, skew);
            #200;
            seen = trip_rise[1 - lead] - trip_rise[lead];
            $display("  skew %.3f ns asked, %.3f ns seen", skew, seen);
            check(trip_rises[0] > 0 && trip_rises[1] > 0, "both trips not raised");
            check_between("trip skew (ns)", seen, skew - 1.0, skew + 20.0);
            check(diff_rises == 0, "diff raised on a skewed common event");
            check(iso_rises[0] == 0 && iso_rises[1] == 0, "gate opened on a skewed common event");
        end
    endtask

    // -------------------------------------------------------------------------
    // Long trip with pulses on the other branch
    // -------------------------------------------------------------------------

    task automatic long_trip_with_pulses();
        real start;
        real delay;
        real width;
        start_case("long_trip_with_pulses");

        random_phase();
        start = $realtime;
        push(0, PUSH);
        draw(long_seed, 800.0, 1500.0, delay);
        draw(long_seed, 100.0, 1500.0, width);
        #(delay);
        pulse(1, -PUSH, width);
        #(COMPARE_NS + 5.0);
        check(iso_rises[1] == 1 && iso_falls[1] == 1, "gate B did not open and close once");
        check_at_once("gate B opened on its trip", iso_rise[1], trip_rise[1]);
        check_at_once("gate B closed on its re-entry", iso_fall[1], trip_fall[1]);

        draw(long_seed, 100.0, 800.0, delay);
        #(delay);
        pulse(1, -PUSH, 5.0);
        #(COMPARE_NS + 5.0);
        check(iso_rises[1] == 2 && iso_falls[1] == 2, "gate B did not follow its short trip");
        check_at_once("gate B closed after its short trip", iso_fall[1], trip_fall[1]);

        #(start + 5000.0 - $realtime);
        check(iso_falls[0] == 0 && iso[0] === 1'b1, "gate A closed while tripped");
        push(0, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(0, trip_fall[0]);

        // Rules recover
        clear_marks();
        random_phase();
        push(1, PUSH);
        #200;
        check(iso === 2'b10, "gate B did not open alone on a fresh trip");
        push(1, 0.0);
        #(HOLD_MAX + 200.0);
        check_reclose(1, trip_fall[1]);
        check(iso_rises[0] == 0, "gate A opened on B's trip");
    endtask

    // -------------------------------------------------------------------------
    // Short pulses
    // -------------------------------------------------------------------------

    // The first pulse opens the closed branch, two more land in its hold at
    // random CLK phase. The reclose must count from the last one.
    task automatic short_pulses(input real width, input string name);
        real delay;
        real sign;
        start_case(name);
        for (int x = 0; x < 2; x++) begin
            if (x > 0)
                settle();
            for (int count = 0; count < 3; count++) begin
                draw(pulse_seed, (count == 0) ? 0.0 : 20.0, (count == 0) ? PERIOD : 450.0, delay);
                draw(pulse_seed, -1.0, 1.0, sign);
                #(delay);
                pulse(x, (sign < 0.0) ? -PUSH : PUSH, width);
                #(COMPARE_NS + 1.0);
                if (count == 0) begin
                    check(iso_rises[x] == 1, "gate did not open on a short trip");
                    check_at_once("open on a short trip", iso_rise[x], trip_rise[x]);
                end
            end
            check(trip_rises[x] == 3, "short trips did not all reach the sequencer");
            #(HOLD_MAX + 200.0);
            check(iso_falls[x] == 1, "gate did not reclose once");
            check_reclose(x, trip_fall[x]);
            check(iso_rises[1 - x] == 0, "other gate opened");
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        cases       = 0;
        failures    = 0;
        clock_rises = 0;
        clock_run   = 1'b1;
        rst_n       = 1'b0;
        wcode       = 4'd7;
        hold_a      = 1'b0;
        hold_b      = 1'b0;
        clear_marks();

        reset_closes();
        single_trip(0,  PUSH, "single_trip_a_above");
        single_trip(0, -PUSH, "single_trip_a_below");
        single_trip(1,  PUSH, "single_trip_b_above");
        single_trip(1, -PUSH, "single_trip_b_below");
        clock_stopped();
        common_event();
        tripped_stays_open();
        second_branch_opens();
        hold_closes_on_other(0, "hold_closes_on_b");
        hold_closes_on_other(1, "hold_closes_on_a");
        hold_kept_on_common_trip();
        agree_closes();
        both_open_release();
        dead_core(0, "dead_core_a");
        dead_core(1, "dead_core_b");
        both_cores_down();
        dead_through_reset();
        dead_while_other_tripped();
        dead_while_other_in_hold();
        release_with_dead_core();
        skewed_startup();
        skewed_common_event();
        long_trip_with_pulses();
        short_pulses(0.5,  "short_pulses_0p5ns");
        short_pulses(5.0,  "short_pulses_5ns");
        short_pulses(20.0, "short_pulses_20ns");
        short_pulses(40.0, "short_pulses_40ns");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
