"""Reader for ngspice binary raw files (real transient data), as written by `write` with filetype=binary.

The benches write a few vectors of a transient into NAME.raw; the post scripts read them here. Any file that
is missing, cut short or not of this form raises RawError, so a post script fails rather than printing a
figure from a half-read file.
"""
import os

import numpy as np


class RawError(Exception):
    """The raw file is missing, garbled or holds no such vector."""


def read_raw(path):
    """Return {name: numpy array} of one real plot in an ngspice binary raw file.

    Names are lower case as ngspice writes them (time, v(x), i(v1), or a `let` name).
    """
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e}") from e
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise RawError(f"{path}: no 'Binary:' section (not a binary raw file)")
    header = blob[:at].decode("ascii", errors="replace").splitlines()
    nvars = npoints = None
    flags = ""
    names = []
    in_vars = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            nvars = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 2:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise RawError(f"{path}: header incomplete (variables {nvars}, points {npoints}, names {len(names)})")
    if "complex" in flags:
        raise RawError(f"{path}: complex data; only real transient data is read")
    data = blob[at + len(marker):]
    need = nvars * npoints * 8
    if len(data) < need:
        raise RawError(f"{path}: {len(data)} bytes of data, {need} expected (cut short)")
    arr = np.frombuffer(data[:need], dtype="<f8").reshape(npoints, nvars)
    out = {name: arr[:, i].copy() for i, name in enumerate(names)}
    if not np.all(np.isfinite(arr)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return out


def vector(vectors, name):
    """One vector by name (a node name matches v(name) too, and a current that a deck saved as
    `let x = @dev[i]` matches i(x), as ngspice writes it), or RawError naming what the file holds."""
    key = name.lower()
    if key not in vectors and f"v({key})" in vectors:
        key = f"v({key})"
    if key not in vectors and f"i({key})" in vectors:
        key = f"i({key})"
    if key not in vectors:
        raise RawError(f"no vector {name!r}; the file holds {sorted(vectors)}")
    return vectors[key]


def read_in(folder, name, error=RawError):
    """read_raw(folder/name), raising `error` (a post script's own exception) on any fault."""
    try:
        return read_raw(os.path.join(folder, name))
    except RawError as e:
        raise error(str(e)) from e


def vector_or(vectors, name, error=RawError):
    """vector(vectors, name), raising `error` on any fault."""
    try:
        return vector(vectors, name)
    except RawError as e:
        raise error(str(e)) from e
