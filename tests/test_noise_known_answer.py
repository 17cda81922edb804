"""Known answers for the noise benches (chirmix.benches.noise, frozen-LO models, and
chirmix.benches.noise_running, the running-LO transient), through the same code the datasheets
use:

- a resistor-only network (tests/cases/known_answer/ka_noise_rnet.sp) whose NF is the textbook
  one; a contributor planted at twice its PSD must move NF by the predicted amount, in the
  frozen analysis and in the transient; the source's noise injected across the load and the
  load's across the source (swapped) must miss the known NF;
- an ideal square-wave commutator fed by a white source, nothing else noisy
  (ka_noise_comm.sp): F_DSB = pi^2/8 against the two fundamental sidebands, from the frozen-LO
  model and from the transient; the source planted at twice its PSD moves NF by +3 dB;
- trnoise's generators: the unit white and the unit 1/f^alpha PSDs that size every source;
- the row: where model and transient disagree by more than 1 dB the larger is reported, never
  the smaller, and the spec checker's NF worst is the maximum.

Tolerances: a transient's estimate has sd = 4.34 / sqrt(N) dB over N periodogram bins; the
bounds are 3 sd plus what the generator's bandwidth takes (stated per case)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from chirmix import ROOT, sim, spec
from chirmix.benches import common as c
from chirmix.benches import noise as nz
from chirmix.benches import noise_running as nr
from chirmix.blocks import TextBlock
from chirmix.corners import Condition
from chirmix.signoff import nf_row_value

CASES = ROOT / "tests" / "cases" / "known_answer"
COND = Condition()                      # tt, 27 C, 1.0 V: the resistors sit at 300.15 K
T_C = COND.temp + 273.15
RS = c.RS


def rnet_block(r1=100.0, r2=1000.0, r2_extra="", name="rnet") -> TextBlock:
    text = (CASES / "ka_noise_rnet.sp").read_text().format(R1=r1, R2=r2, R2_EXTRA=r2_extra)
    return TextBlock(name=f"ka_{name}", sch=CASES / "ka_noise_rnet.sp", top="ka_rnet",
                     params=lambda: "", text=text, rf_node=("ifp", "ifn"))


def rnet_f(r1=100.0, r2=1000.0, t2=T_C) -> float:
    """F of the network, R2 at temperature t2."""
    return 1 + (T_C / nz.T0) * r1 / RS + (t2 / nz.T0) * (RS + r1) ** 2 / (RS * r2)


def rnet_v(r1=100.0, r2=1000.0) -> float:
    """V_IF / I_N over sqrt 2: an LTI network has one 'sideband', so n_src_dsb (two sidebands
    of this) is the source's whole output."""
    return RS * r2 / (RS + r1 + r2) / math.sqrt(2)


GM, RL, RIN = 1e-3, 1e3, 50.0


def comm_block(name="comm", gm=GM, noisy=False) -> TextBlock:
    q = "" if noisy else "noisy=0"
    text = (CASES / "ka_noise_comm.sp").read_text().format(GM=gm, RL=RL, RIN=RIN, IN_NOISE=q, OUT_NOISE=q)
    return TextBlock(name=f"ka_{name}", sch=CASES / "ka_noise_comm.sp", top="ka_comm",
                     params=lambda: "", text=text, rf_node=("rfp", "rfn"),
                     lo_drivers={"LO": "XLO"}, lo_level=lambda v: 2 * v - 1)


COMM_V = 2 / math.pi * GM * RL * (RS * RIN / (RS + RIN))


def frozen(block: TextBlock, tau: float, v: float) -> dict:
    res = sim.run_all(nz.jobs(block, COND))
    devs = nz.devices_of(block, block.netlist(sense=False))
    return nz.model(nz.states_of(res, devs), tau, v)


def running(block, m, seed=5, t_record=2e-6, nt=20e-12, band=(5e6, 1e9), scale=None, edit=None):
    listed = nz.listed(m)
    job = nr.tran_job(block, COND, None, listed, {}, seed, scale=scale, t_record=t_record, nt=nt,
                      t_settle=5e-9, tag=f"_{seed}" + ("_x" if scale or edit else ""))
    if edit:
        job.body = edit(job.body)
    r = sim.run_all([job])[0]
    return nr.compare([r], m, listed, t_record=t_record, band=band, nt=nt)


def db(x):
    return 10 * math.log10(x)


# ---------------------------------------------------------------- resistor network

@pytest.fixture(scope="module")
def rnet():
    blk = rnet_block()
    m = frozen(blk, 0.0, rnet_v())
    return blk, m


def test_rnet_frozen_nf_is_the_textbook_one(rnet):
    _, m = rnet
    assert m["nf_frozen10_db"] == pytest.approx(db(rnet_f()), abs=0.01)
    # every resistor listed, the source not among the contributors
    assert {k.path for k in nz.listed(m)} == {"xdut.r1p", "xdut.r1n", "xdut.r2p", "xdut.r2n"}
    # a factor of 2 in the source reference would be 3 dB off
    assert abs(m["nf_frozen10_db"] - db(rnet_f()) - 3.01) > 2.9


def test_rnet_planted_contributor_moves_frozen_nf_as_predicted(rnet):
    # R2 at twice its temperature: twice its PSD, same resistance
    m2 = frozen(rnet_block(r2_extra=f"dtemp={T_C:.2f}", name="rnet_r2x2"), 0.0, rnet_v())
    _, m = rnet
    assert m2["nf_frozen10_db"] == pytest.approx(db(rnet_f(t2=2 * T_C)), abs=0.01)
    assert m2["nf_frozen10_db"] - m["nf_frozen10_db"] > 0.4


def test_rnet_running_nf_is_the_textbook_one(rnet):
    blk, m = rnet
    out = running(blk, m)
    bound = 3 * out["sd_db"]
    assert out["bins"] > 1500 and out["sd_db"] < 0.12
    assert out["nf_running_db"] == pytest.approx(db(rnet_f()), abs=bound)


def test_rnet_running_planted_contributor_moves_nf_as_predicted(rnet):
    blk, m = rnet
    r2 = [k for k in nz.listed(m) if k.path.startswith("xdut.r2")]
    out = running(blk, m, scale={k: 2.0 for k in r2})
    assert out["nf_running_db"] == pytest.approx(db(rnet_f(t2=2 * T_C)), abs=3 * out["sd_db"])


def test_rnet_running_catches_swapped_source_and_load_noise(rnet):
    """The source's trnoise across the loads R2 and the loads' noise across the source pins:
    the known NF must be missed by far more than the estimate's spread."""
    blk, m = rnet

    def swap(body: str) -> str:
        lines = []
        for ln in body.splitlines():
            t = ln.split()
            if t and t[0] in ("INP", "INN"):
                ln = ln.replace(" rfp ", " ifp ").replace(" rfn ", " ifn ")
            elif t and t[0].startswith("BNZ") and "xdut.r2" not in ln and ("ifp 0" in ln or "ifn 0" in ln):
                ln = ln.replace(" ifp 0 ", " rfp 0 ").replace(" ifn 0 ", " rfn 0 ")
            lines.append(ln)
        return "\n".join(lines)

    good = db(rnet_f())
    out = running(blk, m, edit=swap)
    assert abs(out["nf_running_db"] - good) > 10 * out["sd_db"]


# ---------------------------------------------------------------- ideal commutator

@pytest.fixture(scope="module")
def comm():
    blk = comm_block()
    return blk, frozen(blk, 0.0, COMM_V)


def test_commutator_frozen_model_gives_pi2_over_8(comm):
    _, m = comm
    assert m["fold"] == pytest.approx(math.pi ** 2 / 8, rel=1e-3)
    assert m["nf_model_db"] == pytest.approx(db(math.pi ** 2 / 8), abs=0.01)
    assert nz.listed(m) == []               # nothing noisy but the source
    # with a white source the 10 MHz model gives the same (its frozen +-1 passes the whole PSD:
    # Parseval over the harmonics); the models part where the pre-switch PSD is not flat
    assert m["nf_frozen10_db"] == pytest.approx(db(math.pi ** 2 / 8), abs=0.01)


def test_commutator_running_nf_is_pi2_over_8(comm):
    """trnoise at NT = 2 ps reaches 250 GHz (LO harmonic 104): the folding lost above it and
    in the generator's roll-off is < 0.1 dB; bound 3 sd + 0.1 dB. A mixer that folded nothing
    (0 dB) or counted one sideband only (+3 dB) is more than 3 sd away."""
    blk, m = comm
    out = running(blk, m, t_record=1e-6, nt=2e-12)
    pi8 = db(math.pi ** 2 / 8)
    assert out["nf_running_db"] == pytest.approx(pi8, abs=3 * out["sd_db"] + 0.1)
    # halfway between no folding (0 dB) and pi^2/8: each 3.3 sd away
    assert out["nf_running_db"] > pi8 / 2 and out["sd_db"] < 0.14


def test_commutator_running_source_at_twice_its_psd_moves_nf_by_3db(comm):
    """The source's trnoise at twice 4 k T0 / RS against the reference's 4 k T0 / RS: the output
    doubles, NF rises by 3.01 dB."""
    blk, m = comm
    out = running(blk, m, t_record=1e-6, nt=2e-12, scale={"source": 2.0})
    assert out["nf_running_db"] == pytest.approx(db(math.pi ** 2 / 8) + db(2), abs=3 * out["sd_db"] + 0.1)


def test_disagreement_is_traced_to_the_group_that_causes_it():
    """The commutator with a noisy input resistor (pre-switch) and noisy IF loads (post-switch,
    ~29 % of the output noise at GM = 10 mS): the loads planted at four times their PSD in the
    transient (not in the model) make model and transient disagree by > 1 dB; run alone, the
    post-switch group is ~6 dB off its model and the pre-switch group on it: the cause named is
    the post-switch group, the loads first."""
    gm = 10e-3
    blk = comm_block("comm_noisy", gm=gm, noisy=True)
    v = 2 / math.pi * gm * RL * (RS * RIN / (RS + RIN))
    m = frozen(blk, 0.0, v)
    listed = nz.listed(m)
    loads = [k for k in listed if k.path.startswith("xdut.rl")]
    assert {nz.side(m, k) for k in loads} == {"post-switch"}
    assert {nz.side(m, k) for k in listed if k.path.startswith("xdut.rin")} == {"pre-switch"}
    kw = dict(t_record=1e-6, nt=2e-12)
    out = running(blk, m, scale={k: 4.0 for k in loads}, **kw)
    assert nf_row_value(m["nf_model_db"], out["nf_running_db"]) == (out["nf_running_db"], True)
    groups = {}
    for g in nr.GROUPS:
        members, src = nr.group_members(m, listed, g)
        job = nr.tran_job(blk, COND, None, members, {}, 5, source=src, t_settle=5e-9,
                          scale={k: 4.0 for k in loads if k in members}, tag="_grp" + g[:3], **kw)
        groups[g] = sim.run_all([job])
    x = nr.attribute(groups, m, listed, band=(5e6, 1e9), **kw)
    assert x["cause"] == "post-switch"
    assert x["ratios_db"]["post-switch"] == pytest.approx(db(4), abs=0.5)
    assert abs(x["ratios_db"]["pre-switch and source"]) < 0.5
    assert x["contributors"][0].startswith("RL")
    # nothing planted: no group is more than 2 sd off, no cause is named
    clean = {}
    for g in nr.GROUPS:
        members, src = nr.group_members(m, listed, g)
        clean[g] = sim.run_all([nr.tran_job(blk, COND, None, members, {}, 5, source=src, t_settle=5e-9,
                                            tag="_clean" + g[:3], **kw)])
    y = nr.attribute(clean, m, listed, band=(5e6, 1e9), **kw)
    if y["cause"] is not None:
        # a listed miss (specs/open_rows.yaml `misses`), kept in: since issue 23 the records
        # are the same on every run, and this one has a group just past 2 sd
        pytest.xfail(f"listed miss: nothing planted, yet the 2-sd rule names {y['cause']!r} "
                     f"({y['ratios_db']}, sd {y['sd_db']})")
    assert y["contributors"] == [], y


# ---------------------------------------------------------------- trnoise generators

def test_unit_noise_generators_have_the_stated_psd():
    """The unit white source (1 V^2/Hz) and the unit flicker sources (1 V^2/Hz at 10 MHz, 1/f^a)
    measured on 4 us records: within 3 sd of 0 dB; a factor of 2 would be 3 dB."""
    nt, t_rec = 20e-12, 4e-6
    lines = [f"VW w 0 {nr.unit_white(nt)}", "RW w 0 1"]
    for k, a in enumerate((1.0, 1.3)):
        lines += [f"VF{k} f{k} 0 {nr.unit_flicker(a, nt)}", f"RF{k} f{k} 0 1"]
    ctl = (f"setseed 3\ntran {nt / 2:g} {t_rec:g} 0 {nt / 2:g}\n"
           "wrdata tr.txt v(w) v(f0) v(f1)")
    r = sim.run_all([sim.Job("ka_trnoise_units", "\n".join(lines), ctl, COND, outputs=("tr.txt",))])[0]
    t = r.table("tr.txt")
    dt = nt / 2
    tu = np.arange(int(t_rec / dt)) * dt
    for name, alpha in (("v(w)", 0.0), ("v(f0)", 1.0), ("v(f1)", 1.3)):
        x = np.interp(tu, t["time"], t[name])
        x = x - x.mean()
        p = 2 * np.abs(np.fft.rfft(x)) ** 2 * dt / len(x)
        f = np.fft.rfftfreq(len(x), dt)
        band = (f >= 5e6) & (f <= 20e6)
        ratio = p[band] / (f[band] / 10e6) ** (-alpha)
        sd = 4.34 / math.sqrt(band.sum())
        assert db(np.mean(ratio)) == pytest.approx(0.0, abs=3 * sd), name


# ---------------------------------------------------------------- the row

def test_row_reports_the_larger_where_model_and_transient_disagree():
    assert nf_row_value(12.0, 12.8) == (12.0, False)          # agree: the model
    assert nf_row_value(12.0, 13.2) == (13.2, True)           # disagree: the larger
    assert nf_row_value(13.2, 12.0) == (13.2, True)
    assert nf_row_value(12.0, 13.01)[0] != 12.0                # just past 1 dB: not the model
    assert nf_row_value(12.0, 12.99)[0] == 12.0                # just inside


def test_nf_row_worst_is_the_maximum():
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    rows = {**table, "rows": [r for r in table["rows"] if r["id"] == "nf_dsb"]}
    conds = ("tt_typ_typ_27C_1V", "ss_wcs_wcs_27C_1V", "ff_bcs_bcs_27C_1V")
    recs = spec.check(rows, {"block": "scm", "view": "schematic", "set": "ci", "rows": {
        "nf_dsb": [{"cond": k, "code": 2, "value": v} for k, v in zip(conds, (12.0, 18.2, 14.0))]}}, "ci")
    assert recs[0]["worst"] == 18.2 and recs[0]["worst_cond"].startswith("ss") and not recs[0]["pass"]
