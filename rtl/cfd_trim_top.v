// Single-vector wrapper of cfd_trim for ngspice d_cosim.
module cfd_trim_top (
  input  wire [10:0] din,  // CLK TEST KEEP ZC ARM TRIM[5:0]
  output wire [8:0] dout   // CODE[5:0] RND WADJ SDO
);

  cfd_trim trim (
    .CLK  (din[10]),
    .TEST (din[9]),
    .KEEP (din[8]),
    .ZC   (din[7]),
    .ARM  (din[6]),
    .TRIM (din[5:0]),
    .CODE (dout[8:3]),
    .RND  (dout[2]),
    .WADJ (dout[1]),
    .SDO  (dout[0])
  );

endmodule
