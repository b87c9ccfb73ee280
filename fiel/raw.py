"""ngspice raw files (binary and ascii) read into numpy arrays, checked against their headers.

The values are read by spicelib's RawRead. Before it reads, every plot's header is parsed here and the data the
header promises (No. Points x No. Variables values) is counted in the file itself: a file cut in its header or
in its data, or with bytes the headers don't account for, raises RawFileError naming the file and the points
expected and found. Short data is never returned.
"""
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    """A raw file that is truncated, damaged or not a raw file."""


HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


def raw_plot_layout(path):
    """Walk the plots of an ngspice raw file; return one dict per plot, each checked against the file.

    Each dict holds name (Plotname), flags, n_variables, n_points, variables (names), encoding
    ('binary' or 'ascii'). Raises RawFileError when a header is cut or malformed, when a plot's data holds
    fewer or more values than its header's No. Points, or when bytes follow the last plot.
    """
    path = Path(path)
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty file (expected a raw file header, found 0 bytes)")
    plots = []
    pos = 0
    while pos < len(data):
        plot, pos = _one_plot(path, data, pos, len(plots))
        plots.append(plot)
    return plots


def _one_plot(path, data, pos, index):
    """Parse the header of the plot that starts at byte pos and count its data; return (plot, next pos)."""
    where = f"{path}: plot {index + 1}"
    fields = {}
    variables = []
    expected = "unknown"
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{where}: header cut before its data section "
                               f"(expected {expected} points, found 0)")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.strip() in ("Binary:", "Values:"):
            encoding = "binary" if line.strip() == "Binary:" else "ascii"
            break
        if line.startswith("Variables:"):
            n_vars = _header_int(where, fields, "No. Variables")
            for k in range(n_vars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawFileError(f"{where}: header cut in its variable list "
                                       f"(expected {expected} points, found 0)")
                words = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 3 or words[0] != str(k):
                    raise RawFileError(f"{where}: damaged variable line {k} in the header "
                                       f"(expected {expected} points, found 0)")
                variables.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not line.strip():
            continue
        if not colon:
            raise RawFileError(f"{where}: not a raw file header line: {line[:60]!r}")
        fields[key.strip()] = value.strip()
        if key.strip() == "No. Points":
            expected = _header_int(where, fields, "No. Points")
    for key in HEADER_KEYS[3:]:
        if key not in fields:
            raise RawFileError(f"{where}: header has no '{key}' line (expected {expected} points, found 0)")
    n_vars = _header_int(where, fields, "No. Variables")
    n_points = _header_int(where, fields, "No. Points")
    if len(variables) != n_vars:
        raise RawFileError(f"{where}: header lists {len(variables)} of {n_vars} variables "
                           f"(expected {n_points} points, found 0)")
    flags = fields["Flags"].lower().split()
    complex_values = "complex" in flags
    if encoding == "binary":
        point_bytes = n_vars * 8 * (2 if complex_values else 1)
        need = n_points * point_bytes
        stop = pos + need
        if stop > len(data):
            found = (len(data) - pos) // point_bytes
            raise RawFileError(f"{where}: data cut: expected {n_points} points, found {found} "
                               f"({len(data) - pos} of {need} bytes)")
        rest = data[stop:].lstrip(b"\r\n")
        if rest and not rest.startswith(b"Title:"):
            raise RawFileError(f"{where}: {len(rest)} bytes after the data that no header accounts for "
                               f"(expected {n_points} points; the header's point count is wrong "
                               f"or the file is damaged)")
        pos = len(data) - len(rest)
    else:
        stop = data.find(b"\nTitle:", pos)
        stop = len(data) if stop < 0 else stop + 1
        tokens = data[pos:stop].split()
        found = len(tokens) // (n_vars + 1)
        if len(tokens) != n_points * (n_vars + 1):
            raise RawFileError(f"{where}: ascii data cut or damaged: expected {n_points} points, "
                               f"found {found} ({len(tokens)} values)")
        for k, token in enumerate(tokens):
            point, column = divmod(k, n_vars + 1)
            try:
                if column == 0:
                    ok = int(token) == point
                else:
                    ok = all(np.isfinite(float(part)) for part in token.split(b","))
            except ValueError:
                ok = False
            if not ok:
                raise RawFileError(f"{where}: ascii data damaged at point {point}: "
                                   f"expected {n_points} points, found {point}")
        pos = stop
    if n_points == 0:
        raise RawFileError(f"{where}: header says 0 points: the run wrote no data")
    plot = dict(name=fields["Plotname"], flags=flags, n_variables=n_vars, n_points=n_points,
                variables=variables, encoding=encoding)
    return plot, pos


def _header_int(where, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{where}: header has no valid '{key}' line before it is needed "
                           f"(expected unknown points, found 0)") from None


def read_raw(path, names=None, plot=0):
    """Read one plot of an ngspice raw file (binary or ascii); return (axis, vectors).

    axis: the plot's first variable (time in s for a transient, frequency in Hz for ac), float64 array.
    vectors: dict from each requested name to its array (float64, complex128 for a complex plot); names as
    written by ngspice ('v(out)', 'i(vdd)') or a bare node name ('out' finds 'v(out)'), case-insensitive;
    names=None returns every vector of the plot. plot: index of the plot in a file written with appendwrite.

    Raises RawFileError for a truncated or damaged file (naming the file and the points expected and found)
    and KeyError for a name the plot doesn't hold.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    layout = raw_plot_layout(path)
    if not 0 <= plot < len(layout):
        raise RawFileError(f"{path}: plot {plot} asked for, the file holds {len(layout)}")
    expected = layout[plot]["n_points"]
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        data = raw.plots[plot]
    except Exception as error:  # spicelib raises several kinds on a bad file
        raise RawFileError(f"{path}: spicelib could not read it ({error}); expected {expected} points") from error
    stored = data.get_trace_names()
    lower = {name.lower(): name for name in stored}
    axis = np.asarray(data.get_trace(stored[0]).get_wave())
    wanted = stored[1:] if names is None else list(names)
    vectors = {}
    for name in wanted:
        key = name.lower()
        key = key if key in lower else f"v({key})"
        if key not in lower:
            raise KeyError(f"{path}: no vector {name!r} in plot {plot}; it holds {', '.join(stored)}")
        vectors[name] = np.asarray(data.get_trace(lower[key]).get_wave())
    for name, wave in [("axis", axis), *vectors.items()]:
        if len(wave) != expected:
            raise RawFileError(f"{path}: vector {name} has {len(wave)} points, expected {expected}")
    if np.iscomplexobj(axis):
        axis = axis.real
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) < 0):
        raise RawFileError(f"{path}: damaged axis (not finite or not monotonic) in {expected} points")
    return axis, vectors
