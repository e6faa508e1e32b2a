// ----------------------------------------------------------------------------
// cal_ctrl.sv  --  VCO band search, hold and divider restart
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module cal_ctrl #(
  parameter int WINDOW_CYCLES = 16,
  parameter int TARGET_COUNT  = 80,
  parameter int COUNT_BITS    = 8
) (
  input  logic       ref_ck,
  input  logic       div10,
  input  logic       rst_n,
  output logic [3:0] band,
  output logic       hold,
  output logic       div_rst,
  output logic       done
);

  // --------------------------------------------------------------------------
  // Step sequencer (ref_ck domain)
  // --------------------------------------------------------------------------
  // A step is one settling cycle, WINDOW_CYCLES counting cycles and the read
  // cycle, which also sets the next trial bit.
  localparam int STEP_CYCLES = WINDOW_CYCLES + 2;

  typedef enum logic [1:0] {SEARCH, RESTART, LOCKED} state_t;

  state_t                   state;
  logic [1:0]               bit_index;
  logic [4:0]               cycle;
  logic                     window;
  logic [COUNT_BITS-1:0]    count;

  always_ff @(posedge ref_ck or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SEARCH;
      bit_index <= 2'd3;
      cycle     <= '0;
      window    <= 1'b0;
      band      <= 4'b0000;
      hold      <= 1'b1;
      div_rst   <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (state)
        SEARCH: begin
          if (cycle == 5'd0)
            band[bit_index] <= 1'b1;

          window <= (cycle >= 5'd1) && (cycle < 5'(WINDOW_CYCLES + 1));

          if (cycle == 5'(STEP_CYCLES)) begin
            // The count has been frozen for one cycle, so it is read here.
            if (count < COUNT_BITS'(TARGET_COUNT))
              band[bit_index] <= 1'b0;
            if (bit_index == 2'd0) begin
              state   <= RESTART;
              div_rst <= 1'b1;
            end else begin
              bit_index            <= bit_index - 2'd1;
              band[bit_index - 1]  <= 1'b1;
            end
            cycle <= 5'd1;
          end else begin
            cycle <= cycle + 5'd1;
          end
        end

        RESTART: begin
          state   <= LOCKED;
          hold    <= 1'b0;
          div_rst <= 1'b0;
          done    <= 1'b1;
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Edge counter (div10 domain)
  // --------------------------------------------------------------------------
  // The window crosses through two flops; the count restarts on the first
  // enabled edge and holds once the enable falls.
  logic enable_meta, enable_sync, enable_last;

  always_ff @(posedge div10 or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      enable_last <= 1'b0;
      count       <= '0;
    end else begin
      enable_meta <= window;
      enable_sync <= enable_meta;
      enable_last <= enable_sync;
      if (enable_sync && !enable_last)
        count <= COUNT_BITS'(1);
      else if (enable_sync)
        count <= count + COUNT_BITS'(1);
    end
  end

endmodule
