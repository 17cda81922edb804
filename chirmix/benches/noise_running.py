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


def _table_paths(devs: dict, contributors: list) -> list:
    """The devices that get a noise table (MOS and kit resistors), in listing order."""
    return list(dict.fromkeys(k.path for k in contributors if devs[k.path]["kind"] in ("mos", "res")))


def table_job(block: Block, cond: Condition, code, contributors: list, run_op: dict,
              tag: str = "") -> sim.Job | None:
    """A copy of every listed device (MOS and kit resistors) between ideal sources at its
    terminals' running means (run_op: chirmix.benches.offset.running_op of the LO-running,
    RF-off run at the same condition and code); .noise of its drain (and gate) short-circuit
    current at each V_GS of the grid (10 MHz, and 1 MHz for the flicker exponent). None if
    nothing to table."""
    net = block.netlist(sense=False)
    devs = _dev_map(block, net)
    paths = _table_paths(devs, contributors)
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
    paths = _table_paths(devs, contributors)
    copies = [{**devs[p], "path": f"xt{k}", "noise": f"n.xt{k}."} for k, p in enumerate(paths)]
    has_mos = any(devs[p]["kind"] == "mos" for p in paths)
    n = len(VGS_GRID) if has_mos else 1
    gate_run = has_mos and any(k.cls == "gate" for k in contributors)     # as table_job
    acc = {p: {"thermal": [], "flicker": [], "flicker1": [], "gate": []} for p in paths}

    def psd(d: dict, k: int, p: str, cls: str, raw: str) -> float:
        """A MOS has all three classes in the .noise output (chirmix.benches.noise.classify);
        a kit resistor only its thermal noise. Anything else missing is an unparsed entry: an
        error, never a zero."""
        key = nz.Contributor(f"xt{k}", cls)
        if key in d:
            return float(d[key][0])
        if devs[p]["kind"] != "mos" and cls != "thermal":
            return 0.0
        raise ValueError(f"noise table {raw}: no {cls} entry for {p} (copy xt{k}): unparsed")

    for j in range(n):
        d10, _, _ = nz.classify(spice_raw.read(r.path(f"td{j}.raw")), copies)
        d1, _, _ = nz.classify(spice_raw.read(r.path(f"tf{j}.raw")), copies)
        g10 = nz.classify(spice_raw.read(r.path(f"tg{j}.raw")), copies)[0] if gate_run else None
        for k, p in enumerate(paths):
            acc[p]["thermal"].append(psd(d10, k, p, "thermal", f"td{j}") + psd(d10, k, p, "gate", f"td{j}"))
            acc[p]["flicker"].append(psd(d10, k, p, "flicker", f"td{j}"))
            acc[p]["flicker1"].append(psd(d1, k, p, "flicker", f"tf{j}"))
            acc[p]["gate"].append(psd(g10, k, p, "gate", f"tg{j}") if gate_run else 0.0)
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
        if devs[p]["kind"] == "mos":
            # the exponent from the 1 and 10 MHz flicker PSDs; a MOS without both has an
            # unparsed or missing flicker entry: an error, not an assumed 1/f
            if not (fl[j] > 0 and fl1[j] > 0):
                raise ValueError(f"noise table: {p} has no flicker PSD at 1 and 10 MHz "
                                 f"({fl1[j]:.3g}, {fl[j]:.3g}): no flicker exponent")
            alpha = float(np.clip(math.log10(fl1[j] / fl[j]), 0.5, 1.8))
        else:
            alpha = None                        # a resistor: no flicker source is built
        out[p] = {"vgs": VGS_GRID[:n], "thermal": np.array(a["thermal"]), "flicker": fl,
                  "alpha": alpha, "gate": np.array(a["gate"]),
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


# ---------------------------------------------------------------- the transient

def unit_white(nt: float = NT) -> str:
    """trnoise arguments of a white voltage with a one-sided PSD of 1 V^2/Hz."""
    return f"trnoise({math.sqrt(1 / (2 * nt)):.6e} {nt:g} 0 0)"


def unit_flicker(alpha: float, nt: float = NT) -> str:
    """trnoise arguments of a 1/f^alpha voltage with a one-sided PSD of 1 V^2/Hz at 10 MHz.
    ngspice's generator (Kasdin's fractional filter on samples of variance namp^2 every NT) has
    S(f) = 2 namp^2 NT / (2 sin(pi f NT))^alpha, one-sided (tests/test_noise_known_answer.py)."""
    namp = math.sqrt((2 * math.sin(math.pi * F_FLICKER_REF * nt)) ** alpha / (2 * nt))
    return f"trnoise(0 {nt:g} {alpha:.4f} {namp:.6e})"


def _pwl(x: str, grid, s) -> str:
    """B-source pwl of sqrt(S) against x, held flat beyond the grid (pwl extrapolates the end
    segments linearly: two far points of the end values stop it)."""
    amp = np.sqrt(np.clip(np.asarray(s, float), 0, None))
    pts = [(grid[0] - 50, amp[0])] + list(zip(grid, amp)) + [(grid[-1] + 50, amp[-1])]
    return f"pwl({x}, " + ", ".join(f"{g:.4f},{a:.5e}" for g, a in pts) + ")"


def injection_lines(block: Block, contributors: list, tables: dict, temp_c: float,
                    scale: dict | None = None, nt: float = NT) -> list[str]:
    """trnoise sources for the contributors. scale: contributor -> PSD factor (a planted
    contributor at twice its PSD in the tests)."""
    net = block.netlist(sense=False)
    devs = _dev_map(block, net)
    scale = scale or {}
    out = []
    for k, ctr in enumerate(contributors):
        d, f = devs[ctr.path], scale.get(ctr, 1.0)
        nodes = d["nodes"]
        if d["kind"] == "r":
            r_ohm = float(d["params"][0]) if d["params"] else None
            s = f * 4 * nz.K_B * (temp_c + 273.15) / r_ohm
            out += [f"VNZ{k} nz{k} 0 {unit_white(nt)}", f"BNZ{k} {nodes[0]} {nodes[1]} I = v(nz{k}) * {math.sqrt(s):.6e}"]
            continue
        t = tables[ctr.path]
        if d["kind"] == "res":
            s = f * float(t["thermal"][0])
            out += [f"VNZ{k} nz{k} 0 {unit_white(nt)}", f"BNZ{k} {nodes[0]} {nodes[1]} I = v(nz{k}) * {math.sqrt(s):.6e}"]
            continue
        dn, gn, sn, _ = nodes
        vgs = f"(v({gn}) - v({sn}))".replace("v(0)", "0")
        if ctr.cls == "thermal":
            out += [f"VNZ{k} nz{k} 0 {unit_white(nt)}", f"BNZ{k} {dn} {sn} I = v(nz{k}) * {_pwl(vgs, t['vgs'], f * t['thermal'])}"]
        elif ctr.cls == "flicker":
            out += [f"VNZ{k} nz{k} 0 {unit_flicker(t['alpha'], nt)}",
                    f"BNZ{k} {dn} {sn} I = v(nz{k}) * {_pwl(vgs, t['vgs'], f * t['flicker'])}"]
        elif ctr.cls == "gate":
            out += [f"VNZ{k} nz{k} 0 {unit_white(nt)}", f"BNZ{k} {gn} {sn} I = v(nz{k}) * {_pwl(vgs, t['vgs'], f * t['gate'])}"]
    return out


def source_lines(nt: float = NT, scale: float = 1.0) -> list[str]:
    """The source's own noise: 4 k T0 / RS per side as a white current across each RS (scale:
    its PSD factor, a planted fault in the tests)."""
    amp = math.sqrt(scale * 4 * nz.K_B * nz.T0 / c.RS / (2 * nt))
    return ["RSP rfp 0 50 noisy=0", "RSN rfn 0 50 noisy=0",
            f"INP 0 rfp trnoise({amp:.6e} {nt:g} 0 0)", f"INN 0 rfn trnoise({amp:.6e} {nt:g} 0 0)"]


def tran_job(block: Block, cond: Condition, code, contributors: list, tables: dict, seed: int,
             scale: dict | None = None, tag: str = "", t_record: float = T_RECORD, nt: float = NT,
             t_settle: float = T_SETTLE, source: bool = True) -> sim.Job:
    """scale: contributor (or "source") -> PSD factor, for planted faults; source=False: the
    source resistors noiseless (a group run without the source)."""
    net = block.netlist(sense=False)
    scale = dict(scale or {})
    src = (source_lines(nt, scale.pop("source", 1.0)) if source
           else ["RSP rfp 0 50 noisy=0", "RSN rfn 0 50 noisy=0"])
    lines = (c.dut_lines(block, net, code) + src + c.lo_lines()
             + injection_lines(block, contributors, tables, cond.temp, scale, nt))
    step = min(nt / 2, 10e-12)           # the LO edges need 10 ps whatever the noise's sampling
    ctl = (f"setseed {seed}\ntran {step:g} {t_settle + t_record:g} 0 {step:g}\n"
           "let vif = v(ifp) - v(ifn)\nwrdata tr.txt vif")
    name = f"noisetran_{block.name}" + (f"_c{code}" if code is not None else "") + f"_s{seed}{tag}"
    return sim.Job(name, net + "\n" + "\n".join(lines) + "\n.save v(ifp) v(ifn)", ctl, cond,
                   outputs=("tr.txt",), timeout=7200)


def periodogram(r: sim.Result, t_record: float = T_RECORD, nt: float = NT) -> tuple[np.ndarray, np.ndarray]:
    """One-sided periodogram (V^2/Hz) of V(IF+) - V(IF-) over the record, resampled on the
    transient's own step, mean and linear trend removed, rectangular window."""
    t = r.table("tr.txt")
    dt = min(nt / 2, 10e-12)
    tu = t["time"][-1] - t_record + np.arange(int(round(t_record / dt))) * dt
    x = np.interp(tu, t["time"], t["vif"])
    x = x - np.polyval(np.polyfit(tu - tu[0], x, 1), tu - tu[0])
    spec = np.fft.rfft(x)
    f = np.fft.rfftfreq(len(x), dt)
    return f, 2 * np.abs(spec) ** 2 * dt / len(x)


def model_psd(m: dict, contributors: list, source: bool = True) -> np.ndarray:
    """The frozen-LO model's output PSD over the IF grid of the listed contributors and the
    source (what the transient injects)."""
    out = sum((m["rows"][k]["running"] for k in contributors), np.zeros_like(nz.F_IF_GRID))
    return out + (m["src_running"] if source else 0)


def ratio_db(results: list[sim.Result], m: dict, contributors: list, source: bool = True,
             t_record: float = T_RECORD, band: tuple = BAND, nt: float = NT) -> tuple[float, int]:
    """10 log of the mean periodogram-to-model ratio over the band, and the bin count."""
    model_if = model_psd(m, contributors, source)
    ratios = []
    for r in results:
        f, p = periodogram(r, t_record, nt)
        k = (f >= band[0] - 1) & (f <= band[1] + 1)
        ratios.extend(p[k] / np.interp(f[k], nz.F_IF_GRID, model_if))
    if len(ratios) < 2:
        raise ValueError(f"no periodogram bin in {band} Hz: record {t_record:g} s too short")
    return 10 * math.log10(float(np.mean(ratios))), len(ratios)


# The groups a disagreement is traced to: each runs alone (same seed and record) against its own
# part of the model; the group whose ratio is furthest from 0 dB causes it.
GROUPS = ("pre-switch and source", "post-switch")


def group_members(m: dict, contributors: list, group: str) -> tuple[list, bool]:
    """The contributors of a group and whether the source goes with it."""
    pre = group == GROUPS[0]
    return [k for k in contributors if (nz.side(m, k) == "pre-switch") == pre], pre


def attribute(group_results: dict, m: dict, contributors: list, **kw) -> dict:
    """group -> results of its transient: each group's ratio to its own part of the model (dB)
    with the estimate's sd (4.34 / sqrt(bins)), and its excess as a share of the whole model's
    output noise at 10 MHz (share x (ratio - 1)). The cause is the group with the largest excess
    among those more than 2 sd off their model, with its largest contributors by running share;
    if no group is, the disagreement is the estimate's spread."""
    ratios, sds, excess = {}, {}, {}
    total = float(model_psd(m, contributors)[nz.I_10M])
    for g, res in group_results.items():
        members, src = group_members(m, contributors, g)
        ratios[g], n = ratio_db(res, m, members, src, **kw)
        sds[g] = 10 / math.log(10) / math.sqrt(n)
        share = float(model_psd(m, members, src)[nz.I_10M]) / total
        excess[g] = share * (10 ** (ratios[g] / 10) - 1)
    off = [g for g in ratios if abs(ratios[g]) > 2 * sds[g]]
    if not off:
        return {"ratios_db": ratios, "sd_db": sds, "excess": excess, "cause": None, "contributors": []}
    cause = max(off, key=lambda g: abs(excess[g]))
    members, _ = group_members(m, contributors, cause)
    top = sorted(members, key=lambda k: -float(m["rows"][k]["running"][nz.I_10M]))[:3]
    return {"ratios_db": ratios, "sd_db": sds, "excess": excess, "cause": cause,
            "contributors": [k.label for k in top]}


def compare(results: list[sim.Result], m: dict, contributors: list, t_record: float = T_RECORD,
            band: tuple = BAND, nt: float = NT) -> dict:
    """The running-LO figures against the frozen-LO model: NF_running, the bin count N and the
    estimate's standard deviation. Every periodogram bin in `band` counts, against the model
    interpolated on the IF grid (held at its end values outside it)."""
    r_db, n_bins = ratio_db(results, m, contributors, True, t_record, band, nt)
    n_list = float(model_psd(m, contributors)[nz.I_10M])
    n_rest = float(m["running_total"][nz.I_10M]) - n_list
    n_tran = 10 ** (r_db / 10) * n_list
    nf_run = 10 * math.log10((n_tran + n_rest) / m["n_src_dsb"])
    sd_db = 10 / math.log(10) / math.sqrt(n_bins)
    return {"nf_running_db": nf_run, "ratio_db": r_db, "bins": n_bins,
            "sd_db": sd_db, "conf_05db": math.erf(0.5 / sd_db / math.sqrt(2)),
            "rest_pct": 100 * n_rest / float(m["running_total"][nz.I_10M]),
            "n_listed": len(contributors), "n_tran": n_tran}
