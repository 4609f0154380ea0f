// Real-number model of the Lusmac neuron: charge, integrate, sample, discharge and compare.
`timescale 1ns / 1ps

module lusmac_neuron (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       px0,
    input  logic       px1,
    input  logic       px2,
    input  logic [4:0] w0,  // two's complement, -16..15
    input  logic [4:0] w1,
    input  logic [4:0] w2,
    output logic       py
);

  // PARAMETERS
  // Read at time 0 from the file named by +lusmac_params, as written by bench/characterise.py.
  // Currents are positive when sunk from SUM, so that VINT rises.
  real current_na[0:95];  // synapse x 32 + code + 16
  real cint_pf;           // integrator capacitor
  real mid_na;            // mid-scale sink, on while PHI1 is high
  real gain_follower;     // a_f, VS over VINT
  real slope_mv_per_ns;   // s, discharge of the sampled node
  real lag_mv;            // V_lag, referred to VINT
  real tcmp_ns;           // comparator and gate delay
  real head_start_ns;     // PHI1 falling to PHI2 rising, at which the lag was set
  real swing_min_mv;      // VINT clip levels about VCM
  real swing_max_mv;

  // PARAMETER FILE
  localparam int Scalars = 9;

  function automatic void read_parameters();
    string path, line;
    logic [8*32-1:0] key;  // Icarus scans %s into a vector, not a string
    int file, synapse, code, found, seen;
    real value;
    bit [95:0] loaded;

    if (!$value$plusargs("lusmac_params=%s", path)) $fatal(1, "lusmac_neuron: no +lusmac_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lusmac_neuron: cannot open %s", path);
    seen = 0;
    loaded = '0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      if ($sscanf(line, "current %d %d %f", synapse, code, value) == 3) begin
        if (synapse < 0 || synapse > 2 || code < -16 || code > 15)
          $fatal(1, "lusmac_neuron: %s: bad table entry: %s", path, line);
        current_na[synapse * 32 + code + 16] = value;
        loaded[synapse * 32 + code + 16] = 1'b1;
        continue;
      end
      found = $sscanf(line, "%s %f", key, value);
      if (found != 2) $fatal(1, "lusmac_neuron: %s: unreadable line: %s", path, line);
      case (key)
        "cint_pf":         cint_pf = value;
        "mid_na":          mid_na = value;
        "gain_follower":   gain_follower = value;
        "slope_mv_per_ns": slope_mv_per_ns = value;
        "lag_mv":          lag_mv = value;
        "tcmp_ns":         tcmp_ns = value;
        "head_start_ns":   head_start_ns = value;
        "swing_min_mv":    swing_min_mv = value;
        "swing_max_mv":    swing_max_mv = value;
        default: $fatal(1, "lusmac_neuron: %s: unknown parameter %s", path, key);
      endcase
      seen++;
    end
    $fclose(file);
    if (seen != Scalars) $fatal(1, "lusmac_neuron: %s: %0d of %0d parameters", path, seen, Scalars);
    if (loaded != '1) $fatal(1, "lusmac_neuron: %s: the current table is incomplete", path);
    if (cint_pf <= 0 || slope_mv_per_ns <= 0 || gain_follower <= 0 || swing_max_mv <= swing_min_mv)
      $fatal(1, "lusmac_neuron: %s: a parameter is out of range", path);
  endfunction

  initial read_parameters();

  // SYNAPSE CURRENTS
  function automatic real synapse_na(int synapse, logic [4:0] weight);
    return current_na[synapse * 32 + $signed(weight) + 16];
  endfunction

  // INTEGRATOR
  // Charge in nA x ns (aC) since PHI1 rose; each input adds its current while both its PX
  // and PHI1 are high. 1 nA x ns on 1 pF is 1 uV.
  real charge;
  real since[0:2];
  real phi1_rise;

  function automatic real current_now();
    real total;
    total = 0;
    if (px0) total += synapse_na(0, w0);
    if (px1) total += synapse_na(1, w1);
    if (px2) total += synapse_na(2, w2);
    return total;
  endfunction

  real last_change;
  real flowing_na;

  // the summed current is piecewise constant, so the charge is kept up to date at every change
  task automatic accumulate();
    if (phi1) charge += flowing_na * ($realtime - last_change);
    last_change = $realtime;
    flowing_na = current_now();
  endtask

  always @(px0 or px1 or px2 or w0 or w1 or w2) accumulate();

  always @(posedge phi1) begin
    charge = 0;
    phi1_rise = $realtime;
    last_change = $realtime;
    flowing_na = current_now();
  end

  // SAMPLE AND DISCHARGE
  // At PHI1 falling the follower's output is held and the discharge starts. The comparator
  // trips when the held level has fallen to VREF, the replica of the reset level, and PY
  // ends t_cmp after that.
  real swing_mv;
  real over_mv;
  real phi1_fall;
  real py_end = 0;

  always @(negedge phi1) begin
    accumulate();
    phi1_fall = $realtime;
    swing_mv = (charge + mid_na * (phi1_fall - phi1_rise)) / cint_pf / 1000.0;
    if (swing_mv > swing_max_mv) swing_mv = swing_max_mv;
    if (swing_mv < swing_min_mv) swing_mv = swing_min_mv;
    over_mv = gain_follower * (swing_mv - lag_mv);
    py_end = over_mv > 0 ? phi1_fall + over_mv / slope_mv_per_ns + tcmp_ns : phi1_fall;
  end

  // OUTPUT
  // PY is PHI2 and the comparator: it rises with PHI2 and ends at py_end or with PHI2
  initial py = 1'b0;

  always @(posedge phi2) begin
    if ($realtime - phi1_fall > head_start_ns + 5.0 || $realtime - phi1_fall < head_start_ns - 5.0)
      $warning("lusmac_neuron: head start %.1f ns, parameters set at %.1f ns", $realtime - phi1_fall, head_start_ns);
    if ($realtime < py_end) begin
      py = 1'b1;
      #(py_end - $realtime) py = 1'b0;
    end
  end

  always @(negedge phi2) py = 1'b0;

endmodule
