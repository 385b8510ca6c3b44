import math

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq, least_squares
from scipy.signal import lfilter

from cfdmeas import MeasureError
from cfdmeas.channel import RUN_ORDER
from cfdmeas.edges import crossings, first_settled, lobe_crossing, settled_crossings, settled_side, trend_at
from cfdmeas.model.bounds import Ledger, interval
from cfdmeas.model.runs import ARM_WINDOW, FIRST, SPACING, fit_amplitudes, source_waveform, starts

GRID = 10e-12       # uniform step on which waveforms are fitted
SCALE_BRACKET = (0.5, 1.5)  # the comparators' time scale is sought within this
SOURCE_RESISTANCE = 50.0
SECTIONS = 8
LOGIC_WIDTH = 0.05  # smoothing of the logic inputs of the models, as in model/*.va
VSTEP = 0.01        # choice between the rising and falling output poles, as in model/*.va


# UNIFORM GRID

def uniform(data, names, start, stop, step=GRID):
    t = np.arange(start, stop, step)
    if t.size < 2 or start < data["time"][0] or stop > data["time"][-1] + step:
        raise MeasureError(f"record {data['time'][0]:.6g} to {data['time'][-1]:.6g} s does not span "
                           f"{start:.6g} to {stop:.6g} s")
    return t, {name: np.interp(t, data["time"], data[name]) for name in names}


# FILTERS
# Each filter is the exact solution for an input that is linear between samples, so a fit on
# a 10 ps grid carries no delay of half a step into the Verilog-A model.

def lowpass_coefficients(tau, step=GRID):
    a = math.exp(-step / tau)
    b0 = 1 - (tau / step) * (1 - a)
    b1 = (tau / step) * (1 - a) - a
    return a, b0, b1


def lowpass(x, tau, step=GRID):
    x = np.asarray(x, dtype=float)
    a, b0, b1 = lowpass_coefficients(tau, step)
    return lfilter([b0, b1], [1, -a], x - x[0]) + x[0]


def stage(u, gain, vlim, tau, feed, tau_drain=None, step=GRID):
    """tau y' + y = d - feed u', with d = gain vlim tanh(u / vlim), or d through a first pole
    tau_drain where the stage has one (the arming preamplifier's cascoded drains)."""
    u = np.asarray(u, dtype=float)
    drive = gain * vlim * np.tanh(u / vlim)
    if tau_drain is not None:
        drive = lowpass(drive, tau_drain, step)
    return lowpass(drive, tau, step) - (feed / tau) * (u - lowpass(u, tau, step))


def logic_level(v, vdd, width=LOGIC_WIDTH):
    return 0.5 * (1 + np.tanh((np.asarray(v, dtype=float) - 0.5 * vdd) / width))


def lowpass_from(x, tau, value, before, step=GRID):
    """lowpass of x that starts from the output value, with before as the input sample ahead of x[0]."""
    a, b0, b1 = lowpass_coefficients(tau, step)
    return lfilter([b0, b1], [1, -a], x, zi=[b1 * before + a * value])[0]


def output_pole(target, tau_rise, tau_fall, step=GRID):
    """Output that follows its target with tau_rise while below it and tau_fall while above it.

    target may hold several records, one a row. Each record is cut where the output crosses
    its target and filtered piece by piece, which leaves out only the 10 mV blend of VSTEP
    between the two rates near a settled output.
    """
    target = np.atleast_2d(np.asarray(target, dtype=float))
    out = np.empty_like(target)
    for row, wave in enumerate(target):
        begin, value, before = 0, wave[0], wave[0]
        while begin < wave.size:
            ahead = wave[begin:] - value
            moving = np.flatnonzero(np.abs(ahead) > 1e-9)
            rising = bool(moving.size) and ahead[moving[0]] > 0
            piece = lowpass_from(wave[begin:], tau_rise if rising else tau_fall, value, before, step)
            gap = wave[begin:] - piece
            turned = np.flatnonzero(gap < -1e-6) if rising else np.flatnonzero(gap > 1e-6)
            turned = turned[turned > 0]
            end = int(turned[0]) if turned.size else piece.size
            out[row, begin:begin + end] = piece[:end]
            value, before = piece[end - 1], wave[begin + end - 1]
            begin += end
    return out


# SHAPER

SHAPER_PARAMETERS = ("r_section", "c_section", "c_out", "r_unit", "c_frac", "c_zcc", "c_arm", "c_in", "c_vbl")
SHAPER_START = (35.0, 1.7e-12, 0.2e-12, 50.0, 0.3e-12, 1e-12, 8e-12, 0.1e-12, 0.3e-12)
# The drawn ladder's section and the divider's unit at tt (about 40 ohm, 1.5 pF and 50 ohm) within a
# factor of 2.5, beyond the kit's resistor and capacitor corners and the wires' share; each load
# from a tenth of a femtofarad to 20 pF, beyond the arming pair's gates between IN and VBL (about
# 8 pF), the largest of them
SHAPER_BOUNDS = ((14.0, 100.0), (0.6e-12, 4e-12), (1e-16, 20e-12), (20.0, 125.0),
                 (1e-16, 20e-12), (1e-16, 20e-12), (1e-16, 20e-12), (1e-16, 20e-12), (1e-16, 20e-12))
IN, VBL, FRAC, DEL = range(4)


def shaper_matrices(values, rsource=SOURCE_RESISTANCE):
    p = dict(zip(SHAPER_PARAMETERS, values))
    nodes = 4 + SECTIONS - 1
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros((nodes, nodes))
    drive = np.zeros((nodes, 2))

    def resistor(a, b, r):
        g = 1.0 / r
        conductance[[a, b], [a, b]] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    def capacitor(a, c, b=None):
        capacitance[a, a] += c
        if b is not None:
            capacitance[b, b] += c
            capacitance[a, b] -= c
            capacitance[b, a] -= c

    conductance[IN, IN] += 1 / rsource
    conductance[VBL, VBL] += 1 / rsource
    drive[IN, 0] = drive[VBL, 1] = 1 / rsource
    resistor(IN, FRAC, 3 * p["r_unit"])
    resistor(FRAC, VBL, p["r_unit"])
    ladder = [IN] + list(range(4, nodes)) + [DEL]
    for a, b in zip(ladder[:-1], ladder[1:]):
        resistor(a, b, p["r_section"])
        capacitor(b, p["c_section"])
    capacitor(DEL, p["c_out"])
    capacitor(FRAC, p["c_frac"])
    capacitor(FRAC, p["c_zcc"], DEL)
    capacitor(IN, p["c_arm"], VBL)
    capacitor(IN, p["c_in"])
    capacitor(VBL, p["c_vbl"])
    return conductance, capacitance, drive


def simulate_shaper(values, sources, step=GRID):
    """Voltages of IN, VBL, FRAC and DEL for the two source voltages (columns of sources)."""
    sources = np.asarray(sources, dtype=float)
    conductance, capacitance, drive = shaper_matrices(values)
    rates, modes = eigh(conductance, capacitance)
    start = np.linalg.solve(conductance, drive @ sources[0])
    change = (sources - sources[0]) @ (modes.T @ drive).T
    out = np.tile(start[:4], (sources.shape[0], 1))
    for k, rate in enumerate(rates):
        a = math.exp(-rate * step)
        later = (a - 1 + rate * step) / (rate * rate * step)
        earlier = (1 - a) / rate - later
        out += np.outer(lfilter([later, earlier], [1, -a], change[:, k]), modes[:4, k])
    return out


def fit_shaper(windows, ledger=None):
    """Shaper parameters from pulse windows (source voltage, measured IN VBL FRAC DEL, amplitude).

    Each window starts at a settled baseline, so it is simulated on its own from the DC state.
    """
    if not windows:
        raise MeasureError("no pulse windows for the shaper fit")
    prepared = [(np.column_stack([source, np.full_like(source, 0.6)]), measured, amplitude)
                for source, measured, amplitude in windows]

    def residual(logs):
        values = np.exp(logs)
        parts = []
        for sources, measured, amplitude in prepared:
            nodes = simulate_shaper(values, sources)
            shaped = (nodes[:, FRAC] - nodes[:, DEL]) - (measured[:, FRAC] - measured[:, DEL])
            parts += [((nodes - measured) / amplitude).ravel(), 10 * shaped / amplitude]
        return np.concatenate(parts)

    lower = np.log([low for low, _ in SHAPER_BOUNDS])
    upper = np.log([high for _, high in SHAPER_BOUNDS])
    fit = least_squares(residual, np.clip(np.log(SHAPER_START), lower, upper), bounds=(lower, upper),
                        diff_step=1e-3)
    if not fit.success:
        raise MeasureError(f"shaper fit did not converge: {fit.message}")
    values = dict(zip(SHAPER_PARAMETERS, np.exp(fit.x)))
    if ledger is not None:
        for name, (low, high) in zip(SHAPER_PARAMETERS, SHAPER_BOUNDS):
            ledger.add(f"shaper_{name}", values[name], low, high, "shaper")
    return values


# COMPARATORS

def fit_stage(u, y, t, windows, reference, gain=None, ledger=None, name="stage"):
    """vlim, tau and feed of one stage, and its gain where no block run gives it, from its recorded
    input and output. reference holds the stage's gain, limit and lag at the corner, which set
    the bounds (cfdmeas.model.bounds); a gain that is given is held."""
    weight = np.zeros_like(t)
    for begin, end in windows:
        inside = (t >= begin) & (t < end)
        swing = np.abs(y[inside] - y[inside][0]).max()
        if swing <= 0:
            raise MeasureError("a stage output does not move in its fit window")
        weight[inside] = 1.0 / swing
    chosen = weight > 0
    gain_ref, vlim_ref, tau_ref = reference
    spans = [interval("stage_vlim", vlim_ref), interval("stage_tau", tau_ref),
             tuple(bound * 1e9 for bound in interval("stage_feed", tau_ref))]
    rules = ["stage_vlim", "stage_tau", "stage_feed"]
    names = ["vlim", "tau", "feed"]
    if gain is None:
        spans.insert(0, interval("stage_gain", gain_ref))
        rules.insert(0, "stage_gain")
        names.insert(0, "gain")
    logs = [name != "feed" for name in names]
    lower = [math.log(low) if log else low for (low, _), log in zip(spans, logs)]
    upper = [math.log(high) if log else high for (_, high), log in zip(spans, logs)]
    starts = {"gain": gain_ref, "vlim": vlim_ref, "tau": tau_ref, "feed": 0.0}
    begin = np.clip([math.log(starts[key]) if log else starts[key] for key, log in zip(names, logs)],
                    lower, upper)

    def unpack(x):
        values = dict(zip(names, x))
        p = {key: math.exp(values[key]) for key in names if key != "feed"}
        p["feed"] = values["feed"] * 1e-9
        if gain is not None:
            p["gain"] = gain
        return p

    def residual(x):
        p = unpack(x)
        return ((stage(u, p["gain"], p["vlim"], p["tau"], p["feed"]) - y) * weight)[chosen]

    fit = least_squares(residual, begin, bounds=(lower, upper), diff_step=1e-4)
    if not fit.success:
        raise MeasureError(f"stage fit did not converge: {fit.message}")
    p = {key: float(value) for key, value in unpack(fit.x).items()}
    if ledger is not None:
        for key, (low, high), rule in zip(names, spans, rules):
            scale = 1e-9 if key == "feed" else 1.0
            ledger.add(f"{name}_{key}", p[key], low * scale, high * scale, rule)
    return p


def chain(u, stages, scale=1.0):
    outputs = []
    for p in stages:
        drain = p.get("tau_drain")
        u = stage(u, p["gain"], p["vlim"], p["tau"] * scale, p["feed"] * scale,
                  None if drain is None else drain * scale)
        outputs.append(u)
    return outputs


def rise_after(t, y, level, begin, end):
    return first_settled(t, y, level, "rise", after=begin, before=end)


def pulse_edges(t, y, level, pulse_starts, settle=60e-9):
    """First fall after each start and the first rise after it (the timing edge).

    An output that idles below the level at the start has no fall, given as NaN, and its
    timing edge is the first rise after the start. Both are edges held for LOGIC_HOLD.
    """
    falls = settled_crossings(t, y, level, "fall")
    rises = settled_crossings(t, y, level, "rise")
    edges = []
    for start in pulse_starts:
        fall = falls[(falls >= start) & (falls < start + settle)]
        low = not settled_side(t, y, level, start)
        if not (fall.size or low):
            raise MeasureError(f"no falling edge after the pulse at {start:.6g} s")
        after = start if low else fall[0]
        rise = rises[(rises > after) & (rises < start + settle)]
        if not rise.size:
            raise MeasureError(f"no rising edge after the pulse at {start:.6g} s")
        edges.append((math.nan if low else float(fall[0]), float(rise[0])))
    return np.array(edges)


def arm_edges(t, arm, level, pulse_starts, settle=ARM_WINDOW):
    """First ARM rise after each start and the first fall after it, both held for LOGIC_HOLD."""
    rises = settled_crossings(t, arm, level, "rise")
    falls = settled_crossings(t, arm, level, "fall")
    edges = []
    for start in pulse_starts:
        rise = rises[(rises >= start) & (rises < start + settle)]
        if not rise.size:
            raise MeasureError(f"ARM does not rise after the pulse at {start:.6g} s")
        fall = falls[(falls > rise[0]) & (falls < start + settle)]
        if not fall.size:
            raise MeasureError(f"ARM does not fall after the pulse at {start:.6g} s")
        edges.append((float(rise[0]), float(fall[0])))
    return np.array(edges)


def output_stage(last, p, vdd):
    """d2s and output: the d2s pair drives its node toward tanh((u + shift) / vlim_d2s), and the
    output switches where that node crosses threshold_d2s; the shift puts that crossing at u = 0
    when settled, so the balance stays at the input."""
    shift = p["vlim_d2s"] * math.atanh(p["threshold_d2s"])
    d2s = lowpass(np.tanh((last + shift) / p["vlim_d2s"]), p["tau_d2s"])
    return 0.5 * vdd * (1 + np.tanh((d2s - p["threshold_d2s"]) / p["vlim_out"]))


def fit_output(t, last, measured_edges, edge_finder, vdd, pulse_starts, before=1e-9, after=45e-9,
               fall_weight=0.5, start=(0.1, 0.4e-9, 0.3e-9, 2e-9), thresholds=(-0.5, 0.0, 0.5),
               references=None, ledger=None, name="output"):
    """vlim_d2s, tau_d2s, tau_rise, tau_fall and threshold_d2s so that the model output keeps the
    measured edges, the best of three starting thresholds. references holds the output's own
    figures at the corner (tau_d2s, tau_rise, tau_fall), which set the bounds of those three and
    their starts (cfdmeas.model.bounds)."""
    length = int(round((before + after) / GRID))
    first = [int(np.searchsorted(t, begin - before)) for begin in pulse_starts]
    if first[-1] + length > t.size:
        raise MeasureError("the record ends inside the last output window")
    rows = np.array([np.arange(index, index + length) for index in first])

    def parameters(x):
        vlim, tau, tau_rise, tau_fall = np.exp(x[:4])
        return {"vlim_d2s": float(vlim), "tau_d2s": float(tau), "vlim_out": 0.1, "tau_rise": float(tau_rise),
                "tau_fall": float(tau_fall), "threshold_d2s": math.tanh(x[4])}

    def edges(x):
        p = parameters(x)
        out = output_pole(output_stage(last, p, vdd)[rows], p["tau_rise"], p["tau_fall"])
        found = []
        for begin, index, wave in zip(pulse_starts, rows, out):
            try:
                found.append(edge_finder(t[index], wave, 0.5 * vdd, [begin], after)[0])
            except MeasureError:
                found.append((begin, begin))
        return np.array(found)

    def residual(x):
        # A fall that one side lacks counts as 1 ns off, and one that both lack as none
        found = edges(x)
        error = np.nan_to_num((found - measured_edges) * 1e12, nan=1e3)
        error[np.isnan(found) & np.isnan(measured_edges)] = 0.0
        if edge_finder is arm_edges:
            return np.concatenate([error[:, 0], fall_weight * error[:, 1]])
        return np.concatenate([fall_weight * error[:, 0], error[:, 1]])

    # Bounds keep the d2s a stage: with a free threshold the arming fit ran to a d2s of 1 ps
    # that never let ARM fall. The d2s node's input range lies between 5 mV and 1 V, within the
    # last stage's own swing, and the output switches within 80 % of the node's swing about its
    # middle; the three time constants stay within their rule of the output's own figures.
    spans = [interval("output_vlim", 1.0)]
    if references is None:
        spans += [(20e-12, 5e-9), (20e-12, 5e-9), (20e-12, 20e-9)]
        rules = ["output_vlim", "fixed", "fixed", "fixed"]
    else:
        spans += [interval("output_d2s", references["tau_d2s"]), interval("output_tau", references["tau_rise"]),
                  interval("output_tau", references["tau_fall"])]
        rules = ["output_vlim", "output_d2s", "output_tau", "output_tau"]
        start = (start[0], references["tau_d2s"], references["tau_rise"], references["tau_fall"])
    threshold_span = interval("output_threshold", 1.0)
    lower = list(np.log([low for low, _ in spans])) + [threshold_span[0]]
    upper = list(np.log([high for _, high in spans])) + [threshold_span[1]]
    if len(thresholds) == 1:
        # one threshold is held: least_squares needs a span, so it gets one and is reset after
        lower[4], upper[4] = thresholds[0] - 1e-9, thresholds[0] + 1e-9
    best = None
    for threshold in thresholds:
        begin = np.clip(list(np.log(start)) + [threshold], lower, upper)
        fit = least_squares(residual, begin, bounds=(lower, upper), diff_step=1e-3)
        if best is None or fit.cost < best.cost:
            best = fit
    if len(thresholds) == 1:
        best.x[4] = thresholds[0]
    p = parameters(best.x)
    if ledger is not None:
        for key, (low, high), rule in zip(("vlim_d2s", "tau_d2s", "tau_rise", "tau_fall"), spans, rules):
            ledger.add(f"{name}_{key}", p[key], low, high, rule)
        if len(thresholds) > 1:
            ledger.add(f"{name}_threshold_d2s", p["threshold_d2s"], math.tanh(threshold_span[0]),
                       math.tanh(threshold_span[1]), "output_threshold")
    return p, edges(best.x) - measured_edges


def trial_edge(last_edge, t, y, start):
    """The last stage's edge for a trial time scale. A scale at the slow end of the bracket can
    leave the smallest pulse's last stage short of its crossing, and that edge then counts as a
    microsecond late."""
    try:
        return last_edge(t, y, start)
    except MeasureError:
        return start + 1e-6


def lag(t, u, y, edge, pulse_starts):
    """The median delay from the input's edge to the output's over the pulses where both have one."""
    found = []
    for start in pulse_starts:
        try:
            found.append(edge(t, y, start) - edge(t, u, start))
        except MeasureError:
            continue
    if not found:
        raise MeasureError("no pulse gives a stage's input and output edges")
    return float(np.median(found))


def transition(t, y, vdd, times, span=5e-9):
    """The median 20 to 80 % time of the edges of y nearest each given time."""
    found = []
    for when in times:
        if not math.isfinite(when):
            continue
        near = (t > when - span) & (t < when + span)
        points = []
        for level in (0.2, 0.8):
            times_at = np.concatenate([crossings(t[near], y[near], level * vdd, edge) for edge in ("rise", "fall")])
            if not times_at.size:
                break
            points.append(times_at[np.argmin(np.abs(times_at - when))])
        if len(points) == 2:
            found.append(abs(points[1] - points[0]))
    if not found:
        raise MeasureError("no output edge to time its transition")
    return float(np.median(found))


def fit_comparator(t, signals, last_edge, output, edge_finder, vdd, pulse_starts, gains, output_start,
                   windows=None, fall_weight=0.5, fitted=(), thresholds=(-0.5, 0.0, 0.5),
                   ledger=None, names=None, block="comparator"):
    """Stages from their waveforms, one time scale from the last stage's timing edges, then the output.

    signals holds the stage input and then every stage output. gains holds each stage's gain from
    the ramps, by stage number; the stages in fitted come first and need none. Each stage's limit
    and time constant
    are bounded about its largest output in the whole record over that gain and its lag over the
    fit pulses, and the output's constants about its own delay and edges (cfdmeas.model.bounds).
    The bounds apply to the fit before the time scale, whose bracket the ledger holds too. The
    scale puts the median crossing of the
    last stage in place; the median, because the arming stages time a pulse
    near their threshold poorly.
    """
    if windows is None:
        windows = [(start - 1e-9, start + 60e-9) for start in pulse_starts]
    stages = [dict(p) for p in fitted]
    for number in range(len(stages), len(signals) - 1):
        gain = gains[number]
        if gain is None:
            raise MeasureError(f"no gain from the ramps for stage {number} of the {block} comparator")
        limit = float(np.abs(signals[number + 1]).max()) / gain
        delay = lag(t, signals[number], signals[number + 1], last_edge, pulse_starts)
        label = names[number] if names else f"stage{number}"
        stages.append(fit_stage(signals[number], signals[number + 1], t, windows, (gain, limit, delay),
                                gain=gain, ledger=ledger, name=f"{block}_{label}"))

    measured = np.array([last_edge(t, signals[-1], start) for start in pulse_starts])

    def lateness(scale):
        last = chain(signals[0], stages, scale)[-1]
        return float(np.median([trial_edge(last_edge, t, last, start) for start in pulse_starts] - measured))

    try:
        scale = brentq(lateness, *SCALE_BRACKET, xtol=1e-5)
    except ValueError:
        raise MeasureError("no time scale of the stages puts the last stage's crossings in place") from None
    if ledger is not None:
        ledger.add(f"{block}_time_scale", scale, *SCALE_BRACKET, "time scale")
    for p in stages:
        for key in ("tau", "feed", "tau_drain"):
            if key in p:
                p[key] *= scale
    last = chain(signals[0], stages)[-1]
    measured_edges = edge_finder(t, output, 0.5 * vdd, pulse_starts)
    timing = measured_edges[:, 0] if edge_finder is arm_edges else measured_edges[:, 1]
    falls = measured_edges[:, 1] if edge_finder is arm_edges else measured_edges[:, 0]
    references = {"tau_d2s": float(np.median(timing - measured)),
                  "tau_rise": transition(t, output, vdd, timing) / math.log(4),
                  "tau_fall": transition(t, output, vdd, falls) / math.log(4)}
    out, errors = fit_output(t, last, measured_edges, edge_finder, vdd, pulse_starts, fall_weight=fall_weight,
                             start=output_start, thresholds=thresholds, references=references, ledger=ledger,
                             name=f"{block}_output")
    return stages, out, scale, errors


def fit_arm_pre(t, data, points, windows, vdd, pulse_starts, ledger=None):
    """The arming preamplifier, with a pole at its cascoded drains and one at its outputs, each
    bounded about the stage's lag over the fit pulses, its gain about ARM_PRE_GAIN and its limit
    about its largest output over that gain (cfdmeas.model.bounds)."""
    pin = data["vbl"] - data["pin"]
    armed = logic_level(data["arm"], vdd)
    hysteresis = points["threshold"] - points["release"]
    arm_input = pin - points["threshold"] + hysteresis * armed
    measured = data["a1"] - points["a1"]
    weight = np.zeros_like(t)
    chosen = np.zeros_like(t, dtype=bool)
    for begin, end in windows:
        inside = (t >= begin) & (t < end)
        weight[inside] = 1.0 / np.abs(measured[inside] - measured[inside][0]).max()
        chosen |= inside
    gain_ref = ARM_PRE_GAIN
    limit = float(np.abs(measured).max()) / gain_ref
    delay = lag(t, arm_input, measured, arm_zero_rise, pulse_starts)
    spans = [interval("stage_gain", gain_ref), interval("stage_vlim", limit), interval("preamp_drain", delay),
             interval("stage_tau", delay)]
    feed_span = interval("stage_feed", delay)
    lower = list(np.log([low for low, _ in spans])) + [feed_span[0] * 1e9]
    upper = list(np.log([high for _, high in spans])) + [feed_span[1] * 1e9]

    def residual(x):
        gain, vlim, drain, tau = np.exp(x[:4])
        return ((stage(arm_input, gain, vlim, tau, x[4] * 1e-9, drain) - measured) * weight)[chosen]

    start = np.clip([math.log(gain_ref), math.log(limit), math.log(0.5 * delay), math.log(0.5 * delay), 0.0],
                    lower, upper)
    fit = least_squares(residual, start, bounds=(lower, upper), diff_step=1e-4)
    if not fit.success:
        raise MeasureError(f"arming preamplifier fit did not converge: {fit.message}")
    gain, vlim, drain, tau = np.exp(fit.x[:4])
    pre = {"gain": float(gain), "vlim": float(vlim), "tau": float(tau), "feed": float(fit.x[4] * 1e-9),
           "tau_drain": float(drain)}
    if ledger is not None:
        for key, (low, high), rule in zip(("gain", "vlim", "tau_drain", "tau", "feed"), spans + [feed_span],
                                          ("stage_gain", "stage_vlim", "preamp_drain", "stage_tau", "stage_feed")):
            ledger.add(f"arm_pre_{key}", pre[key], low, high, rule)
    return pre, {"threshold": points["threshold"], "hysteresis": hysteresis}, arm_input


def arm_zero_rise(t, y, start):
    """The rise through zero of an arming stage after a pulse's start."""
    when = rise_after(t, y, 0.0, start, start + ARM_WINDOW)
    if when is None:
        raise MeasureError(f"the last arming stage does not rise after the pulse at {start:.6g} s")
    return when


# DELAY AND LATCH

def simulate_delay(t, a, vdd, p, step=GRID):
    """Delay node and Y for the input A; p holds tau_delay, tau_recharge, threshold, tau_out."""
    level = logic_level(a, vdd)
    middle = 0.5 * (level + np.concatenate([level[:1], level[:-1]]))
    boost = (p["tau_delay"] / p["tau_recharge"]) * (1 - middle)
    tau = p["tau_delay"] / (1 + boost)
    final = vdd * (1 - middle) * (1 + p["tau_delay"] / p["tau_recharge"]) / (1 + boost)
    decay = np.exp(-step / tau)
    node = np.empty_like(level)
    value = final[0]
    for n in range(level.size):
        value = final[n] + (value - final[n]) * decay[n]
        node[n] = value
    settled = 0.5 * vdd * (1 + np.tanh((p["threshold"] * vdd - node) / LOGIC_WIDTH))
    inverters = lowpass(settled, p["tau_out"], step)
    return node, 0.5 * vdd * (1 + np.tanh((inverters - 0.5 * vdd) / LOGIC_WIDTH))


def delay_start(t, a, node, y, vdd):
    """Starting values: the node's decay after the first rise of A, and the node at the Y edge."""
    rise = settled_crossings(t, a, 0.5 * vdd, "rise")[0]
    fall = settled_crossings(t, a, 0.5 * vdd, "fall")[0]
    decay = (t > rise) & (t < fall) & (node < 0.8 * vdd) & (node > 0.2 * vdd)
    if np.count_nonzero(decay) < 10:
        raise MeasureError("the delay node does not decay after A rises")
    tau = -1.0 / np.polyfit(t[decay], np.log(node[decay]), 1)[0]
    edge = settled_crossings(t, y, 0.5 * vdd, "rise")[0]
    threshold = float(np.interp(edge - 0.1e-9, t, node)) / vdd
    return tau, threshold


def fit_delay(t, a, node, y, vdd, fall_weight=0.5, ledger=None):
    """The node's time constant from its decay, then the threshold, recharge and output pole from
    the Y edges, the rising ones first because they time OUT."""
    rises = settled_crossings(t, a, 0.5 * vdd, "rise")
    falls = settled_crossings(t, a, 0.5 * vdd, "fall")
    measured_rise = settled_crossings(t, y, 0.5 * vdd, "rise")
    measured_fall = settled_crossings(t, y, 0.5 * vdd, "fall")
    if not (rises.size and falls.size) or measured_rise.size != rises.size or measured_fall.size != falls.size:
        raise MeasureError("the delay run does not give one Y edge for every A edge")
    count = rises.size + falls.size
    tau, threshold = delay_start(t, a, node, y, vdd)

    # A rise after a low of under 4 ns finds the node still recharging, which the channel never sees
    lows = np.array([rise - falls[falls < rise][-1] if np.any(falls < rise) else np.inf for rise in rises])
    weights = np.concatenate([np.where(lows >= 4e-9, 1.0, 0.3), np.full(falls.size, fall_weight)])

    def parameters(x):
        return {"tau_delay": tau, "tau_recharge": math.exp(x[0]),
                "threshold": 1 / (1 + math.exp(-x[1])), "tau_out": math.exp(x[2])}

    def errors(x):
        model_y = simulate_delay(t, a, vdd, parameters(x))[1]
        rise = crossings(t, model_y, 0.5 * vdd, "rise")
        fall = crossings(t, model_y, 0.5 * vdd, "fall")
        if rise.size != measured_rise.size or fall.size != measured_fall.size:
            return None
        return np.concatenate([rise - measured_rise, fall - measured_fall])

    def residual(x):
        found = errors(x)
        if found is None:
            return np.full(count, 1e4)
        return found * weights * 1e12

    # The recharge and the chain each take a share of Y's fall after A falls, which bounds both
    # (bounds, delay_edge); the threshold is a fraction of the supply
    reference = float(np.median(measured_fall - falls))
    span = interval("delay_edge", reference)
    lower = [math.log(span[0]), -np.inf, math.log(span[0])]
    upper = [math.log(span[1]), np.inf, math.log(span[1])]
    start = np.clip([math.log(0.1e-9), math.log(threshold / (1 - threshold)), math.log(0.5e-9)], lower, upper)
    fit = least_squares(residual, start, bounds=(lower, upper), diff_step=1e-3)
    found = errors(fit.x)
    if found is None:
        raise MeasureError("the delay model loses a Y edge")
    p = parameters(fit.x)
    if ledger is not None:
        for key in ("tau_recharge", "tau_out"):
            ledger.add(f"delay_{key}", p[key], span[0], span[1], "delay_edge")
    return p, found


def arm_hold(arm, p, vdd, step=GRID):
    """The held arming of the latch model, from ARM's logic level: the hold node follows
    vdd * ARM with tau_recharge while ARM is high and tau_arm_hold after it falls, and the
    arming is ARM or the node past mid-supply, as in model/cfd_latch.va."""
    node = np.empty_like(arm)
    value = 0.0
    for n, level in enumerate(arm):
        tau = p["tau_recharge"] * level + p["tau_arm_hold"] * (1 - level)
        value = vdd * level + (value - vdd * level) * math.exp(-step / tau)
        node[n] = value
    return 1 - (1 - arm) * (1 - logic_level(node, vdd))


def simulate_latch(t, arm, zc, zcd, test, vdd, p, step=GRID):
    """ARM_D and OUT of the latch model; p holds tau_armd, tau_arm_hold, tau_recharge, tau_set,
    tau_reset, tau_hold and tau_out."""
    arms = arm_hold(logic_level(arm, vdd), p, vdd, step)
    armd = lowpass(vdd * arms, p["tau_armd"], step)
    armed = logic_level(armd, vdd)
    reset = 1 - arms * (1 - logic_level(test, vdd))
    setting = armed * logic_level(zc, vdd) * logic_level(zcd, vdd) * (1 - reset)
    state = np.empty_like(reset)
    value = 0.0
    ratio = p["tau_set"] / p["tau_reset"]
    for n in range(reset.size):
        held = 0.5 * (1 + math.tanh((value - 0.5) / 0.1))
        keep = p["tau_set"] / p["tau_hold"]
        rate = setting[n] + ratio * reset[n] + keep
        final = (setting[n] + keep * held) / rate
        value = final + (value - final) * math.exp(-step * rate / p["tau_set"])
        state[n] = value
    out = lowpass(0.5 * vdd * (1 + np.tanh((state - 0.5) / 0.05)), p["tau_out"], step)
    return armd, out


def fit_latch(t, arm, zc, zcd, test, armd, out, vdd, ledger=None):
    measured = {"armd": [settled_crossings(t, armd, 0.5 * vdd, edge) for edge in ("rise", "fall")],
                "out": [crossings(t, out, level * vdd, edge) for level in (0.2, 0.5, 0.8) for edge in ("rise", "fall")]}
    if any(not times.size for times in measured["armd"] + measured["out"]):
        raise MeasureError("the latch run does not give ARM_D and OUT edges")

    def edges(p):
        model_armd, model_out = simulate_latch(t, arm, zc, zcd, test, vdd, p)
        found = [crossings(t, model_armd, 0.5 * vdd, edge) for edge in ("rise", "fall")]
        found += [crossings(t, model_out, level * vdd, edge) for level in (0.2, 0.5, 0.8) for edge in ("rise", "fall")]
        return found

    def parameters(x):
        return dict(zip(("tau_armd", "tau_arm_hold", "tau_set", "tau_reset", "tau_out"), np.exp(x)),
                    tau_hold=100e-9, tau_recharge=0.1e-9)

    count = sum(times.size for times in measured["armd"] + measured["out"])

    def residual(x):
        error = []
        for found, expected in zip(edges(parameters(x)), measured["armd"] + measured["out"]):
            if found.size != expected.size:
                return np.full(count, 1e3)
            error.append((found - expected) * 1e12)
        return np.concatenate(error)

    references = latch_references(t, arm, zcd, armd, out, vdd)
    rules = ("latch", "latch", "latch", "latch", "latch_out")
    spans = [interval(rule, reference) for rule, reference in zip(rules, references)]
    lower = np.log([low for low, _ in spans])
    upper = np.log([high for _, high in spans])
    fit = least_squares(residual, np.log(references), bounds=(lower, upper), diff_step=1e-3)
    p = parameters(fit.x)
    if ledger is not None:
        for key, (low, high), rule in zip(("tau_armd", "tau_arm_hold", "tau_set", "tau_reset", "tau_out"), spans, rules):
            ledger.add(f"latch_{key}", p[key], low, high, rule)
    return p, residual(fit.x) * 1e-12


def latch_references(t, arm, zcd, armd, out, vdd):
    """Each latch constant from the delay it sets in the delay run, through ln 2: ARM_D's rise after
    ARM's (tau_armd), the hold that ends ARM_D's fall after ARM's less tau_armd's share
    (tau_arm_hold), OUT's rise after ZCD's (tau_set), OUT's fall after the hold's end (tau_reset),
    and OUT's 20 to 80 % rise through ln 4 (tau_out)."""
    half = 0.5 * vdd
    first = {}
    for name, wave in (("arm", arm), ("zcd", zcd), ("armd", armd), ("out", out)):
        first[name] = [settled_crossings(t, wave, half, edge) for edge in ("rise", "fall")]
        if not (first[name][0].size and first[name][1].size):
            raise MeasureError(f"the latch run gives no {name} edges both ways")
    arm_rise, arm_fall = first["arm"][0][0], first["arm"][1][0]
    armd_rise, armd_fall = first["armd"][0][0], first["armd"][1][0]
    out_rise, out_fall = first["out"][0][0], first["out"][1][0]
    zcd_rise = first["zcd"][0][first["zcd"][0] < out_rise]
    if not zcd_rise.size:
        raise MeasureError("the latch run gives no ZCD rise ahead of OUT's")
    ln2 = math.log(2)
    armd_delay = armd_rise - arm_rise
    hold = armd_fall - arm_fall - armd_delay
    delays = (armd_delay, hold, out_rise - zcd_rise[-1], out_fall - (arm_fall + hold))
    if any(not (delay > 0) for delay in delays):
        raise MeasureError(f"the latch run's delays are not all positive: {delays}")
    return [delay / ln2 for delay in delays] + [transition(t, out, vdd, [out_rise]) / math.log(4)]


# CHANNEL FIT

ZCC_STAGES = ("pre", "g1", "g2", "g3", "g4", "g5")
ARM_STAGES = ("pre", "g1", "g2")
# The arming preamplifier's gain at tt, the start and the reference of its bound: its ramp cannot
# give one, since the hysteresis loop closes there (ramp_gains)
ARM_PRE_GAIN = 8.0
# The windows of bench/model_ramps.spice: the zero-crossing comparator's ramps at code 32, at
# code 40 and at code 32 with WADJ high, and the arming comparator's ramp
RAMP_WINDOWS = {"code32": (0.3e-6, 0.9e-6), "code40": (1.0e-6, 1.6e-6), "wadj": (3.45e-6, 4.05e-6),
                "arm": (1.7e-6, 3.4e-6)}
ZCC_OUTPUT = (0.1, 0.4e-9, 0.3e-9, 2e-9)
ARM_OUTPUT = (0.1, 0.6e-9, 0.4e-9, 0.6e-9)
RECORD = ["pin", "vbl", "out", "frac", "del", "zc", "zcd", "arm", "armd"]
STAGE_RECORD = [f"o{i}" for i in range(1, 7)] + ["a1", "a2", "a3"]


def stage_cards(stages, names):
    values = {}
    for name, p in zip(names, stages):
        for key in ("gain", "vlim", "tau", "feed"):
            values[f"{key}_{name}"] = p[key]
    return values


def static_points(data, vdd):
    """Balances of the comparators from the slow ramps of bench/model_ramps.spice.

    The comparators' inputs are read as their ramps' trends at the output edges, as in
    cfdmeas.ramp. The stage outputs are read at the edges themselves, since a stage past the
    first leaves its linear range within the tens of ns that a trend needs.
    """
    t = data["time"]
    shaped = data["frac"] - data["del"]
    half = 0.5 * vdd
    points = {}
    for name in ("code32", "code40", "wadj"):
        begin, end = RAMP_WINDOWS[name]
        window = (t >= begin) & (t < end)
        rises = settled_crossings(t[window], data["zc"][window], half, "rise")
        falls = settled_crossings(t[window], data["zc"][window], half, "fall")
        if rises.size != 1 or falls.size != 1:
            raise MeasureError(f"ZC does not switch once each way on the {name} ramps")
        points[name] = 0.5 * (trend_at(t, shaped, rises[0])[0] + trend_at(t, shaped, falls[0])[0])
        if name in ("code32", "wadj"):
            prefix = "" if name == "code32" else "wadj_"
            for stage_name in [f"o{i}" for i in range(1, 7)]:
                points[prefix + stage_name] = 0.5 * (np.interp(rises[0], t, data[stage_name])
                                                     + np.interp(falls[0], t, data[stage_name]))
    begin, end = RAMP_WINDOWS["arm"]
    window = (t >= begin) & (t < end)
    pin = data["vbl"] - data["pin"]
    rises = settled_crossings(t[window], data["arm"][window], half, "rise")
    falls = settled_crossings(t[window], data["arm"][window], half, "fall")
    if rises.size != 1 or falls.size != 1:
        raise MeasureError("ARM does not switch once each way on the arming ramp")
    points["threshold"] = trend_at(t, pin, rises[0])[0]
    points["release"] = trend_at(t, pin, falls[0])[0]
    common = 0.5 * (data["vbl"] + data["pin"])
    points["common_threshold"] = trend_at(t, common, rises[0])[0]
    points["common_release"] = trend_at(t, common, falls[0])[0]
    points["threshold_source"] = 0.6 - trend_at(t, data["source"], rises[0])[0]
    points["release_source"] = 0.6 - trend_at(t, data["source"], falls[0])[0]
    for stage_name in ("a1", "a2", "a3"):
        points[stage_name] = 0.5 * (np.interp(rises[0], t, data[stage_name]) + np.interp(falls[0], t, data[stage_name]))
    if not points["release"] < points["threshold"]:
        raise MeasureError("the arming release is not below its threshold")
    return points


def ramp_gains(data, vdd, comparator, span=10e-9):
    """Each stage's small-signal gain from the slow ramps of bench/model_ramps.spice: the ratio of
    its output's slope to its input's where the comparator switches, read over 10 ns each side.
    The zero-crossing comparator's stages all come from its ramp with WADJ high; of the arming
    comparator only the two gain stages do, since the hysteresis loop closes around the
    preamplifier there, whose entry is None."""
    t = data["time"]
    half = 0.5 * vdd
    begin, end = RAMP_WINDOWS["wadj" if comparator == "zcc" else "arm"]
    window = (t >= begin) & (t < end)
    if comparator == "zcc":
        output, signals = data["zc"], [data["frac"] - data["del"]] + [data[f"o{i}"] for i in range(1, 7)]
    else:
        output, signals = data["arm"], [data["a1"], data["a2"], data["a3"]]
    rises = settled_crossings(t[window], output[window], half, "rise")
    if rises.size != 1:
        raise MeasureError(f"the {comparator} ramp does not switch once")
    near = (t > rises[0] - span) & (t < rises[0] + span)
    slopes = [np.polyfit(t[near], y[near], 1)[0] for y in signals]
    if any(slope == 0 for slope in slopes):
        raise MeasureError(f"a stage of the {comparator} ramp does not move where it switches")
    gains = [float(slopes[k + 1] / slopes[k]) for k in range(len(slopes) - 1)]
    if any(not (gain > 1) for gain in gains):
        raise MeasureError(f"the {comparator} ramp gives a stage gain of 1 or less: {gains}")
    return gains if comparator == "zcc" else [None] + gains


def zero_rise(t, y, start, settle=60e-9):
    """Rise through zero that ends the negative lobe, by the rule of cfdmeas.edges.lobe_crossing."""
    if not np.any((t >= start) & (t < start + settle)):
        raise MeasureError(f"no samples after the pulse at {start:.6g} s")
    when = lobe_crossing(t, y, start, start + settle)
    if when is None:
        raise MeasureError(f"no rise through zero after the lobe of the pulse at {start:.6g} s")
    return when


def fit_channel(pulses, ramps, delay, vdd):
    """Model parameters from the three block runs."""
    amplitudes = [fit_amplitudes()[k] for k in RUN_ORDER]
    pulse_starts = starts(len(amplitudes))
    t, data = uniform(pulses, RECORD + STAGE_RECORD, FIRST - 50e-9, pulse_starts[-1] + SPACING)
    points = static_points(ramps, vdd)
    errors = {}
    ledger = Ledger()

    # SHAPER
    source = source_waveform(t, amplitudes)
    measured = np.column_stack([data["pin"], data["vbl"], data["frac"], data["del"]])
    windows = [np.flatnonzero((t >= s - 1e-9) & (t < s + 40e-9)) for s in pulse_starts]
    shaper = fit_shaper([(source[index], measured[index], a) for index, a in zip(windows, amplitudes)], ledger)
    values = [shaper[name] for name in SHAPER_PARAMETERS]
    errors["crossing"] = []
    for s, index in zip(pulse_starts, windows):
        nodes = simulate_shaper(values, np.column_stack([source[index], np.full(index.size, 0.6)]))
        errors["crossing"].append(zero_rise(t[index], nodes[:, FRAC] - nodes[:, DEL], s)
                                  - zero_rise(t[index], measured[index, FRAC] - measured[index, DEL], s))

    # ZERO-CROSSING COMPARATOR
    # The pulses run in normal operation, so the stages are taken about their balance with WADJ high
    balance = points["wadj"]
    signals = [data["frac"] - data["del"] - balance] + [data[f"o{i}"] - points[f"wadj_o{i}"] for i in range(1, 7)]
    zcc_stages, zcc_out, zcc_scale, errors["zc"] = fit_comparator(
        t, signals, zero_rise, data["zc"], pulse_edges, vdd, pulse_starts, ramp_gains(ramps, vdd, "zcc"), ZCC_OUTPUT,
        ledger=ledger, names=ZCC_STAGES, block="zcc")

    # ARMING COMPARATOR
    # The arming stages are fitted up to the ARM edge: HYS then kicks the first stage's outputs
    rises = arm_edges(t, data["arm"], 0.5 * vdd, pulse_starts)[:, 0]
    windows = [(start - 1e-9, rise + 0.5e-9) for start, rise in zip(pulse_starts, rises)]
    pre, settings, arm_input = fit_arm_pre(t, data, points, windows, vdd, pulse_starts, ledger)
    signals = [arm_input] + [data[name] - points[name] for name in ("a1", "a2", "a3")]
    arm_stages, arm_out, arm_scale, errors["arm"] = fit_comparator(
        t, signals, arm_zero_rise, data["arm"], arm_edges, vdd, pulse_starts, ramp_gains(ramps, vdd, "arm"),
        ARM_OUTPUT, windows, 0.1, fitted=[pre], thresholds=(0.0,), ledger=ledger, names=ARM_STAGES, block="arm")

    # DELAY AND LATCH
    td, block = uniform(delay, ["arm", "zc", "zcd", "out", "armd", "node", "test"], 0.0, delay["time"][-1])
    delay_fit, errors["delay"] = fit_delay(td, block["zc"], block["node"], block["zcd"], vdd, ledger=ledger)
    latch_fit, errors["latch"] = fit_latch(td, block["arm"], block["zc"], block["zcd"], block["test"],
                                           block["armd"], block["out"], vdd, ledger=ledger)

    zcc = {"lsb": (points["code32"] - points["code40"]) / 8, "vos": -points["code32"],
           "wadj_step": points["wadj"] - points["code32"], "c_pair": shaper["c_zcc"],
           "c_input": 0.0, **stage_cards(zcc_stages, ZCC_STAGES), **zcc_out}
    arm = {**settings, "c_pair": shaper["c_arm"], "c_in": shaper["c_in"], "c_vbl": shaper["c_vbl"],
           "tau_drain": arm_stages[0]["tau_drain"], **stage_cards(arm_stages, ARM_STAGES), **arm_out}
    parameters = {
        "cfd_ladder_fit": {key: shaper[key] for key in ("r_section", "c_section", "c_out")},
        "cfd_divider_fit": {key: shaper[key] for key in ("r_unit", "c_frac")},
        "cfd_zcc_fit": zcc,
        "cfd_arm_fit": arm,
        "cfd_delay_fit": delay_fit,
        "cfd_latch_fit": latch_fit,
    }
    extras = {"zcc_scale": zcc_scale, "arm_scale": arm_scale, "points": points, "ledger": ledger}
    return parameters, errors, extras
