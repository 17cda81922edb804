"""Known-answer benches: an ideal double-balanced commutator (tests/cases/known_answer/
ka_mixer.sp: behavioural sources, a trapezoidal LO of known edges) pushed through the same gain
bench and measurement code the datasheets use (chirmix.benches.gain), and a cubic in front of
it with an analytic IIP3. Each planted measurement error must be seen: a factor of 2 (half-gain
copy), a swapped IF+/IF- (wiring, and outputs relabelled), a swapped LO/LOB, rising taken for
falling, a min reported for a max."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from chirmix import ROOT, sim, spec
from chirmix.benches import common as c
from chirmix.benches import gain
from chirmix.benches.switching import Switch, SwitchCell, Switching
from chirmix.blocks import TextBlock
from chirmix.corners import Condition
from chirmix.measure import MeasureError, db20, norton_peak_for_dbm

TEMPLATE = ROOT / "tests" / "cases" / "known_answer" / "ka_mixer.sp"
IF_BRANCHES = (("XA", "OUT", +1), ("XC", "OUT", +1), ("XB", "OUT", -1), ("XD", "OUT", -1))


def ka_block(name: str, a=1.0, tr=60e-12, tf=60e-12, k3=0.0, rin=1e-3, cin=1e-18,
             swap_lo=False, swap_if=False, relabel_if=False) -> TextBlock:
    """The known-answer mixer. swap_lo: the gates of A/D and B/C exchanged; swap_if: A and C
    wired to IF- (the block description unchanged); relabel_if: the same wiring and the block
    description following it (a consistent swap of the outputs)."""
    per = 1 / c.F_LO
    text = TEMPLATE.read_text().format(
        A=a, K3=k3, RIN=rin, CIN=cin, TD=per - tr / 2, TR=tr, TF=tf, PW=per / 2 - tr / 2 - tf / 2,
        PER=per, GATE_A="GB" if swap_lo else "GA", GATE_B="GA" if swap_lo else "GB",
        IF_A="IFN" if swap_if or relabel_if else "IFP", IF_B="IFP" if swap_if or relabel_if else "IFN")
    branches = tuple((i, p, -s) for i, p, s in IF_BRANCHES) if relabel_if else IF_BRANCHES
    return TextBlock(
        name=f"ka_{name}", sch=TEMPLATE, top="ka_mixer", params=lambda: "", text=text,
        if_branches=branches, tau_branches=("XA", "XB"),
        # one gate for the edge (GB = 1 - GA: its rise is GA's fall, so a pair would mix them)
        switching=Switching(gates=(("xdut.ga", None),),
                            switches=(Switch("xdut.ga", "ifp"), Switch("xdut.gb", "ifn")),
                            cell=SwitchCell("ka_mirror", {"gate": "G", "drain": "OUT"}, high=("IN",))),
        rf_node=("xdut.np", "xdut.nn"))


def sinc(x):
    return math.sin(x) / x


def ccg_expected_db(a, tr, tf, rin=1e-3, cin=1e-18):
    """2a/pi times the trapezoid's fundamental (mean of the rise and fall sincs), times the
    input divider RIN || CIN."""
    w = 2 * math.pi * c.F_RF1
    k = 2 * a / math.pi * (sinc(math.pi * c.F_LO * tr) + sinc(math.pi * c.F_LO * tf)) / 2
    return db20(k / abs(1 + 1j * w * rin * cin))


CASES = {
    "good": {},
    "asym": {"tr": 40e-12, "tf": 80e-12},
    "half": {"a": 0.5},
    "swap_lo": {"swap_lo": True},
    "relabel_if": {"relabel_if": True},
    "rc": {"rin": 100.0, "cin": 0.5e-12},
}
K3 = 4 / (3 * (norton_peak_for_dbm(5.0, 2 * c.RS) * 1e3) ** 2)    # IIP3 +5 dBm (u in mA)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    blocks = {k: ka_block(k, **kw) for k, kw in CASES.items()}
    jobs = [gain.job(b, Condition(), None, -30.0, two_tone=False) for b in blocks.values()]
    cubic = ka_block("cubic", k3=K3)
    jobs += [gain.job(cubic, Condition(), None, p, two_tone=True) for p in (-20.0, -30.0)]
    jobs += [gain.job(ka_block("swap_if", swap_if=True), Condition(), None, -30.0, two_tone=False)]
    res = sim.run_all(jobs, root=tmp_path_factory.mktemp("known_answer"))
    out = {k: (blocks[k], r) for k, r in zip(blocks, res)}
    out["cubic_hi"], out["cubic_lo"], out["swap_if"] = (cubic, res[-3]), (cubic, res[-2]), (None, res[-1])
    return out


def _m(runs, key, two=False, p=-30.0):
    blk, r = runs[key]
    return gain.measure(r, blk, None, p, two_tone=two)


def test_gate_edge_tau_is_the_trapezoid_edge_and_ccg_its_fundamental(runs):
    m = _m(runs, "good")
    print(f"\ngood: tau {m['tau_sw_ps']:.2f} ps (rise {m['tau_gate_rise_ps']:.2f}, fall "
          f"{m['tau_gate_fall_ps']:.2f}), conduction {m['tau_cond_ps']:.2f} ps, CCG {m['ccg_db']:.3f} dB "
          f"(expected {ccg_expected_db(1, 60e-12, 60e-12):.3f}), gain error {m['gain_error']:+.3f} dB, "
          f"conversion phase {m['conv_phase_deg']:+.1f} deg")
    assert m["tau_sw_ps"] == pytest.approx(60.0, rel=0.05)
    assert m["tau_cond_ps"] == pytest.approx(60.0, rel=0.05)
    assert abs(m["ccg_db"] - ccg_expected_db(1, 60e-12, 60e-12)) < 0.05
    assert abs(m["gain_error"]) < 0.05
    assert abs(m["conv_phase_deg"]) < 10.0           # IF in phase with RF - LO


def test_rising_and_falling_edges_are_told_apart(runs):
    m = _m(runs, "asym")
    print(f"\nasym: rise {m['tau_gate_rise_ps']:.2f} ps, fall {m['tau_gate_fall_ps']:.2f} ps, conduction "
          f"rise {m['tau_cond_rise_ps']:.2f}, fall {m['tau_cond_fall_ps']:.2f}, CCG {m['ccg_db']:.3f} "
          f"(expected {ccg_expected_db(1, 40e-12, 80e-12):.3f})")
    assert m["tau_gate_rise_ps"] == pytest.approx(40.0, rel=0.05)
    assert m["tau_gate_fall_ps"] == pytest.approx(80.0, rel=0.05)
    assert m["tau_cond_rise_ps"] == pytest.approx(40.0, rel=0.05)
    assert m["tau_cond_fall_ps"] == pytest.approx(80.0, rel=0.05)
    assert abs(m["ccg_db"] - ccg_expected_db(1, 40e-12, 80e-12)) < 0.05


def test_a_half_gain_copy_is_seen_and_fails_the_gain_row(runs):
    good, half = _m(runs, "good"), _m(runs, "half")
    row = next(r for r in spec.load_table(ROOT / "specs" / "mixer.yaml")["rows"] if r["id"] == "gain_error")
    print(f"\nhalf: CCG {half['ccg_db']:.3f} dB against {good['ccg_db']:.3f}, gain error {half['gain_error']:+.2f} dB")
    assert half["ccg_db"] - good["ccg_db"] == pytest.approx(-6.02, abs=0.05)
    assert not row["limit"]["min"] <= half["gain_error"] <= row["limit"]["max"]


def test_a_swapped_lo_or_relabelled_if_flips_the_conversion_phase(runs):
    for key in ("swap_lo", "relabel_if"):
        m = _m(runs, key)
        print(f"\n{key}: conversion phase {m['conv_phase_deg']:+.1f} deg, CCG {m['ccg_db']:.3f} dB")
        assert abs(abs(m["conv_phase_deg"]) - 180.0) < 10.0, key
        assert abs(m["ccg_db"] - ccg_expected_db(1, 60e-12, 60e-12)) < 0.05


def test_if_wired_against_its_sense_is_an_error(runs):
    """IF+ and IF- swapped in the wiring while the block still names A and C the IF+ branches:
    the sensed IF current and the IF voltage disagree in sign, and the bench refuses the run."""
    with pytest.raises(MeasureError, match="wrong sense"):
        gain.measure(runs["swap_if"][1], ka_block("good"), None, -30.0, two_tone=False)


def test_input_impedance_pole_transducer_and_voltage_gain(runs):
    m = _m(runs, "rc")
    rin, cin = 100.0, 0.5e-12
    w = 2 * math.pi * c.F_RF1
    z = rin / (1 + 1j * w * rin * cin)
    ccg_pin = ccg_expected_db(1, 60e-12, 60e-12, rin, cin)
    gt = ccg_pin + db20(abs(c.RS / (c.RS + z)))
    gv = ccg_pin + db20(1e3 / abs(z))              # 1 kohm loads: |V_IF| = 1 kohm |I_IF|
    s11 = db20(abs((z - c.RS) / (z + c.RS)))
    print(f"\nrc: Z_in {m['zin_re']:.2f}{m['zin_im']:+.2f}j (expected {z:.2f}), pole {m['pole_ghz']:.3f} GHz "
          f"(expected {1 / (2 * math.pi * rin * cin) / 1e9:.3f}), CCG pin {m['ccg_pin_db']:.3f} ({ccg_pin:.3f}), "
          f"transducer {m['gt_db']:.3f} ({gt:.3f}), voltage {m['gv_db']:.3f} ({gv:.3f}), S11 {m['s11_db']:.3f} ({s11:.3f})")
    assert m["zin_re"] == pytest.approx(z.real, rel=0.01) and m["zin_im"] == pytest.approx(z.imag, rel=0.01)
    assert m["pole_ghz"] == pytest.approx(1 / (2 * math.pi * rin * cin) / 1e9, rel=0.01)
    assert m["node_c_ff"] == pytest.approx(500.0, rel=0.01) and m["node_g_ms"] == pytest.approx(10.0, rel=0.01)
    for key, want in (("ccg_pin_db", ccg_pin), ("gt_db", gt), ("gv_db", gv), ("s11_db", s11)):
        assert abs(m[key] - want) < 0.05, (key, m[key], want)
    # the row's CCG of a block whose RF current is its pin current is the per-pin CCG
    assert m["ccg_db"] == pytest.approx(m["ccg_pin_db"], abs=1e-9)


def test_cubic_gives_its_analytic_iip3_from_two_levels(runs):
    hi, lo = _m(runs, "cubic_hi", True, -20.0), _m(runs, "cubic_lo", True, -30.0)
    ip3 = gain.iip3_two_levels(hi, lo)
    print(f"\ncubic: IIP3 {ip3['iip3']:.3f} dBm at -30, {ip3['iip3_hi']:.3f} at -20 (analytic +5.000), "
          f"IM3 slope {ip3['im3_slope']:.3f}")
    assert abs(ip3["iip3"] - 5.0) < 0.2 and abs(ip3["iip3_hi"] - 5.0) < 0.2
    assert abs(ip3["im3_slope"] - 3.0) < 0.05
    # swapped levels (the higher reported as the lower) give a negative slope: refused
    with pytest.raises(ValueError):
        gain.iip3_two_levels(lo, hi)


def test_iip3_slope_gate_just_past_its_limits():
    base = {"i_if_ua": 100.0, "im3_dbc": -40.0, "iip3": 0.0, "p_dbm": -20.0}
    for slope, ok in ((3.19, True), (2.81, True), (3.21, False), (2.79, False)):
        # IM3 (absolute) falls by `slope` dB per dB, the fundamental by 1
        lo = {"i_if_ua": 100.0 / 10 ** 0.5, "p_dbm": -30.0, "iip3": 0.0,
              "im3_dbc": -40.0 - 10 * (slope - 1)}
        if ok:
            assert gain.iip3_two_levels(base, lo)["im3_slope"] == pytest.approx(slope)
        else:
            with pytest.raises(MeasureError, match="slope"):
                gain.iip3_two_levels(base, lo)


def test_worst_of_a_max_row_is_its_maximum_and_of_a_min_row_its_minimum():
    table = spec.load_table(ROOT / "specs" / "mixer.yaml")
    res = {"block": "scm", "view": "schematic", "set": "ci", "rows": {}}
    conds = ["tt_typ_typ_27C_1V", "ss_wcs_wcs_27C_1V", "ff_bcs_bcs_27C_1V"]
    recs = spec.check({**table, "rows": [r for r in table["rows"] if r["id"] in ("iip3", "nf_dsb")]},
                      {**res, "rows": {"iip3": [{"cond": k, "code": 2, "value": v} for k, v in zip(conds, (3.0, 1.0, 5.0))],
                                       "nf_dsb": [{"cond": k, "code": 2, "value": v} for k, v in zip(conds, (12.0, 16.0, 14.0))]}})
    by = {r["id"]: r for r in recs}
    assert by["iip3"]["worst"] == 1.0 and by["iip3"]["worst_cond"].startswith("ss")
    assert by["nf_dsb"]["worst"] == 16.0 and by["nf_dsb"]["worst_cond"].startswith("ss")


def test_an_invalid_iip3_slope_may_fail_the_row_but_never_pass_it():
    from chirmix.corners import process
    from chirmix.signoff import iip3_row_value
    bad = {"iip3": -7.9, "iip3_hi": -5.8, "im3_slope": 2.27, "valid": False}
    assert iip3_row_value(bad, process("ss")) == -7.9
    assert iip3_row_value({**bad, "iip3": 0.3, "iip3_hi": 0.9, "valid": True}, process("ss")) == 0.3
    with pytest.raises(MeasureError, match="would pass"):
        iip3_row_value({**bad, "iip3": 0.5, "iip3_hi": 1.2}, process("ss"))
