// Self-checking bench of the update logic around the neuron model, against a reference in event times.
`timescale 1ns/1ps

module logic_tb;

    // CONSTANTS
    localparam real PERIOD = 3000.0;
    localparam real PHI2_RISE = 2000.0;   // in the cycle
    localparam real PHI2_WIDTH = 1000.0;
    localparam real FIRST_EDGE = 12.5;    // clock edge after a PHI edge
    localparam real EDGE_STEP = 25.0;     // both clock edges
    localparam real CHECK_AFTER = 250.0;  // after PHI2 falls, before PX rises
    localparam real STEP_WINDOW = 200.0;  // W may change only this long after PHI2 falls
    localparam real PY_LATE = 2.0;        // a PY driven by the bench rises this late

    // PY and DY as the bench drives them
    typedef enum int {FALLS, NEVER_RISES, NEVER_FALLS} pulse_t;

    // SIGNALS
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic phi1 = 1'b0, phi2 = 1'b0;
    logic px0 = 1'b0, px1 = 1'b0, px2 = 1'b0;
    logic dy = 1'b0;
    logic py_bench = 1'b0, from_model = 1'b1;
    logic py_model, py;
    logic [4:0] w0, w1, w2;
    logic moved;

    assign py = from_model ? py_model : py_bench;

    lusmac_neuron neuron (.phi1, .phi2, .px0, .px1, .px2, .w0, .w1, .w2, .py(py_model));
    lusmac_learn dut (.clk, .rst_n, .phi2, .px0, .px1, .px2, .py, .dy, .w0, .w1, .w2, .moved);

    // 20 MHz, rising at 12.5 + 50k ns
    initial begin
        #12.5;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    // REFERENCE
    // The rule in event times: each fall is seen at the first clock edge at or after it, counted
    // from PHI2 rising; a pulse that never rises ends at 0, one still high when PHI2 falls ends
    // there. Target 1 is a DY that ends after mid-scale. The first PHI2 fall after reset steps
    // nothing.
    int failures = 0, cycles = 0;
    int ups = 0, downs = 0, holds = 0, held_high = 0, held_low = 0, resets = 0;  // what was reached
    int reference[3];
    bit reference_moved, armed;
    bit [2:0] px_seen;
    realtime phi2_rose, phi2_fell;
    realtime py_rose, py_fell, dy_rose, dy_fell;

    function automatic real edge_seen(real fall);
        if (fall > PHI2_WIDTH) fall = PHI2_WIDTH;
        return FIRST_EDGE + EDGE_STEP * $ceil((fall - FIRST_EDGE) / EDGE_STEP);
    endfunction

    // end of a pulse in ns from PHI2 rising; a fall within 0.1 ns of an edge is a race that
    // the reference cannot decide, so the bench stops
    function automatic real end_time(realtime rose, realtime fell, string name);
        real fall, nearest;
        if (rose < phi2_rose || rose >= phi2_fell) return 0.0;
        fall = (fell > rose && fell <= phi2_fell) ? fell - phi2_rose : PHI2_WIDTH;
        nearest = FIRST_EDGE + EDGE_STEP * $floor((fall - FIRST_EDGE) / EDGE_STEP + 0.5);
        if (fall < PHI2_WIDTH && fall - nearest < 0.1 && nearest - fall < 0.1)
            $fatal(1, "%s ends %.3f ns after PHI2 rises, on a clock edge", name, fall);
        return fall;
    endfunction

    always @(posedge phi2) phi2_rose = $realtime;
    always @(posedge py) py_rose = $realtime;
    always @(negedge py) py_fell = $realtime;
    always @(posedge dy) dy_rose = $realtime;
    always @(negedge dy) dy_fell = $realtime;
    always @(posedge px0) px_seen[0] = 1'b1;
    always @(posedge px1) px_seen[1] = 1'b1;
    always @(posedge px2) px_seen[2] = 1'b1;

    // the reference step, just after PHI2 falls
    always @(negedge phi2) begin
        real py_end, dy_end;
        bit target;
        int direction, code;
        phi2_fell = $realtime;
        #1;
        py_end = end_time(py_rose, py_fell, "PY");
        dy_end = end_time(dy_rose, dy_fell, "DY");
        target = dy_end > PHI2_WIDTH / 2;
        direction = 0;
        if (target && edge_seen(py_end) < edge_seen(dy_end)) direction = 1;
        if (!target && edge_seen(py_end) > edge_seen(dy_end)) direction = -1;
        reference_moved = 1'b0;
        if (armed) begin
            for (int i = 0; i < 3; i++)
                if (px_seen[i]) begin
                    code = reference[i] + direction;
                    if (code > 15) code = 15;
                    if (code < -16) code = -16;
                    held_high += direction > 0 && code == reference[i];
                    held_low += direction < 0 && code == reference[i];
                    reference_moved |= code != reference[i];
                    reference[i] = code;
                end
            ups += direction > 0 && reference_moved;
            downs += direction < 0 && reference_moved;
            holds += direction == 0;
        end
        armed = rst_n;
        px_seen = '0;
    end

    // Icarus 13 gave 1 for $isunknown of their concatenation while every bit was known
    function automatic bit unknown_outputs();
        return $isunknown(w0) || $isunknown(w1) || $isunknown(w2) || $isunknown(moved);
    endfunction

    // RTL against the reference, before the next PX
    always @(negedge phi2) begin
        #(CHECK_AFTER);
        if (rst_n) begin
            cycles++;
            if (unknown_outputs() || $signed(w0) != reference[0] || $signed(w1) != reference[1]
                || $signed(w2) != reference[2] || moved != reference_moved) begin
                failures++;
                $display("mismatch at %.1f ns: W %0d %0d %0d moved %b, reference %0d %0d %0d moved %b", $realtime,
                         $signed(w0), $signed(w1), $signed(w2), moved, reference[0], reference[1], reference[2],
                         reference_moved);
            end
        end
    end

    // W changes only in the step window after PHI2 falls, or under reset
    always @(w0 or w1 or w2)
        if (rst_n && !($realtime > phi2_fell && $realtime < phi2_fell + STEP_WINDOW)) begin
            failures++;
            $display("W changed outside the step window at %.1f ns", $realtime);
        end

    // RESET
    always @(negedge rst_n) begin
        reference = '{0, 0, 0};
        reference_moved = 1'b0;
        armed = 1'b0;
        #1;
        resets++;
        if (w0 !== 5'd0 || w1 !== 5'd0 || w2 !== 5'd0 || moved !== 1'b0) begin
            failures++;
            $display("reset at %.1f ns did not clear W and moved at once", $realtime - 1);
        end
    end

    // reset falls AT ns into the next cycle and is released 100 ns later
    task automatic reset_in_cycle(real at);
        fork
            begin
                #(at) rst_n = 1'b0;
                #100 rst_n = 1'b1;
            end
        join_none
    endtask

    // CYCLE
    // PHI1 high 0.1 to 1.9 us, PX rising at 0.3 us for TX ns, PHI2 high 2.0 to 3.0 us, DY from
    // PHI2 rising for DY_NS. A PY from the bench rises 2 ns after PHI2 and falls at PY_NS;
    // one that never falls ends 60 ns after PHI2 falls.
    task automatic cycle(input int tx0, tx1, tx2, input pulse_t py_mode, input real py_ns,
                         input pulse_t dy_mode, input real dy_ns);
        int tx[3];
        tx = '{tx0, tx1, tx2};
        fork
            begin #100 phi1 = 1'b1; #1800 phi1 = 1'b0; end
            begin #300 if (tx0 > 0) begin px0 = 1'b1; #(tx0) px0 = 1'b0; end end
            begin #300 if (tx1 > 0) begin px1 = 1'b1; #(tx1) px1 = 1'b0; end end
            begin #300 if (tx2 > 0) begin px2 = 1'b1; #(tx2) px2 = 1'b0; end end
            begin #(PHI2_RISE) phi2 = 1'b1; #(PHI2_WIDTH) phi2 = 1'b0; end
            begin
                #(PHI2_RISE);
                if (dy_mode != NEVER_RISES) begin
                    dy = 1'b1;
                    #(dy_mode == NEVER_FALLS ? PHI2_WIDTH + 60 : dy_ns) dy = 1'b0;
                end
            end
            begin
                #(PHI2_RISE + PY_LATE);
                if (py_mode != NEVER_RISES) begin
                    py_bench = 1'b1;
                    #(py_mode == NEVER_FALLS ? PHI2_WIDTH + 60 - PY_LATE : py_ns - PY_LATE) py_bench = 1'b0;
                end
            end
        join_none
        #(PERIOD);
    endtask

    // a cycle whose PY comes from the model, with the contract's DY for the target; the
    // bench's own PY stays low
    task automatic model_cycle(input int tx0, tx1, tx2, input bit target);
        from_model = 1'b1;
        cycle(tx0, tx1, tx2, NEVER_RISES, 0.0, FALLS, target ? 525.0 : 475.0);
    endtask

    // a cycle whose PY comes from the bench
    task automatic bench_cycle(input int tx0, tx1, tx2, input pulse_t py_mode, input real py_ns,
                               input pulse_t dy_mode = FALLS, input real dy_ns = 525.0);
        from_model = 1'b0;
        cycle(tx0, tx1, tx2, py_mode, py_ns, dy_mode, dy_ns);
    endtask

    // SEQUENCE
    int seed = 20250611;

    function automatic int random_width();
        // 0 or a multiple of 40 ns, so that the model's PY ends on whole nanoseconds,
        // at least 0.5 ns from every clock edge
        return ($unsigned($random(seed)) % 4 == 0) ? 0 : 40 * (1 + $unsigned($random(seed)) % 25);
    endfunction

    initial begin
        // reset from the start, released between edges; the first cycle is the lead-in
        fork #30 rst_n = 1'b1; join_none
        bench_cycle(1000, 0, 0, FALLS, 300.0);

        // up, down, none
        bench_cycle(1000, 1000, 0, NEVER_RISES, 0.0);            // up, w0 w1
        bench_cycle(1000, 0, 1000, NEVER_FALLS, 0.0, FALLS, 475.0); // down, w0 w2
        bench_cycle(1000, 1000, 1000, FALLS, 600.0);               // target 1, PY after DY: none
        bench_cycle(1000, 1000, 1000, FALLS, 400.0, FALLS, 475.0); // target 0, PY before DY: none

        // 25 ns resolution about DY: seen at 512.5 against 537.5 and 487.5
        bench_cycle(1000, 1000, 0, FALLS, 511.0);                  // up
        bench_cycle(1000, 1000, 0, FALLS, 513.0);                  // none
        bench_cycle(1000, 0, 1000, FALLS, 489.0, FALLS, 475.0);    // down
        bench_cycle(1000, 0, 1000, FALLS, 487.0, FALLS, 475.0);    // none
        bench_cycle(1000, 0, 1000, FALLS, 463.0, FALLS, 475.0);    // none

        // DY that never falls, or never rises
        bench_cycle(0, 1000, 0, FALLS, 990.0, NEVER_FALLS, 0.0);   // up: 1012.5 later than 987.5
        bench_cycle(0, 1000, 0, NEVER_FALLS, 0.0, NEVER_FALLS, 0.0); // none: both end with PHI2
        bench_cycle(0, 0, 1000, FALLS, 20.0, NEVER_RISES, 0.0);    // down
        bench_cycle(0, 0, 1000, NEVER_RISES, 0.0, NEVER_RISES, 0.0); // none

        // short PX pulses still count
        bench_cycle(40, 0, 20, NEVER_RISES, 0.0);

        // saturation at +15, then at -16
        repeat (36) bench_cycle(1000, 500, 40, NEVER_RISES, 0.0);
        repeat (36) bench_cycle(1000, 500, 40, NEVER_FALLS, 0.0, FALLS, 475.0);

        // reset while PHI2 is high, then while PX is high
        repeat (3) bench_cycle(1000, 1000, 0, NEVER_RISES, 0.0);
        reset_in_cycle(2300.0);
        bench_cycle(1000, 1000, 0, NEVER_RISES, 0.0);
        repeat (3) bench_cycle(1000, 0, 1000, NEVER_RISES, 0.0);
        reset_in_cycle(600.0);
        bench_cycle(1000, 0, 1000, NEVER_RISES, 0.0);
        repeat (2) bench_cycle(1000, 0, 1000, NEVER_RISES, 0.0);

        // learning cycles on the model: AND then OR, (1,1) first
        for (int epoch = 0; epoch < 12; epoch++) begin
            model_cycle(1000, 1000, 1000, 1'b1);
            model_cycle(1000, 0, 1000, 1'b0);
            model_cycle(1000, 1000, 0, 1'b0);
            model_cycle(1000, 0, 0, 1'b0);
        end
        for (int epoch = 0; epoch < 12; epoch++) begin
            model_cycle(1000, 1000, 1000, 1'b1);
            model_cycle(1000, 0, 1000, 1'b1);
            model_cycle(1000, 1000, 0, 1'b1);
            model_cycle(1000, 0, 0, 1'b0);
        end

        // random cycles on the model
        repeat (300) model_cycle(random_width(), random_width(), random_width(), $random(seed) & 1);

        // random cycles with PY from the bench, ending on whole nanoseconds
        repeat (200) begin
            int kind;
            kind = $unsigned($random(seed)) % 10;
            bench_cycle(random_width(), random_width(), random_width(),
                        kind == 0 ? NEVER_RISES : kind == 1 ? NEVER_FALLS : FALLS,
                        real'(20 + $unsigned($random(seed)) % 971),
                        FALLS, ($random(seed) & 1) ? 525.0 : 475.0);
        end

        #10;
        // a bench that reached less than it was written for fails
        if (!ups || !downs || !holds || !held_high || !held_low || resets < 2) begin
            failures++;
            $display("the bench did not reach every case: up %0d, down %0d, none %0d, held at +15 %0d, at -16 %0d, resets %0d",
                     ups, downs, holds, held_high, held_low, resets);
        end
        $display("steps_up = %0d", ups);
        $display("steps_down = %0d", downs);
        $display("steps_none = %0d", holds);
        $display("held_at_max = %0d", held_high);
        $display("held_at_min = %0d", held_low);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
