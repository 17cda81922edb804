"""The calibration's neighbour-code step: it moves against the residual, whichever way the DAC
counts, and stops at the range end."""
from types import SimpleNamespace

from chirmix.benches import offset


def _sweep(slope_mv: float):
    log = "\n".join(f"DACV {k} {k * slope_mv * 1e-3:.6e}" for k in offset.DAC_CODES)
    return SimpleNamespace(log=log, job=SimpleNamespace(name="dacsweep_test"))


def test_neighbour_moves_against_the_residual():
    up, down = _sweep(+1.0), _sweep(-1.0)
    assert offset.neighbour_code(up, 3, +0.6) == 2
    assert offset.neighbour_code(up, 3, -0.6) == 4
    assert offset.neighbour_code(down, 3, +0.6) == 4
    assert offset.neighbour_code(down, 3, -0.6) == 2


def test_neighbour_stops_at_the_range_end():
    assert offset.neighbour_code(_sweep(+1.0), 15, -0.6) is None
    assert offset.neighbour_code(_sweep(+1.0), -15, +0.6) is None
