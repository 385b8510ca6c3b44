// Fraction divider of four equal resistors, three from IN to FRAC and one from FRAC to VBL.
`include "constants.vams"
`include "disciplines.vams"

module cfd_divider_model(IN, FRAC, VBL, VSS);
  inout IN, FRAC, VBL, VSS;
  electrical IN, FRAC, VBL, VSS;

  parameter real r_unit = 50.3 from (0:inf);
  parameter real c_frac = 0.70e-15 from [0:inf);  // MIM and every other load at FRAC

  analog begin
    I(IN, FRAC) <+ V(IN, FRAC) / (3 * r_unit);
    I(FRAC, VBL) <+ V(FRAC, VBL) / r_unit;
    I(FRAC, VSS) <+ ddt(c_frac * V(FRAC, VSS));
  end
endmodule
