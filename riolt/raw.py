# ==============================================================================
# raw.py -- ngspice raw files, read with length checks
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path
import re

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file that is missing, cut short or not an ngspice raw file."""


@dataclass
class Waves:
    axis: np.ndarray
    traces: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.traces:
            raise RawError(f"no trace {name}; the file holds {sorted(self.traces)}")
        return self.traces[key]


def _header(path):
    data = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary or Values section, not an ngspice raw file")

    text = data[:cut].decode("latin-1")
    fields = {}
    for line in text.splitlines():
        match = re.match(r"^(Title|Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$", line)
        if match:
            fields[match.group(1)] = match.group(2).strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: header has no '{key}' line")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawError(f"{path}: unreadable header count ({error})") from None

    # Binary data holds one double per variable and point (two if complex).
    if marker == b"Binary:\n":
        width = 16 if "complex" in fields["Flags"] else 8
        expected = variables * points * width
        present = len(data) - cut - len(marker)
        if present < expected:
            raise RawError(f"{path}: cut short, {present} of {expected} data bytes")
    return fields, variables, points


def read(path, names, keep_complex=False):
    """Axis and the named traces of the first plot, as float arrays, or as
    complex ones for an AC plot with keep_complex."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    fields, _, points = _header(path)
    if points < 2:
        raise RawError(f"{path}: only {points} points")

    try:
        raw = RawRead(str(path), verbose=False)
        present = {trace.lower(): trace for trace in raw.get_trace_names()}
        traces = {}
        for name in names:
            # ngspice keeps a vector's kind in its name, as v(x) or i(x),
            # when a let copies a node voltage or a current
            found = [present[key] for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})")
                     if key in present]
            if not found:
                raise RawError(f"{path}: no trace {name}; the file holds {sorted(present)}")
            wave = raw.get_trace(found[0]).get_wave()
            wave = np.asarray(wave)
            traces[name.lower()] = wave.astype(complex) if keep_complex else np.real(wave).astype(float)
        axis = np.asarray(raw.get_axis(), dtype=complex if "complex" in fields["Flags"] else float)
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: {type(error).__name__}: {error}") from None

    axis = np.abs(axis) if np.iscomplexobj(axis) else axis
    if fields["Plotname"].lower().startswith("transient"):
        if np.any(np.diff(axis) < 0):
            raise RawError(f"{path}: time axis is not monotonic")
    for name, wave in traces.items():
        if len(wave) != points:
            raise RawError(f"{path}: trace {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name} holds non-finite values")
    return Waves(axis=np.asarray(axis, dtype=float), traces=traces)
