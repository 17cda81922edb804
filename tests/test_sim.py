"""The simulation harness itself: Monte Carlo is live and frozen by seed, corners move currents
the right way, failures are failures, and the measurement helpers are coherent."""
import math
import subprocess

import numpy as np
import pytest

from chirmix import ROOT, sim, measure
from chirmix.corners import Condition, process, parse, UnknownCondition, load_sets
from chirmix.devices import corner_job, passives_job

PAIR = ("Ia 0 ga 20e-6\nXMa ga ga 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
        "Ib 0 gb 20e-6\nXMb gb gb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")


def pair_offsets(seeds, tmp_path, tag):
    jobs = [sim.Job("mc_pair", PAIR, "op\nlet dv = v(ga)-v(gb)\nwrdata dv.txt dv",
                    Condition(seed=s), outputs=("dv.txt",)) for s in seeds]
    res = sim.run_all(jobs, root=tmp_path / tag)
    return np.array([r.table("dv.txt")["dv"][0] for r in res])


def test_monte_carlo_is_live_and_frozen_by_seed(tmp_path):
    seeds = range(1, 41)
    first = pair_offsets(seeds, tmp_path, "a")
    again = pair_offsets(seeds, tmp_path, "b")
    assert np.std(first) > 1e-3, "40 seeds gave no spread: mismatch is not active"
    assert len(set(np.round(first, 12))) == 40, "seeds repeat samples"
    np.testing.assert_array_equal(first, again)


def test_no_seed_means_no_mismatch(tmp_path):
    jobs = [sim.Job("nom_pair", PAIR, "op\nlet dv = v(ga)-v(gb)\nwrdata dv.txt dv",
                    Condition(), outputs=("dv.txt",))]
    (r,) = sim.run_all(jobs, root=tmp_path)
    assert abs(r.table("dv.txt")["dv"][0]) < 1e-9


def test_corners_move_currents_the_expected_way(tmp_path):
    res = {r.job.cond.mos: r.table("id.txt") for r in
           sim.run_all([corner_job(process(c)) for c in ("tt", "ss", "ff", "sf", "fs")], root=tmp_path)}
    n = {c: t["idn"][0] for c, t in res.items()}
    p = {c: t["idp"][0] for c, t in res.items()}
    assert n["ss"] < n["tt"] < n["ff"]
    assert p["ss"] < p["tt"] < p["ff"]
    assert n["sf"] < n["tt"] < n["fs"]      # first letter is the NMOS
    assert p["fs"] < p["tt"] < p["sf"]


def test_passive_corners_move_r_and_c(tmp_path):
    res = {r.job.cond.res: r for r in sim.run_all(
        [passives_job(Condition(res=c, cap=c)) for c in ("typ", "bcs", "wcs")], root=tmp_path)}
    r5 = {c: r.table("res.txt")["r5"][0] for c, r in res.items()}
    c10 = {c: r.table("cap.txt")["c10"][0] for c, r in res.items()}
    assert r5["bcs"] < r5["typ"] < r5["wcs"]
    assert c10["bcs"] < c10["typ"] < c10["wcs"]


def test_supply_and_temperature_reach_the_deck(tmp_path):
    body = "Vs s 0 {vdd}\nR1 s 0 1k\n"
    jobs = [sim.Job("vdd", body, "op\nlet i = -i(vs)\nwrdata i.txt i", Condition(vdd=v, temp=t),
                    outputs=("i.txt",)) for v, t in ((0.9, -40), (1.2, 85))]
    a, b = sim.run_all(jobs, root=tmp_path)
    assert a.table("i.txt")["i"][0] == pytest.approx(0.9e-3)
    assert b.table("i.txt")["i"][0] == pytest.approx(1.2e-3)
    assert ".temp -40" in a.job.deck() and ".temp 85" in b.job.deck()


def test_failed_simulation_is_an_error(tmp_path):
    bad = sim.Job("bad", "Xq a 0 no_such_subckt\nR1 a 0 1k\n", "op\nwrdata x.txt v(a)",
                  outputs=("x.txt",))
    with pytest.raises(sim.SimError, match="bad at tt_typ_typ_27C_1V"):
        sim.run_all([bad], root=tmp_path)


def test_missing_output_is_an_error(tmp_path):
    job = sim.Job("noout", "R1 a 0 1k\nV1 a 0 1\n", "op", outputs=("never.txt",))
    with pytest.raises(sim.SimError, match="no output"):
        sim.run_one(job, root=tmp_path)


def test_condition_names_round_trip_and_reject_unknowns():
    for c in (process("ss", temp=-40, vdd=0.9), Condition(seed=7), process("fs", temp=85)):
        assert parse(c.name) == c
    with pytest.raises(UnknownCondition):
        parse("xx_typ_typ_27C_1V")
    with pytest.raises(UnknownCondition):
        Condition(res="nominal")
    sets = load_sets(ROOT / "specs" / "conditions.yaml")
    assert {c.mos for c in sets["ci"]} == {"tt", "ss", "ff"}
    assert len(sets["signoff"]) == 15


def test_coherent_spectrum_recovers_tones():
    f_res = 1e6
    t = np.linspace(0, 3e-6, 30001)
    x = 0.3 * np.cos(2 * np.pi * 10e6 * t) + 0.01 * np.cos(2 * np.pi * 9e6 * t + 1.0) + 0.5
    f, s = measure.coherent_spectrum(t, x, 1e-6, f_res)
    assert abs(measure.tone(f, s, 10e6)) == pytest.approx(0.3, rel=1e-3)
    assert abs(measure.tone(f, s, 9e6)) == pytest.approx(0.01, rel=1e-2)
    assert abs(s[0]) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not on a bin"):
        measure.tone(f, s, 10.5e6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.coherent_spectrum(t, x, 2.5e-6, f_res)


def test_iip3_and_power_helpers():
    assert measure.iip3_from_tones(-30, -40, -100) == pytest.approx(0.0)
    i = measure.norton_peak_for_dbm(0.0, 100.0)
    assert measure.dbm_available_norton(i, 100.0) == pytest.approx(0.0)
    assert measure.sinc(0) == 1.0 and measure.sinc(math.pi) == pytest.approx(0, abs=1e-12)


def test_make_stops_with_a_message_when_the_kit_is_missing():
    p = subprocess.run(["make", "-s", "check-tools", "PDK_ROOT=/nonexistent"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "IHP kit not found at /nonexistent/ihp-sg13g2" in p.stdout + p.stderr


def test_trnoise_records_repeat_from_run_to_run(tmp_path):
    """Fixed seeds: the same trnoise deck gives the same record in two runs (ngspice seeds its
    noise pool from its process id, so each run gets a PID namespace of its own: chirmix.sim).
    A pool outlasting record (5000 samples) whose seed differs still gives another realization."""
    from chirmix import sim
    from chirmix.corners import Condition

    def job(name, seed, n):
        return sim.Job(name, "V1 a 0 trnoise(1 1n 0 0)\nR1 a 0 1k\n",
                       f"setseed {seed}\ntran 1n {n}n\nwrdata out.txt v(a)", Condition(), outputs=("out.txt",))
    a, b, c = sim.run_all([job("tn_a", 5, 5000), job("tn_b", 5, 5000), job("tn_c", 6, 5000)], root=tmp_path)
    va, vb, vc = (r.table("out.txt")["v(a)"] for r in (a, b, c))
    assert len(va) > 5000 and np.array_equal(va, vb), "the same deck and seed gave another record"
    assert not np.array_equal(va, vc), "another seed gave the same record"
    assert 0.5 < np.std(va) < 2.0, np.std(va)
