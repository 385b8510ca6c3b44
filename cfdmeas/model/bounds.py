"""Bounds of the model's fitted parameters.

Each fitted parameter stays within a stated factor of a figure that the block runs give at the
corner of the fit, so that a fit at any corner keeps the block's physics: no negative delay, no
time constant or limit far from what the transistors show. The table gives each bound its reason;
fit.py reads the figures, and the bench prints which parameters end on a bound.
"""
import math
from dataclasses import dataclass

from cfdmeas import MeasureError


@dataclass(frozen=True)
class Rule:
    low: float      # factor of the reference, or the bound itself where the reference is 1
    high: float
    reason: str


RULES = {
    # COMPARATOR STAGES (cfd_zcc_pre, cfd_gain, cfd_arm_gain)
    "stage_tau": Rule(0.5, 2.0,
                      "a single-pole stage lags a ramp by its time constant, and the fit pulses cross zero "
                      "as ramps, so the stage's median lag over them is its time constant; saturation on "
                      "the large pulses shortens the lag, by less than half"),
    "stage_vlim": Rule(0.5, 2.0,
                       "the stage saturates at gain times vlim, so its largest output over the fit pulses, "
                       "divided by its gain, is its limit; the tanh rounds the knee, which the fit may "
                       "move by up to a factor of two"),
    "stage_feed": Rule(0.0, 1.0,
                       "the gate-drain capacitance feeds the input through to the output: a delay, never "
                       "a lead, and no longer than the stage's own time constant (the factor is of the "
                       "stage's lag)"),
    "stage_gain": Rule(1 / 3, 3.0,
                       "the arming preamplifier's gain, which its ramp cannot give because the hysteresis "
                       "loop closes there: within a factor of three of the fit's own start, the pair's "
                       "transconductance over its cascoded load at tt"),
    "preamp_drain": Rule(1 / 3, 3.0,
                         "the pole at the arming preamplifier's cascoded drains lies within a factor of "
                         "three of the stage's own lag"),
    # OUTPUT STAGES (cfd_d2s, cfd_arm_d2s)
    "output_tau": Rule(0.25, 4.0,
                       "an output that follows its target through one pole crosses from 20 to 80 % of "
                       "its swing in ln 4 times its time constant; the d2s node ahead of it takes a share "
                       "of the edge, up to all of it"),
    "output_vlim": Rule(5e-3, 1.0,
                        "the d2s node's input range, from 5 mV to 1 V, within the last stage's own swing "
                        "(the reference is 1 V)"),
    "output_threshold": Rule(-1.1, 1.1,
                             "the output switches within 80 % of the d2s node's swing about its middle "
                             "(tanh of the bound; the reference is 1)"),
    "output_d2s": Rule(0.25, 4.0,
                       "the d2s node's pole sets most of the delay from the last stage's zero crossing "
                       "to the output's timing edge, the median over the fit pulses"),
    # DELAY AND LATCH (cfd_delay, cfd_latch)
    "delay_edge": Rule(0.25, 4.0,
                       "the inverter chain behind the delay node and the node's recharge each set a "
                       "share of the Y edges' delay beyond the node's own decay"),
    "latch": Rule(1 / 3, 3.0,
                  "each constant of the latch sets one delay of the delay run through ln 2 (ARM to "
                  "ARM_D, ARM's fall to the end of the hold, ZCD to OUT, the hold's end to OUT's fall), "
                  "and the fit only shapes the edges about it"),
    "latch_out": Rule(0.1, 4.0,
                      "OUT's pole sets OUT's 20 to 80 % time through ln 4, shared with the state's own "
                      "edge, which can take most of it"),
}


def interval(rule, reference):
    """The bound of a parameter whose reference is the given figure."""
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"no positive reference for a bound ({rule}): {reference!r}")
    return RULES[rule].low * reference, RULES[rule].high * reference


def ended_on(name, value, low, high, tolerance=1e-3):
    """'lower' or 'upper' where the value sits on its bound, within a share of the span between the
    bounds (on a log scale where both are positive, as the fits take them), or None."""
    if low > 0 and value > 0:
        value, low, high = math.log(value), math.log(low), math.log(high)
    span = high - low
    if not math.isfinite(span):
        # one side open: the other is met within the tolerance of its own size
        span = max(abs(bound) for bound in (low, high) if math.isfinite(bound)) if any(
            math.isfinite(bound) for bound in (low, high)) else 0.0
    if math.isfinite(low) and value <= low + tolerance * span:
        return "lower"
    if math.isfinite(high) and value >= high - tolerance * span:
        return "upper"
    return None


class Ledger:
    """The bounds that a fit used and the parameters that ended on one."""

    def __init__(self):
        self.entries = {}

    def add(self, name, value, low, high, rule):
        self.entries[name] = (value, low, high, rule)

    def on_bound(self):
        found = []
        for name, (value, low, high, rule) in self.entries.items():
            side = ended_on(name, value, low, high)
            if side:
                found.append((name, side, value, low, high, rule))
        return found
