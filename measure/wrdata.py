"""ngspice wrdata tables"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from typing import Dict, Iterable, List, Optional, Tuple

import numpy as np

__all__ = ["WrdataError", "WrData", "read_wrdata", "parse_wrdata_text"]


class WrdataError(ValueError):
    """A wrdata table that cannot be read as such."""


@dataclass
class WrData:
    """One wrdata table.

    ``scale_name`` is the first header field (``time``, ``frequency``, ...),
    ``scale`` its values (float64), ``vectors`` maps each vector name, exactly as in
    the header, to a float64 array (one column) or a complex128 array (two columns).
    """

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: Dict[str, np.ndarray] = field(default_factory=dict)

    def __contains__(self, name: str) -> bool:
        try:
            self._key(name)
        except KeyError:
            return False
        return True

    def _key(self, name: str) -> str:
        if name in self.vectors:
            return name
        low = [k for k in self.vectors if k.lower() == name.lower()]
        if len(low) == 1:
            return low[0]
        raise KeyError(name)

    def get(self, name: str) -> np.ndarray:
        """The vector ``name`` (exact, else case-insensitive); raises WrdataError if absent."""
        try:
            return self.vectors[self._key(name)]
        except KeyError:
            raise WrdataError(
                f"{self.path}: vector {name!r} is not in the file "
                f"(it has: {', '.join(self.vectors) or 'no vectors'})"
            ) from None

    __getitem__ = get

    def require(self, names: Iterable[str]) -> Dict[str, np.ndarray]:
        """{name: array} for every name asked; raises WrdataError naming all that are absent."""
        names = list(names)
        missing = [n for n in names if n not in self]
        if missing:
            raise WrdataError(
                f"{self.path}: vector(s) {', '.join(repr(m) for m in missing)} not in the file "
                f"(it has: {', '.join(self.vectors) or 'no vectors'})"
            )
        return {n: self.get(n) for n in names}

    def is_complex(self, name: str) -> bool:
        return np.iscomplexobj(self.get(name))


def _group_columns(header: List[str], where: str) -> List[Tuple[str, int]]:
    """[(name, ncols)] for the header fields after the scale; ncols is 1 (real) or 2 (complex)."""
    scale = header[0]
    groups: List[Tuple[str, int]] = []
    i = 1
    while i < len(header):
        name = header[i]
        run = 1
        while i + run < len(header) and header[i + run] == name:
            run += 1
        if name == scale:
            raise WrdataError(
                f"{where}: the scale {scale!r} appears again in the header: "
                "the file was written without 'set wr_singlescale'"
            )
        if run > 2:
            raise WrdataError(f"{where}: header repeats {name!r} {run} times in a row; cannot tell its columns")
        groups.append((name, run))
        i += run
    seen = set()
    for name, _ in groups:
        if name in seen:
            raise WrdataError(f"{where}: vector {name!r} appears twice in the header")
        seen.add(name)
    return groups


def _is_number(tok: str) -> bool:
    # Python's float() also takes "1_5" and "infinity"; ngspice writes neither
    if "_" in tok:
        return False
    try:
        float(tok)
    except ValueError:
        return False
    return True


def parse_wrdata_text(text: str, path: str = "<text>", require_increasing: bool = True) -> WrData:
    """Parse the text of a wrdata file (see read_wrdata); ``path`` is for messages."""
    # A file cut short (a killed run, a full disk) ends inside its last row
    if text.strip() and not text.endswith("\n"):
        raise WrdataError(f"{path}: the file does not end with a newline; its last row may be cut")
    lines = [(n + 1, ln) for n, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise WrdataError(f"{path}: file is empty (no header, no data)")
    hline_no, hline = lines[0]
    header = hline.split()
    if _is_number(header[0]):
        raise WrdataError(
            f"{path}:{hline_no}: no header line (first field is a number): "
            "write the file after 'set wr_vecnames'"
        )
    if len(header) < 2:
        raise WrdataError(f"{path}:{hline_no}: header has only the scale {header[0]!r} and no vector")
    groups = _group_columns(header, f"{path}:{hline_no}")
    ncols = len(header)
    rows = lines[1:]
    if not rows:
        raise WrdataError(f"{path}: header but no data rows")
    data = np.empty((len(rows), ncols), dtype=float)
    for r, (line_no, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != ncols:
            raise WrdataError(
                f"{path}:{line_no}: {len(fields)} fields, the header has {ncols} "
                "(truncated line or column mismatch)"
            )
        for c, tok in enumerate(fields):
            try:
                if not _is_number(tok):
                    raise ValueError(tok)
                val = float(tok)
            except ValueError:
                raise WrdataError(
                    f"{path}:{line_no}: field {c + 1} ({header[c]!r}) is not a number: {tok!r}"
                ) from None
            if not math.isfinite(val):
                raise WrdataError(f"{path}:{line_no}: field {c + 1} ({header[c]!r}) is {tok!r} (not finite)")
            data[r, c] = val
    scale = data[:, 0].copy()
    if require_increasing and len(scale) > 1:
        bad = np.nonzero(np.diff(scale) <= 0)[0]
        if bad.size:
            k = int(bad[0])
            raise WrdataError(
                f"{path}:{rows[k + 1][0]}: scale {header[0]!r} does not increase "
                f"({scale[k]!r} then {scale[k + 1]!r})"
            )
    vectors: Dict[str, np.ndarray] = {}
    col = 1
    for name, n in groups:
        if n == 1:
            vectors[name] = data[:, col].copy()
        else:
            vectors[name] = data[:, col] + 1j * data[:, col + 1]
        col += n
    return WrData(path=path, scale_name=header[0], scale=scale, vectors=vectors)


def read_wrdata(path: "os.PathLike[str] | str", vectors: Optional[Iterable[str]] = None,
                require_increasing: bool = True) -> WrData:
    """Read a wrdata file; if ``vectors`` is given, every one of them must be present.

    Returns a :class:`WrData` (``.scale_name``, ``.scale``, ``.vectors``, ``.get(name)``).
    Raises :class:`WrdataError` on any problem (listed below).

    The decks write their data like this (ngspice 45 checked)::
    
        set wr_singlescale          $ the scale (time or frequency) once, as the first column
        set wr_vecnames             $ a header line with the vector names
        set numdgt=15               $ 15 significant digits (the default 9 is too coarse for time)
        wrdata tone.dat v(rfout)
        wrdata sp_hi_f0.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
    
    What that produces:
    
    * one header line: the scale name, then one name per column.  A real vector has one
      column; a complex vector (every vector of an AC or S-parameter analysis) has two
      columns, real then imaginary, and its name is written twice in a row::
    
           frequency              S_1_1                  S_1_1                  S_2_1   ...
           1.000000000000000e+09  2.500000000000000e-01  0.000000000000000e+00  ...
    
           time                   v(rfout)
           0.000000000000000e+00  0.000000000000000e+00
    
    * the scale (``time``, ``frequency``) is one real column even in an AC analysis.
    * a vector made with ``let`` carries its ``let`` name; an expression carries its
      text, e.g. ``v(a)-v(b)`` (so write expressions without spaces, or use ``let``).
    
    So: a name written twice in a row is one complex vector.  (The one case this cannot
    tell apart, the same real vector asked for twice in a row, is refused as a duplicate
    only when the pair is not adjacent; do not write a real vector twice in a row.)
    
    Everything wrong raises :class:`WrdataError` with the file name and line: a missing
    or empty file, a header-less file (``wr_vecnames`` not set), a file written without
    ``wr_singlescale`` (the scale name appears again), a row whose field count differs
    from the header, a field that is not a number, a nan or inf, a scale that does not
    increase, and a requested vector that is not in the file.  Nothing is ever filled
    with zeros.
    """
    path = os.fspath(path)
    if not os.path.exists(path):
        raise WrdataError(f"{path}: file not found")
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: not a regular file")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    wd = parse_wrdata_text(text, path=path, require_increasing=require_increasing)
    if vectors is not None:
        wd.require(vectors)
    return wd
