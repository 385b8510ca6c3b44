// Single-vector wrapper of cfd_trim for ngspice d_cosim.
module cfd_trim_top (
  input  wire [8:0] din,   // CLK TEST ZC TRIM[5:0]
  output wire [8:0] dout   // CODE[5:0] RND WADJ SDO
);

  cfd_trim trim (
    .CLK  (din[8]),
    .TEST (din[7]),
    .ZC   (din[6]),
    .TRIM (din[5:0]),
    .CODE (dout[8:3]),
    .RND  (dout[2]),
    .WADJ (dout[1]),
    .SDO  (dout[0])
  );

endmodule
