"""Touchstone files of the amplifier's S-parameters"""

import os
import warnings

import numpy as np

from measure.rf import MeasureError, mixed_mode_3port, s_from_columns
from measure.wrdata import WrdataError, read_wrdata

__all__ = ["load_range", "merge", "write_three_port", "write_mixed_mode"]

NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]

# Relative tolerance on a frequency that two files both hold, and the absolute one on its S
FREQUENCY_TOLERANCE = 1e-9
S_TOLERANCE = 1e-9


def merge(freq_a, s_a, freq_b, s_b):
    """One increasing sweep from two; a frequency in both must carry the same S"""
    freq = np.concatenate([np.asarray(freq_a, dtype=float), np.asarray(freq_b, dtype=float)])
    s = np.concatenate([s_a, s_b])
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]

    # drop repeats of one frequency, once they agree
    keep = [0]
    for index in range(1, freq.size):
        last = keep[-1]
        if freq[index] - freq[last] > FREQUENCY_TOLERANCE * freq[index]:
            keep.append(index)
        elif np.max(np.abs(s[index] - s[last])) > S_TOLERANCE:
            raise MeasureError(f"two runs at {freq[index]:.9g} Hz give different S")
    return freq[keep], s[keep]


def load_range(folder, label):
    """(frequency, (N, 3, 3) S) of one range of bench sp: its sweep with its spot points"""
    try:
        sweep = read_wrdata(os.path.join(folder, f"sp_{label}_sweep.dat"), NAMES)
        points = read_wrdata(os.path.join(folder, f"sp_{label}_points.dat"), NAMES)
    except WrdataError as error:
        raise MeasureError(str(error)) from None
    return merge(sweep.scale, s_from_columns(sweep), points.scale, s_from_columns(points))


def _checked(freq, s3):
    """freq and s3 as arrays, or MeasureError"""
    try:
        freq = np.asarray(freq, dtype=float)
        s3 = np.asarray(s3, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"not numeric ({error})") from None
    if s3.ndim != 3 or s3.shape[1:] != (3, 3) or freq.shape != (s3.shape[0],) or freq.size == 0:
        raise MeasureError(f"S of shape {s3.shape} and frequency of shape {freq.shape}: expected (N, 3, 3) and (N,)")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s3))):
        raise MeasureError("frequency or S holds nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    return freq, s3


def _network(freq, s, z0, name, comments):
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0, name=name)
    network.comments = "\n".join(comments)
    return network


def _write(network, path, version):
    # Written from the returned text, since scikit-rf names a version 2 file .ts
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        text = network.write_touchstone(return_string=True, skrf_comment=False, form="ri", version=version,
                                        format_spec_A="{:.12e}", format_spec_B="{:.12e}",
                                        format_spec_freq="{:.12e}")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_three_port(freq, s3, folder, name, comments):
    """name.s3p: ports inp, inn, rfout, each 50 ohm, Touchstone 1; returns its path"""
    freq, s3 = _checked(freq, s3)
    network = _network(freq, s3, 50.0, name, comments)
    return _write(network, os.path.join(folder, f"{name}.s3p"), "1.0")


def write_mixed_mode(freq, s3, folder, name, comments):
    """name.s2p: port 1 the differential input (100 ohm), port 2 rfout (50 ohm), Touchstone 2"""
    freq, s3 = _checked(freq, s3)
    s2 = mixed_mode_3port(s3)
    network = _network(freq, s2, np.array([100.0, 50.0]), name, comments)
    return _write(network, os.path.join(folder, f"{name}.s2p"), "2.0")
