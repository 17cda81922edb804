"""The physical tau_sw measurement (chirmix.benches.switching) on synthetic waveforms: edges of
known rise and fall, the conduction estimate through an Id(Vg) table, and its refusals."""
import numpy as np
import pytest

from chirmix.benches import switching as sw

F = 2.39e9


def trapezoid(t, tr, tf, lo=0.0, hi=0.7):
    """Periodic trapezoid at F: rise tr centred on t = k/F, fall tf centred half a period later."""
    per = 1 / F
    ph = np.mod(t, per)
    y = np.zeros_like(t)
    up = ph < tr / 2
    y[up] = 0.5 + ph[up] / tr
    down = ph > per - tr / 2
    y[down] = (ph[down] - (per - tr / 2)) / tr
    mid = (ph >= tr / 2) & (ph <= per / 2 - tf / 2)
    y[mid] = 1.0
    f = (ph > per / 2 - tf / 2) & (ph < per / 2 + tf / 2)
    y[f] = 1.0 - (ph[f] - (per / 2 - tf / 2)) / tf
    return lo + (hi - lo) * y


T = np.arange(0, 15e-9, 1e-12)


@pytest.mark.parametrize("tr,tf", [(40e-12, 80e-12), (80e-12, 40e-12), (60e-12, 60e-12)])
def test_edges_of_a_known_trapezoid(tr, tf):
    r = sw.tau_of(T, [trapezoid(T, tr, tf)], F)
    assert r["rise_ps"] == pytest.approx(tr * 1e12, rel=0.02)
    assert r["fall_ps"] == pytest.approx(tf * 1e12, rel=0.02)
    assert r["tau_ps"] == pytest.approx((tr + tf) / 2 * 1e12, rel=0.02)


def test_the_swing_is_the_signal_s_own():
    """Offset and scale of the drive do not change its edge times."""
    a = sw.tau_of(T, [trapezoid(T, 50e-12, 70e-12)], F)
    b = sw.tau_of(T, [trapezoid(T, 50e-12, 70e-12, lo=-0.2, hi=0.4)], F)
    assert a["rise_ps"] == pytest.approx(b["rise_ps"]) and a["fall_ps"] == pytest.approx(b["fall_ps"])


def test_no_swing_or_no_edge_is_an_error():
    with pytest.raises(sw.SwitchingError, match="no swing"):
        sw.tau_of(T, [np.full_like(T, 0.3)], F)
    slow = 0.5 + 0.5 * np.sign(np.sin(2 * np.pi * 1e6 * T)) * np.minimum(1, T / 10e-9)   # one slow ramp
    with pytest.raises(sw.SwitchingError):
        sw.tau_of(T, [slow], F)


def test_conduction_from_a_threshold_table_is_shorter_than_the_gate_edge():
    """A square-law device with its threshold at 60 % of the gate swing conducts over the upper
    part of each edge only: the conduction tau is shorter than the gate edge, and for a linear
    table (no threshold) it equals it."""
    vg = np.linspace(0, 1, 201)
    ga = trapezoid(T, 60e-12, 60e-12, hi=1.0)
    gb = 1.0 - ga
    waves = {"a": ga, "b": gb, "d": np.zeros_like(T)}
    pair = sw.Switching(gates=(("a", None),), switches=(sw.Switch("a", "d"), sw.Switch("b", "d")))
    linear = sw.conduction_tau(T, waves, {"v-sweep": vg, "idt": vg * 1e-4}, 0.0, pair, F)
    assert linear["tau_ps"] == pytest.approx(60.0, rel=0.02)
    square = sw.conduction_tau(T, waves, {"v-sweep": vg, "idt": np.clip(vg - 0.6, 0, None) ** 2 + 1e-12},
                               0.0, pair, F)
    assert square["tau_ps"] < 0.5 * linear["tau_ps"]


def test_both_switches_off_is_an_error():
    vg = np.linspace(0, 1, 201)
    ga = trapezoid(T, 60e-12, 60e-12, hi=1.0)
    waves = {"a": ga, "b": 1.0 - ga, "d": np.zeros_like(T)}
    pair = sw.Switching(gates=(("a", None),), switches=(sw.Switch("a", "d"), sw.Switch("b", "d")))
    with pytest.raises(sw.SwitchingError, match="both switches off"):
        sw.conduction_tau(T, waves, {"v-sweep": vg, "idt": np.clip(vg - 0.6, 0, None)}, 0.0, pair, F)
