import re
from pathlib import Path

import numpy as np
import skrf

Z0 = 50.0
SWEEP_LINE = re.compile(
    r"^!\s*sweep:\s*(lin|dec)\s+(\S+)\s+(\S+)\s+points\s+(\d+)\s*$", re.IGNORECASE
)
EXTENSION = re.compile(r"\.s(\d+)p$", re.IGNORECASE)


def _number(value):
    if value == 0:
        return "0"
    exponent = 3 * int(np.floor(np.log10(abs(value)) / 3))
    mantissa = f"{value / 10.0**exponent:.12g}"
    return f"{mantissa}e{exponent}" if exponent else mantissa


def spacing(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise ValueError("a sweep needs at least two points")
    start, stop, count = frequencies[0], frequencies[-1], len(frequencies)
    if np.allclose(frequencies, np.linspace(start, stop, count), rtol=1e-9, atol=0):
        return "lin"
    if start > 0 and np.allclose(frequencies, np.geomspace(start, stop, count), rtol=1e-9, atol=0):
        return "dec"
    raise ValueError("frequencies are neither linearly nor logarithmically spaced")


def sweep_line(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    return (
        f"sweep: {spacing(frequencies)} {_number(frequencies[0])} "
        f"{_number(frequencies[-1])} points {len(frequencies)}"
    )


# WRITER
def write(path, frequencies, s, comment_lines=(), form="ri"):
    if form not in ("ri", "ma"):
        raise ValueError(f"form must be ri or ma, not {form!r}")
    path = Path(path)
    frequencies = np.asarray(frequencies, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[0] != len(frequencies) or s.shape[1] != s.shape[2]:
        raise ValueError(f"s has shape {s.shape}, expected ({len(frequencies)}, n, n)")
    match = EXTENSION.search(path.name)
    if not match or int(match.group(1)) != s.shape[1]:
        raise ValueError(f"{path.name} does not name a {s.shape[1]}-port Touchstone file")

    comments = [sweep_line(frequencies), *comment_lines]
    frequency = skrf.Frequency.from_f(frequencies / 1e9, unit="GHz")
    network = skrf.Network(
        frequency=frequency, s=s, z0=Z0, comments="\n".join(" " + line for line in comments)
    )
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path), form=form, skrf_comment=False)
    return path


# READER
def _header_sweep(lines, path):
    for line in lines:
        match = SWEEP_LINE.match(line.strip())
        if match:
            kind, start, stop, points = match.groups()
            try:
                return kind.lower(), float(start), float(stop), int(points)
            except ValueError:
                raise ValueError(f"{path}: unreadable sweep line {line.strip()!r}") from None
    raise ValueError(f"{path}: no '! sweep:' line in the header")


def _data_values(lines):
    count = 0
    for line in lines:
        body = line.split("!", 1)[0].strip()
        if body and not body.startswith("#"):
            count += len(body.split())
    return count


def read(path):
    path = Path(path)
    match = EXTENSION.search(path.name)
    if not match:
        raise ValueError(f"{path}: not a .sNp file name")
    ports = int(match.group(1))
    text = path.read_text(encoding="latin-1")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: file ends mid-line (truncated)")
    lines = text.splitlines()
    kind, start, stop, points = _header_sweep(lines, path)

    # A line cut short between values still ends in a newline, so count them.
    values = _data_values(lines)
    expected = points * (1 + 2 * ports * ports)
    if values != expected:
        raise ValueError(
            f"{path}: {values} data values, header sweep of {points} points needs {expected}"
        )

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: scikit-rf cannot load it ({error})") from error

    frequencies = network.f
    if len(frequencies) != points:
        raise ValueError(f"{path}: {len(frequencies)} points, header says {points}")
    for label, found, wanted in (("first", frequencies[0], start), ("last", frequencies[-1], stop)):
        if not np.isclose(found, wanted, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: {label} frequency {found:g} Hz, header says {wanted:g} Hz")
    if spacing(frequencies) != kind:
        raise ValueError(f"{path}: frequencies are not {kind}-spaced as the header says")
    return network


# FIGURES
def db(x):
    return 20.0 * np.log10(np.abs(x))


def phase_difference(a, b):
    """Phase of a minus phase of b in degrees, wrapped to (-180, 180]."""
    degrees = np.degrees(np.angle(np.asarray(a) * np.conj(np.asarray(b))))
    return np.where(degrees <= -180.0, degrees + 360.0, degrees)


def rollett(network):
    """Rollett K from scikit-rf and the magnitude of the S-matrix determinant."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return network.stability, np.abs(delta)
