// ----------------------------------------------------------------------------
// model_vco_bench.sv  --  known-answer bench of vco_div_rnm
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Band 10 of model_vco_table.txt runs at 2.44 GHz at 0.55 V and 2.46 GHz at
// 0.65 V. The VCO starts a quarter cycle in and div_rst falls at 1 ns.
module model_vco_bench;
  parameter TABLE = "model_vco_table.txt";
  parameter BAND  = 10;

  logic [3:0] band    = BAND;
  real        vctrl   = 0.55;
  logic       div_rst = 1'b1;
  wire        div10, fb;
  real        t_release, t_last;
  integer     edges = 0;

  vco_div_rnm #(.TABLE(TABLE), .PHASE0(0.25)) dut (
    .band       (band),
    .vctrl_bits ($realtobits(vctrl)),
    .div_rst    (div_rst),
    .div10      (div10),
    .fb         (fb)
  );

  always @(posedge fb) begin
    if (edges == 0)
      $display("first_fb_ps = %0.3f", $realtime - t_release);
    else if (edges == 10 || edges == 40)
      $display("fb_period_ps = %0.3f", $realtime - t_last);
    t_last = $realtime;
    edges++;
  end

  initial begin
    #1000.0;
    div_rst   = 1'b0;
    t_release = $realtime;
    #400000.0;
    vctrl = 0.65;
    #500000.0;
    div_rst = 1'b1;
    #100.0;
    $display("held_fb = %0d", fb);
    $display("held_div10 = %0d", div10);
    $finish;
  end
endmodule
