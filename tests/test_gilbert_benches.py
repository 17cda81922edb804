"""Gilbert cell benches at schematic level, run by the SCM's harness with the block as a
parameter: the planted transconductor fault is caught by the table, the harness edits leave the
DC state intact, and the CI short form meets the table or is a listed open row."""
from chirmix import sim, spec, ROOT
from chirmix.blocks import GILBERT
from chirmix.benches import gain, dcop
from chirmix.corners import Condition
from ci_steps import bench_then_gate

TABLE = spec.load_table(ROOT / "specs" / "mixer.yaml")
ROW = {r["id"]: r for r in TABLE["rows"]}


def test_planted_fault_edits_only_one_transconductor():
    good = GILBERT.netlist(sense=False)
    bad = GILBERT.netlist(sense=False, fault="gm_half")
    diff = [(a, b) for a, b in zip(good.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMGNP ") and "w={WGN/2}" in diff[0][1]


def test_half_width_transconductor_fails_the_table(tmp_path):
    """CCG is the IF current over the quad's tail current (docs/ports.md), so a weak
    transconductor lowers both and the gain row cannot see it; the unbalanced tails let the LO
    through, which the feedthrough row catches. Both figures are printed."""
    jobs = [gain.job(GILBERT, Condition(), None, -30.0, two_tone=False, fault=f) for f in (None, "gm_half")]
    good, bad = (gain.measure(r, GILBERT, None, -30.0, two_tone=False)
                 for r in sim.run_all(jobs, root=tmp_path))
    print(f"\ngood: gain error {good['gain_error']:+.2f} dB, feedthrough {good['lo_if_feedthrough']:.1f} dBc; "
          f"gm_half: gain error {bad['gain_error']:+.2f} dB, feedthrough {bad['lo_if_feedthrough']:.1f} dBc")
    lim = ROW["lo_if_feedthrough"]["limit"]["max"]
    assert good["lo_if_feedthrough"] <= lim
    assert bad["lo_if_feedthrough"] > lim, "planted transconductor fault not caught"


def test_every_device_meant_to_be_saturated_is_saturated_at_tt(tmp_path):
    (r,) = sim.run_all([dcop.job(GILBERT, Condition(), None, "lo_high")], root=tmp_path)
    held = [d for d in dcop.measure(r, GILBERT) if d["held"]]
    assert len(held) >= 12
    bad = [(d["device"], round(d["margin"], 3)) for d in held if d["margin"] < 0]
    assert not bad, f"devices out of saturation: {bad}"


def _bench_then_gate(view: str):
    bench_then_gate("gilbert", view)


def test_gilbert_ci_benches_meet_the_table_or_are_listed_open():
    _bench_then_gate("schematic")


def test_gilbert_postlayout_ci_benches_meet_the_table_or_are_listed_open():
    """The extracted core rows inside the schematic rest (chirmix.blocks_pex_gilbert), against
    the schematic results of the test above; postlayout_gain_delta is held here."""
    _bench_then_gate("pex")


def test_extracted_rows_alone_reproduce_the_schematic(tmp_path):
    """The three extracted core rows without their R and C: any difference would be a wiring or
    device-mapping error of the post-layout netlist, not a parasitic."""
    from chirmix.blocks_pex import stripped
    from chirmix.blocks_pex_gilbert import gilbert_pex_block
    bare = stripped(gilbert_pex_block(), keep_r=False, c_nets=set())
    jobs = [gain.job(b, Condition(), None, -30.0, two_tone=False) for b in (GILBERT, bare)]
    sch, dev = sim.run_all(jobs, root=tmp_path)
    s = gain.measure(sch, GILBERT, None, -30.0, two_tone=False)
    d = gain.measure(dev, bare, None, -30.0, two_tone=False, tau_sw=s["tau_sw_ps"] * 1e-12)
    print(f"\nschematic CCG {s['ccg_db']:.3f} dB, extracted devices alone {d['ccg_db']:.3f} dB")
    assert abs(d["ccg_db"] - s["ccg_db"]) < 0.05
