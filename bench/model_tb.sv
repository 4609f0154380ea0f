// Drives the real-number neuron model through the neuron's cycle from a vector file and prints each PY width.
`timescale 1ns / 1ps

module model_tb;

  // CYCLE
  // as bench/stimulus.py's decks drive it, at the 50 % points of their 2 ns edges; the decks'
  // reset before the first cycle is left out, the model needs none
  localparam real First = 1000.0;  // start of cycle 0
  localparam real Period = 3000.0;
  localparam real WeightChange = 150.0;
  localparam real Phi1Rise = 101.0;
  localparam real Phi1Fall = 1901.0;
  localparam real Phi2Rise = 2001.0;
  localparam real Phi2Fall = 3001.0;
  localparam real PxRise = 300.0;
  localparam real WindowOpen = 1950.0;  // PY is measured over PHI2 with 50 ns margins
  localparam real WindowClose = 3050.0;
  localparam int Most = 1000;

  // VECTORS
  // one cycle a line: code0 code1 code2 tx0 tx1 tx2, codes -16..15, widths in ns 0..1000
  int codes[0:Most-1][0:2];
  real widths[0:Most-1][0:2];
  int count = 0;
  bit loaded = 0;

  initial begin
    string path, line;
    int file, found, position;
    int code[0:2];
    real tx[0:2];
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "model_tb: no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
    position = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      position++;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      found = $sscanf(line, "%d %d %d %f %f %f", code[0], code[1], code[2], tx[0], tx[1], tx[2]);
      if (found != 6) $fatal(1, "model_tb: %s line %0d unreadable: %s", path, position, line);
      if (count == Most) $fatal(1, "model_tb: more than %0d cycles", Most);
      for (int synapse = 0; synapse < 3; synapse++) begin
        if (code[synapse] < -16 || code[synapse] > 15 || tx[synapse] < 0 || tx[synapse] > 1000)
          $fatal(1, "model_tb: %s line %0d out of range: %s", path, position, line);
        codes[count][synapse] = code[synapse];
        widths[count][synapse] = tx[synapse];
      end
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "model_tb: no vectors in %s", path);
    loaded = 1;
  end

  function automatic real start(int cycle);
    return First + Period * cycle;
  endfunction

  task automatic wait_until(real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // DEVICE
  logic phi1 = 0, phi2 = 0;
  logic [2:0] px = '0;
  logic [4:0] w0 = '0, w1 = '0, w2 = '0;
  wire py;

  lusmac_neuron dut (.phi1, .phi2, .px0(px[0]), .px1(px[1]), .px2(px[2]), .w0, .w1, .w2, .py);

  // CLOCKS
  initial begin
    wait (loaded);
    for (int cycle = 0; cycle < count; cycle++) begin
      wait_until(start(cycle) + Phi1Rise);
      phi1 = 1;
      wait_until(start(cycle) + Phi1Fall);
      phi1 = 0;
      wait_until(start(cycle) + Phi2Rise);
      phi2 = 1;
      wait_until(start(cycle) + Phi2Fall);
      phi2 = 0;
    end
  end

  // WEIGHTS
  // set before the first cycle, then between PHI2 falling and PX rising
  initial begin
    wait (loaded);
    for (int cycle = 0; cycle < count; cycle++) begin
      if (cycle > 0) wait_until(start(cycle) + WeightChange);
      w0 = codes[cycle][0];
      w1 = codes[cycle][1];
      w2 = codes[cycle][2];
    end
  end

  // INPUT PULSES
  for (genvar synapse = 0; synapse < 3; synapse++) begin : inputs
    initial begin
      wait (loaded);
      for (int cycle = 0; cycle < count; cycle++) begin
        if (widths[cycle][synapse] > 0) begin
          wait_until(start(cycle) + PxRise);
          px[synapse] = 1;
          wait_until(start(cycle) + PxRise + widths[cycle][synapse]);
          px[synapse] = 0;
        end
      end
    end
  end

  // PY WIDTHS
  real rise = -1;
  real high = 0;

  always @(posedge py) rise = $realtime;
  always @(negedge py) if (rise >= 0) high += $realtime - rise;

  initial begin
    wait (loaded);
    for (int cycle = 0; cycle < count; cycle++) begin
      wait_until(start(cycle) + WindowOpen);
      if (py !== 1'b0) $fatal(1, "model_tb: PY is not low before PHI2 of cycle %0d", cycle);
      high = 0;
      wait_until(start(cycle) + WindowClose);
      if (py !== 1'b0) $fatal(1, "model_tb: PY is still high after PHI2 of cycle %0d", cycle);
      $display("width %0d %.4f", cycle, high);
    end
    $display("cycles %0d", count);
    $finish;
  end

endmodule
