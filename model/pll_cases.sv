// ----------------------------------------------------------------------------
// pll_cases.sv  --  grid of loop cases over the VCO and window phases
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// Case w * PHASES + p shifts the reference by w window steps against the VCO,
// which moves the count window over one div10 period, and starts the VCO at
// p / PHASES of a cycle, which moves its phase at the divider release.
module pll_cases;
  parameter          TABLE        = "vco_table.txt";
  parameter          LOOP         = "loop_params.txt";
  parameter          PUMP         = "pump_table.txt";
  parameter real     WINDOW_STEP  = 250.0;
  parameter integer  PHASES       = 16;
  parameter integer  FIRST        = 0;
  parameter integer  WINDOW_FIRST = 0;
  parameter integer  WINDOWS      = PHASES;

  // vvp's time per case grows with the cases in one run, so the bench runs
  // one window phase at a time.
  for (genvar w = WINDOW_FIRST; w < WINDOW_FIRST + WINDOWS; w++) begin : window
    for (genvar p = 0; p < PHASES; p++) begin : start
      pll_rnm #(
        .TABLE     (TABLE),
        .LOOP      (LOOP),
        .PUMP      (PUMP),
        .PHASE0    (p * 1.0 / PHASES),
        .REF_DELAY (w * WINDOW_STEP),
        .CASE      (FIRST + w * PHASES + p)
      ) loop ();
    end
  end

  initial begin
    #(220 * 20000.0 + 1.0);
    $finish(0);
  end
endmodule
