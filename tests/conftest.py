import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "cells"))


def value(signal, t):
    """A piecewise-linear signal of (time, volts) points at time t, held flat past its ends."""
    if t <= signal[0][0]:
        return signal[0][1]
    for (t0, v0), (t1, v1) in zip(signal, signal[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return signal[-1][1]
