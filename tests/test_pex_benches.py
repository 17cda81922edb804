"""Post-layout SCM netlist (chirmix.blocks_pex: the extracted core and the block's wiring
outside it, inside the schematic of the rest of the block).  At tt, code 2, -30 dBm single tone: schematic, the planted IF+/IF- short and
the good core's extracted devices alone (R and C stripped) run together; the short must fail LVS
and the postlayout_gain_delta row, the devices alone must reproduce the schematic.  The good
extracted core is held to every row (postlayout_gain_delta included) at tt/ss/ff by the
post-layout CI benches (tests/test_scm_ci_benches.py, through the gate).

Run: .venv/bin/python -m pytest -s tests/test_pex_benches.py   (~2.5 min)
"""
from __future__ import annotations

import re
import time

import pytest

from chirmix import ROOT, sim, spec
from chirmix.blocks import SCM
from chirmix.blocks_pex import scm_pex_block, stripped
from chirmix.benches import gain
from chirmix.corners import Condition

ROW = next(r for r in spec.load_table(ROOT / "specs" / "mixer.yaml")["rows"]
           if r["id"] == "postlayout_gain_delta")
P_DBM = -30.0


def _holds(delta: float) -> bool:
    return ROW["limit"]["min"] <= delta <= ROW["limit"]["max"]


@pytest.fixture(scope="module")
def blocks():
    # its own extraction folder (under build/, where the kit runs may write): the CI bench's
    # post-layout run, another test process under pytest-xdist, extracts the same core into
    # build/pex/
    import chirmix.blocks_pex as bp
    from chirmix import BUILD
    bp.OUT = BUILD / "pex_test"
    t0 = time.monotonic()
    good, short = scm_pex_block(), scm_pex_block(fault="if_short")
    print(f"\nbuild + LVS + extraction of both cores: {time.monotonic() - t0:.0f} s")
    return good, short


@pytest.fixture(scope="module")
def gains(blocks, tmp_path_factory):
    good, short = blocks
    code = SCM.nominal_code
    bare = stripped(good, keep_r=False, c_nets=set())       # devices only
    jobs = [gain.job(b, Condition(), code, P_DBM, two_tone=False) for b in (SCM, short, bare)]
    t0 = time.monotonic()
    r_sch, r_short, r_bare = sim.run_all(jobs, root=tmp_path_factory.mktemp("pex_gain"))
    sch = gain.measure(r_sch, SCM, code, P_DBM, two_tone=False)
    tau = sch["tau_sw_ps"] * 1e-12
    out = {"sch": sch,
           "short": gain.measure(r_short, short, code, P_DBM, two_tone=False, tau_sw=tau),
           "devices_only": gain.measure(r_bare, bare, code, P_DBM, two_tone=False, tau_sw=tau)}
    print(f"\ngain runs (3 in parallel) {time.monotonic() - t0:.0f} s; tt code {code} {P_DBM:g} dBm: "
          + ", ".join(f"CCG {k} {m['ccg_db']:.3f} dB" for k, m in out.items()))
    return out


def test_pex_netlist_has_the_core_instead_of_the_mirrors(blocks):
    good, _ = blocks
    text = good.netlist(sense=False)
    top = re.search(r"^\.subckt scm_mixer .*?^\.ends", text, re.M | re.S).group(0)
    insts = [ln.split()[0] for ln in top.splitlines()[1:] if ln.strip() and not ln.startswith("*")]
    assert not {"XA", "XB", "XC", "XD"} & set(insts), insts
    assert insts.count("XCORE") == 1
    rest = re.search(r"^\.subckt scm_input_rest .*?^\.ends", text, re.M | re.S).group(0)
    assert not re.search(r"^XM(1|S1) ", rest, re.M)
    assert len(re.findall(r"^\.subckt scm_core ", text, re.M)) == 1


def test_extracted_devices_alone_reproduce_the_schematic(gains):
    """The core's extracted devices without R and C: any difference here would be a wiring or
    device-mapping error of the pex netlist, not a parasitic."""
    delta = gains["devices_only"]["ccg_db"] - gains["sch"]["ccg_db"]
    print(f"\ndevices only: delta {delta:+.4f} dB")
    assert abs(delta) < 0.05, delta


def test_good_core_matches_lvs(blocks):
    assert blocks[0].core.lvs.match, blocks[0].core.lvs.summary()[:2000]
    # the core_area row of the post-layout view: the laid-out block's outline, the same figure as
    # the layout view's (docs/ports.md), for the good and the faulted core alike; never the ring
    import chirmix.blocks_pex as bp
    outline = bp.block_layout().area_mm2
    assert abs(blocks[0].area_mm2 - outline) < 1e-9 and abs(blocks[1].area_mm2 - outline) < 1e-9
    assert blocks[0].area_mm2 > blocks[0].core.ring_area_mm2 > 0


def test_if_short_fails_lvs_and_the_gain_row(blocks, gains):
    lvs = blocks[1].core.lvs
    assert not lvs.match and any("IFN,IFP" in r for r in lvs.reasons), lvs.summary()[:2000]
    delta = gains["short"]["ccg_db"] - gains["sch"]["ccg_db"]
    print(f"\nif_short: CCG {gains['short']['ccg_db']:.3f} dB, delta {delta:+.3f} dB")
    assert not _holds(delta), f"planted IF short not caught: delta {delta:+.3f} dB"


def test_static_rf_path_loss_is_the_gate_net_c(blocks, tmp_path_factory):
    """chirmix.rfpath at tt, code 2, LO frozen, on the extracted core alone and with the block's
    wiring outside the core: both lose static gain, and the schematic's loss per fF on G1 and G2
    times each view's gate-net C (gate nets named through the LVS cross-reference) accounts for
    the core view within 0.2 dB (the cause in specs/open_rows.yaml); the wiring adds C on G1."""
    from chirmix import rfpath
    from chirmix.benches import rfpath as bench
    whole, good = blocks[0], scm_pex_block(wiring=False)
    caps, caps_w = rfpath.pex_gate_caps(good), rfpath.pex_gate_caps(whole)
    assert all(caps[n] > 1.0 for n in rfpath.GATE_NETS), caps
    assert caps_w["G1P"] > caps["G1P"] + 1.0 and caps_w["G2_XA"] == caps["G2_XA"], (caps, caps_w)
    code, cond = SCM.nominal_code, Condition()
    jobs = rfpath.sensitivity_jobs(SCM, cond, code) + [bench.job(b, cond, code, tag=f"_{k}")
                                                        for k, b in (("core", good), ("block", whole))]
    sch, g1, g2, core, block = (bench.measure(r) for r in
                                sim.run_all(jobs, root=tmp_path_factory.mktemp("rfpath")))
    *_, predicted = rfpath.predicted_db(sch, g1, g2, caps)
    static, static_w = core["gain_db"] - sch["gain_db"], block["gain_db"] - sch["gain_db"]
    print(f"\nstatic delta core {static:+.3f} dB (predicted {predicted:+.3f}), with the block "
          f"wiring {static_w:+.3f} dB")
    assert static < -0.1 and predicted < -0.1, (static, predicted)
    assert abs(static - predicted) < 0.2, (static, predicted)
    assert static_w < static - 0.1, (static_w, static)
