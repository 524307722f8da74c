"""Test helper: ngspice wrdata tables for the post scripts, and garbled copies of them

write_table writes what ngspice writes with wr_singlescale, wr_vecnames and numdgt = 15:
one header line (the scale, then each vector's name, twice in a row for a complex vector),
then one row a point, every line ending in a newline.  garble spoils one table in one of
the ways a killed run or a wrong deck does, and returns the message that read_wrdata (or
s_from_columns) gives for it.  run_post runs a post script as signoff does.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

NS = 1e-9
SP_NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]


def write_table(path, scale_name, scale, vectors):
    """Write a wrdata table: vectors maps each name to a real or complex array."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    lines = [" ".join(f"{name:<22}" for name in header)]
    for row in zip(*columns):
        lines.append(" ".join(f"{x:.15e}" for x in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def garble(path, how, name=None):
    """Spoil the table at path; return the pattern of the error that reading it gives.

    how: "cut_row" drops the last field of the third data row (the last if fewer);
    "cut_end" ends the file inside its last number; "text" puts the word abc in vector
    name's first column on that row; "drop" removes vector name's last column from the
    header and every row (the whole vector if real, the imaginary part if complex; a table
    of one real vector keeps only its scale); "remove" removes every column of vector name.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    base = re.escape(path.name)
    row = min(3, len(lines) - 1)
    if how == "cut_row":
        fields = lines[row].split()
        lines[row] = " ".join(fields[:-1])
        message = rf"{base}:{row + 1}: {len(header) - 1} fields, the header has {len(header)}"
    elif how == "cut_end":
        path.write_text("\n".join(lines)[:-9])
        return rf"{base}: the file does not end with a newline"
    elif how == "text":
        column = header.index(name)
        fields = lines[row].split()
        fields[column] = "abc"
        lines[row] = " ".join(fields)
        message = rf"{base}:{row + 1}: field {column + 1} \('{re.escape(name)}'\) is not a number: 'abc'"
    elif how == "drop":
        column = len(header) - 1 - header[::-1].index(name)
        complex_pair = header.count(name) == 2
        lines = [" ".join(f for k, f in enumerate(line.split()) if k != column) for line in lines]
        if len(header) == 2:
            message = rf"{base}:1: header has only the scale '{header[0]}' and no vector"
        elif complex_pair:
            message = rf"{base}: '{re.escape(name)}' has one column"
        else:
            message = rf"{base}: vector\(s\) '{re.escape(name)}' not in the file"
    elif how == "remove":
        columns = [k for k, field in enumerate(header) if field == name]
        lines = [" ".join(f for k, f in enumerate(line.split()) if k not in columns) for line in lines]
        message = rf"{base}: vector\(s\) '{re.escape(name)}' not in the file"
    else:
        raise ValueError(how)
    path.write_text("\n".join(lines) + "\n")
    return message


def fine_grid(t_end, windows, fine, coarse, margin=0.5 * NS):
    """Time points: coarse steps, fine steps over each (start, stop) window widened by margin."""
    points = [np.arange(0.0, t_end + coarse / 2, coarse)]
    for start, stop in windows:
        count = int(round((stop - start + 2 * margin) / fine))
        points.append(start - margin + fine * np.arange(count + 1))
    time = np.unique(np.round(np.concatenate(points), 18))
    return time[(time >= 0) & (time <= t_end * (1 + 1e-12))]


def run_post(folder, script, *arguments):
    """Run benches/script as signoff does (from the root, SIGNOFF_DIR set); (status, stdout lines)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / "benches" / script), *arguments]
    print("running", " ".join(command[1:]), "on", folder)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines()


def figures_of(lines):
    """{name: value} of the "name = number" lines that a post script prints."""
    values = {}
    for line in lines:
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def db(x):
    """20 log10 |x|"""
    return 20 * math.log10(abs(x))


# ---- S-parameter tables of a known differential two-port ----

F0 = 4.5e9
# the sweep and the exact points of benches/sp.sp: dec 100 from 0.1 GHz, and 4.5, 12.25, 20 GHz
SWEEP = 1e8 * 10 ** (np.arange(231) / 100)
POINTS = np.array([4.5e9, 12.25e9, 20e9])
# the high range's channel sweep of benches/sp.sp: 2.4 MHz steps from 4240.8 to 4744.8 MHz,
# so UWB channel 3's edges (4243.2 and 4742.4 MHz) and 4.5 GHz are points of it
CHANNEL = 4240.8e6 + 2.4e6 * np.arange(211)
# orthogonal map of the port waves (inp, inn, rfout) to (differential, common, rfout)
MODES = np.array([[1, -1, 0], [1, 1, 0], [0, 0, math.sqrt(2)]]) / math.sqrt(2)


def two_port(freq, gain_db, s11_db, s22_db, rev_db, bump=None):
    """(S11, S12, S21, S22) of the differential two-port on freq.

    Each magnitude is its dB figure at 4.5 GHz exactly and drifts with log10(f / 4.5 GHz)
    elsewhere, so a figure read at another point reads otherwise.  bump = (f, |S12|) raises
    the reverse gain at that one point, which makes it the least K and mu of the band.
    """
    freq = np.asarray(freq, dtype=float)
    lg = np.log10(freq / F0)
    s11 = 10 ** (s11_db / 20) * (1 + 0.3 * lg) * np.exp(-0.2j)
    s21 = 10 ** (gain_db / 20) * (1 - 0.4 * lg) * np.exp(1.0j)
    s12 = 10 ** (rev_db / 20) * (1 + 0.2 * lg) * np.exp(0.4j)
    s22 = 10 ** (s22_db / 20) * (1 + 0.3 * lg) * np.exp(-0.7j)
    if bump is not None:
        s12 = np.where(np.isclose(freq, bump[0], rtol=1e-9, atol=0), bump[1] * np.exp(0.4j), s12)
    return s11, s12, s21, s22


def three_port(s11, s12, s21, s22):
    """(N, 3, 3) S of the ports (inp, inn, rfout) whose differential two-port is the given one.

    The common mode and the mode conversions get values of their own, none zero, so a sign
    or a port swapped in the reduction shows.
    """
    count = np.asarray(s11).shape[0]
    mixed = np.empty((count, 3, 3), dtype=complex)
    mixed[:, 0, 0], mixed[:, 0, 2], mixed[:, 2, 0], mixed[:, 2, 2] = s11, s12, s21, s22
    mixed[:, 0, 1], mixed[:, 1, 0], mixed[:, 1, 1] = 0.05 + 0.01j, 0.07, 0.3 - 0.1j
    mixed[:, 1, 2], mixed[:, 2, 1] = 0.02j, 0.2 + 0.15j
    return MODES.T @ mixed @ MODES


def write_sp(path, freq, s3):
    """An sp table: the nine S vectors in the order of the decks' wrdata lines."""
    vectors = {f"S_{i}_{j}": s3[:, i - 1, j - 1] for j in (1, 2, 3) for i in (1, 2, 3)}
    return write_table(path, "frequency", freq, vectors)


def write_sp_range(folder, label, design):
    """sp_LABEL_sweep.dat and sp_LABEL_points.dat of one range (design: two_port's keywords)."""
    for part, freq in (("sweep", SWEEP), ("points", POINTS)):
        write_sp(Path(folder) / f"sp_{label}_{part}.dat", freq, three_port(*two_port(freq, **design)))


def write_sp_channel(folder, design, s21, freq=CHANNEL):
    """sp_hi_channel.dat: the design's two-port on freq (two_port's keywords), its S21
    replaced by s21, an array on freq."""
    s11, s12, _, s22 = two_port(freq, **design)
    return write_sp(Path(folder) / "sp_hi_channel.dat", freq, three_port(s11, s12, s21, s22))


def rollett_by_hand(s11, s12, s21, s22):
    """Rollett K and mu of one two-port point, from their definitions."""
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return float(k), float(mu)


# ---- tones ----

# the decks' source: -25 dBm available, V^2 / (8 x 100 ohm) with V the differential EMF amplitude
VEMF = math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))


def load_amplitude(gain_db, vemf=VEMF):
    """Peak output voltage on 50 ohm for a transducer gain from the 100 ohm source's EMF:
    G = (B^2 / (2 x 50)) / (V^2 / (8 x 100)) = 8 B^2 / V^2."""
    return vemf * math.sqrt(10 ** (gain_db / 10) / 8)


def tone(time, amplitude, start, phase=0.0, harmonics=(), f0=F0):
    """A sin(w (t - start) + phase) from start (0 before), plus harmonics (n, level_dbc).

    amplitude is a number or an array on time (a gain that changes from one range to the
    next)."""
    t = np.asarray(time) - start
    wave = np.sin(2 * math.pi * f0 * t + phase)
    for n, level in harmonics:
        wave = wave + 10 ** (level / 20) * np.sin(2 * math.pi * n * f0 * t + 0.3 * n)
    return np.where(t >= 0, amplitude * wave, 0.0)


def write_ac(folder, gain_db, freq=F0):
    """ac.dat: one point, vemf = 1 (0.5 a side), vout for the gain 8 |vout|^2 / |vemf|^2."""
    vout = cmath.rect(math.sqrt(10 ** (gain_db / 10) / 8), 2.4)
    return write_table(Path(folder) / "ac.dat", "frequency", np.array([freq]),
                       {"vout": np.array([vout]), "vemf": np.array([1.0 + 0j])})
