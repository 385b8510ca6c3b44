// Zero-crossing comparator with its trim DAC, as tanh-limited single-pole stages.
`include "constants.vams"
`include "disciplines.vams"

module cfd_zcc_model(INP, INN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, RND, WADJ, ZC, VDD, VSS);
  inout INP, INN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, RND, WADJ, ZC, VDD, VSS;
  electrical INP, INN, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, RND, WADJ, ZC, VDD, VSS;
  electrical o1, o2, o3, o4, o5, o6, d2s, zco;

  // TRIM DAC
  parameter real lsb = 0.125e-3 from (0:inf);       // input-referred step of one code
  parameter real vos = 0.0;                        // input offset before trim
  parameter real wadj_step = -0.0125e-3;           // balance shift with WADJ high
  parameter real logic_width = 0.05 from (0:inf);  // smoothing of the code inputs

  // INPUT PAIR
  parameter real c_pair = 1.29e-12 from [0:inf);   // INP to INN, half the gate capacitance
  parameter real c_input = 0.0 from [0:inf);       // each input to VSS

  // CFD_ZCC_PRE
  parameter real gain_pre = 4.53 from (0:inf);
  parameter real vlim_pre = 0.201 from (0:inf);
  parameter real tau_pre = 0.370e-9 from (0:inf);
  parameter real feed_pre = 0.169e-9;              // input to output through the gate-drain capacitance

  // CFD_GAIN STAGES
  parameter real gain_g1 = 3.43 from (0:inf);
  parameter real vlim_g1 = 0.243 from (0:inf);
  parameter real tau_g1 = 0.375e-9 from (0:inf);
  parameter real feed_g1 = 0.133e-9;
  parameter real gain_g2 = 3.48 from (0:inf);
  parameter real vlim_g2 = 0.262 from (0:inf);
  parameter real tau_g2 = 0.364e-9 from (0:inf);
  parameter real feed_g2 = 0.186e-9;
  parameter real gain_g3 = 3.43 from (0:inf);
  parameter real vlim_g3 = 0.270 from (0:inf);
  parameter real tau_g3 = 0.473e-9 from (0:inf);
  parameter real feed_g3 = 0.002e-9;
  parameter real gain_g4 = 3.24 from (0:inf);
  parameter real vlim_g4 = 0.291 from (0:inf);
  parameter real tau_g4 = 0.624e-9 from (0:inf);
  parameter real feed_g4 = -0.121e-9;
  parameter real gain_g5 = 3.10 from (0:inf);
  parameter real vlim_g5 = 0.310 from (0:inf);
  parameter real tau_g5 = 0.199e-9 from (0:inf);
  parameter real feed_g5 = 0.045e-9;

  // CFD_D2S
  parameter real vlim_d2s = 0.072 from (0:inf);       // input range of its pair
  parameter real tau_d2s = 0.727e-9 from (0:inf);
  parameter real threshold_d2s = -0.421 from (-1:1);  // switching point of the output on the d2s swing
  parameter real vlim_out = 0.1 from (0:inf);         // smooth limiter of the CMOS output
  parameter real tau_rise = 0.301e-9 from (0:inf);    // output rising
  parameter real tau_fall = 1.36e-9 from (0:inf);     // output falling, on the current-source pull-up
  parameter real vstep = 0.01 from (0:inf);           // choice between the two

  real vsupply, half, code, vin, bit5, bit4, bit3, bit2, bit1, bit0, rnd, wadj, target, rising, rate, shift;

  analog begin
    vsupply = V(VDD, VSS);
    half = 0.5 * vsupply;

    bit5 = 0.5 * (1 + tanh((V(CODE5, VSS) - half) / logic_width));
    bit4 = 0.5 * (1 + tanh((V(CODE4, VSS) - half) / logic_width));
    bit3 = 0.5 * (1 + tanh((V(CODE3, VSS) - half) / logic_width));
    bit2 = 0.5 * (1 + tanh((V(CODE2, VSS) - half) / logic_width));
    bit1 = 0.5 * (1 + tanh((V(CODE1, VSS) - half) / logic_width));
    bit0 = 0.5 * (1 + tanh((V(CODE0, VSS) - half) / logic_width));
    rnd  = 0.5 * (1 + tanh((V(RND, VSS) - half) / logic_width));
    wadj = 0.5 * (1 + tanh((V(WADJ, VSS) - half) / logic_width));
    code = 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

    // INPUT LOAD
    I(INP, INN) <+ ddt(c_pair * V(INP, INN));
    I(INP, VSS) <+ ddt(c_input * V(INP, VSS));
    I(INN, VSS) <+ ddt(c_input * V(INN, VSS));

    // A kept bit raises the balance, and RND moves it back by half a step
    vin = V(INP, INN) + vos + (2 * code - 64 - rnd) * 0.5 * lsb - wadj * wadj_step;

    // STAGES
    I(o1, VSS) <+ V(o1, VSS) - gain_pre * vlim_pre * tanh(vin / vlim_pre) + ddt(feed_pre * vin);
    I(o1, VSS) <+ ddt(tau_pre * V(o1, VSS));
    I(o2, VSS) <+ V(o2, VSS) - gain_g1 * vlim_g1 * tanh(V(o1, VSS) / vlim_g1) + ddt(feed_g1 * V(o1, VSS));
    I(o2, VSS) <+ ddt(tau_g1 * V(o2, VSS));
    I(o3, VSS) <+ V(o3, VSS) - gain_g2 * vlim_g2 * tanh(V(o2, VSS) / vlim_g2) + ddt(feed_g2 * V(o2, VSS));
    I(o3, VSS) <+ ddt(tau_g2 * V(o3, VSS));
    I(o4, VSS) <+ V(o4, VSS) - gain_g3 * vlim_g3 * tanh(V(o3, VSS) / vlim_g3) + ddt(feed_g3 * V(o3, VSS));
    I(o4, VSS) <+ ddt(tau_g3 * V(o4, VSS));
    I(o5, VSS) <+ V(o5, VSS) - gain_g4 * vlim_g4 * tanh(V(o4, VSS) / vlim_g4) + ddt(feed_g4 * V(o4, VSS));
    I(o5, VSS) <+ ddt(tau_g4 * V(o5, VSS));
    I(o6, VSS) <+ V(o6, VSS) - gain_g5 * vlim_g5 * tanh(V(o5, VSS) / vlim_g5) + ddt(feed_g5 * V(o5, VSS));
    I(o6, VSS) <+ ddt(tau_g5 * V(o6, VSS));

    // D2S AND OUTPUT
    // The shift keeps the settled switching point at zero input, so the balance stays at vos
    shift = 0.5 * vlim_d2s * ln((1 + threshold_d2s) / (1 - threshold_d2s));
    I(d2s, VSS) <+ V(d2s, VSS) - tanh((V(o6, VSS) + shift) / vlim_d2s);
    I(d2s, VSS) <+ ddt(tau_d2s * V(d2s, VSS));
    target = half * (1 + tanh((V(d2s, VSS) - threshold_d2s) / vlim_out));
    rising = 0.5 * (1 + tanh((target - V(zco, VSS)) / vstep));
    rate = rising / tau_rise + (1 - rising) / tau_fall;
    I(zco, VSS) <+ (V(zco, VSS) - target) * rate * tau_rise;
    I(zco, VSS) <+ ddt(tau_rise * V(zco, VSS));

    V(ZC, VSS) <+ V(zco, VSS);
  end
endmodule
