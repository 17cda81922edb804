"""Where the SCM's post-layout gain goes: the static RF path (chirmix.benches.rfpath) on the
schematic and on the extracted core at the CI corners and the nominal code, the schematic's
loss per fF on the gate nets, and the gate-net C the extraction put there.

    python -m chirmix.rfpath              # writes reports/scm/rfpath.md

The running-LO post-layout delta is the CI bench's (python -m chirmix.signoff --view pex); this
page says how much of it the linear RF path explains and what C the gate nets may carry."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import ROOT, sim
from .benches import rfpath
from .blocks import SCM
from .corners import process

CORNERS = ("tt", "ss", "ff")
# sensitivity steps on the schematic: both G1 nodes, and every mirror's G2 node
STEP_G1_FF = 10.0
STEP_G2_FF = 5.0
ADD_G1 = {("scm_mixer", "G1P"): STEP_G1_FF, ("scm_mixer", "G1N"): STEP_G1_FF}
ADD_G2 = {("scm_mirror", "G2"): STEP_G2_FF}
GATE_NETS = ("G1P", "G1N", "G2_XA", "G2_XB", "G2_XC", "G2_XD")
LIMIT_DB = 0.5


def net_caps_ff(spice_text: str, names: dict[str, str]) -> dict[str, float]:
    """Total extracted C (fF) per schematic net; names: schematic net -> its node name in the
    extracted subckt. Every capacitor with an end on the net (its R-network nodes NET__k
    included) counts once for that net."""
    base = lambda n: re.sub(r"__\d+$", "", n)
    node_of = {v.upper(): k for k, v in names.items()}
    tot = {n: 0.0 for n in names}
    for ln in spice_text.splitlines():
        tok = ln.split()
        if len(tok) < 4 or not tok[0].upper().startswith("C"):
            continue
        for n in {node_of.get(base(t).upper()) for t in tok[1:3]} - {None}:
            tot[n] += _value_f(tok[3]) * 1e15
    return tot


def extracted_names(lvsdb: Path, nets=GATE_NETS, cell: str = "scm_core") -> dict[str, str]:
    """Schematic net -> node name in the extracted netlist, from the LVS cross-reference (the
    mirror gate nets carry no label, so the layout names them $n)."""
    from .block_wiring import net_names
    from .extract.rc import spice_name
    wanted = {n.upper(): n for n in nets}
    out = {wanted[sch.upper()]: spice_name(lay)
           for lay, sch in net_names(lvsdb, cell).items() if sch.upper() in wanted}
    missing = [n for n in nets if n not in out]
    if missing:
        raise ValueError(f"{lvsdb}: no layout net for {missing}")
    return out


def _value_f(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ValueError(f"unreadable capacitance {s!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def pex_gate_caps(pex) -> dict:
    """Gate-net C of a post-layout view (fF): the extracted core's, and with the block wiring
    (blocks_pex wiring=True) what the wiring adds to the RF input node: G1 and the RF pin are
    one node at 2.4 GHz (the 2 pF DC block is 33 ohm there), so the wiring on G1 and on the RF
    pin counts, except the pair G1-RF itself, which is in parallel with the DC block."""
    caps = net_caps_ff(pex.core.spice.read_text(), extracted_names(pex.core.lvs.lvsdb))
    if pex.wiring is not None:
        for g1, rf in (("G1P", "RFP"), ("G1N", "RFN")):
            caps[g1] += (pex.wiring.total_ff(g1, exclude=("RFP", "RFN"))
                         + pex.wiring.total_ff(rf, exclude=("G1P", "G1N")))
    return caps


def gate_c(caps: dict) -> tuple[float, float]:
    """Mean extracted C (fF) of the two G1 nodes and of the four G2 nodes."""
    return (caps["G1P"] + caps["G1N"]) / 2, sum(caps[n] for n in GATE_NETS[2:]) / 4


def sensitivity_jobs(block, cond, code, tag: str = "") -> list[sim.Job]:
    """The schematic at one condition, plain and with the G1 and G2 steps added."""
    return [rfpath.job(block, cond, code, add, tag=f"{tag}_{k}")
            for k, add in (("sch", None), ("sch_g1", ADD_G1), ("sch_g2", ADD_G2))]


def predicted_db(sch: dict, g1: dict, g2: dict, caps: dict) -> tuple[float, float, float]:
    """(dB per fF on G1, dB per fF on G2, predicted delta) from the three sensitivity runs and
    the extracted gate-net C."""
    per_g1 = (g1["gain_db"] - sch["gain_db"]) / STEP_G1_FF
    per_g2 = (g2["gain_db"] - sch["gain_db"]) / STEP_G2_FF
    c_g1, c_g2 = gate_c(caps)
    return per_g1, per_g2, per_g1 * c_g1 + per_g2 * c_g2


VIEWS = {"core": False, "block": True}     # post-layout views: core alone, core + block wiring


def run(pex_variant: str = "own") -> dict:
    from .blocks_pex import scm_pex_block
    pex = {v: scm_pex_block(pex_variant, wiring=w) for v, w in VIEWS.items()}
    code = SCM.nominal_code
    jobs, keys = [], []
    for cn in CORNERS:
        jobs += sensitivity_jobs(SCM, process(cn), code)
        keys += [(cn, k) for k in ("sch", "sch_g1", "sch_g2")]
        for v, blk in pex.items():
            jobs.append(rfpath.job(blk, process(cn), code, tag=f"_{v}"))
            keys.append((cn, v))
    m = {k: rfpath.measure(r) for k, r in zip(keys, sim.run_all(jobs))}
    caps = {v: pex_gate_caps(blk) for v, blk in pex.items()}
    rows = {}
    for cn in CORNERS:
        s = m[(cn, "sch")]
        rows[cn] = {"sch": s}
        for v in VIEWS:
            per_g1, per_g2, pred = predicted_db(s, m[(cn, "sch_g1")], m[(cn, "sch_g2")], caps[v])
            rows[cn][v] = {"pex": m[(cn, v)], "static_delta_db": m[(cn, v)]["gain_db"] - s["gain_db"],
                           "predicted_db": pred}
            rows[cn].update(db_per_ff_g1=per_g1, db_per_ff_g2=per_g2)
    return {"code": code, "variant": pex_variant, "caps_ff": caps, "rows": rows}


def report(r: dict) -> str:
    caps = r["caps_ff"]
    out = [f"# SCM static RF path: schematic | post-layout ({r['variant']} extraction)", "",
           "Generated by `python -m chirmix.rfpath` (chirmix/benches/rfpath.py): AC at 2.400 GHz "
           f"with the LO frozen high (mirrors A and D on), code {r['code']}, CI corners at 27 C and "
           "1.0 V. Static gain = |I_IF,diff / I_RF,diff| at the pins; G1P node = v(G1P) / I_pin as "
           "an admittance G + jwC. No charge is switched here, so this is the linear part of "
           "the post-layout loss. Two post-layout views: **core** = the extracted core in the "
           "schematic of the rest; **block** = the same plus the block's wiring outside the core "
           "(what the CI and signoff benches run; chirmix.block_wiring: whole-block extraction "
           "minus core extraction, per pair of top-level nets).", "",
           "Extracted gate-net C (fF; G1 in the block view with the wiring on G1 and on the RF pin, "
           "one node at 2.4 GHz, less the G1-RF pair that is in parallel with the DC block): "
           + "; ".join(f"{v}: " + ", ".join(f"{n} {caps[v][n]:.1f}" for n in GATE_NETS) for v in VIEWS), "",
           "| corner | static gain sch (dB) | G1P node sch: G (mS), C (fF), pole (GHz) | "
           "dB per fF on G1 | dB per fF on every G2 | "
           + " | ".join(f"{v}: static gain (dB), node C (fF) | {v}: static delta (dB) | "
                        f"{v}: predicted (dB)" for v in VIEWS) + " |",
           "|---|---|---|---|---|" + "---|---|---|" * len(VIEWS)]
    for cn, x in r["rows"].items():
        s = x["sch"]
        out.append(f"| {cn} | {s['gain_db']:.2f} | {s['g_ms']:.2f}, {s['c_ff']:.1f}, {s['pole_ghz']:.1f} | "
                   f"{x['db_per_ff_g1']:+.4f} | {x['db_per_ff_g2']:+.4f} | "
                   + " | ".join(f"{x[v]['pex']['gain_db']:.2f}, {x[v]['pex']['c_ff']:.1f} | "
                                f"{x[v]['static_delta_db']:+.2f} | {x[v]['predicted_db']:+.2f}" for v in VIEWS)
                   + " |")
    out += ["", "Predicted delta: the schematic's loss per fF (steps of "
            f"{STEP_G1_FF:g} fF on each G1 node, {STEP_G2_FF:g} fF on every G2 node) times the "
            "extracted gate-net C of the view."]
    for v in VIEWS:
        cn, w = min(r["rows"].items(), key=lambda kv: kv[1][v]["predicted_db"])
        pred = w[v]["predicted_db"]
        scale = LIMIT_DB / -pred if pred < 0 else float("inf")
        c_g1, c_g2 = gate_c(caps[v])
        out.append(f"- {v}: at the worst corner ({cn}) the +-{LIMIT_DB:g} dB row allows "
                   f"{min(scale, 1):.0%} of that C for the static part alone: G1 <= "
                   f"{scale * c_g1:.1f} fF and each G2 <= {scale * c_g2:.1f} fF.")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="own")
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "scm" / "rfpath.md")
    a = ap.parse_args(argv)
    text = report(run(a.variant))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
