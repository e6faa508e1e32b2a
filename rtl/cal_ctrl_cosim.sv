// ----------------------------------------------------------------------------
// cal_ctrl_cosim.sv  --  cal_ctrl with vector ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module cal_ctrl_cosim (
  input  logic [2:0] din,
  output logic [6:0] dout
);

  // din  = {rst_n, div10, ref_ck}
  // dout = {done, div_rst, hold, band[3:0]}
  cal_ctrl u_cal (
    .ref_ck  (din[0]),
    .div10   (din[1]),
    .rst_n   (din[2]),
    .band    (dout[3:0]),
    .hold    (dout[4]),
    .div_rst (dout[5]),
    .done    (dout[6])
  );

endmodule
