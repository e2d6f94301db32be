"""Reader for the records that Sciburst's bench decks write with ngspice's wrdata.

Hand-written. A deck sets `wr_singlescale` and `wr_vecnames`, so the file is one header line of
vector names (the scale first, e.g. `time v(x) v(out)`) and then one row of numbers a time point.
Anything else fails loudly: a missing file, a missing column, a short or non-numeric row, a value
that is not finite, a scale that runs backwards, or too few rows. The caller then prints no figure
and exits non-zero, so that a bench that can't be read never passes.
"""

import math


class BenchDataError(Exception):
    """The record is missing or can't be trusted."""


def read_wrdata(path, names, min_rows=10):
    """Read a wrdata file; return {name: [float, ...]} for the scale and each name asked for.

    names: the vector names wanted besides the scale, as ngspice writes them (e.g. "v(out)"),
    compared without regard to case. The scale (first column) is returned under its own name.
    """
    try:
        with open(path, encoding="ascii") as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except FileNotFoundError:
        raise BenchDataError(f"{path}: no such file (did the simulation run?)")
    except (OSError, UnicodeDecodeError) as e:
        raise BenchDataError(f"{path}: can't be read: {e}")
    if not lines:
        raise BenchDataError(f"{path}: empty")
    header = lines[0].lower().split()
    if not header or _is_number(header[0]):
        raise BenchDataError(f"{path}: no header line of vector names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise BenchDataError(f"{path}: repeated column names {header} (set wr_singlescale)")
    wanted = [n.lower() for n in names]
    missing = [n for n in wanted if n not in header]
    if missing:
        raise BenchDataError(f"{path}: no column {missing}; it has {header}")
    cols = {n: [] for n in header}
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise BenchDataError(f"{path}:{k}: {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BenchDataError(f"{path}:{k}: not a number in {ln!r}")
        if not all(math.isfinite(v) for v in values):
            raise BenchDataError(f"{path}:{k}: a value is not finite: {ln!r}")
        for n, v in zip(header, values):
            cols[n].append(v)
    scale = header[0]
    if len(cols[scale]) < min_rows:
        raise BenchDataError(f"{path}: {len(cols[scale])} rows, at least {min_rows} needed")
    s = cols[scale]
    for i in range(1, len(s)):
        if s[i] < s[i - 1]:
            raise BenchDataError(f"{path}: the scale {scale} runs backwards at row {i + 2}")
    out = {scale: s}
    for n in wanted:
        out[n] = cols[n]
    return out


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False
