import numpy as np

from cfdmeas.channel import RUN_ORDER, SPACING, pulse_starts

VDD = 1.8
FIRST = 1e-6
BASELINE = (0.2e-6, 0.95e-6)
END = FIRST + len(RUN_ORDER) * SPACING
STEP = 10e-12


def logic(edges, width=20e-9, end=END):
    """Logic signal whose rising edges cross VDD/2 exactly at the given times."""
    times = [0.0]
    values = [0.0]
    for edge in sorted(edges):
        times += [edge - 50e-12, edge + 50e-12, edge + width, edge + width + 100e-12]
        values += [0.0, VDD, VDD, 0.0]
    times.append(end)
    values.append(0.0)
    return np.array(times), np.array(values)


def out_edges(delays_by_k, first=FIRST, spacing=SPACING):
    starts = pulse_starts(first, spacing)
    return [starts[window] + delays_by_k[k] for window, k in enumerate(RUN_ORDER)]


def pulse(t, start, amplitude, fall=5e-9, back=15e-9):
    """IN - VBL for the bench's pulse, a 5 ns fall to -amplitude and a 15 ns return."""
    return np.interp(t - start, [0.0, fall, fall + back], [0.0, -amplitude, 0.0], left=0.0, right=0.0)


def grid(end=END, step=STEP):
    return np.arange(0.0, end + step / 2, step)


def delayed_comparator(balance, delay, rate=2.5e3, low=-0.4e-3, high=0.4e-3, up_first=True, dt=0.1e-9):
    """A triangle from low to high and back (or high to low and back) through a comparator
    that follows the input delay late and switches over 1 uV around balance."""
    half = (high - low) / rate
    t = np.arange(0.0, 2 * half + dt / 2, dt)
    if up_first:
        x = low + rate * np.minimum(t, 2 * half - t)
    else:
        x = high - rate * np.minimum(t, 2 * half - t)
    seen = np.interp(t - delay, t, x, left=x[0])
    y = VDD * np.clip((seen - balance) / 1e-6 + 0.5, 0.0, 1.0)
    return t, x, y


def ring(t, at, amplitude, period=0.45e-9, cycles=3):
    """A supply kick: a sine burst of whole periods from at, first swinging by +amplitude, zero outside."""
    phase = (np.asarray(t) - at) / period
    inside = (phase >= 0) & (phase <= cycles)
    return np.where(inside, amplitude * np.sin(2 * np.pi * phase), 0.0)


def glitch(t, at, width, height=VDD, edge=20e-12):
    """A logic glitch of width at its half height, from at, of height (negative to pull down)."""
    return height * np.interp(t, [at - edge / 2, at + edge / 2, at + width - edge / 2, at + width + edge / 2],
                              [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)
