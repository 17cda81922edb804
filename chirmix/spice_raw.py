"""ngspice ASCII raw files (`set filetype=ascii` then `write file.raw all`): every vector of one
plot by name. The noise plots need it: the per-contributor vectors (onoise_<device>_<mechanism>)
are too many, and their names too long, for wrdata."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path: Path) -> dict[str, np.ndarray]:
    """Vectors of the raw file's (single) plot, real part. A name that occurs again gets '#2',
    '#3', ... (the PSP model lists two flicker generators under one name)."""
    lines = Path(path).read_text().splitlines()
    try:
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points")).split(":")[1])
        iv = lines.index("Variables:")
        ivals = lines.index("Values:")
    except (StopIteration, ValueError) as e:
        raise RawError(f"{path}: not an ngspice ASCII raw file") from e
    names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
    flat = []
    for ln in lines[ivals + 1:]:
        tok = ln.split()
        if not tok:
            continue
        v = tok[-1]
        flat.append(float(v.split(",")[0]))        # complex values print as re,im
    if len(flat) != nv * npts:
        raise RawError(f"{path}: {len(flat)} values for {nv} vectors x {npts} points")
    data = np.array(flat).reshape(npts, nv)
    out: dict[str, np.ndarray] = {}
    for k, n in enumerate(names):
        key, i = n, 1
        while key in out:
            i += 1
            key = f"{n}#{i}"
        out[key] = data[:, k]
    return out
