"""Exact SNDR of an ideal coherent record, for the tests of the SNDR measurements."""

import math

import numpy as np


def exact_sndr_db(codes, signal_bin=31):
    """SNDR of a coherent record from its projection on the signal's sine and cosine, without an FFT."""
    x = np.asarray(codes, dtype=float)
    x = x - x.mean()
    angle = 2 * math.pi * signal_bin * np.arange(len(x)) / len(x)
    cosine = 2 * np.mean(x * np.cos(angle))
    sine = 2 * np.mean(x * np.sin(angle))
    signal = (cosine ** 2 + sine ** 2) / 2
    return 10 * math.log10(signal / (np.mean(x ** 2) - signal))
