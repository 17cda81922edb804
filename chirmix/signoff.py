"""Run every bench of a block over a condition set, hold the results to the table, write the
datasheet.

    python -m chirmix.signoff --block scm --set ci        # CI short form
    python -m chirmix.signoff --block scm --set signoff   # all corners, temperatures, 40-run MC

Exit 0 if every row passes, 1 if a row fails, 2 on an error (a failed or non-converged run is an
error, never a skip)."""
import argparse
import json
import math
import sys
import time
from pathlib import Path


from . import ROOT, BUILD, sim, spec
from .blocks import BLOCKS, Block
from .corners import Condition, process, load_sets
from .benches import gain, noise, offset, dcop
from .measure import db20

TABLE = ROOT / "specs" / "mixer.yaml"
P_TWO_TONE = -20.0      # per tone: CCG and IIP3 (IM3 well above the numerical floor)
P_SMALL = -30.0         # single tone: trim sweep, feedthrough reference, NF transfer
P_COMPRESSION = (-30.0, -20.0, -15.0, -10.0, -5.0, 0.0)
SUPPLY_SWEEP = (0.9, 1.0, 1.1, 1.2)
# CI short forms: the sagged rail only, and whether compression stays under 1 dB at 0 dBm
SUPPLY_SWEEP_CI = (0.9, 1.0)
P_COMPRESSION_CI = (-30.0, 0.0)


def codes_at(block: Block, cd: Condition, full: bool) -> list[int]:
    """Trim codes with a transient gain run. CI short form: every code at typical; the two end
    codes and the nominal one at the extreme corners, where monotonicity comes from the DC
    mirror ratios instead (one op per code)."""
    codes = list(block.codes)
    if full or cd.mos == "tt":
        return codes
    return sorted({codes[0], block.nominal_code, codes[-1]})


def conditions(set_name: str) -> tuple[list[Condition], int]:
    sets = load_sets(ROOT / "specs" / "conditions.yaml")
    table = spec.load_table(TABLE)
    runs = table["conditions"]["mc_runs_ci" if set_name == "ci" else "mc_runs_signoff"]
    return sets[set_name], runs


class Plan:
    """Jobs keyed by what they measure, so results can be looked up after a parallel run."""

    def __init__(self):
        self.jobs: list[sim.Job] = []
        self.keys: list[tuple] = []

    def add(self, key: tuple, job: sim.Job):
        self.keys.append(key)
        self.jobs.append(job)

    def run(self, label: str) -> dict:
        print(f"== {label}: {len(self.jobs)} ngspice runs on {sim.default_jobs()} cores", flush=True)
        res = sim.run_all(self.jobs)
        return dict(zip(self.keys, res))


def run_block(block: Block, set_name: str) -> tuple[dict, dict]:
    conds, mc_runs = conditions(set_name)
    nom = block.nominal_code
    codes = list(block.codes)
    seeds = list(range(1, mc_runs + 1))
    tt = process("tt")
    full = set_name == "signoff"

    p = Plan()
    for cd in conds:
        p.add(("two", cd), gain.job(block, cd, nom, P_TWO_TONE, two_tone=True))
        for code in codes_at(block, cd, full):
            p.add(("one", cd, code), gain.job(block, cd, code, P_SMALL, two_tone=False))
        if not full and cd.mos != "tt":
            p.add(("ratio", cd), dcop.ratio_job(block, cd))
        for j in noise.jobs(block, cd, nom):
            p.add(("noise", cd, j.name), j)
        for st in ("lo_high", "lo_low"):
            p.add(("dcop", cd, st), dcop.job(block, cd, codes[-1], st))
        p.add(("off0", cd, None), offset.tran_job(block, cd, nom, 0))
        p.add(("dac", cd, None), offset.dac_sweep_job(block, cd, nom))
    for s in seeds:
        mc = tt.with_(seed=s)
        p.add(("one_mc", s, nom), gain.job(block, mc, nom, P_SMALL, two_tone=False))
        if full:
            for code in codes:
                if code != nom:
                    p.add(("one_mc", s, code), gain.job(block, mc, code, P_SMALL, two_tone=False))
        else:
            p.add(("ratio_mc", s), dcop.ratio_job(block, mc))
        p.add(("off0", tt, s), offset.tran_job(block, mc, nom, 0))
        p.add(("dac", tt, s), offset.dac_sweep_job(block, mc, nom))
    # CI short form: one noise seed (the cross-check's spread grows; signoff pools all seeds)
    for j in noise.trnoise_jobs(block, tt, nom, noise.TRN_SEEDS if full else noise.TRN_SEEDS[:1]):
        p.add(("trn", j.name), j)
    for v in (SUPPLY_SWEEP if full else SUPPLY_SWEEP_CI):
        if v != 1.0:
            p.add(("supply", v), gain.job(block, tt.with_(vdd=v), nom, P_SMALL, two_tone=False))
    for pin in (P_COMPRESSION if full else P_COMPRESSION_CI):
        if pin != P_SMALL:
            p.add(("comp", pin), gain.job(block, tt, nom, pin, two_tone=False))
    t0 = time.time()
    r = p.run(f"{block.name} {set_name} benches")

    # offset calibration: best code from the DC sweep, verified by a transient at that code
    cal = {}
    p2 = Plan()
    for key in [k for k in r if k[0] == "off0"]:
        _, cd, s = key
        vos0 = offset.tran_measure(r[key])["vos_mv"]
        best, lsb = offset.best_code(r[("dac", cd, s)], vos0)
        cal[(cd, s)] = {"vos0_mv": vos0, "code": best, "lsb_mv": lsb}
        run_cond = cd.with_(seed=s) if s else cd
        p2.add((cd, s), offset.tran_job(block, run_cond, nom, best, tag="_cal"))
    r2 = p2.run(f"{block.name} offset calibration")
    for k, res in r2.items():
        cal[k]["vos_cal_mv"] = offset.tran_measure(res)["vos_mv"]
    wall = time.time() - t0
    return collect(block, set_name, r, cal, conds, seeds), {"wall_s": wall, "runs": len(p.jobs) + len(p2.jobs)}


def collect(block, set_name, r, cal, conds, seeds) -> dict:
    nom = block.nominal_code
    rows = {k: [] for k in ("if_frequency", "core_current", "gain_error", "trim_monotonic", "iip3",
                            "nf_dsb", "lo_if_feedthrough", "offset_cal")}
    extra = {"per_code": {}, "two_tone": {}, "nf": {}, "dcop": {}, "supply": {}, "compression": {},
             "offset": {}, "mc_gain": []}

    def add(row, cond, value, code=None):
        rows[row].append({"cond": cond.name, "code": code, "value": float(value)})

    for cd in conds:
        two = gain.measure(r[("two", cd)], block, nom, P_TWO_TONE, two_tone=True)
        extra["two_tone"][cd.name] = two
        add("if_frequency", cd, two["if_frequency"], nom)
        add("iip3", cd, two["iip3"], nom)
        per = {code: gain.measure(r[("one", cd, code)], block, code, P_SMALL, two_tone=False)
               for code in block.codes if ("one", cd, code) in r}
        extra["per_code"][cd.name] = per
        for code, m in per.items():
            add("gain_error", cd, m["gain_error"], code)
            add("core_current", cd, m["idd_ma"], code)
        add("lo_if_feedthrough", cd, per[nom]["lo_if_feedthrough"], nom)
        if ("ratio", cd) in r:
            ratios = dcop.ratios(r[("ratio", cd)], block)
            add("trim_monotonic", cd, min_step_db([db20(x) for x in ratios]))
        else:
            add("trim_monotonic", cd, min_step_db([per[c]["ccg_db"] for c in block.codes]))
        nres = [r[k] for k in r if k[0] == "noise" and k[1] == cd]
        n_out = noise.output_psd(nres, per[nom]["tau_sw_ps"] * 1e-12)
        nf = noise.nf_dsb(n_out, per[nom]["v_if_per_in"])
        extra["nf"][cd.name] = {"nf_db": nf, "n_out": n_out}
        add("nf_dsb", cd, nf, nom)
        extra["dcop"][cd.name] = {st: dcop.measure(r[("dcop", cd, st)], block) for st in ("lo_high", "lo_low")}
    tt = process("tt")
    for s in seeds:
        mc = tt.with_(seed=s)
        m = gain.measure(r[("one_mc", s, nom)], block, nom, P_SMALL, two_tone=False)
        extra["mc_gain"].append(m)
        add("gain_error", mc, m["gain_error"], nom)
        add("lo_if_feedthrough", mc, m["lo_if_feedthrough"], nom)
        if ("ratio_mc", s) in r:
            ratios = dcop.ratios(r[("ratio_mc", s)], block)
            add("trim_monotonic", mc, min_step_db([db20(x) for x in ratios]))
        else:
            ccg = []
            for code in block.codes:
                mm = m if code == nom else gain.measure(r[("one_mc", s, code)], block, code, P_SMALL, two_tone=False)
                if code != nom:
                    add("gain_error", mc, mm["gain_error"], code)
                ccg.append(mm["ccg_db"])
            add("trim_monotonic", mc, min_step_db(ccg))
    # trnoise cross-check of the noise model at the nominal condition
    n_tr = noise.trnoise_psd([r[k] for k in r if k[0] == "trn"])
    pc, nf0 = extra["per_code"][tt.name][nom], extra["nf"][tt.name]
    n_src = noise.n_src_dsb(pc["v_if_per_in"])
    extra["nf_cross"] = {"cond": tt.name, "nf_frozen_db": nf0["nf_db"],
                         "nf_tran_db": noise.nf_tran(nf0["n_out"], n_tr, pc["v_if_per_in"]),
                         "source_folding_db": 10 * math.log10(n_tr / n_src)}
    for (cd, s), c in cal.items():
        cond = cd.with_(seed=s) if s else cd
        extra["offset"][cond.name] = c
        add("offset_cal", cond, abs(c["vos_cal_mv"]) / c["lsb_mv"], nom)
    for key in r:
        if key[0] == "supply":
            extra["supply"][key[1]] = gain.measure(r[key], block, nom, P_SMALL, two_tone=False)
        if key[0] == "comp":
            extra["compression"][key[1]] = gain.measure(r[key], block, nom, key[1], two_tone=False)
    extra["supply"][1.0] = extra["per_code"][tt.name][nom]
    extra["compression"][P_SMALL] = extra["per_code"][tt.name][nom]
    extra["p1db_dbm"] = p1db(extra["compression"])
    return {"block": block.name, "view": "schematic", "set": set_name, "rows": rows, "extra": extra}


def min_step_db(ccg_db: list[float]) -> float:
    """Smallest rise between adjacent codes (negative = not monotonic)."""
    return float(min(b - a for a, b in zip(ccg_db, ccg_db[1:])))


def p1db(comp: dict) -> float | None:
    pts = sorted(comp.items())
    g0 = pts[0][1]["ccg_db"]
    for (p_a, a), (p_b, b) in zip(pts, pts[1:]):
        da, db_ = a["ccg_db"] - g0, b["ccg_db"] - g0
        if da > -1.0 >= db_:
            return p_a + (p_b - p_a) * (-1.0 - da) / (db_ - da)
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="scm", choices=sorted(BLOCKS))
    ap.add_argument("--set", default="ci", choices=("ci", "signoff"))
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the datasheet from build/results without simulating")
    a = ap.parse_args(argv)
    block = BLOCKS[a.block]
    # the committed datasheet is the signoff one; the CI short form writes under build/
    out = a.out or (ROOT / "reports" if a.set == "signoff" else BUILD / "reports") / block.name
    res_path = BUILD / "results" / f"{block.name}_schematic_{a.set}.json"
    try:
        if a.report_only:   # datasheet again from the last run's results (no simulation)
            results = json.loads(res_path.read_text())
            stats = results["stats"]
        else:
            results, stats = run_block(block, a.set)
            results["stats"] = stats
            res_path.parent.mkdir(parents=True, exist_ok=True)
            res_path.write_text(json.dumps(results, indent=1, default=float))
        table = spec.load_table(TABLE)
        records = spec.check(table, {k: results[k] for k in ("block", "view", "set", "rows")}, a.set)
    except (sim.SimError, spec.SpecError, ValueError, OSError, KeyError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    from . import datasheet
    layout = None
    if a.set == "signoff":
        try:
            layout = layout_records(block, table, a.set)
        except (OSError, KeyError, spec.SpecError) as e:
            print(f"ERROR: layout results: {e}", file=sys.stderr)
            return 2
        records_all = records + layout[0]
    else:
        records_all = records
    datasheet.write(block, table, records, results, stats, out, layout=layout)
    print(spec.format_check(records_all))
    return 0 if all(rec["pass"] for rec in records_all) else 1


LAYOUT_SUMMARY = BUILD / "layout" / "{block}_block" / "summary.json"


def layout_records(block: Block, table: dict, set_name: str) -> tuple[list, dict]:
    """The layout view of a block: the table rows measured on the layout (core area), held to
    the table, plus DRC/LVS from the layout sign-off (python -m chirmix.layout.<block>_block).
    A DRC error or an LVS mismatch fails the sign-off like a failing row."""
    lsum = json.loads(Path(str(LAYOUT_SUMMARY).format(block=block.name)).read_text())
    res = {"block": block.name, "view": "layout", "set": set_name,
           "rows": {"core_area": [{"cond": spec.LAYOUT, "code": None, "value": lsum["core_area_mm2"]}]}}
    # only the rows measured on the drawn layout itself (the others need a simulation: pex view)
    drawn = {**table, "rows": [r for r in table["rows"] if r["id"] in res["rows"]]}
    recs = spec.check(drawn, res, set_name)
    recs.append({"id": "drc_lvs", "unit": "", "brief_figure": "DRC and LVS clean (kit decks)",
                 "limit": "0 errors, match", "typ": float(lsum["drc_errors"]),
                 "worst": float(lsum["drc_errors"]), "worst_cond": "layout", "margin": 0.0,
                 "pass": lsum["drc_errors"] == 0 and lsum["lvs_match"], "min": None, "max": None,
                 "failures": []})
    return recs, lsum


if __name__ == "__main__":
    sys.exit(main())
