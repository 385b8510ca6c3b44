// Distributed R-C delay line as eight equal R-C sections.
`include "constants.vams"
`include "disciplines.vams"

module cfd_ladder_model(IN, OUT, VSS);
  inout IN, OUT, VSS;
  electrical IN, OUT, VSS;
  electrical n1, n2, n3, n4, n5, n6, n7;

  parameter real r_section = 34.6 from (0:inf);     // one res_high_po section
  parameter real c_section = 1.73e-12 from (0:inf); // MIM and wiring at each section node
  parameter real c_out = 4.9e-15 from [0:inf);      // extra load at OUT

  analog begin
    I(IN, n1) <+ V(IN, n1) / r_section;
    I(n1, n2) <+ V(n1, n2) / r_section;
    I(n2, n3) <+ V(n2, n3) / r_section;
    I(n3, n4) <+ V(n3, n4) / r_section;
    I(n4, n5) <+ V(n4, n5) / r_section;
    I(n5, n6) <+ V(n5, n6) / r_section;
    I(n6, n7) <+ V(n6, n7) / r_section;
    I(n7, OUT) <+ V(n7, OUT) / r_section;

    I(n1, VSS) <+ ddt(c_section * V(n1, VSS));
    I(n2, VSS) <+ ddt(c_section * V(n2, VSS));
    I(n3, VSS) <+ ddt(c_section * V(n3, VSS));
    I(n4, VSS) <+ ddt(c_section * V(n4, VSS));
    I(n5, VSS) <+ ddt(c_section * V(n5, VSS));
    I(n6, VSS) <+ ddt(c_section * V(n6, VSS));
    I(n7, VSS) <+ ddt(c_section * V(n7, VSS));
    I(OUT, VSS) <+ ddt((c_section + c_out) * V(OUT, VSS));
  end
endmodule
