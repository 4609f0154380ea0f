// Reset test of the update logic: no register known before reset, none unknown after it.
`timescale 1ns/1ps

module reset_tb;

    // CLOCK AND CYCLE
    // 20 MHz, rising at 12.5 + 50k ns, but still until reset falls, so that no edge can load
    // a register that reset leaves out; PHI2 high 2.0 to 3.0 us of each 3 us cycle
    logic clk = 1'b0, clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic phi2 = 1'b1, px0 = 1'b0, px1 = 1'b0, px2 = 1'b0, py = 1'b0, dy = 1'b0;
    logic [4:0] w0, w1, w2;
    logic moved;

    initial begin
        #12.5;
        forever begin
            clk = clock_on;
            #25 clk = 1'b0;
            #25;
        end
    end

    // every input known and moving: PX0 and PX2 high 0.3 to 1.3 us, PY 380 ns, DY 525 ns
    always begin
        phi2 = 1'b0;
        #300 px0 = 1'b1; px2 = 1'b1;
        #1000 px0 = 1'b0; px2 = 1'b0;
        #700 phi2 = 1'b1; py = 1'b1; dy = 1'b1;
        #380 py = 1'b0;
        #145 dy = 1'b0;
        #475;
    end

    lusmac_learn dut (.clk, .rst_n, .phi2, .px0, .px1, .px2, .py, .dy, .w0, .w1, .w2, .moved);

    // UNKNOWN BOOKKEEPING
    string unknown[$];          // names found unknown after reset, each once
    string known_at_start[$];   // registers that held a value before any edge

    function automatic void note(string name, logic unknown_now);
        if (unknown_now) begin
            foreach (unknown[i]) if (unknown[i] == name) return;
            unknown.push_back(name);
            $display("unknown after reset: %s at %0.1f ns", name, $realtime);
        end
    endfunction

    // every register of the RTL by hierarchical name, written by the runner from the netlist
    // that Yosys elaborates: register_count, check_registers() and count_known_registers()
    `include "registers.svh"

    task automatic check_all();
        note("w0", $isunknown(w0));
        note("w1", $isunknown(w1));
        note("w2", $isunknown(w2));
        note("moved", $isunknown(moved));
        check_registers();
    endtask

    // SEQUENCE
    // Reset falls 1.1 us into the first cycle with the clock still, lasts four clock periods
    // and is released between edges; the checks then run on both clock edges for two cycles
    initial begin
        #0.1;
        count_known_registers();
        #1099.9 rst_n = 1'b0;
        clock_on = 1'b1;
        #1 check_all();
        #199 rst_n = 1'b1;
        repeat (240) begin
            @(clk) #1;
            check_all();
        end
        $display("weights at the end: %0d %0d %0d, moved %b", $signed(w0), $signed(w1), $signed(w2), moved);
        $display("registers = %0d", register_count);
        $display("known_at_start = %0d", known_at_start.size());
        $display("unknowns = %0d", unknown.size());
        $finish;
    end

endmodule
