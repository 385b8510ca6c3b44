// Single-vector wrapper of cfd_tester for ngspice d_cosim.
module cfd_tester_top (
  input  wire [2:0] din,   // CLK TEST SDO
  output wire [5:0] dout   // TRIM[5:0]
);

  cfd_tester tester (
    .CLK  (din[2]),
    .TEST (din[1]),
    .SDO  (din[0]),
    .TRIM (dout)
  );

endmodule
