// Learning AND or OR from zero weights: the neuron model and the update logic in one loop.
`timescale 1ns/1ps

// Plusargs: +lusmac_params=PATH (read by the model), +task=and|or, +max_epochs=N.
// Prints for every learning cycle epoch E pattern a b py_ns X target T weights w0 w1 w2 (the
// weights that cycle ran with), then epochs = N, the epochs in which some weight moved (the final epoch that moved
// nothing is not counted), learned = 1 when an epoch moved nothing within max_epochs,
// weights = w0 w1 w2, and for each pattern, measured on the model with the final weights
// held, pattern a b py_ns = X target = T, then margin_pct = M (worst signed distance of PY
// from 500 ns, positive on the correct side, in % of 1000 ns).
module learn_tb;

    // SIGNALS
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic phi1 = 1'b0, phi2 = 1'b0;
    logic px0 = 1'b0, px1 = 1'b0, px2 = 1'b0;
    logic dy = 1'b0;
    logic py;
    logic [4:0] w0, w1, w2;             // from the logic
    logic [4:0] held0, held1, held2;    // the final weights, for the last measurement
    logic [4:0] used0, used1, used2;    // the weights of a learning cycle, for the trajectory
    logic hold = 1'b0;
    logic moved;

    lusmac_neuron neuron (.phi1, .phi2, .px0, .px1, .px2, .py,
                          .w0(hold ? held0 : w0), .w1(hold ? held1 : w1), .w2(hold ? held2 : w2));
    lusmac_learn logic_block (.clk, .rst_n, .phi2, .px0, .px1, .px2, .py, .dy, .w0, .w1, .w2, .moved);

    // 20 MHz, rising at 12.5 + 50k ns, 12.5 ns off the PHI edges
    initial begin
        #12.5;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    // PY WIDTH
    realtime py_rose, py_fell, phi2_rose;

    always @(posedge phi2) phi2_rose = $realtime;
    always @(posedge py) py_rose = $realtime;
    always @(negedge py) py_fell = $realtime;

    // the width of this cycle's PY, read after PHI2 falls: 0 if it never rose
    function automatic real py_width();
        if (py_rose < phi2_rose) return 0.0;
        return py_fell > py_rose ? py_fell - py_rose : 1000.0;
    endfunction

    // CYCLES
    // PHI1 high 0.1 to 1.9 us; PX0, and PX1 and PX2 from the pattern, 1000 ns from 0.3 us;
    // PHI2 high 2.0 to 3.0 us; DY from PHI2 rising, 525 ns for target 1 and 475 ns for
    // target 0. The pattern is read at 0.3 us into each cycle.
    bit next_a, next_b, next_target, next_lead_in = 1'b1;

    initial forever begin
        bit target;
        #100 phi1 = 1'b1;
        #200 target = next_target;
        px0 = !next_lead_in;
        px1 = next_a;
        px2 = next_b;
        #1000 {px0, px1, px2} = 3'b000;
        #600 phi1 = 1'b0;
        #100 phi2 = 1'b1;
        dy = 1'b1;
        #(target ? 525 : 475) dy = 1'b0;
        #(target ? 475 : 525) phi2 = 1'b0;
    end

    // one cycle of a pattern, from 0.25 us into it to 0.25 us into the next, when the logic
    // has stepped (about 112 ns after PHI2 falls); gives PY's width and whether a weight moved
    task automatic cycle(input bit a, b, target, lead_in, output real width, output bit stepped);
        {next_a, next_b, next_target, next_lead_in} = {a, b, target, lead_in};
        @(negedge phi2);
        #1 width = py_width();
        #249 stepped = moved;
    endtask

    // SEQUENCE
    string task_name;
    int max_epochs, epochs;
    bit learned, any, stepped;
    bit pattern_a[4] = '{1, 0, 1, 0};  // (1,1) first
    bit pattern_b[4] = '{1, 1, 0, 0};
    real width, worst, side;

    function automatic bit target_of(bit a, b);
        return task_name == "and" ? a & b : a | b;
    endfunction

    initial begin
        if (!$value$plusargs("task=%s", task_name) || (task_name != "and" && task_name != "or"))
            $fatal(1, "learn_tb: +task=and or +task=or");
        if (!$value$plusargs("max_epochs=%d", max_epochs) || max_epochs < 1)
            $fatal(1, "learn_tb: +max_epochs=N with N at least 1");

        // reset released between edges; the lead-in cycle's PHI2 fall steps nothing
        #30 rst_n = 1'b1;
        cycle(1'b0, 1'b0, 1'b0, 1'b1, width, stepped);
        if ({w0, w1, w2} !== 15'd0) $fatal(1, "learn_tb: weights not zero after the lead-in");

        // epochs until one moves nothing
        epochs = 0;
        learned = 1'b0;
        for (int epoch = 0; epoch < max_epochs && !learned; epoch++) begin
            any = 1'b0;
            for (int p = 0; p < 4; p++) begin
                {used0, used1, used2} = {w0, w1, w2};
                cycle(pattern_a[p], pattern_b[p], target_of(pattern_a[p], pattern_b[p]), 1'b0, width, stepped);
                any |= stepped;
                $display("epoch %0d pattern %0d %0d py_ns %.3f target %0d weights %0d %0d %0d", epoch + 1,
                         pattern_a[p], pattern_b[p], width, target_of(pattern_a[p], pattern_b[p]),
                         $signed(used0), $signed(used1), $signed(used2));
            end
            if (any) epochs++;
            else learned = 1'b1;
        end
        $display("epochs = %0d", epochs);
        $display("learned = %0d", learned);
        $display("weights = %0d %0d %0d", $signed(w0), $signed(w1), $signed(w2));

        // the four patterns on the final weights, held at the model's pins from before the
        // next PX
        {held0, held1, held2} = {w0, w1, w2};
        hold = 1'b1;
        worst = 1000.0;
        for (int p = 0; p < 4; p++) begin
            cycle(pattern_a[p], pattern_b[p], target_of(pattern_a[p], pattern_b[p]), 1'b0, width, stepped);
            side = target_of(pattern_a[p], pattern_b[p]) ? width - 500.0 : 500.0 - width;
            if (side < worst) worst = side;
            $display("pattern %0d %0d py_ns = %.3f target = %0d", pattern_a[p], pattern_b[p], width,
                     target_of(pattern_a[p], pattern_b[p]));
        end
        $display("margin_pct = %.3f", worst / 10.0);
        $finish;
    end

endmodule
