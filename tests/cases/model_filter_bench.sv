// ----------------------------------------------------------------------------
// model_filter_bench.sv  --  filter of pll_rnm against its impedance
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Drives the loop's filter modes with a sine current into vcp, 1000 steps a
// period for six periods, all at one instant so that the loop's own
// processes stand still, and prints the transimpedance to vctrl from the
// last period's Fourier coefficient.
module model_filter_bench;
  parameter TABLE = "model_vco_table.txt";
  parameter LOOP  = "model_loop_params.txt";
  parameter PUMP  = "model_pump_offset.txt";

  pll_rnm #(.TABLE(TABLE), .LOOP(LOOP), .PUMP(PUMP)) loop ();

  real pi = 3.141592653589793;

  task automatic sweep(input real f);
    real dt, t, current, mean, re, im;
    dt = 1.0 / f / 1000.0;
    re = 0.0;
    im = 0.0;
    for (int k = 0; k < 3; k++)
      loop.z[k] = k == 0 ? loop.vcal : 0.0;
    for (int k = 0; k < 6000; k++) begin
      t       = (k + 0.5) * dt;
      current = 1e-6 * $sin(2.0 * pi * f * t);
      mean    = loop.evolve(dt, current, 1'b0, 1'b1) / dt;
      if (k >= 5000) begin
        re = re + 2.0 * mean * $sin(2.0 * pi * f * t) / 1000.0;
        im = im + 2.0 * mean * $cos(2.0 * pi * f * t) / 1000.0;
      end
    end
    $display("z_%0d = %0.6e %0.6e", $rtoi(f / 1e3), re / 1e-6, im / 1e-6);
  endtask

  initial begin
    #1.0;
    sweep(1e5);
    sweep(1e6);
    sweep(1e7);
    $finish(0);
  end
endmodule
