// Output latch: set when ARM_D, ZC and ZCD are high, cleared while ARM is low or TEST is high.
// ARM is held: a node charged at once while ARM is high and discharged with tau_arm_hold after
// it falls keeps the arming decision until the hold node crosses mid-supply, as cfd_latch's
// RH and CH do, and ARM_D and the reset follow the held arming.
`include "constants.vams"
`include "disciplines.vams"

module cfd_latch_model(ARM, ZC, ZCD, TEST, OUT, ARMD, VDD, VSS);
  inout ARM, ZC, ZCD, TEST, OUT, ARMD, VDD, VSS;
  electrical ARM, ZC, ZCD, TEST, OUT, ARMD, VDD, VSS;
  electrical hold, armd, state, out;

  parameter real tau_armd = 0.463e-9 from (0:inf);  // ARM to ARM_D
  parameter real tau_arm_hold = 4.3e-9 from (0:inf); // hold node after ARM falls
  parameter real tau_recharge = 0.1e-9 from (0:inf); // hold node while ARM is high
  parameter real tau_set = 0.499e-9 from (0:inf);
  parameter real tau_reset = 0.746e-9 from (0:inf);
  parameter real tau_hold = 100e-9 from (0:inf);    // keeper that holds the state between set and reset
  parameter real tau_out = 0.080e-9 from (0:inf);   // output inverters into the load
  parameter real logic_width = 0.05 from (0:inf);

  real vsupply, half, arm, holding, arms, tau_node, armed, zc, zcd, test, set, reset, held;

  analog begin
    vsupply = V(VDD, VSS);
    half = 0.5 * vsupply;
    arm = 0.5 * (1 + tanh((V(ARM, VSS) - half) / logic_width));
    zc = 0.5 * (1 + tanh((V(ZC, VSS) - half) / logic_width));
    zcd = 0.5 * (1 + tanh((V(ZCD, VSS) - half) / logic_width));
    test = 0.5 * (1 + tanh((V(TEST, VSS) - half) / logic_width));

    // ARM HOLD
    tau_node = tau_recharge * arm + tau_arm_hold * (1 - arm);
    I(hold, VSS) <+ V(hold, VSS) - vsupply * arm;
    I(hold, VSS) <+ tau_node * ddt(V(hold, VSS));
    holding = 0.5 * (1 + tanh((V(hold, VSS) - half) / logic_width));
    arms = 1 - (1 - arm) * (1 - holding);

    // ARM_D
    I(armd, VSS) <+ V(armd, VSS) - vsupply * arms;
    I(armd, VSS) <+ ddt(tau_armd * V(armd, VSS));
    armed = 0.5 * (1 + tanh((V(armd, VSS) - half) / logic_width));

    // STATE, RESET-DOMINANT
    reset = 1 - arms * (1 - test);
    set = armed * zc * zcd * (1 - reset);
    held = 0.5 * (1 + tanh((V(state, VSS) - 0.5) / 0.1));
    I(state, VSS) <+ -set * (1 - V(state, VSS)) + (tau_set / tau_reset) * reset * V(state, VSS);
    I(state, VSS) <+ (tau_set / tau_hold) * (V(state, VSS) - held);
    I(state, VSS) <+ ddt(tau_set * V(state, VSS));

    // OUTPUT
    I(out, VSS) <+ V(out, VSS) - half * (1 + tanh((V(state, VSS) - 0.5) / 0.05));
    I(out, VSS) <+ ddt(tau_out * V(out, VSS));

    V(OUT, VSS) <+ V(out, VSS);
    V(ARMD, VSS) <+ V(armd, VSS);
  end
endmodule
