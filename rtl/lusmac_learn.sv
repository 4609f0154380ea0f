// Sign-delta weight update for the three synapses, one step a cycle after PHI2 falls.
`timescale 1ns/1ps
module lusmac_learn #(
    parameter int COUNT_BITS = 6,    // 40 samples in a 1000 ns PHI2, up to 63
    parameter int MID = 20           // samples in half of PHI2
) (
    input  logic       clk,          // 20 MHz, edges 12.5 ns off the PHI edges
    input  logic       rst_n,        // active low, asynchronous
    input  logic       phi2,
    input  logic       px0, px1, px2,
    input  logic       py,
    input  logic       dy,           // desired PY, 525 ns for target 1, 475 ns for target 0
    output logic [4:0] w0, w1, w2,   // two's complement, -16 to +15
    output logic       moved         // some weight moved at the last PHI2 fall
);

    localparam logic signed [4:0] W_MAX = 5'sd15;
    localparam logic signed [4:0] W_MIN = -5'sd16;

    // RESET RELEASE
    // Asserted asynchronously, so the W pins go to zero at once whether or not the clock runs,
    // and released through two flip-flops, so every register leaves reset on one edge
    logic [1:0] reset_sync;
    logic       reset_n;                 // released on a rising clock edge

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SYNCHRONISERS
    // PHI2, PY and DY on both edges; PX only on rising edges, since a PX that rises at 0.30 us
    // into the cycle meets the rising edge at 312.5 ns if it lasts over 12.5 ns
    logic [5:0] rise_meta, rise_sample;  // phi2, py, dy, px2, px1, px0
    logic [2:0] fall_meta, fall_sample;  // phi2, py, dy

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rise_meta   <= '0;
            rise_sample <= '0;
        end else begin
            rise_meta   <= {phi2, py, dy, px2, px1, px0};
            rise_sample <= rise_meta;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            fall_meta   <= '0;
            fall_sample <= '0;
        end else begin
            fall_meta   <= {phi2, py, dy};
            fall_sample <= fall_meta;
        end

    // SAMPLE PAIR
    // The samples are taken at 12.5 + 25k ns after PHI2 rises. Each rising edge takes a rising-edge
    // sample and the falling-edge sample after it (a half-period path), and PHI2's edges fall
    // between pairs. The count of samples with PY (or DY) high while PHI2 is high is its end time
    // in 25 ns steps: 0 for a pulse that never rises, 40 for one still high when PHI2 falls.
    logic phi2_on_rise, phi2_on_fall, phi2_high;
    logic [1:0] py_count_step, dy_count_step;
    logic [2:0] px_seen;

    assign phi2_on_rise = rise_sample[5];
    assign phi2_on_fall = fall_sample[2];
    assign phi2_high = phi2_on_rise | phi2_on_fall;
    assign py_count_step = 2'(phi2_on_rise & rise_sample[4]) + 2'(phi2_on_fall & fall_sample[1]);
    assign dy_count_step = 2'(phi2_on_rise & rise_sample[3]) + 2'(phi2_on_fall & fall_sample[0]);
    assign px_seen = rise_sample[2:0];

    // CYCLE STATE
    logic                  phi2_was_high;
    logic                  armed;         // a PHI2 fall seen since reset
    logic [COUNT_BITS-1:0] py_count, dy_count;
    logic [2:0]            active;
    logic                  cycle_end;

    assign cycle_end = phi2_was_high & ~phi2_high;

    // DECISION
    // Target 1 is a DY that ends after mid-scale
    logic target, step_up, step_down;

    assign target    = dy_count > COUNT_BITS'(MID);
    assign step_up   = armed &  target & (py_count < dy_count);
    assign step_down = armed & ~target & (py_count > dy_count);

    // one weight's next code
    function automatic logic [4:0] stepped(input logic [4:0] code, input logic up, input logic down);
        if (up && $signed(code) != W_MAX)        return code + 5'd1;
        else if (down && $signed(code) != W_MIN) return code - 5'd1;
        else                                     return code;
    endfunction

    logic [4:0] w0_next, w1_next, w2_next;

    assign w0_next = stepped(w0, step_up & active[0], step_down & active[0]);
    assign w1_next = stepped(w1, step_up & active[1], step_down & active[1]);
    assign w2_next = stepped(w2, step_up & active[2], step_down & active[2]);

    // REGISTERS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phi2_was_high <= 1'b0;
            armed         <= 1'b0;
            py_count      <= '0;
            dy_count      <= '0;
            active        <= '0;
            w0            <= '0;
            w1            <= '0;
            w2            <= '0;
            moved         <= 1'b0;
        end else begin
            phi2_was_high <= phi2_high;
            if (cycle_end) begin
                // The first fall after reset ends a cycle seen only in part and takes no step
                w0       <= w0_next;
                w1       <= w1_next;
                w2       <= w2_next;
                moved    <= (w0_next != w0) | (w1_next != w1) | (w2_next != w2);
                armed    <= 1'b1;
                py_count <= '0;
                dy_count <= '0;
                active   <= px_seen;
            end else begin
                py_count <= py_count + COUNT_BITS'(py_count_step);
                dy_count <= dy_count + COUNT_BITS'(dy_count_step);
                active   <= active | px_seen;
            end
        end

endmodule
