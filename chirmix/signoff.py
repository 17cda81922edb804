"""Run every bench of a block over a condition set, hold the results to the table, write the
datasheet.

    python -m chirmix.signoff --block scm --set ci        # CI short form
    python -m chirmix.signoff --block scm --set signoff   # all corners, temperatures, 40-run MC

Exit 0 if every row passes; 1 if a row fails (or klayout-pex, asked for, is unavailable: an open
item); 2 on any error: an exception of any kind, a failed or non-converged run, a second run on
the same results file. A crash is never a failing row.

Each run prints its id ("signoff run id: ...") and writes it into its results file, which is
removed when the run starts and written whole (atomically) at its end; python -m chirmix.gate
--run-id judges only the results of that run."""
import argparse
import contextlib
import fcntl
import json
import math
import os
import sys
import time
import uuid
from pathlib import Path


from . import ROOT, BUILD, sim, spec, provenance, run_entry
from .blocks import BLOCKS, PEX_VARIANTS, Block
from .corners import Condition, process, load_sets
from .benches import gain, noise, noise_running, offset, dcop
from .measure import db20, MeasureError

TABLE = ROOT / "specs" / "mixer.yaml"
P_TWO_TONE = -20.0      # per tone: the higher IIP3 level (IM3 ~40 dB under the tones)
P_SMALL = -30.0         # the lower IIP3 level (two tones) and the nominal code's CCG, feedthrough
                        # reference and NF transfer; single tone: the other codes, MC, sweeps
P_COMPRESSION = (-30.0, -20.0, -15.0, -10.0, -5.0, 0.0)
SUPPLY_SWEEP = (0.9, 1.0, 1.1, 1.2)
# CI short forms: the sagged rail only, and whether compression stays under 1 dB at 0 dBm
SUPPLY_SWEEP_CI = (0.9, 1.0)
P_COMPRESSION_CI = (-30.0, 0.0)


def codes_at(block: Block, cd: Condition, full: bool, pex: bool = False) -> list[int]:
    """Trim codes with a transient gain run at `cd`: a corner condition, or a Monte Carlo run
    when cd carries a seed. The lists are specs/conditions.yaml trim_codes of the set (full:
    signoff, else ci) and view, read through chirmix.spec.codes_required, the function the
    specification check requires them with, so the runs and the check cannot diverge. CI short
    form (CI time on two cores): the two end codes and the nominal one at every corner,
    monotonicity from the DC mirror ratios (one op per code, every code); post-layout CI short
    form: the nominal code, with the DC ratios. Signoff runs every code in transient. (The
    nominal code's run is the low-level two-tone run, which also gives the second IIP3 level.)
    A block without a trim code runs its one code (None)."""
    if not block.code_pins:
        return list(block.codes)
    codes = spec.codes_required(spec.load_table(TABLE), "signoff" if full else "ci",
                                "pex" if pex else "schematic", mc=cd.mc)
    unknown = [c for c in codes if c not in block.codes]
    if unknown:
        raise ValueError(f"specs/conditions.yaml lists trim code(s) {unknown} that {block.name} "
                         f"does not have (its codes: {list(block.codes)})")
    return codes


def conditions(set_name: str, view: str = "schematic") -> tuple[list[Condition], int]:
    sets = load_sets(ROOT / "specs" / "conditions.yaml")
    table = spec.load_table(TABLE)
    return sets[set_name], spec.mc_runs_needed(table, set_name, view)


LONG = ("ntran", "two")   # plan keys of the longest runs (running-LO noise, two-tone)
# running-LO noise transients per condition: their seeds (fixed); each adds 79 periodogram bins
# (chirmix.benches.noise_running: 400 ns over 5-200 MHz)
NOISE_SEEDS = {"ci": (11,), "signoff": (11, 12)}
NF_AGREE_DB = 1.0       # frozen-LO model and running-LO transient: within this, the model is reported


class Plan:
    """Jobs keyed by what they measure, so results can be looked up after a parallel run."""

    def __init__(self):
        self.jobs: list[sim.Job] = []
        self.keys: list[tuple] = []

    def add(self, key: tuple, job: sim.Job, first: bool = False):
        """first: a long job, queued ahead so it does not run alone at the end on few cores."""
        i = sum(1 for k in self.keys if k[0] in LONG) if first else len(self.keys)
        self.keys.insert(i, key)
        self.jobs.insert(i, job)

    def run(self, label: str) -> dict:
        print(f"== {label}: {len(self.jobs)} ngspice runs on {sim.default_jobs()} cores", flush=True)
        res = sim.run_all(self.jobs)
        return dict(zip(self.keys, res))


class Reference:
    """The schematic results of the same set, for a post-layout run: the schematic CCG that the
    post-layout gain is compared with, and tau_sw per (condition, code) for a view without named
    gate nets (kpex: its own extraction measures tau_sw on the extracted gate nets). A missing
    entry is an error: the schematic set must have run the same condition and code."""

    def __init__(self, results: dict):
        self.ex = results["extra"]

    def gain(self, kind: str, cond: str, code=None, point=None) -> dict:
        try:
            if kind == "one":       # JSON keys: a code's number, or "null" for no code (Gilbert)
                return self.ex["per_code"][cond]["null" if code is None else str(code)]
            if kind == "two":
                return self.ex["two_tone"][cond]
            return self.ex[kind][str(float(point))]          # supply / compression
        except KeyError:
            raise KeyError(f"schematic results have no {kind} run at {cond} code {code} "
                           f"{point if point is not None else ''}: run the schematic set first") from None

    def tau(self, *a, **k) -> float:
        return self.gain(*a, **k)["tau_sw_ps"] * 1e-12


def run_block(block: Block, set_name: str, ref: Reference | None = None) -> tuple[dict, dict]:
    """ref: the schematic results when `block` is a post-layout view (chirmix.blocks_pex)."""
    pex = ref is not None
    conds, mc_runs = conditions(set_name, "pex" if pex else "schematic")
    nom = block.nominal_code
    codes = list(block.codes)
    seeds = list(range(1, mc_runs + 1))
    tt = process("tt")
    full = set_name == "signoff"

    p = Plan()
    for cd in conds:
        p.add(("two", cd), gain.job(block, cd, nom, P_TWO_TONE, two_tone=True), first=True)
        # the lower IIP3 level, and the nominal code's gain point
        p.add(("one", cd, nom), gain.job(block, cd, nom, P_SMALL, two_tone=True), first=True)
        for code in codes_at(block, cd, full, pex):
            if code != nom:
                p.add(("one", cd, code), gain.job(block, cd, code, P_SMALL, two_tone=False))
        if block.code_pins:     # DC trim ratios (CI) and the worst code for the core current
            p.add(("ratio", cd), dcop.ratio_job(block, cd))
        for j in noise.jobs(block, cd, nom):
            p.add(("noise", cd, j.name), j)
        for st in ("lo_high", "lo_low"):
            p.add(("dcop", cd, st), dcop.job(block, cd, codes[-1], st))
        # the LO-running, RF-off run also gives the noise tables their running operating point
        p.add(("off0", cd, None), offset.tran_job(block, cd, nom, 0, op_nodes=noise_running.op_nodes(block)))
        p.add(("dac", cd, None), offset.dac_sweep_job(block, cd, nom))
    for s in seeds:
        mc = tt.with_(seed=s)
        p.add(("one_mc", s, nom), gain.job(block, mc, nom, P_SMALL, two_tone=False))
        for code in codes_at(block, mc, full, pex):         # the set's MC codes (conditions.yaml)
            if code != nom:
                p.add(("one_mc", s, code), gain.job(block, mc, code, P_SMALL, two_tone=False))
        if not full and block.code_pins:
            p.add(("ratio_mc", s), dcop.ratio_job(block, mc))
        p.add(("off0", tt, s), offset.tran_job(block, mc, nom, 0))
        p.add(("dac", tt, s), offset.dac_sweep_job(block, mc, nom))
    if full or not pex:
        for v in (SUPPLY_SWEEP if full else SUPPLY_SWEEP_CI):
            if v != 1.0:
                p.add(("supply", v), gain.job(block, tt.with_(vdd=v), nom, P_SMALL, two_tone=False))
        for pin in (P_COMPRESSION if full else P_COMPRESSION_CI):
            if pin != P_SMALL:
                p.add(("comp", pin), gain.job(block, tt, nom, pin, two_tone=False))
    t0 = time.time()
    r = p.run(f"{block.name} {set_name} benches")

    # noise: the frozen-LO models, then the listed contributors' device tables, whose trnoise
    # sources go into the running-LO transients (with the calibration runs below)
    nfm = {cd: noise_model(block, cd, r, ref) for cd in conds}
    pt = Plan()
    for cd in conds:
        nfm[cd]["run_op"] = offset.running_op(r[("off0", cd, None)])
        job = noise_running.table_job(block, cd, nom, nfm[cd]["listed"], nfm[cd]["run_op"])
        if job:
            pt.add(("ntbl", cd), job)
    r.update(pt.run(f"{block.name} noise device tables"))

    # offset calibration: best code from the DC sweep, verified by a transient at that code;
    # core current: LO running, RF off, at the worst code (the largest DC supply current over
    # the codes, LO frozen); without a trim code the offset's DAC-0 run is that run
    cal = {}
    p2 = Plan()
    for cd in conds:
        L = nfm[cd]["listed"]
        nfm[cd]["tables"] = tb = noise_running.read_tables(r.get(("ntbl", cd)), block, L, nfm[cd]["run_op"])
        # the frozen-LO model with its stationary devices at their running operating point
        nfm[cd]["frozen_op"] = nfm[cd]["model"]
        nfm[cd]["model"] = noise.model(nfm[cd]["states"], nfm[cd]["tau"], nfm[cd]["v_if_per_in"],
                                       noise_running.running_op_scale(tb, L, nfm[cd]["states"],
                                                                      nfm[cd]["tau"], block))
        for seed in NOISE_SEEDS[set_name]:
            p2.add(("ntran", cd, seed), noise_running.tran_job(block, cd, nom, L, nfm[cd]["tables"], seed),
                   first=True)
    for cd in conds:
        if ("ratio", cd) in r:
            p2.add(("idd", cd), offset.tran_job(block, cd, dcop.worst_code(r[("ratio", cd)], block), 0,
                                                tag="_idd"))
    for key in [k for k in r if k[0] == "off0"]:
        _, cd, s = key
        vos0 = offset.tran_measure(r[key])["vos_mv"]
        best, lsb = offset.best_code(r[("dac", cd, s)], vos0)
        cal[(cd, s)] = {"vos0_mv": vos0, "code": best, "lsb_mv": lsb}
        run_cond = cd.with_(seed=s) if s else cd
        p2.add((cd, s), offset.tran_job(block, run_cond, nom, best, tag="_cal"))
    r2 = p2.run(f"{block.name} offset calibration and core current")
    for k, res in r2.items():
        if k[0] in ("idd", "ntran"):
            r[k] = res
        else:
            cal[k]["vos_cal_mv"] = offset.tran_measure(res)["vos_mv"]
    # a condition whose running-LO NF disagrees with the model beyond the estimate's spread
    # (NF_AGREE_DB + 2 sd): the contributor groups run alone (same seed), so the datasheet can
    # name the cause. A disagreement inside that (a 2-sd event at 79 bins) is reported, not traced.
    pg = Plan()
    for cd in conds:
        nm = nfm[cd]
        nm["running"] = run = noise_running.compare([r[k] for k in r if k[0] == "ntran" and k[1] == cd],
                                                    nm["model"], nm["listed"])
        if abs(run["nf_running_db"] - nm["model"]["nf_model_db"]) > NF_AGREE_DB + 2 * run["sd_db"]:
            for g in noise_running.GROUPS:
                members, src = noise_running.group_members(nm["model"], nm["listed"], g)
                seed = NOISE_SEEDS[set_name][0]
                pg.add(("ngrp", cd, g), noise_running.tran_job(
                    block, cd, nom, members, nm["tables"], seed, source=src,
                    tag="_" + g.split("-")[0]), first=True)
    if pg.jobs:
        r.update(pg.run(f"{block.name} noise: contributor groups of a disagreement"))
    # the sweep's code comes from the frozen LO; where the running-LO residual is over half an
    # LSB, the neighbour code on the residual's other side is tried with the LO running too and
    # the smaller residual kept (as a calibration loop on the chip would)
    p3 = Plan()
    for k, c in cal.items():
        if abs(c["vos_cal_mv"]) > 0.5 * c["lsb_mv"]:
            nxt = offset.neighbour_code(r[("dac", *k)], c["code"], c["vos_cal_mv"])
            if nxt is not None:
                cd, s = k
                p3.add((k, nxt), offset.tran_job(block, cd.with_(seed=s) if s else cd, nom, nxt, tag="_cal2"))
    if p3.jobs:
        for (k, nxt), res in p3.run(f"{block.name} offset calibration, neighbour codes").items():
            v = offset.tran_measure(res)["vos_mv"]
            cal[k]["tried"] = {"code": nxt, "vos_mv": v}
            if abs(v) < abs(cal[k]["vos_cal_mv"]):
                cal[k].update(code=nxt, vos_cal_mv=v)
    wall = time.time() - t0
    return collect(block, set_name, r, cal, conds, seeds, ref, nfm), {
        "wall_s": wall, "runs": len(p.jobs) + len(pt.jobs) + len(p2.jobs) + len(pg.jobs) + len(p3.jobs)}


def noise_model(block: Block, cd: Condition, r: dict, ref: Reference | None) -> dict:
    """The frozen-LO noise models of one condition (chirmix.benches.noise) and the contributors
    the running-LO bench injects. The transition weight is the conduction tau_sw (the time both
    switches conduct; a view without named gate nets takes the schematic's); V_IF / I_N comes
    from the nominal code's gain run."""
    nom = block.nominal_code
    pex = ref is not None
    tau = ref.tau("one", cd.name, nom) if pex and not block.switching else None
    m = gain.measure(r[("one", cd, nom)], block, nom, P_SMALL, two_tone=True, tau_sw=tau)
    tau_c = (m.get("tau_cond_ps") or ref.gain("one", cd.name, nom)["tau_cond_ps"]) * 1e-12
    devs = noise.devices_of(block, block.netlist(sense=bool(block.rf_branches)))
    states = noise.states_of([r[k] for k in r if k[0] == "noise" and k[1] == cd], devs)
    model = noise.model(states, tau_c, m["v_if_per_in"])
    return {"model": model, "states": states, "tau": tau_c, "listed": noise.listed(model),
            "v_if_per_in": m["v_if_per_in"]}


def nf_row_value(nf_model: float, nf_tran: float) -> tuple[float, bool]:
    """The NF row's value: the frozen-LO model where the running-LO transient agrees with it
    within NF_AGREE_DB, else the larger of the two (a disagreement may fail the row, never pass
    it). Returns (value, disagree)."""
    if not (math.isfinite(nf_model) and math.isfinite(nf_tran)):
        raise MeasureError(f"NF not measured: frozen-LO model {nf_model}, running-LO transient "
                           f"{nf_tran} dB (a NaN never agrees)")
    disagree = abs(nf_tran - nf_model) > NF_AGREE_DB
    return (max(nf_model, nf_tran) if disagree else nf_model), disagree


def collect(block, set_name, r, cal, conds, seeds, ref: Reference | None = None, nfm: dict | None = None) -> dict:
    nom = block.nominal_code
    pex = ref is not None
    trim = bool(block.code_pins)      # the trim row is the SCM's only (specs/mixer.yaml blocks)
    rows = {k: [] for k in ("if_frequency", "core_current", "gain_error", "iip3",
                            "nf_dsb", "lo_if_feedthrough", "offset_cal")
            + (("trim_monotonic",) if trim else ())
            + (("postlayout_gain_delta", "core_area") if pex else ())}
    extra = {"per_code": {}, "two_tone": {}, "iip3": {}, "core_current": {}, "nf": {}, "dcop": {},
             "supply": {}, "compression": {}, "offset": {}, "mc_gain": []}

    def add(row, cond, value, code=None):
        rows[row].append({"cond": cond.name, "code": code, "value": float(value)})

    def meas(res, code, p_dbm, two, *ref_key, **ref_kw):
        """gain.measure; a post-layout view without named gate nets (kpex): tau_sw from the
        schematic run at the same point."""
        tau = ref.tau(*ref_key, **ref_kw) if pex and not block.switching else None
        return gain.measure(res, block, code, p_dbm, two_tone=two, tau_sw=tau)

    def one(cond, code, res, two=False):
        m = meas(res, code, P_SMALL, two, "one", cond.name, code)
        if pex:
            m["ccg_schematic_db"] = ref.gain("one", cond.name, code)["ccg_db"]
            m["delta_db"] = m["ccg_db"] - m["ccg_schematic_db"]
        return m

    for cd in conds:
        two = meas(r[("two", cd)], nom, P_TWO_TONE, True, "two", cd.name)
        extra["two_tone"][cd.name] = two
        add("if_frequency", cd, two["if_frequency"], nom)
        per = {code: one(cd, code, r[("one", cd, code)], two=code == nom)
               for code in block.codes if ("one", cd, code) in r}
        extra["per_code"][cd.name] = per
        ip3 = gain.iip3_two_levels(two, per[nom], strict=False)
        extra["iip3"][cd.name] = ip3
        add("iip3", cd, iip3_row_value(ip3, cd), nom)
        for code, m in per.items():
            add("gain_error", cd, m["gain_error"], code)
            if pex:
                add("postlayout_gain_delta", cd, m["delta_db"], code)
        if ("ratio", cd) in r:
            worst, idd = dcop.worst_code(r[("ratio", cd)], block), offset.tran_measure(r[("idd", cd)])["idd_ma"]
        else:
            worst, idd = nom, offset.tran_measure(r[("off0", cd, None)])["idd_ma"]
        extra["core_current"][cd.name] = {"code": worst, "idd_ma": idd}
        add("core_current", cd, idd, worst)
        add("lo_if_feedthrough", cd, per[nom]["lo_if_feedthrough"], nom)
        if trim and all(code in per for code in block.codes):      # signoff: every code ran
            add("trim_monotonic", cd, min_step_db([per[c]["ccg_db"] for c in block.codes]))
        elif trim:                                                  # CI: the DC mirror ratios
            ratios = dcop.ratios(r[("ratio", cd)], block)
            add("trim_monotonic", cd, min_step_db([db20(x) for x in ratios]))
        # DSB NF: the frozen-LO model, held against the running-LO transient
        nm = nfm[cd]
        run = nm["running"]                      # compared once, in run_block
        nf, disagree = nf_row_value(nm["model"]["nf_model_db"], run["nf_running_db"])
        groups = {k[2]: [r[k]] for k in r if k[0] == "ngrp" and k[1] == cd}
        cause = noise_running.attribute(groups, nm["model"], nm["listed"]) if groups else None
        extra["nf"][cd.name] = {**noise.summary(nm["model"]), **run, "nf_db": nf, "disagree": disagree,
                                "nf_model_frozen_op_db": nm["frozen_op"]["nf_model_db"],
                                "disagree_cause": cause,
                                "tau_cond_ps": nm["tau"] * 1e12,
                                "seeds": list(NOISE_SEEDS[set_name])}
        add("nf_dsb", cd, nf, nom)
        extra["dcop"][cd.name] = {st: dcop.measure(r[("dcop", cd, st)], block) for st in ("lo_high", "lo_low")}
    tt = process("tt")
    for s in seeds:
        mc = tt.with_(seed=s)
        m = one(mc, nom, r[("one_mc", s, nom)])
        extra["mc_gain"].append(m)
        # per code under mismatch (no spectra): the post-layout view looks tau_sw up here
        extra["per_code"][mc.name] = {nom: _lean(m)}
        add("gain_error", mc, m["gain_error"], nom)
        add("lo_if_feedthrough", mc, m["lo_if_feedthrough"], nom)
        if ("ratio_mc", s) in r:
            ratios = dcop.ratios(r[("ratio_mc", s)], block)
            add("trim_monotonic", mc, min_step_db([db20(x) for x in ratios]))
        elif trim:
            ccg = []
            for code in block.codes:
                mm = m if code == nom else one(mc, code, r[("one_mc", s, code)])
                if code != nom:
                    add("gain_error", mc, mm["gain_error"], code)
                    extra["per_code"][mc.name][code] = _lean(mm)
                ccg.append(mm["ccg_db"])
            add("trim_monotonic", mc, min_step_db(ccg))
    for (cd, s), c in cal.items():
        cond = cd.with_(seed=s) if s else cd
        extra["offset"][cond.name] = c
        add("offset_cal", cond, abs(c["vos_cal_mv"]) / c["lsb_mv"], nom)
    for key in r:
        if key[0] == "supply":
            extra["supply"][key[1]] = meas(r[key], nom, P_SMALL, False, "supply", None, point=key[1])
        if key[0] == "comp":
            extra["compression"][key[1]] = meas(r[key], nom, key[1], False, "compression", None, point=key[1])
    extra["supply"][1.0] = extra["per_code"][tt.name][nom]
    extra["compression"][P_SMALL] = extra["per_code"][tt.name][nom]
    extra["p1db_dbm"] = p1db(extra["compression"])
    if pex:
        rows["core_area"].append({"cond": spec.LAYOUT, "code": None, "value": block.area_mm2})
    return {"block": getattr(block, "base", block.name), "view": "pex" if pex else "schematic",
            "variant": getattr(block, "variant", None), "set": set_name, "rows": rows, "extra": extra}


def iip3_row_value(ip3: dict, cd: Condition) -> float:
    """The iip3 row's value: the lower level's intercept. Where the IM3 slope is outside
    3 +- 0.2 the intercept is not valid: it may fail the row (the lower of the two levels'
    figures is recorded, and the datasheet marks it), never pass it: an invalid slope whose
    figures would pass is an error."""
    if ip3["valid"]:
        return ip3["iip3"]
    worst = min(ip3["iip3"], ip3["iip3_hi"])
    lim = next(r["limit"]["min"] for r in spec.load_table(TABLE)["rows"] if r["id"] == "iip3")
    if worst >= lim:
        raise MeasureError(f"IIP3 at {cd.name}: IM3 slope {ip3['im3_slope']:.2f} is outside 3 +- "
                           f"{gain.SLOPE_TOL:g} and the figures ({ip3['iip3']:.2f} / {ip3['iip3_hi']:.2f} "
                           "dBm) would pass the row: not a valid measurement")
    return worst


def _lean(m: dict) -> dict:
    return {k: v for k, v in m.items() if k != "spectrum"}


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


def results_path(block: str, view: str, set_name: str, variant: str = "own") -> Path:
    tag = view if view == "schematic" or variant == "own" else f"{view}-{variant}"
    return BUILD / "results" / f"{block}_{tag}_{set_name}.json"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default="scm", choices=sorted(BLOCKS))
    ap.add_argument("--set", default="ci", choices=("ci", "signoff"))
    ap.add_argument("--view", default="schematic", choices=("schematic", "pex"),
                    help="pex: the extracted netlist (needs the schematic results of the same set)")
    ap.add_argument("--variant", default="own", choices=PEX_VARIANTS,
                    help="post-layout extraction: own (chirmix.extract) or kpex (klayout-pex 2.5D)")
    ap.add_argument("--ref-set", default=None, choices=("ci", "signoff"),
                    help="pex: schematic results to compare with (default: the same set); the "
                         "signoff set holds every condition and code of the ci set")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the datasheet from build/results without simulating")
    ap.add_argument("--run-id", default=None,
                    help="id written into the results (default: a new one, printed); "
                         "python -m chirmix.gate judges only the results of the id it is given")
    a = ap.parse_args(argv)
    run_id = a.run_id or uuid.uuid4().hex[:12]
    if not a.report_only:
        print(f"signoff run id: {run_id}", flush=True)
    return run_entry(_main, a, run_id)      # any crash: exit 2, never a failing row (1)


@contextlib.contextmanager
def _run_lock(path: Path):
    """One run at a time per results file: a second run of the same block, view and set on the
    same build/ is refused (it would overwrite the results the first one is writing)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise RuntimeError(f"another run holds {path}: one run per build/ and results file") from None
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def write_results(path: Path, results: dict) -> None:
    """Atomic: the file exists only complete (a crash leaves none, the start removed the old)."""
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(results, indent=1, default=float))
    os.replace(tmp, path)


def _main(a, run_id: str) -> int:
    block = BLOCKS[a.block]
    # the committed datasheet is the signoff one; the CI short form writes under build/
    # the datasheet is that of the schematic set the run compares with (a peer run on the short
    # set against the signoff results updates the signoff datasheet)
    ds_set = a.ref_set or a.set
    out = a.out or (ROOT / "reports" if ds_set == "signoff" else BUILD / "reports") / block.name
    res_path = results_path(block.name, a.view, a.set, a.variant)
    if a.report_only:   # datasheet again from the last run's results (no simulation)
        results = json.loads(res_path.read_text())
        if "unavailable" in results:
            print(f"{res_path.name}: unavailable: {results['unavailable']} (an open item)")
            return 1
    else:
        with _run_lock(res_path.with_suffix(".lock")):
            res_path.unlink(missing_ok=True)      # no earlier run's results survive this one
            results = _simulate(a, block, run_id)
            results["run_id"] = run_id
            results["provenance"] = provenance()
            write_results(res_path, results)
    table = spec.load_table(TABLE)
    layout = layout_records(block, table, ds_set) if ds_set == "signoff" and block.name in LAID_OUT else None
    if "unavailable" in results:
        report(block, table, ds_set, out, layout)
        print(f"kpex unavailable: {results['unavailable']}: an open item "
              f"(specs/open_rows.yaml not_built 'kpex_peer'), not a pass")
        return 1
    records = _check(table, results, a.set)
    report(block, table, ds_set, out, layout)
    records_all = records + (layout[0] if layout and a.view == "schematic" else [])
    print(f"{block.name} {a.view}" + (f" ({a.variant})" if a.view == "pex" else "") + f" {a.set}:")
    print(spec.format_check(records_all))
    return 0 if all(rec["pass"] for rec in records_all) else 1


def _simulate(a, block: Block, run_id: str) -> dict:
    if a.view == "pex":
        from .blocks_pex import pex_block, KpexUnavailable
        sch = results_path(block.name, "schematic", a.ref_set or a.set)
        if not sch.is_file():
            raise OSError(f"{sch} missing: run the schematic {a.ref_set or a.set} set first")
        ref = Reference(json.loads(sch.read_text()))
        try:
            results, stats = run_block(pex_block(a.block, a.variant), a.set, ref)
        except KpexUnavailable as e:       # a peer that does not install is an open item
            return {"unavailable": str(e), "block": block.name, "view": "pex",
                    "variant": a.variant, "set": a.set}
    else:
        results, stats = run_block(block, a.set)
    results["stats"] = stats
    return results


def _check(table, results, set_name):
    return spec.check(table, {k: results[k] for k in ("block", "view", "set", "rows")}, set_name)


def report(block: Block, table: dict, set_name: str, out: Path, layout=None):
    """The datasheet from the schematic results of the set, with a post-layout section for
    every extraction variant whose results exist (schematic | own | kpex)."""
    from . import datasheet
    results = json.loads(results_path(block.name, "schematic", set_name).read_text())
    records = _check(table, results, set_name)
    pex = {}
    for variant in PEX_VARIANTS:
        path = results_path(block.name, "pex", set_name, variant)
        if not path.is_file() and set_name == "signoff":     # a peer run on the short set
            path = results_path(block.name, "pex", "ci", variant)
        if path.is_file():
            res = json.loads(path.read_text())
            pex[variant] = (None if "unavailable" in res else _check(table, res, res["set"]), res)
    datasheet.write(block, table, records, results, results["stats"], out, layout=layout, pex=pex)


LAYOUT_SUMMARY = BUILD / "layout" / "{block}_block" / "summary.json"
LAID_OUT = ("scm", "gilbert")       # blocks with a layout sign-off (chirmix.layout.<block>_block)


def layout_records(block: Block, table: dict, set_name: str) -> tuple[list, dict]:
    """The layout view of a block: the table rows measured on the layout (core area: the block
    outline, chirmix.layout.scm_block.CORE_AREA_DEFINITION), held to the table, plus DRC/LVS from
    the layout sign-off (python -m chirmix.layout.<block>_block). A DRC error or an LVS mismatch
    fails the sign-off like a failing row."""
    from .layout.scm_block import CORE_AREA_DEFINITION
    path = Path(str(LAYOUT_SUMMARY).format(block=block.name))
    lsum = json.loads(path.read_text())
    # a summary measured by another definition is refused, never judged (those written before
    # issue 23 hold the guard ring's box under core_area_mm2)
    if lsum.get("core_area_definition") != CORE_AREA_DEFINITION:
        raise ValueError(f"{path}: core_area_mm2 is not measured by the current definition "
                         f"({CORE_AREA_DEFINITION!r}): rerun python -m chirmix.layout.{block.name}_block")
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
