// Rising-edge delay: an R-C node that discharges slowly when A rises and recharges fast when A falls.
`include "constants.vams"
`include "disciplines.vams"

module cfd_delay_model(A, Y, VDD, VSS);
  inout A, Y, VDD, VSS;
  electrical A, Y, VDD, VSS;
  electrical node, y;

  parameter real tau_delay = 8.10e-9 from (0:inf);      // R-C of the delay node
  parameter real tau_recharge = 0.442e-9 from (0:inf);  // pull-up of the node while A is low
  parameter real threshold = 0.495 from (0:1);          // switching point of the next inverter, share of VDD
  parameter real tau_out = 0.816e-9 from (0:inf);       // inverter chain to Y, as a pole ahead of a sharp limiter
  parameter real logic_width = 0.05 from (0:inf);

  real vsupply, level, settled;

  analog begin
    vsupply = V(VDD, VSS);
    level = 0.5 * (1 + tanh((V(A, VSS) - 0.5 * vsupply) / logic_width));

    // DELAY NODE
    I(node, VSS) <+ V(node, VSS) - vsupply * (1 - level);
    I(node, VSS) <+ (tau_delay / tau_recharge) * (1 - level) * (V(node, VSS) - vsupply);
    I(node, VSS) <+ ddt(tau_delay * V(node, VSS));

    // INVERTER CHAIN
    settled = 0.5 * vsupply * (1 + tanh((threshold * vsupply - V(node, VSS)) / logic_width));
    I(y, VSS) <+ V(y, VSS) - settled;
    I(y, VSS) <+ ddt(tau_out * V(y, VSS));

    V(Y, VSS) <+ 0.5 * vsupply * (1 + tanh((V(y, VSS) - 0.5 * vsupply) / logic_width));
  end
endmodule
