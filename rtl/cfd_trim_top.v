// Single-vector wrapper of cfd_trim for ngspice d_cosim.
module cfd_trim_top (
  input  wire [8:0] din,   // CLK TEST ZC TRIM[5:0]
  output wire [7:0] dout   // CODE[5:0] RND SDO
);

  cfd_trim trim (
    .CLK  (din[8]),
    .TEST (din[7]),
    .ZC   (din[6]),
    .TRIM (din[5:0]),
    .CODE (dout[7:2]),
    .RND  (dout[1]),
    .SDO  (dout[0])
  );

endmodule
