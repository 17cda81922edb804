"""DSB noise figure from `.noise` with the LO frozen (docs/ports.md, "DSB NF").

ngspice has no periodic noise analysis. Each frozen switch state (LO high, LO low, and the
transition state with LO and LOB at mid level; the LO drivers replaced by ideal levels, a stated
idealisation) is a linear circuit, and per state the deck runs:

- `.noise` on the IF output V(IF+) - V(IF-) over the IF grid (2.5 ... 50 MHz), every
  contributor listed (ngspice's per-device, per-mechanism vectors);
- `.noise` on the block's commutated quantity x (the split: SCM the M1 diode node, v(G1P) -
  v(G1N); Gilbert the quad's differential tail current, through its sense sources) over the same
  grid and at the sidebands m f_LO + f_IF of the odd LO harmonics m = 1 ... 9;
- the DC operating point (for the running-LO bench's device tables).

Two time-weighted models come out of the same runs (weights: the transition state for 2 tau_sw
per LO period, tau_sw the conduction one, the two switch states sharing the rest):

- **10 MHz model** (the one before issue 16): every contributor's output PSD at 10 MHz, weighted.
  It counts noise that reaches the switches at 10 MHz as if it were converted, which it is not.
- **frozen-LO model** (the NF row's): each contributor's output PSD split into the part that
  travels through x (pre-switch) and the rest (post-switch: the switches themselves, the IF
  network). The post part stays at the IF frequency, weighted. The pre part is what the LO
  commutates: it is taken where the running mixer picks it up, at the sidebands of the odd LO
  harmonics, relative to the source at the fundamental:
      N_pre,k = N_src,DSB x sum_m W_m Q_k(m f_LO + f_IF) / Q_src(f_LO + f_IF)
  with Q the time-weighted PSD at x, W_m = (c_m / c_1)^2 the power of the m-th harmonic of a
  trapezoidal switching function with edges tau_sw (1/m^2 sinc^2 ratio; harmonics above 9 with
  Q at the 9th), and N_src,DSB the source's output through the two fundamental sidebands from the
  gain bench (below). The pre part of contributor k at IF f is Q_k(f) g(f), with g = P_src /
  Q_src the source's own path from x to the IF output (the source reaches IF only through x).
  The source itself is the pre-switch contributor whose ratio is the **folding** sum_m W_m
  Q_src(m f_LO + f_IF) / Q_src(f_LO + f_IF) (pi^2/8 for a white source on an ideal square-wave
  commutator).

DSB convention: F = N_out / N_src,DSB, with N_src,DSB = 2 |V_IF / I_N|^2 S_N the output due to
the source through the two fundamental sidebands (V_IF / I_N from the gain bench at the same
condition and code, S_N = 2 x 4 k T0 / RS differential, T0 = 290 K); noise that the source
folds from the other LO harmonics counts as output noise. The source resistors are at 290 K
whatever the circuit temperature.

The running-LO transient (chirmix.benches.noise_running) injects the listed contributors as
trnoise sources and is held against the frozen-LO model.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import sim, spice_raw, netedit
from ..blocks import Block
from ..corners import Condition
from ..measure import sinc
from . import common as c

K_B = 1.380649e-23
T0 = 290.0
STATES = {"lo_high": (1.0, 0.0), "lo_low": (0.0, 1.0), "transition": (0.5, 0.5)}
F_IF_GRID = 2.5e6 * np.arange(1, 81)            # 2.5 ... 200 MHz: multiples of the transient's bins
I_10M = int(np.argmin(abs(F_IF_GRID - 10e6)))
HARMONICS = (1, 3, 5, 7, 9)
SHARE_MIN = 0.01                                 # contributors listed: >= 1 % of the output noise
GATE_MECH = ("igig", "igs", "igd", "rgate")      # MOS noise that enters at the gate


def f_harm(m: int) -> float:
    return m * c.F_LO + c.F_IF


# ---------------------------------------------------------------- decks

def split_lines(block: Block) -> tuple[list[str], str]:
    """Lines inside the block's top subckt and the noise output for the commutated quantity x:
    the quad's tail currents (rf_branches, through their sense sources, summed by CCVS into
    the block-internal node NZX) or the RF input node's voltage."""
    if block.rf_branches:
        lines, prev = [], "0"
        for k, (inst, pin, sg) in enumerate(block.rf_branches):
            nxt = "NZX" if k == len(block.rf_branches) - 1 else f"NZX{k}"
            lines.append(f"HNZX{k} {nxt} {prev} VS{inst}_{pin} {sg:g}")
            prev = nxt
        return lines, "v(xdut.nzx)"
    p, n = block.rf_node
    return [], f"v({p},{n})"


def noise_cmds(out: str, freqs, raw: str) -> str:
    """One .noise over freqs (a list of one point, or a uniform grid) writing its spectrum plot,
    every contributor listed (pts_per_summary 1), to raw. Over several points ngspice also makes
    an integrated-noise plot and makes it the current one: the spectrum is the previous plot."""
    f0, f1, n = freqs[0], freqs[-1], len(freqs)
    back = "setplot previous\n" if n > 1 else ""
    return f"noise {out} IRFN lin {n} {f0:.6e} {f1:.6e} 1\n{back}write {raw} all\n"


def jobs(block: Block, cond: Condition, code=None) -> list[sim.Job]:
    out = []
    xl, xout = split_lines(block)
    for state, levels in STATES.items():
        net = block.netlist(sense=bool(block.rf_branches), freeze=levels)
        if xl:
            net = netedit.add_lines(net, block.top, xl)
        lines = c.dut_lines(block, net, code) + [
            # the source resistors at T0 = 290 K whatever the circuit temperature (NF reference;
            # ngspice took the instance parameter temp=16.85 as an offset, 317 K at 27 C: dtemp)
            f"RSP rfp 0 50 dtemp={T0 - 273.15 - cond.temp:.2f}", f"RSN rfn 0 50 dtemp={T0 - 273.15 - cond.temp:.2f}",
            "IRFN 0 rfn dc 0 ac 1",
            *c.quiet_lo_lines()]
        ctl = ["set filetype=ascii", "op", "write op.raw all"]
        ctl.append(noise_cmds("v(ifp,ifn)", F_IF_GRID, "nif.raw"))
        ctl.append(noise_cmds(xout, F_IF_GRID, "nxif.raw"))
        ctl += [noise_cmds(xout, [f_harm(m)], f"nx{m}.raw") for m in HARMONICS]
        tag = f"noise_{block.name}" + (f"_c{code}" if code is not None else "") + f"_{state}"
        outs = ("op.raw", "nif.raw", "nxif.raw") + tuple(f"nx{m}.raw" for m in HARMONICS)
        out.append(sim.Job(tag, net + "\n" + "\n".join(lines), "\n".join(ctl), cond, outputs=outs))
    return out


# ---------------------------------------------------------------- contributors

@dataclass(frozen=True)
class Contributor:
    """One noise generator: a device (flattened path) and a mechanism class: 'thermal' (the
    white drain-source or resistor noise), 'flicker' (MOS 1/f, drain-source) or 'gate' (MOS
    noise entering at the gate)."""
    path: str
    cls: str

    @property
    def label(self) -> str:
        return f"{self.path.removeprefix('xdut.').upper()} {self.cls}"


def classify(vectors: dict, devs: list[dict]) -> tuple[dict, np.ndarray, np.ndarray]:
    """PSD (V^2/Hz or A^2/Hz, per frequency point) of every contributor of one noise plot,
    the source's (RSP + RSN) and ngspice's total. A device whose vectors ngspice does not list
    contributes nothing (it has no noise); the parts must add up to the total (checked)."""
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    out: dict = {}
    for d in devs:
        pre = "onoise_" + d["noise"]
        if d["kind"] == "r":
            total = pre if pre in vectors else None
            mech = {}
        else:
            cands = [n for n in names if n.startswith(pre)]
            if not cands:
                continue
            total = min(cands, key=len)
            mech = {}
            for n in cands:
                if n != total:          # mechanisms; a repeated name ('#2') adds its power
                    key = n[len(total) + 1:].split("#")[0]
                    mech[key] = mech.get(key, 0) + vectors[n] ** 2
        if total is None:
            continue
        tot = vectors[total] ** 2
        if d["kind"] != "mos":
            out[Contributor(d["path"], "thermal")] = tot
            continue
        fl = mech.get("flicker", 0 * tot)
        gate = sum((mech[m] for m in GATE_MECH if m in mech), 0 * tot)
        out[Contributor(d["path"], "flicker")] = fl
        out[Contributor(d["path"], "gate")] = gate
        out[Contributor(d["path"], "thermal")] = np.clip(tot - fl - gate, 0, None)
    src = sum(vectors[n] ** 2 for n in ("onoise_rsp", "onoise_rsn") if n in vectors)
    total = vectors["onoise_spectrum"] ** 2
    parts = sum(out.values()) + src
    if np.any(abs(parts - total) > 0.02 * total):
        k = int(np.argmax(abs(parts - total) / total))
        raise ValueError(f"noise contributors add up to {parts[k]:.4e} against ngspice's total "
                         f"{total[k]:.4e} V^2/Hz: a noisy element is not accounted for")
    return out, np.asarray(src, float), total


def devices_of(block: Block, netlist: str) -> list[dict]:
    ports = netedit.subckt_ports(netlist, block.top)
    return netedit.leaves(netlist, block.top, [p.lower() if p != "VSS" else "0" for p in ports])


def time_weights(tau_sw: float) -> dict:
    w_t = min(1.0, 2 * tau_sw * c.F_LO)
    return {"lo_high": (1 - w_t) / 2, "lo_low": (1 - w_t) / 2, "transition": w_t}


def harmonic_weights(tau_sw: float, harmonics=HARMONICS) -> dict:
    """(c_m / c_1)^2 of a trapezoidal +-1 switching function with edges tau_sw; the last entry
    also carries every higher odd harmonic (its Q is taken as the last computed one)."""
    def w(m):
        return (sinc(math.pi * m * c.F_LO * tau_sw) / (m * sinc(math.pi * c.F_LO * tau_sw))) ** 2
    out = {m: w(m) for m in harmonics}
    top = harmonics[-1]
    out[top] += sum(w(m) for m in range(top + 2, 4001, 2))
    return out


@dataclass
class StateData:
    P: dict          # contributor -> IF-output PSD over F_IF_GRID
    P_src: np.ndarray
    P_tot: np.ndarray
    Q: dict          # contributor -> PSD at x over F_IF_GRID
    Q_src: np.ndarray
    QH: dict         # harmonic m -> (contributor -> PSD at x), and "src"
    op: dict         # node -> DC voltage


def read_state(r: sim.Result, devs: list[dict]) -> StateData:
    P, P_src, P_tot = classify(spice_raw.read(r.path("nif.raw")), devs)
    Q, Q_src, _ = classify(spice_raw.read(r.path("nxif.raw")), devs)
    QH = {}
    for m in HARMONICS:
        q, qs, _ = classify(spice_raw.read(r.path(f"nx{m}.raw")), devs)
        QH[m] = {**{k: float(v[0]) for k, v in q.items()}, "src": float(qs[0])}
    op = {k: float(v[0]) for k, v in spice_raw.read(r.path("op.raw")).items()}
    return StateData(P, P_src, P_tot, Q, Q_src, QH, op)


def states_of(res: list[sim.Result], devs: list[dict]) -> dict:
    by = {}
    for r in res:
        for st in STATES:
            if r.job.name.endswith("_" + st):
                by[st] = read_state(r, devs)
    missing = set(STATES) - set(by)
    if missing:
        raise ValueError(f"frozen-LO noise runs missing for {sorted(missing)}")
    return by


# ---------------------------------------------------------------- models

def n_src_dsb(v_if_per_in: float) -> float:
    """Output PSD due to the source at the two fundamental sidebands: 2 |V_IF/I_N|^2 S_N, with
    S_N = 2 x 4kT0/RS the differential Norton noise; v_if_per_in = |V_IF,diff| / |I_N,diff|."""
    return 2 * v_if_per_in ** 2 * 2 * 4 * K_B * T0 / c.RS


def model(states: dict, tau_sw: float, v_if_per_in: float, op_scale: dict | None = None) -> dict:
    """Both models from the frozen states (see the module doc). Returns, per contributor, the
    10 MHz model's output PSD at 10 MHz ('frozen10') and the frozen-LO model's over the IF
    grid ('post', 'pre', 'running'), the source's, the folding, and NF of both models.
    op_scale: contributor -> PSD factor that moves a stationary device from its frozen to its
    running operating point (chirmix.benches.noise_running.running_op_scale); the 10 MHz
    model keeps the frozen one."""
    op_scale = op_scale or {}
    w = time_weights(tau_sw)
    wm = harmonic_weights(tau_sw)
    n_dsb = n_src_dsb(v_if_per_in)
    keys = set().union(*(s.P for s in states.values()))
    zero = np.zeros_like(F_IF_GRID)
    # x -> IF power gain per state over the IF grid, with the source as the probe
    g = {st: np.divide(s.P_src, s.Q_src, out=zero.copy(), where=s.Q_src > 0) for st, s in states.items()}
    g_run = sum(w[st] * g[st] for st in states)            # the converted noise's IF shaping
    shape = g_run / g_run[I_10M] if g_run[I_10M] > 0 else zero + 1
    qbar_h = {m: {k: sum(w[st] * states[st].QH[m].get(k, 0.0) for st in states) for k in keys | {"src"}}
              for m in HARMONICS}
    q_ref = qbar_h[1]["src"]
    if not q_ref > 0:
        raise ValueError("the source puts no noise on the commutated node at f_LO + f_IF")
    rows = {}
    for k in keys:
        pre_if = sum(w[st] * np.minimum(states[st].Q.get(k, zero) * g[st], states[st].P.get(k, zero))
                     for st in states)
        tot_if = sum(w[st] * states[st].P.get(k, zero) for st in states)
        f_op = op_scale.get(k, 1.0)
        post = (tot_if - pre_if) * f_op
        conv = sum(wm[m] * qbar_h[m][k] for m in HARMONICS) / q_ref
        pre_run = conv * n_dsb * shape * f_op
        rows[k] = {"frozen10": float(tot_if[I_10M]), "post": post, "pre": pre_run,
                   "running": post + pre_run, "pre_at_if": float(pre_if[I_10M]), "op_scale": f_op}
    fold = sum(wm[m] * qbar_h[m]["src"] for m in HARMONICS) / q_ref
    src_run = fold * n_dsb * shape
    src10 = float(sum(w[st] * states[st].P_src[I_10M] for st in states))
    tot10 = float(sum(w[st] * states[st].P_tot[I_10M] for st in states))
    run = sum(r["running"] for r in rows.values()) + src_run
    return {"rows": rows, "src_running": src_run, "src_frozen10": src10, "fold": fold,
            "n_src_dsb": n_dsb, "frozen10_total": tot10, "running_total": run,
            "nf_frozen10_db": 10 * math.log10(tot10 / n_dsb),
            "nf_model_db": 10 * math.log10(run[I_10M] / n_dsb),
            "weights": w, "harmonic_weights": wm}


def listed(m: dict, share: float = SHARE_MIN) -> list:
    """Contributors worth >= share of the output noise at 10 MHz in either model, largest
    running share first (the running-LO bench injects these)."""
    f_tot, r_tot = m["frozen10_total"], float(m["running_total"][I_10M])
    keep = [k for k, r in m["rows"].items()
            if r["frozen10"] >= share * f_tot or float(r["running"][I_10M]) >= share * r_tot]
    # ties (a symmetric pair's equal shares) by name: the order sets which trnoise source gets
    # which part of ngspice's noise pool, so it must not follow the rows' (hash) order
    return sorted(keep, key=lambda k: (-float(m["rows"][k]["running"][I_10M]), k.path, k.cls))


def side(m: dict, k: Contributor) -> str:
    """'pre-switch' where most of the contributor's 10 MHz output went through the commutated
    node in the frozen states, else 'post-switch'."""
    r = m["rows"][k]
    return "pre-switch" if r["pre_at_if"] > 0.5 * r["frozen10"] else "post-switch"


def table(m: dict, n: int = 10) -> list[dict]:
    """The top-n contributors by either share, with both shares (% of each model's output
    noise at 10 MHz), the source's rows first."""
    f_tot, r_tot = m["frozen10_total"], float(m["running_total"][I_10M])
    rows = [{"label": "source RS (both sidebands of the fundamental)", "frozen_pct": None,
             "running_pct": 100 * m["n_src_dsb"] / r_tot, "where": "source"},
            {"label": "source RS, folded from LO harmonics 3, 5, ...", "frozen_pct": None,
             "running_pct": 100 * (float(m["src_running"][I_10M]) - m["n_src_dsb"]) / r_tot,
             "where": "source"},
            {"label": "source RS at 10 MHz (10 MHz model)", "frozen_pct": 100 * m["src_frozen10"] / f_tot,
             "running_pct": None, "where": "source"}]
    order = sorted(m["rows"], key=lambda k: -max(m["rows"][k]["frozen10"] / f_tot,
                                                  float(m["rows"][k]["running"][I_10M]) / r_tot))
    for k in order[:n]:
        r = m["rows"][k]
        pre = float(r["pre"][I_10M])
        rows.append({"label": k.label, "frozen_pct": 100 * r["frozen10"] / f_tot,
                     "running_pct": 100 * float(r["running"][I_10M]) / r_tot,
                     "where": side(m, k)})
    return rows


def summary(m: dict) -> dict:
    """JSON-ready figures of one condition."""
    return {"nf_frozen10_db": m["nf_frozen10_db"], "nf_model_db": m["nf_model_db"],
            "fold_db": 10 * math.log10(m["fold"]), "n_src_dsb": m["n_src_dsb"],
            "n_out_model": float(m["running_total"][I_10M]), "n_out_frozen10": m["frozen10_total"],
            "table": table(m)}
