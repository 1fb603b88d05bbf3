# ------------------------------------------------------------------------------
# bomvar: the reader of ngspice wrdata files
# ------------------------------------------------------------------------------
"""Reader for ngspice ``wrdata`` files.

The benches write with ``set wr_singlescale`` and ``set wr_vecnames``:

    frequency       s_1_1           s_1_1           s_2_1           s_2_1  ...
    2.40000000e+10  4.44444444e-01  0.00000000e+00  7.85674201e-01  ...

The first line names the columns.  The scale (``frequency``) is written once;
a real vector once; a complex vector twice in a row, real then imaginary
column.  Every following line is one point with exactly one number a column.

Anything else is refused with a ReduceError that names the file: a missing or
empty file, a header without names, a name repeated out of turn (the scale
repeated means ``wr_singlescale`` was not set), a row with the wrong number of
columns, a number that does not parse, NaN or inf, and a file whose last line
has no newline (ngspice ends every line with one, so it was cut off).
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field

import numpy as np

from .errors import ReduceError

# Row look-up tolerance: a figure "at 24 GHz" is taken from the row within
# this distance of 24 GHz, and from no other.
FREQ_TOL_HZ = 1e6


@dataclass
class WrData:
    """One wrdata file: the scale and the vectors, by name."""

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)   # name -> real or complex array
    is_complex: dict = field(default_factory=dict)  # name -> bool

    @property
    def nrows(self) -> int:
        return len(self.scale)

    def fail(self, msg: str) -> ReduceError:
        return ReduceError(self.path, msg)

    def require_scale(self, name: str = "frequency") -> np.ndarray:
        if self.scale_name != name:
            raise self.fail(f"first column is '{self.scale_name}', expected "
                            f"'{name}' (wrong analysis, or no wr_singlescale?)")
        return self.scale

    def real(self, name: str) -> np.ndarray:
        """A real vector; refused if absent or complex."""
        if name not in self.vectors:
            raise self.fail(f"header has no vector '{name}' "
                            f"(found: {' '.join(self.names()) or 'none'})")
        if self.is_complex[name]:
            raise self.fail(f"vector '{name}' is complex (two columns), "
                            f"expected a real vector")
        return self.vectors[name]

    def complex(self, name: str) -> np.ndarray:
        """A complex vector; refused if absent or written as one column."""
        if name not in self.vectors:
            raise self.fail(f"header has no vector '{name}' "
                            f"(found: {' '.join(self.names()) or 'none'})")
        if not self.is_complex[name]:
            raise self.fail(f"vector '{name}' has one column, expected a "
                            f"complex vector (real and imaginary columns)")
        return self.vectors[name]

    def names(self) -> list:
        return list(self.vectors)

    def row_near(self, f0: float, tol: float = FREQ_TOL_HZ) -> int:
        """Index of the one row within tol of f0 on the scale.

        Refused if there is none (wrong sweep, or the file is short) or more
        than one (two sweeps in one file: which is meant is not known).
        """
        hits = np.flatnonzero(np.abs(self.scale - f0) <= tol)
        if len(hits) == 0:
            nearest = self.scale[np.argmin(np.abs(self.scale - f0))]
            raise self.fail(f"no row within {tol / 1e6:g} MHz of "
                            f"{f0 / 1e9:g} GHz (nearest {nearest / 1e9:.6g} GHz)")
        if len(hits) > 1:
            raise self.fail(f"{len(hits)} rows within {tol / 1e6:g} MHz of "
                            f"{f0 / 1e9:g} GHz: ambiguous")
        return int(hits[0])


def _parse_header(path: str, line: str):
    """Column names -> list of (name, ncols) in file order."""
    tokens = line.split()
    if not tokens:
        raise ReduceError(path, "header line is empty")
    try:
        float(tokens[0])
    except ValueError:
        pass
    else:
        raise ReduceError(path, "first line is numbers, not vector names "
                                "(set wr_vecnames missing?)")
    groups = []
    for tok in tokens:
        if groups and groups[-1][0] == tok:
            groups[-1][1] += 1
        else:
            groups.append([tok, 1])
    seen = set()
    for name, n in groups:
        if name in seen:
            if name == groups[0][0]:
                raise ReduceError(path, f"scale '{name}' appears more than once "
                                        f"in the header (set wr_singlescale missing?)")
            raise ReduceError(path, f"vector '{name}' appears twice in the header, "
                                    f"apart")
        if n > 2:
            raise ReduceError(path, f"vector '{name}' has {n} columns in the "
                                    f"header (expected 1 real or 2 complex)")
        seen.add(name)
    if groups[0][1] != 1:
        raise ReduceError(path, f"scale '{groups[0][0]}' has two columns")
    return [(name, n) for name, n in groups]


def read_wrdata(path) -> WrData:
    """Read one wrdata file; raise ReduceError naming the file on any fault."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ReduceError(path, "no such file")
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ReduceError(path, f"cannot read: {exc}") from None
    if not text.strip():
        raise ReduceError(path, "empty file")
    if not text.endswith("\n"):
        raise ReduceError(path, "last line has no newline: file cut short?")

    lines = text.split("\n")
    first = next(i for i, ln in enumerate(lines) if ln.strip())
    groups = _parse_header(path, lines[first])
    ncols = sum(n for _, n in groups)
    colnames = [name for name, n in groups for _ in range(n)]

    rows = []
    for lineno, ln in enumerate(lines[first + 1:], start=first + 2):
        if not ln.strip():
            continue
        toks = ln.split()
        if len(toks) != ncols:
            raise ReduceError(path, f"line {lineno}: {len(toks)} columns, "
                                    f"header has {ncols} (file cut short?)")
        row = []
        for col, tok in enumerate(toks):
            try:
                val = float(tok)
            except ValueError:
                raise ReduceError(path, f"line {lineno}: cannot parse "
                                        f"'{tok}' as a number") from None
            if not math.isfinite(val):
                raise ReduceError(path, f"line {lineno}: {tok} in column "
                                        f"'{colnames[col]}'")
            row.append(val)
        rows.append(row)
    if not rows:
        raise ReduceError(path, "header only, no data rows")

    table = np.array(rows, dtype=float)
    data = WrData(path=path, scale_name=groups[0][0], scale=table[:, 0])
    col = 1
    for name, n in groups[1:]:
        if n == 2:
            data.vectors[name] = table[:, col] + 1j * table[:, col + 1]
            data.is_complex[name] = True
        else:
            data.vectors[name] = table[:, col]
            data.is_complex[name] = False
        col += n
    return data
