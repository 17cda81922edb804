"""The two candidates side by side: reports/comparison.md and reports/comparison_supply.png.

    python -m chirmix.compare                 # supply sweep (both blocks) + the comparison page
    python -m chirmix.compare --report-only   # the page again from build/results

Every row of the table for both blocks comes from their results files (build/results, written by
python -m chirmix.signoff; the signoff set where it exists, else the CI set, said on the page).
The supply sweep runs here, at tt 27 C and the nominal code, VDD 1.2 -> 0.9 V: CCG and IIP3 from
the two-tone run (-20 dBm per tone, so CCG here is the two-tone figure), and the DC margin as the
smallest Vds - Vdsat of the devices each block holds in saturation, LO frozen in both states.
The bench supply is ideal; every bias inside the blocks follows the rail as drawn."""
import argparse
import json
import re
import sys
from pathlib import Path

from . import ROOT, BUILD, sim, spec, provenance
from .benches import gain, dcop
from .blocks import BLOCKS
from .corners import process
from .signoff import TABLE, P_TWO_TONE, results_path, _check
from .datasheet import nominal_point

VDDS = (1.2, 1.1, 1.0, 0.9)
# the signal-path devices of each block (the stack the brief's headroom claim is about); the
# shared bias generator is held too but is the same cell in both
CORE = {"scm": re.compile(r"^(X[ABCD]\.XM2|XIN[PN]\.XM1)"), "gilbert": re.compile(r"^XM(GN|RU|BL)[PN]$")}
NAMES = ("scm", "gilbert")
SWEEP_JSON = BUILD / "results" / "supply_sweep.json"
OUT = ROOT / "reports"

# published figures, other processes (context only, not held to the table)
PAPERS = [
    ("SCM (Low Voltage Current Mode SCM mixer)", "0.18 um CMOS, 1.0 V", "4.9 dB (a = 1)", "1.6 dBm",
     "15 dB DSB", "2.2 mW"),
    ("Gilbert with reuse and bleeding (3.5 GHz WiMAX)", "0.18 um CMOS, 1.5 V, 3.5 GHz", "12 dB",
     "-7 dBm", "3.5 dB DSB (6.5 SSB)", "10.12 mW"),
]


def sweep_jobs() -> list[tuple[tuple, sim.Job]]:
    out = []
    for name in NAMES:
        b = BLOCKS[name]
        for v in VDDS:
            cd = process("tt", vdd=v)
            out.append(((name, v, "two"), gain.job(b, cd, b.nominal_code, P_TWO_TONE, two_tone=True)))
            for st in ("lo_high", "lo_low"):
                out.append(((name, v, st), dcop.job(b, cd, b.nominal_code, st)))
    return out


def run_sweep() -> dict:
    keyed = sweep_jobs()
    print(f"== supply sweep: {len(keyed)} ngspice runs on {sim.default_jobs()} cores", flush=True)
    res = dict(zip([k for k, _ in keyed], sim.run_all([j for _, j in keyed])))
    out = {}
    for name in NAMES:
        b = BLOCKS[name]
        for v in VDDS:
            m = gain.measure(res[(name, v, "two")], b, b.nominal_code, P_TWO_TONE, two_tone=True)
            held = [d for st in ("lo_high", "lo_low") for d in dcop.measure(res[(name, v, st)], b) if d["held"]]
            worst = min(held, key=lambda d: d["margin"])
            core = min((d for d in held if CORE[name].search(d["device"])), key=lambda d: d["margin"])
            out.setdefault(name, {})[f"{v:g}"] = {
                "ccg_db": m["ccg_db"], "iip3_dbm": m["iip3"], "idd_ma": m["idd_ma"],
                "gain_error": m["gain_error"], "margin_mv": worst["margin"] * 1e3,
                "margin_device": worst["device"], "n_held": len(held) // 2,
                "core_margin_mv": core["margin"] * 1e3, "core_device": core["device"],
                "n_out": sum(d["margin"] < 0 for d in held)}
    SWEEP_JSON.parent.mkdir(parents=True, exist_ok=True)
    SWEEP_JSON.write_text(json.dumps(out, indent=1))
    return out


def headroom_floor(points: dict) -> float | None:
    """Lowest swept VDD at and above which every held device stays saturated (None: none)."""
    ok = None
    for v in sorted(points, key=float, reverse=True):
        if points[v]["margin_mv"] < 0:
            break
        ok = float(v)
    return ok


def block_results(name: str, view: str = "schematic") -> tuple[str, dict, list] | None:
    """The block's results of a view: the signoff set where it exists, else the CI set."""
    table = spec.load_table(TABLE)
    for s in ("signoff", "ci"):
        p = results_path(name, view, s)
        if p.is_file():
            res = json.loads(p.read_text())
            if "unavailable" in res:
                return None
            return s, res, _check(table, res, s)
    return None


def layout_summary(name: str) -> dict:
    """The block's layout sign-off summary (python -m chirmix.layout.<name>_block). Missing, or
    measured by another core-area definition (before issue 23 its core_area_mm2 was the guard
    ring's box): ValueError, never an empty cell."""
    from .layout.scm_block import CORE_AREA_DEFINITION
    p = BUILD / "layout" / f"{name}_block" / "summary.json"
    if not p.is_file():
        raise ValueError(f"{p} missing: run python -m chirmix.layout.{name}_block")
    ls = json.loads(p.read_text())
    if ls.get("core_area_definition") != CORE_AREA_DEFINITION:
        raise ValueError(f"{p}: core_area_mm2 not measured by the current definition: "
                         f"run python -m chirmix.layout.{name}_block")
    return ls


def plot(sweep: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 3, figsize=(9, 3))
    for name, mk in zip(NAMES, ("o-", "s--")):
        pts = sweep[name]
        v = sorted(pts, key=float)
        x = [float(k) for k in v]
        axs[0].plot(x, [pts[k]["ccg_db"] for k in v], mk, label=name)
        axs[1].plot(x, [pts[k]["iip3_dbm"] for k in v], mk, label=name)
        axs[2].plot(x, [pts[k]["core_margin_mv"] for k in v], mk, label=name)
    axs[1].axhline(0, color="k", lw=0.6)
    axs[2].axhline(0, color="k", lw=0.6)
    for ax, t in zip(axs, ("CCG (dB)", "IIP3 (dBm)", "signal path: worst Vds - Vdsat (mV)")):
        ax.set(xlabel="VDD (V)", title=t)
        ax.grid(alpha=0.3)
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _f(v, fmt=".2f"):
    return "-" if v is None else format(v, fmt)


def page(sweep: dict) -> str:
    got = {n: block_results(n) for n in NAMES}
    views = {(n, v): (got[n] if v == "schematic" else block_results(n, v)) for n in NAMES for v in ("schematic", "pex")}
    missing = [n for n, g in got.items() if g is None]
    if missing:
        raise OSError(f"no results for {', '.join(missing)}: run python -m chirmix.signoff --block NAME first")
    table = spec.load_table(TABLE)
    L = ["# SCM mixer against Gilbert cell (reuse + bleeding) at 1.0 V in SG13G2\n",
         f"Generated by `python -m chirmix.compare` from {provenance()}; the blocks' results files "
         "record their own commits: " + ", ".join(f"{n} {v} {g[1].get('provenance', 'unrecorded')}"
                                                  for (n, v), g in views.items() if g) + ". "
         "Made from the blocks' results (build/results) and "
         "its own supply sweep. Both blocks are measured by one harness (chirmix.signoff, the same "
         "benches with the block as a parameter) against one table (specs/mixer.yaml).\n",
         "Sets: " + ", ".join(f"{n} {v} {got_v[1]['set']} set ({got_v[1]['stats']['runs']} runs)"
                              for (n, v), got_v in views.items() if got_v) + ".\n",
         "Post-layout (pex): each block's laid-out core extracted with our own R/C extraction "
         "inside the schematic of the rest of the block (SCM: chirmix.blocks_pex; Gilbert: "
         "chirmix.blocks_pex_gilbert); its CI short form runs tt/ss/ff without Monte Carlo "
         "(the table's mc_runs_ci_pex), so the Monte Carlo rows there hold the corners only.\n",
         "## Every row: worst over the set's conditions (schematic | post-layout)\n",
         "| row | limit | SCM sch | SCM pex | Gilbert sch | Gilbert pex |",
         "|---|---|---|---|---|---|"]
    recs = {k: ({r["id"]: r for r in v[2]} if v else None) for k, v in views.items()}
    for row in table["rows"]:
        cells = []
        for key in views:
            rr = recs[key]
            r = rr.get(row["id"]) if rr is not None else None
            if rr is None:
                cells.append("not run")
            elif r is None:
                cells.append("n/a")
            else:
                cells.append(f"{r['worst']:.3g} ({r['worst_cond'].replace('_27C_1V', '')}) "
                             + ("PASS" if r["pass"] else "**FAIL**"))
        L.append(f"| {row['id']} | {spec.limit_text(row['limit'])} {row['unit']} | " + " | ".join(cells) + " |")
    L.append("")
    L += reference_table(views)
    area_row = next(r for r in table["rows"] if r["id"] == "core_area")
    L += ["## Area and current\n",
          "Core area: the table's core_area row, the block's outline (docs/ports.md: DC blocks, IF "
          "capacitor, bias, LO buffer (SCM) and offset DAC inside, pins on its edge, no pads), limit "
          f"{spec.limit_text(area_row['limit'])} {area_row['unit']}. Guard ring: the mixing core alone "
          "inside its guard ring, for information (not the row).\n",
          "| block | core area, outline (mm2) | guard ring (mm2, information) | DRC | LVS | core current tt (mA) |",
          "|---|---|---|---|---|---|"]
    for n in NAMES:
        ls = layout_summary(n)
        cur = next((r["typ"] for r in got[n][2] if r["id"] == "core_current"), None)
        L.append(f"| {n} | {ls['core_area_mm2']:.4f} | {ls['ring_area_mm2']:.5f} | {ls['drc_errors']} errors | "
                 f"{'match' if ls['lvs_match'] else 'MISMATCH'} | {_f(cur, '.3f')} |")
    L.append("")
    L += ["## Supply sweep (tt, 27 C, nominal code; two-tone at -20 dBm per tone)\n",
          "Margin: smallest Vds - Vdsat over the held devices (both LO states), with how many of "
          "them are out of saturation; core: the same over the signal path only (SCM: M1, M2; "
          "Gilbert: transconductors, reuse PMOS, bleeders).\n",
          "| VDD (V) | SCM CCG (dB) | SCM IIP3 (dBm) | SCM margin (mV, device) | SCM core margin (mV) | SCM I (mA) "
          "| Gilbert CCG (dB) | Gilbert IIP3 (dBm) | Gilbert margin (mV, device) | Gilbert core margin (mV) | Gilbert I (mA) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for v in sorted(sweep["scm"], key=float, reverse=True):
        cells = []
        for n in NAMES:
            p = sweep[n][v]
            cells += [_f(p["ccg_db"]), _f(p["iip3_dbm"]),
                      f"{p['margin_mv']:+.0f} ({p['margin_device']}; {p['n_out']} of {p['n_held']} out)",
                      f"{p['core_margin_mv']:+.0f} ({p['core_device']})",
                      _f(p["idd_ma"], ".3f")]
        L.append(f"| {float(v):.1f} | " + " | ".join(cells) + " |")
    L.append("\n![supply sweep](comparison_supply.png)\n")
    for n in NAMES:
        fl = headroom_floor(sweep[n])
        L.append(f"- {n}: every held device saturated down to "
                 + (f"{fl:.1f} V" if fl is not None else "none of the swept supplies") + ".")
    L.append("")
    L += ["## Published figures (other processes, context only)\n",
          "| paper | process, supply | gain | IIP3 | NF | power |", "|---|---|---|---|---|---|"]
    L += [f"| {' | '.join(p)} |" for p in PAPERS]
    L.append("")
    return "\n".join(L)


def reference_table(views: dict) -> list[str]:
    """Both blocks on the source-referred figures (chirmix.benches.gain, docs/ports.md "Gain on
    one reference"), per view and corner at 27 C, nominal code, two tones at -30 dBm each."""
    L = ["## Gain on one reference (nominal code, -30 dBm per tone, LO running)\n",
         "The gain row's CCG divides by a different current in each block (SCM: its RF pin "
         "current; Gilbert: the quad's tail current), so it does not compare them. The transducer "
         "current gain divides by what the 50 ohm-per-side source offers (its differential "
         "Norton short-circuit current) and is the figure on which the two blocks compare; the "
         "voltage gain is into each block's own IF load. tau_sw: gate edge (the row's) and "
         "conduction (cross-check).\n",
         "| block | view | condition | transducer (dB) | CCG row (dB) | CCG per pin (dB) | voltage gain (dB) "
         "| Z_in (ohm) | S11 (dB) | input pole (GHz) | tau_sw gate / conduction (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, view), got in views.items():
        if not got:
            continue
        res = got[1]
        for cond in res["extra"]["per_code"]:
            if "_mc" in cond or not cond.endswith("_27C_1V"):
                continue
            m = nominal_point(res["extra"], cond, BLOCKS[name].nominal_code)
            if m is None or "gt_db" not in m:
                continue
            L.append(f"| {name} | {view} | {cond.replace('_27C_1V', '')} | {m['gt_db']:.2f} | {m['ccg_db']:.2f} | "
                     f"{m['ccg_pin_db']:.2f} | {m['gv_db']:.2f} | {m['zin_re']:.0f} {m['zin_im']:+.0f}j | "
                     f"{m['s11_db']:.2f} | {m['pole_ghz']:.2f} | {m['tau_sw_ps']:.0f} / "
                     f"{_f(m.get('tau_cond_ps'), '.0f')} |")
    return L + [""]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report-only", action="store_true", help="no sweep: use build/results/supply_sweep.json")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        sweep = json.loads(SWEEP_JSON.read_text()) if a.report_only else run_sweep()
        text = page(sweep)
    except (sim.SimError, OSError, ValueError, KeyError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 2
    a.out.mkdir(parents=True, exist_ok=True)
    plot(sweep, a.out / "comparison_supply.png")
    notes = a.out / "comparison_notes.md"
    (a.out / "comparison.md").write_text(text + ("\n" + notes.read_text() if notes.is_file() else ""))
    print(f"wrote {a.out / 'comparison.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
