// ----------------------------------------------------------------------------
// pll_rnm.sv  --  real-number model of the PLL loop
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// ----------------------------------------------------------------------------
// VCO and feedback dividers
// ----------------------------------------------------------------------------
module vco_div_rnm (
  input  wire [3:0]  band,
  input  wire [63:0] vctrl_bits,
  input  wire        div_rst,
  output reg         div10,
  output reg         fb
);
  parameter TABLE        = "vco_table.txt";
  parameter real PHASE0  = 0.0;

  localparam int BANDS   = 16;
  localparam int POINTS  = 64;

  real    volts  [0:BANDS*POINTS-1];
  real    freqs  [0:BANDS*POINTS-1];
  integer counts [0:BANDS-1];

  // --------------------------------------------------------------------------
  // Band table
  // --------------------------------------------------------------------------
  task automatic read_table;
    integer channel, status, code, line_number;
    real    v, f;
    reg [8*200:1] line, token;
    for (int b = 0; b < BANDS; b++)
      counts[b] = 0;
    channel = $fopen(TABLE, "r");
    if (channel == 0)
      $fatal(1, "vco_div_rnm: cannot open %0s", TABLE);
    line_number = 0;
    while ($fgets(line, channel) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", token) != 1)
        continue;
      status = $sscanf(line, "%d %f %f", code, v, f);
      if (status != 3 || code < 0 || code >= BANDS || f <= 0.0)
        $fatal(1, "vco_div_rnm: %0s line %0d is not 'band vctrl_V freq_Hz'", TABLE, line_number);
      if (counts[code] == POINTS)
        $fatal(1, "vco_div_rnm: band %0d has more than %0d points", code, POINTS);
      if (counts[code] > 0 && v <= volts[code*POINTS + counts[code] - 1])
        $fatal(1, "vco_div_rnm: band %0d vctrl does not ascend at line %0d", code, line_number);
      volts[code*POINTS + counts[code]] = v;
      freqs[code*POINTS + counts[code]] = f;
      counts[code]++;
    end
    $fclose(channel);
  endtask

  // Linear in vctrl between the band's points, held beyond the ends. Unknown
  // inputs read as band 0 and 0 V, so the VCO keeps running. The model bench
  // gives a band that the search only tries one point, at vcal, and leaves
  // out the bands that no case reaches, so a missing band stops the run when
  // it is selected.
  function real frequency(input logic [3:0] code_bits, input logic [63:0] bits);
    integer code, first, last;
    real    v, share;
    code  = (^code_bits === 1'bx) ? 0 : code_bits;
    v     = (^bits === 1'bx) ? 0.0 : $bitstoreal(bits);
    if (counts[code] == 0)
      $fatal(1, "vco_div_rnm: band %0d has 0 points in %0s", code, TABLE);
    first = code * POINTS;
    last  = first + counts[code] - 1;
    if (v <= volts[first])
      return freqs[first];
    if (v >= volts[last])
      return freqs[last];
    for (int k = first; k < last; k++)
      if (v <= volts[k+1]) begin
        share = (v - volts[k]) / (volts[k+1] - volts[k]);
        return freqs[k] + share * (freqs[k+1] - freqs[k]);
      end
    return freqs[last];
  endfunction

  // --------------------------------------------------------------------------
  // Phase accumulator
  // --------------------------------------------------------------------------
  // The phase counts VCO cycles from the last rising edge of div2's output,
  // which comes on every second VCO edge, starting with the first one. A new
  // band or vctrl settles the phase so far at the old frequency. The pending edge is not moved, because fork and
  // disable cost more than the whole loop. An edge that comes early waits out
  // the rest of its cycle and one that comes late keeps the excess phase, so
  // no phase is lost.
  real    phase;
  real    freq;
  real    t_phase;
  logic   ready = 1'b0;

  initial begin
    read_table();
    phase   = PHASE0 + 1.0;
    t_phase = 0.0;
    freq    = frequency(band, vctrl_bits);
    ready   = 1'b1;
  end

  always @(band or vctrl_bits) if (ready) begin : retune
    real now;
    now     = $realtime;
    phase   = phase + freq * 1e-12 * (now - t_phase);
    t_phase = now;
    freq    = frequency(band, vctrl_bits);
  end

  // --------------------------------------------------------------------------
  // Dividers
  // --------------------------------------------------------------------------
  // div2 is never reset. Each div5 counts from its reset state and its output
  // rises on the 5th clock edge after div_rst falls, then on every 5th, high
  // for one clock period.
  integer first_count = 0;
  integer second_count = 0;

  initial begin
    div10 = 1'b0;
    fb    = 1'b0;
  end

  // applied at once, released on a clock edge as by div5's synchronizer
  always @(posedge div_rst) begin
    first_count  = 0;
    second_count = 0;
    div10        = 1'b0;
    fb           = 1'b0;
  end

  // The count is written out in the loop, because a task call costs vvp
  // more than the rest of the edge.
  real wait_ps, now;

  initial begin
    wait (ready);
    now = $realtime;
    forever begin
      wait_ps = (2.0 - phase - freq * 1e-12 * (now - t_phase)) / freq * 1e12;
      #(wait_ps > 0.001 ? wait_ps : 0.001);
      now     = $realtime;
      phase   = phase + freq * 1e-12 * (now - t_phase);
      t_phase = now;
      if (phase >= 2.0 - 1e-5) begin
        phase = phase - 2.0;
        if (div_rst) begin
          first_count  = 0;
          second_count = 0;
          div10        = 1'b0;
          fb           = 1'b0;
        end else begin
          first_count++;
          div10 = (first_count == 5);
          if (first_count == 5)
            first_count = 0;
          if (div10) begin
            second_count++;
            fb = (second_count == 5);
            if (second_count == 5)
              second_count = 0;
          end
        end
      end
    end
  end

endmodule

// ----------------------------------------------------------------------------
// Loop
// ----------------------------------------------------------------------------
// Reference, three-state PFD, pump, filter, hold, the calibration logic and
// the VCO with its dividers. The filter is R1 in series with C2 and C1 at
// the pump node, then R2 into C3 plus the VCO's control input. Parameters
// come from block runs, written to LOOP and PUMP by the model bench.
module pll_rnm;
  parameter          TABLE      = "vco_table.txt";
  parameter          LOOP       = "loop_params.txt";
  parameter          PUMP       = "pump_table.txt";
  parameter real     PHASE0     = 0.0;
  parameter real     REF_DELAY  = 0.0;
  parameter integer  CASE       = 0;

  localparam real    TREF       = 20000.0;
  localparam real    REF_START  = 105000.0;
  localparam integer RESET      = 20;
  localparam integer CYCLES     = 220;
  localparam real    STEP       = 1000.0;
  localparam integer POINTS     = 128;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  real r1, c1, c2, r2, c3, cin, vcal, t_reset, latency, clock_latency, logic_delay;

  real    pump_v  [0:POINTS-1];
  real    pump_up [0:POINTS-1];
  real    pump_dn [0:POINTS-1];
  integer pump_count;
  real    charge_v [0:POINTS-1];
  real    charge_q [0:POINTS-1];
  integer charge_count;

  task automatic read_loop;
    integer channel, status, line_number, found;
    real    value;
    reg [8*40:1]  name;
    reg [8*200:1] line, token;
    found = 0;
    channel = $fopen(LOOP, "r");
    if (channel == 0)
      $fatal(1, "pll_rnm: cannot open %0s", LOOP);
    line_number = 0;
    while ($fgets(line, channel) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", token) != 1)
        continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status != 2)
        $fatal(1, "pll_rnm: %0s line %0d is not 'name value'", LOOP, line_number);
      found++;
      case (name)
        "r1":            r1            = value;
        "c1":            c1            = value;
        "c2":            c2            = value;
        "r2":            r2            = value;
        "c3":            c3            = value;
        "cin":           cin           = value;
        "vcal":          vcal          = value;
        "t_reset":       t_reset       = value;
        "latency":       latency       = value;
        "clock_latency": clock_latency = value;
        "logic_delay":   logic_delay   = value;
        default: $fatal(1, "pll_rnm: %0s line %0d names no parameter", LOOP, line_number);
      endcase
    end
    $fclose(channel);
    if (found != 11)
      $fatal(1, "pll_rnm: %0s holds %0d of the 11 parameters", LOOP, found);
    if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r2 <= 0 || c3 <= 0 || cin < 0 || t_reset <= 0)
      $fatal(1, "pll_rnm: a filter or PFD value in %0s is not positive", LOOP);
    if (latency < clock_latency || clock_latency < 0 || logic_delay < 0 || clock_latency > 0.5 * REF_START * 1e-12)
      $fatal(1, "pll_rnm: the delays in %0s are out of order", LOOP);
  endtask

  // Lines 'pump vout_V iup_A idn_A', both currents as magnitudes, and
  // 'charge vout_V q_C' for the charge per cycle at zero phase error.
  task automatic read_pump;
    integer channel, status, line_number;
    real    v, a, b;
    reg [8*40:1]  kind;
    reg [8*200:1] line, token;
    pump_count   = 0;
    charge_count = 0;
    channel = $fopen(PUMP, "r");
    if (channel == 0)
      $fatal(1, "pll_rnm: cannot open %0s", PUMP);
    line_number = 0;
    while ($fgets(line, channel) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", token) != 1)
        continue;
      status = $sscanf(line, "%s %f %f %f", kind, v, a, b);
      if (kind == "pump" && status == 4 && pump_count < POINTS
          && (pump_count == 0 || v > pump_v[pump_count-1]) && a > 0 && b > 0) begin
        pump_v[pump_count]  = v;
        pump_up[pump_count] = a;
        pump_dn[pump_count] = b;
        pump_count++;
      end else if (kind == "charge" && status == 3 && charge_count < POINTS
          && (charge_count == 0 || v > charge_v[charge_count-1])) begin
        charge_v[charge_count] = v;
        charge_q[charge_count] = a;
        charge_count++;
      end else
        $fatal(1, "pll_rnm: %0s line %0d is no pump or charge record in ascending vout", PUMP, line_number);
    end
    $fclose(channel);
    if (pump_count < 2 || charge_count < 1)
      $fatal(1, "pll_rnm: %0s holds %0d pump and %0d charge points", PUMP, pump_count, charge_count);
  endtask

  // Linear between points, held beyond the ends
  function real pump_lookup(input integer which, input real v);
    integer k;
    real    share, low, high;
    if (which == 2) begin
      if (charge_count == 1 || v <= charge_v[0])
        return charge_q[0];
      if (v >= charge_v[charge_count-1])
        return charge_q[charge_count-1];
      for (k = 0; v > charge_v[k+1]; k++) ;
      share = (v - charge_v[k]) / (charge_v[k+1] - charge_v[k]);
      return charge_q[k] + share * (charge_q[k+1] - charge_q[k]);
    end
    if (v <= pump_v[0])
      k = 0;
    else if (v >= pump_v[pump_count-1])
      k = pump_count - 2;
    else
      for (k = 0; v > pump_v[k+1]; k++) ;
    share = (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    low   = which == 0 ? pump_up[k]   : pump_dn[k];
    high  = which == 0 ? pump_up[k+1] : pump_dn[k+1];
    return low + share * (high - low);
  endfunction

  // --------------------------------------------------------------------------
  // Filter in modal form
  // --------------------------------------------------------------------------
  // Nodes x = (vcp, vc2, vctrl), C dx/dt = -G x + (1, 0, 0) i. The network
  // has no DC path, so one pole is at zero with the mode (1, 1, 1), and the
  // other two are real and negative. z = W x holds the modes, x = V z.
  real lambda [0:2];
  real v_mat  [0:2][0:2];
  real w_mat  [0:2][0:2];
  real drive  [0:2];
  real z      [0:2];
  real decay_step [0:2];

  task automatic build_filter;
    real ca, cb, cc, g1, g2, trace, product, root, det;
    ca = c1;
    cb = c2;
    cc = c3 + cin;
    g1 = 1.0 / r1;
    g2 = 1.0 / r2;

    // poles
    trace   = -(g1 + g2) / ca - g1 / cb - g2 / cc;
    product = g1 * g2 * (ca + cb + cc) / (ca * cb * cc);
    root    = $sqrt(trace * trace - 4.0 * product);
    lambda[0] = 0.0;
    lambda[1] = 0.5 * (trace + root);
    lambda[2] = 0.5 * (trace - root);

    // modes, scaled to 1 at vcp
    for (int k = 0; k < 3; k++) begin
      v_mat[0][k] = 1.0;
      v_mat[1][k] = g1 / (g1 + lambda[k] * cb);
      v_mat[2][k] = g2 / (g2 + lambda[k] * cc);
    end

    // inverse
    det = v_mat[0][0] * (v_mat[1][1] * v_mat[2][2] - v_mat[1][2] * v_mat[2][1])
        - v_mat[0][1] * (v_mat[1][0] * v_mat[2][2] - v_mat[1][2] * v_mat[2][0])
        + v_mat[0][2] * (v_mat[1][0] * v_mat[2][1] - v_mat[1][1] * v_mat[2][0]);
    for (int row = 0; row < 3; row++)
      for (int col = 0; col < 3; col++)
        w_mat[row][col] = (v_mat[(col+1)%3][(row+1)%3] * v_mat[(col+2)%3][(row+2)%3]
                         - v_mat[(col+1)%3][(row+2)%3] * v_mat[(col+2)%3][(row+1)%3]) / det;

    // pump current enters at vcp
    for (int k = 0; k < 3; k++) begin
      drive[k]      = w_mat[k][0] / ca;
      decay_step[k] = $exp(lambda[k] * STEP * 1e-12);
    end
  endtask

  function real node(input integer index);
    return v_mat[index][0] * z[0] + v_mat[index][1] * z[1] + v_mat[index][2] * z[2];
  endfunction

  // Advances the modes by dt seconds under a constant current and returns
  // the integral of vctrl over the step. Without commit the modes are left
  // as they were, which gives the mean of the step ahead.
  function real evolve(input real dt, input real current, input logic standard, input logic commit);
    real decay, settled, area, next;
    area  = 0.0;
    next  = z[0] + drive[0] * current * dt;
    area += v_mat[2][0] * (next - 0.5 * drive[0] * current * dt) * dt;
    if (commit)
      z[0] = next;
    for (int k = 1; k < 3; k++) begin
      decay   = standard ? decay_step[k] : $exp(lambda[k] * dt);
      settled = -drive[k] * current / lambda[k];
      area   += v_mat[2][k] * ((z[k] - settled) * (decay - 1.0) / lambda[k] + settled * dt);
      if (commit)
        z[k] = settled + (z[k] - settled) * decay;
    end
    return area;
  endfunction

  // --------------------------------------------------------------------------
  // Reference and reset
  // --------------------------------------------------------------------------
  logic ref_ck   = 1'b0;
  logic logic_ck = 1'b0;
  logic rst_n    = 1'b0;
  logic ready    = 1'b0;

  initial begin
    #(REF_START + REF_DELAY);
    forever begin
      ref_ck = 1'b1;
      #(0.5 * TREF);
      ref_ck = 1'b0;
      #(0.5 * TREF);
    end
  end

  // The first div5 samples div_rst on its own clock, which lags the VCO by
  // the latency of div2 and cml2cmos, while the model's divider samples it
  // on the VCO edge. The logic therefore runs on a copy of the reference
  // that leads by that latency, and every output but div_rst is delayed by
  // it again.
  initial begin
    wait (ready);
    #(REF_START + REF_DELAY - clock_latency * 1e12);
    forever begin
      logic_ck = 1'b1;
      #(0.5 * TREF);
      logic_ck = 1'b0;
      #(0.5 * TREF);
    end
  end

  initial #(RESET * TREF) rst_n = 1'b1;

  // --------------------------------------------------------------------------
  // Calibration logic
  // --------------------------------------------------------------------------
  // Its outputs reach the analog blocks after logic_delay, as through the
  // co-simulation bridges and the buffers.
  wire  [3:0] band_logic;
  wire        hold_logic, div_rst_logic, done;
  wire        div10, fb_divider;
  logic [3:0] band    = 4'd0;
  logic       hold    = 1'b1;
  logic       div_rst = 1'b0;
  logic       fb      = 1'b0;

  cal_ctrl calibration (
    .ref_ck  (logic_ck),
    .div10   (div10),
    .rst_n   (rst_n),
    .band    (band_logic),
    .hold    (hold_logic),
    .div_rst (div_rst_logic),
    .done    (done)
  );

  always @(band_logic)    band    <= #((logic_delay + clock_latency) * 1e12) band_logic;
  always @(hold_logic)    hold    <= #((logic_delay + clock_latency) * 1e12) hold_logic;
  always @(div_rst_logic) div_rst <= #(logic_delay * 1e12) div_rst_logic;

  // --------------------------------------------------------------------------
  // VCO and dividers
  // --------------------------------------------------------------------------
  logic [63:0] vctrl_bits = 64'd0;

  vco_div_rnm #(.TABLE(TABLE), .PHASE0(PHASE0)) vco (
    .band       (band),
    .vctrl_bits (vctrl_bits),
    .div_rst    (div_rst),
    .div10      (div10),
    .fb         (fb_divider)
  );

  // latency from the LO to the PFD's feedback input
  always @(fb_divider) fb <= #(latency * 1e12) fb_divider;

  // --------------------------------------------------------------------------
  // PFD, pump and filter
  // --------------------------------------------------------------------------
  logic up = 1'b0;
  logic dn = 1'b0;
  real  t_last = 0.0;
  real  area = 0.0;

  // Advances the filter to now with the pump as it was since the last call,
  // then gives the VCO the mean vctrl of the next step at the same current.
  task advance;
    real now, dt, current, vcp, predicted;
    now = $realtime;
    dt  = (now - t_last) * 1e-12;
    if (!ready || dt <= 0.0)
      return;
    t_last = now;
    if (hold) begin
      z[0] = vcal;
      z[1] = 0.0;
      z[2] = 0.0;
      area += vcal * dt;
      vctrl_bits = $realtobits(vcal);
      return;
    end
    vcp     = v_mat[0][0] * z[0] + v_mat[0][1] * z[1] + v_mat[0][2] * z[2];
    current = (up ? pump_lookup(0, vcp) : 0.0) - (dn ? pump_lookup(1, vcp) : 0.0);
    area   += evolve(dt, current, dt > (STEP - 1e-6) * 1e-12 && dt < (STEP + 1e-6) * 1e-12, 1'b1);
    predicted = evolve(STEP * 1e-12, current, 1'b1, 1'b0) / (STEP * 1e-12);
    vctrl_bits = $realtobits(predicted);
  endtask

  initial begin
    read_loop();
    read_pump();
    build_filter();
    z[0]  = vcal;
    z[1]  = 0.0;
    z[2]  = 0.0;
    ready = 1'b1;
    vctrl_bits = $realtobits(vcal);
    forever begin
      #(STEP);
      advance();
    end
  end

  // detector
  always @(posedge ref_ck) if (!hold) begin
    advance();
    up = 1'b1;
  end

  always @(posedge fb) if (!hold) begin
    advance();
    dn = 1'b1;
  end

  always @(posedge hold) begin
    advance();
    up = 1'b0;
    dn = 1'b0;
  end

  // Both set: both clear after the reset pulse, and the pump adds the charge
  // that it delivers at zero error beyond the overlap of its two currents.
  wire both = up && dn;

  always @(posedge both) begin
    #(t_reset * 1e12);
    advance();
    begin : zero_error
      real vcp, extra;
      vcp   = node(0);
      extra = pump_lookup(2, vcp) - (pump_lookup(0, vcp) - pump_lookup(1, vcp)) * t_reset;
      for (int k = 0; k < 3; k++)
        z[k] = z[k] + drive[k] * extra;
    end
    up = 1'b0;
    dn = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------
  // After the hold: each reference edge, the mean vctrl of each period
  // between them, and each feedback edge, as times in ps at the PFD.
  integer cal_cycles = 0;
  logic   released   = 1'b0;
  real    t_edge     = 0.0;

  always @(posedge ref_ck) begin
    if (rst_n && hold)
      cal_cycles++;
    if (released) begin
      advance();
      if (t_edge > 0.0)
        $display("mean %0d %0.9f", CASE, area / (($realtime - t_edge) * 1e-12));
      $display("ref %0d %0.3f", CASE, $realtime);
      t_edge = $realtime;
      area   = 0.0;
    end
  end

  always @(posedge fb) if (released)
    $display("fb %0d %0.3f", CASE, $realtime);

  always @(negedge hold) if (rst_n) begin
    released = 1'b1;
    $display("cal %0d %0d %0d %0.3f", CASE, band, cal_cycles, $realtime);
  end

  initial begin
    #(CYCLES * TREF);
    $display("end %0d", CASE);
  end

endmodule
