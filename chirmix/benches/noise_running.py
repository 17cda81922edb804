"""Noise with the LO running: the brief's cross-check of the frozen-LO model (docs/ports.md).

Every contributor that the frozen-LO .noise lists at >= 1 % of the output noise (in either model,
chirmix.benches.noise.listed) becomes a trnoise source of the same PSD at its own terminals in a
transient with the LO running, next to the source's own noise (4 k T0 / RS per side):

- MOS channel noise: a current source drain-source, white; its flicker a second one, from
  trnoise's 1/f generator with the device's own exponent; MOS noise entering at the gate
  (induced gate and gate-current noise, where listed) a current source gate-source;
- a resistor: a white current source across it.

Sized from the running operating point: each source's amplitude is a table of the device's
short-circuit noise current against its gate-source voltage, read by a B source at the
instantaneous V_GS of the running transient (so a switch is noisy while it conducts and quiet
while it is off, and a mirror at its running bias); the table (the table job) is measured by
`.noise` on a copy of each device with its drain, source and bulk at their running means (the
offset bench's LO-running, RF-off run at the same condition and code, chirmix.benches.offset),
over a V_GS grid. A plain R element's PSD is 4 k T / R. The same tables move the frozen-LO
model's stationary devices (bias, loads) from their frozen to their running operating point.

The IF output V(IF+) - V(IF-) is recorded after settling and its periodogram (rectangular
window, mean and linear trend removed; the record is a whole number of LO periods) is divided bin
by bin, over 5 ... 200 MHz, by the frozen-LO model's PSD of the same contributors (interpolated on
its IF grid). The noiseless transient's floor is 27 dB under the noise over that band (SCM, tt). The mean ratio r scales the model at 10 MHz: N_tran = r N_model,listed(10 MHz) (the
model supplies the spectral shape, the transient the level), with N bins pooled over the
seeds; each bin ratio is exponential (chi-square, 2 degrees of freedom), so the 10 log r estimate
has a standard deviation of 4.34 / sqrt(N) dB. The contributors below 1 % are added from the
model, so NF_running = (N_tran + N_model,rest) / N_src,DSB is the whole block's.

What the bench idealises: trnoise is white up to 1/(2 NT) = 12.5 GHz and linearly interpolated
(the generator's PSD at the third LO harmonic is ~2 dB low, above the fifth there is none); the table holds V_DS and V_BS at
their running mean while V_GS runs; a device's thermal and flicker noise are independent; the
induced gate noise's correlation with the channel noise is dropped.
"""
from __future__ import annotations

import math

import numpy as np

from .. import sim, spice_raw
from ..blocks import Block
from ..corners import Condition
from . import common as c
from . import noise as nz

NT = 40e-12                      # trnoise sample time: white to 12.5 GHz (LO harmonics 1, 3, 5);
                                 # 20 ps costs 40 % more run time, and the harmonics above the 5th
                                 # carry < 0.1 dB of either block's NF (its folding, datasheet)
T_SETTLE = 60e-9                 # bias, LO buffers, CMFB and the IF pole settle
T_RECORD = 400e-9                # 956 LO periods, 160 IF-grid periods: 2.5 MHz bins
BAND = (5e6, 200e6)              # the IF band compared with the model (the 2.5 MHz bin holds
                                 # the trend's leakage): 78 bins per 400 ns record
VGS_GRID = np.round(np.arange(-1.2, 1.2001, 0.05), 4)
F_FLICKER_REF = 10e6


def _dev_map(block: Block, net: str) -> dict:
    return {d["path"]: d for d in nz.devices_of(block, net)}


def _op_mean(states: dict, w: dict) -> dict:
    keys = set().union(*(s.op for s in states.values()))
    return {k: sum(w[st] * states[st].op.get(k, 0.0) for st in states) for k in keys}


def _v(op: dict, node: str) -> float:
    return 0.0 if node == "0" else op[f"v({node})"]


# ---------------------------------------------------------------- device tables

STATIONARY_V = 0.03                      # a device whose gate and source move less over the LO
                                         # period is stationary: the model is corrected to its
                                         # running V_GS


def op_nodes(block: Block) -> tuple:
    """Every device terminal of the block (bench node names): the running operating point the
    offset bench's LO-running, RF-off run measures for the tables (chirmix.benches.offset)."""
    devs = nz.devices_of(block, block.netlist(sense=False))
    return tuple(dict.fromkeys(n for d in devs for n in d["nodes"] if n != "0"))


def _run_v(run_op: dict, node: str, k: int = 0) -> float:
    """k: 0 mean, 1 min, 2 max over the running-LO record."""
    return 0.0 if node == "0" else run_op[node][k]


def table_job(block: Block, cond: Condition, code, contributors: list, run_op: dict,
              tag: str = "") -> sim.Job | None:
    """A copy of every listed device (MOS and kit resistors) between ideal sources at its
    terminals' running means (run_op: chirmix.benches.offset.running_op of the LO-running,
    RF-off run at the same condition and code); .noise of its drain (and gate) short-circuit
    current at each V_GS of the grid (10 MHz, and 1 MHz for the flicker exponent). None if
    nothing to table."""
    net = block.netlist(sense=False)
    devs = _dev_map(block, net)
    paths = list(dict.fromkeys(k.path for k in contributors if devs[k.path]["kind"] in ("mos", "res")))
    if not paths:
        return None
    gate = any(k.cls == "gate" for k in contributors)
    lines, ctl = ["VNZIN nzin 0 dc 0 ac 1", "RNZIN nzin 0 1k noisy=0"], ["set filetype=ascii"]
    prev_d, prev_g, mos = "0", "0", []
    for k, p in enumerate(paths):
        d = devs[p]
        v = [_run_v(run_op, n) for n in d["nodes"]]
        if d["kind"] == "mos":
            dn, gn, sn, bn = (f"t{r}{k}" for r in "dgsb")
            lines += [f"XT{k} {dn} {gn} {sn} {bn} {d['cell']} {' '.join(d['params'])}",
                      f"VTD{k} {dn} 0 {v[0]:.6f}", f"VTG{k} {gn} 0 {v[1]:.6f}",
                      f"VTS{k} {sn} 0 {v[2]:.6f}", f"VTB{k} {bn} 0 {v[3]:.6f}",
                      f"HNG{k} ng{k} {prev_g} VTG{k} 1"]
            prev_g = f"ng{k}"
            mos.append((k, v[2]))
        else:                                   # kit resistor: a, b, bulk
            an, bn_, un = (f"t{r}{k}" for r in "dsb")
            lines += [f"XT{k} {an} {bn_} {un} {d['cell']} {' '.join(d['params'])}",
                      f"VTD{k} {an} 0 {v[0]:.6f}", f"VTS{k} {bn_} 0 {v[1]:.6f}",
                      f"VTB{k} {un} 0 {v[2]:.6f}"]
        lines.append(f"HND{k} nd{k} {prev_d} VTD{k} 1")
        prev_d = f"nd{k}"
    for j, vgs in enumerate(VGS_GRID):
        ctl += [f"alter vtg{k} dc = {vs + vgs:.6f}" for k, vs in mos]
        for out, f, raw in ((f"v({prev_d})", 10e6, f"td{j}.raw"), (f"v({prev_d})", 1e6, f"tf{j}.raw")) + (
                ((f"v({prev_g})", 10e6, f"tg{j}.raw"),) if gate and mos else ()):
            ctl.append(nz.noise_cmds(out, [f], raw).replace(" IRFN ", " VNZIN "))
        if not mos:
            break
    name = f"noisetbl_{block.name}" + (f"_c{code}" if code is not None else "") + tag
    return sim.Job(name, block.params() + "\n".join(lines), "\n".join(ctl), cond, outputs=("td0.raw",))


def read_tables(r: sim.Result | None, block: Block, contributors: list, run_op: dict | None = None) -> dict:
    """path -> {'vgs': grid, 'thermal': S(vgs) [A^2/Hz at 10 MHz], 'flicker': S at 10 MHz,
    'alpha': flicker exponent, 'gate': S} (kit devices), from the table job."""
    if r is None:
        return {}
    net = block.netlist(sense=False)
    devs = _dev_map(block, net)
    paths = list(dict.fromkeys(k.path for k in contributors if devs[k.path]["kind"] in ("mos", "res")))
    copies = [{**devs[p], "path": f"xt{k}", "noise": f"n.xt{k}."} for k, p in enumerate(paths)]
    n = len(VGS_GRID) if any(devs[p]["kind"] == "mos" for p in paths) else 1
    acc = {p: {"thermal": [], "flicker": [], "flicker1": [], "gate": []} for p in paths}
    for j in range(n):
        d10, _, _ = nz.classify(spice_raw.read(r.path(f"td{j}.raw")), copies)
        d1, _, _ = nz.classify(spice_raw.read(r.path(f"tf{j}.raw")), copies)
        gpath = r.path(f"tg{j}.raw")
        g10 = nz.classify(spice_raw.read(gpath), copies)[0] if gpath.exists() else {}
        for k, p in enumerate(paths):
            C = lambda cls: nz.Contributor(f"xt{k}", cls)
            acc[p]["thermal"].append(float(d10[C("thermal")][0]) + float(d10.get(C("gate"), [0])[0]))
            acc[p]["flicker"].append(float(d10.get(C("flicker"), [0])[0]))
            acc[p]["flicker1"].append(float(d1.get(C("flicker"), [0])[0]))
            acc[p]["gate"].append(float(g10.get(C("gate"), [0])[0]))
    runop = {}
    for p in paths:                     # running mean V_GS and the gate's plus source's swing
        d = devs[p]
        if d["kind"] == "mos" and run_op:
            g, s_ = d["nodes"][1], d["nodes"][2]
            span = sum(_run_v(run_op, n, 2) - _run_v(run_op, n, 1) for n in (g, s_))
            runop[p] = (_run_v(run_op, g) - _run_v(run_op, s_), span)
    out = {}
    for p, a in acc.items():
        fl, fl1 = np.array(a["flicker"]), np.array(a["flicker1"])
        j = int(np.argmax(fl))
        alpha = math.log10(fl1[j] / fl[j]) if fl[j] > 0 and fl1[j] > 0 else 1.0
        out[p] = {"vgs": VGS_GRID[:n], "thermal": np.array(a["thermal"]), "flicker": fl,
                  "alpha": float(np.clip(alpha, 0.5, 1.8)), "gate": np.array(a["gate"]),
                  "running_vgs": runop.get(p)}
    return out


def running_op_scale(tables: dict, contributors: list, states: dict, tau_sw: float, block: Block) -> dict:
    """The frozen-LO model at the running operating point: for every listed MOS contributor
    whose gate and source together move less than STATIONARY_V over the LO period (a bias
    device, a load), the ratio of its table PSD at its running mean V_GS to that at its frozen
    (time-weighted) V_GS. Switching devices keep their frozen states (their V_GS is what the
    states sample)."""
    devs = _dev_map(block, block.netlist(sense=False))
    op = _op_mean(states, nz.time_weights(tau_sw))
    out = {}
    for k in contributors:
        t = tables.get(k.path)
        d = devs[k.path]
        if d["kind"] != "mos" or not t or not t.get("running_vgs"):
            continue
        vm, span = t["running_vgs"]
        if span > STATIONARY_V:
            continue
        g, s_ = d["nodes"][1], d["nodes"][2]
        v_fz = _v(op, g) - _v(op, s_)
        s_run, s_fz = (float(np.interp(v, t["vgs"], t[k.cls])) for v in (vm, v_fz))
        if s_fz > 0:
            out[k] = s_run / s_fz
    return out
