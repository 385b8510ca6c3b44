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
