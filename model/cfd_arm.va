// Arming comparator with its designed threshold and hysteresis: a two-pole preamplifier and tanh-limited single-pole stages.
`include "constants.vams"
`include "disciplines.vams"

module cfd_arm_model(IN, VBL, ARM, VDD, VSS);
  inout IN, VBL, ARM, VDD, VSS;
  electrical IN, VBL, ARM, VDD, VSS;
  electrical drain, a1, a2, a3, d2s, armo;

  // THRESHOLD AND HYSTERESIS, VBL - IN AT THE PINS
  parameter real threshold = 1.64e-3;
  parameter real hysteresis = 0.352e-3 from [0:inf);  // moved by ARM through HYS
  parameter real logic_width = 0.05 from (0:inf);

  // INPUT PAIR
  parameter real c_pair = 7.85e-12 from [0:inf);    // IN to VBL
  parameter real c_in = 1.99e-12 from [0:inf);      // IN to VSS
  parameter real c_vbl = 0.9e-15 from [0:inf);      // VBL to VSS

  // CFD_ARM_PRE
  parameter real gain_pre = 7.58 from (0:inf);
  parameter real vlim_pre = 0.089 from (0:inf);
  parameter real tau_drain = 0.947e-9 from (0:inf);  // pair drains under the cascodes
  parameter real tau_pre = 1.13e-9 from (0:inf);     // outputs
  parameter real feed_pre = 3.35e-9;

  // CFD_ARM_GAIN STAGES
  parameter real gain_g1 = 4.15 from (0:inf);
  parameter real vlim_g1 = 0.212 from (0:inf);
  parameter real tau_g1 = 1.30e-9 from (0:inf);
  parameter real feed_g1 = 0.789e-9;
  parameter real gain_g2 = 4.06 from (0:inf);
  parameter real vlim_g2 = 0.239 from (0:inf);
  parameter real tau_g2 = 0.954e-9 from (0:inf);
  parameter real feed_g2 = -0.339e-9;

  // CFD_D2S
  parameter real vlim_d2s = 0.020 from (0:inf);
  parameter real tau_d2s = 0.077e-9 from (0:inf);
  parameter real threshold_d2s = 0.0 from (-1:1);    // switching point of the output on the d2s swing
  parameter real vlim_out = 0.1 from (0:inf);
  parameter real tau_rise = 0.817e-9 from (0:inf);
  parameter real tau_fall = 0.055e-9 from (0:inf);
  parameter real vstep = 0.01 from (0:inf);

  real vsupply, half, armed, vin, target, rising, rate, shift;

  analog begin
    vsupply = V(VDD, VSS);
    half = 0.5 * vsupply;

    // INPUT LOAD
    I(IN, VBL) <+ ddt(c_pair * V(IN, VBL));
    I(IN, VSS) <+ ddt(c_in * V(IN, VSS));
    I(VBL, VSS) <+ ddt(c_vbl * V(VBL, VSS));

    // ARM lowers the threshold by the hysteresis
    armed = 0.5 * (1 + tanh((V(ARM, VSS) - half) / logic_width));
    vin = V(VBL, IN) - threshold + hysteresis * armed;

    // STAGES
    I(drain, VSS) <+ V(drain, VSS) - gain_pre * vlim_pre * tanh(vin / vlim_pre);
    I(drain, VSS) <+ ddt(tau_drain * V(drain, VSS));
    I(a1, VSS) <+ V(a1, VSS) - V(drain, VSS) + ddt(feed_pre * vin);
    I(a1, VSS) <+ ddt(tau_pre * V(a1, VSS));
    I(a2, VSS) <+ V(a2, VSS) - gain_g1 * vlim_g1 * tanh(V(a1, VSS) / vlim_g1) + ddt(feed_g1 * V(a1, VSS));
    I(a2, VSS) <+ ddt(tau_g1 * V(a2, VSS));
    I(a3, VSS) <+ V(a3, VSS) - gain_g2 * vlim_g2 * tanh(V(a2, VSS) / vlim_g2) + ddt(feed_g2 * V(a2, VSS));
    I(a3, VSS) <+ ddt(tau_g2 * V(a3, VSS));

    // D2S AND OUTPUT
    // The shift keeps the settled switching point at zero input, so the threshold stays at the pins
    shift = 0.5 * vlim_d2s * ln((1 + threshold_d2s) / (1 - threshold_d2s));
    I(d2s, VSS) <+ V(d2s, VSS) - tanh((V(a3, VSS) + shift) / vlim_d2s);
    I(d2s, VSS) <+ ddt(tau_d2s * V(d2s, VSS));
    target = half * (1 + tanh((V(d2s, VSS) - threshold_d2s) / vlim_out));
    rising = 0.5 * (1 + tanh((target - V(armo, VSS)) / vstep));
    rate = rising / tau_rise + (1 - rising) / tau_fall;
    I(armo, VSS) <+ (V(armo, VSS) - target) * rate * tau_rise;
    I(armo, VSS) <+ ddt(tau_rise * V(armo, VSS));

    V(ARM, VSS) <+ V(armo, VSS);
  end
endmodule
