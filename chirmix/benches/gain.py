"""Conversion-gain bench: coherent transient with one or two RF tones. From one run: CCG (the
gain row's, per the block's RF current), the gain on one reference for every block (CCG per
RF-pin current, transducer current gain per Norton short-circuit current, voltage conversion
gain into the block's IF load, Z_in and S11 against 50 ohm per side, the RF input node's
admittance and pole), tau_sw from the physical switching (chirmix.benches.switching: gate edge
for the row, conduction-only as the cross-check), gain error against 2a/pi sinc(pi f_LO tau_sw),
IIP3 (two tones), IF frequency, LO feedthrough and the common-mode f_LO / 2 f_LO at the IF pins,
the conversion phase, V_IF per Norton current (for NF) and supply current.

Timeline: LO only until T_RF_ON (tau_sw is measured on [T_TAU, T_RF_ON]); the RF tones start at
T_RF_ON; the coherent record starts after settling and lasts one period of the resolution
frequency (5 MHz with two tones, common.F_RF1/F_RF2; 10 MHz with one tone). After the transient the deck
sweeps the Id(Vg) table of the block's switch cell (conduction estimate).

A block without `switching` (the kpex view, whose gate nets are not named) cannot give tau_sw;
measure() then takes it as an argument, from the schematic run at the same condition and code."""
import cmath
import math
import re

import numpy as np

from .. import sim
from ..blocks import Block
from ..corners import Condition
from ..measure import coherent_spectrum, tone, sinc, db20, MeasureError
from . import common as c
from . import switching as sw

T_TAU = 30e-9           # bias, LO buffers and shifter settle first: the gate edge moves < 1 ps
                        # after 20 ns at tt/ss/ff (measured on [20, 30] against [30, 45] ns)
T_RF_ON = 45e-9
# Record start. The RF tones switch on at T_RF_ON and the IF pole (~15 MHz, tau ~11 ns) rings
# from that step. One tone: 30 ns after it, CCG is within 0.01 dB of a record 130 ns after
# (SCM, tt and ss). Two tones: the IM3 bins sit 40-60 dB below the tones, and a record 30 ns
# after the step leaked the ringing into them (SCM at ss, -30 dBm: the 5 MHz bin at -53 dBc, the
# IM3 slope 2.3); 130 ns after (12 time constants) every empty bin is below -87 dBc and the two
# levels' IIP3 agree within 0.02 dB.
T_SETTLE_ONE = 75e-9
T_SETTLE_TWO = 175e-9
T_STEP = 10e-12          # 5 ps changes CCG by < 0.05 dB (checked at tt, code 2)
# Not coarser for the higher IIP3 level either: at 20 ps its IIP3 was within 0.02 dB of 10 ps
# on the SCM schematic at tt and ss, but 0.43 dB off on the extracted SCM at ss (-4.14 against
# -4.57 dBm), which bent the two-level IM3 slope out of its window.


def f_res(two_tone: bool) -> float:
    return c.F_RES if two_tone else 2 * c.F_RES


def t_settle(two_tone: bool) -> float:
    return T_SETTLE_TWO if two_tone else T_SETTLE_ONE


def job(block: Block, cond: Condition, code=None, p_dbm: float = -20.0, two_tone: bool = True,
        fault: str | None = None, netlist: str | None = None, tag: str = "") -> sim.Job:
    net = netlist or block.netlist(fault=fault)
    t_end = t_settle(two_tone) + 1 / f_res(two_tone)
    tones = [(c.F_RF1, p_dbm)] + ([(c.F_RF2, p_dbm)] if two_tone else [])
    lines = c.dut_lines(block, net, code) + c.rf_lines(tones, delay=T_RF_ON) + c.lo_lines()
    node_p, node_n = block.rf_node
    vecs = {"irf": block.rf_expr(), "ipin": "i(vsrfp) - i(vsrfn)", "iif": block.sense_expr(),
            "idd": "-i(vdd)", "vif": "v(ifp) - v(ifn)", "vcm": "(v(ifp) + v(ifn)) / 2",
            "vrf": "v(rfp) - v(rfn)", "vnode": f"v({node_p}) - v({node_n})", "vlo": "v(lops) - v(lons)"}
    saved = ["i(vsrfp)", "i(vsrfn)", "i(vdd)", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)",
             f"v({node_p})", f"v({node_n})", "v(lops)", "v(lons)"]
    table = ""
    if block.switching:
        s = block.switching
        for k, e in enumerate(sw.gate_exprs(s)):
            vecs[f"gate{k}"] = e
        for k, n in enumerate(sw.nodes(s)):
            vecs[f"w{k}"] = sw.vec(n)
        saved += [sw.vec(n) for n in sw.nodes(s)] + ["i(vtbld)"]
        lines += sw.table_lines(s, net, code)
        table = sw.table_control(s, cond.vdd)
    ctl = (f"tran {T_STEP:g} {t_end:g} 0 {T_STEP:g}\n"
           + "".join(f"let {k} = {e}\n" for k, e in vecs.items())
           + "wrdata tr.txt " + " ".join(vecs) + "\n" + table)
    # the sense vectors the IF and RF expressions read (one per branch)
    saved += re.findall(r"i\(v\.xdut\.[^)]+\)", block.sense_expr() + block.rf_expr())
    save = ".save " + " ".join(dict.fromkeys(saved))
    name = (f"{'gain2' if two_tone else 'gain1'}_{block.name}" + (f"_c{code}" if code is not None else "")
            + f"_p{p_dbm:g}" + (f"_{fault}" if fault else "") + tag)
    outs = ("tr.txt", "idvg.txt") if block.switching else ("tr.txt",)
    return sim.Job(name, net + "\n" + "\n".join(lines) + "\n" + save, ctl, cond,
                   outputs=outs, timeout=3600)


def norton_phasor(f: float, i_diff: float, t0: float) -> complex:
    """Complex amplitude, over a record from t0, of the differential Norton current
    i_P - i_N = i_diff sin(2 pi f (t - T_RF_ON)) (common.rf_lines)."""
    return i_diff * cmath.exp(1j * (2 * math.pi * f * (t0 - T_RF_ON) - math.pi / 2))


def switching_taus(r: sim.Result, block: Block, t: dict) -> dict:
    """Gate-edge and conduction tau_sw (ps, rising / falling / mean) in the LO-only segment."""
    s = block.switching
    tt = t["time"]
    q = (tt >= T_TAU) & (tt < T_RF_ON)
    gate = sw.tau_of(tt[q], [t[f"gate{k}"][q] for k in range(len(s.gates))], c.F_LO)
    waves = {n: t[f"w{k}"][q] for k, n in enumerate(sw.nodes(s))}
    _, vs = sw.table_op(r.log)
    table = r.table("idvg.txt")
    cond = sw.conduction_tau(tt[q], waves, table, vs, s, c.F_LO)
    return {"tau_sw_ps": gate["tau_ps"], "tau_gate_rise_ps": gate["rise_ps"],
            "tau_gate_fall_ps": gate["fall_ps"], "tau_cond_ps": cond["tau_ps"],
            "tau_cond_rise_ps": cond["rise_ps"], "tau_cond_fall_ps": cond["fall_ps"],
            "tau_source": "gate edge"}


def measure(r: sim.Result, block: Block, code, p_dbm: float, two_tone: bool = True,
            tau_sw: float | None = None) -> dict:
    """tau_sw [s]: only for a block without `switching` (then required); otherwise measured."""
    t = r.table("tr.txt")
    tt = t["time"]
    res, t0 = f_res(two_tone), t_settle(two_tone)
    spec = {k: coherent_spectrum(tt, t[k], t0, res)[1]
            for k in ("irf", "ipin", "iif", "vif", "vcm", "vrf", "vnode", "vlo")}
    f = np.arange(len(spec["iif"])) * res
    at = lambda k, fr: tone(f, spec[k], fr)
    rec = tt >= t0
    a = block.a_of(code)
    i_rf, i_pin, i_if = abs(at("irf", c.F_RF1)), abs(at("ipin", c.F_RF1)), abs(at("iif", c.F_IF))
    i_n = 2 * c.rf_peak(p_dbm)                # differential Norton short-circuit current
    if block.switching:
        taus = switching_taus(r, block, t)
    elif tau_sw is None:
        raise ValueError(f"{block.name} has no switching nodes: pass tau_sw (the schematic's)")
    else:
        taus = {"tau_sw_ps": tau_sw * 1e12, "tau_source": "schematic"}
    tau = taus["tau_sw_ps"] * 1e-12
    ccg = i_if / i_rf
    formula = 2 * a / math.pi * sinc(math.pi * c.F_LO * tau)
    z_in = at("vrf", c.F_RF1) / at("ipin", c.F_RF1)          # per side (differential drive)
    y_node = at("ipin", c.F_RF1) / at("vnode", c.F_RF1)
    w = 2 * math.pi * c.F_RF1
    c_node = y_node.imag / w
    # IF load seen by the core's sunk current: V_IF = -Z_IF I_IF (a passive load: Re > 0)
    z_if = -at("vif", c.F_IF) / at("iif", c.F_IF)
    if z_if.real < 0 and abs(z_if) > 1.0:       # (a shorted IF port has no IF voltage to judge)
        raise MeasureError(f"{r.job.name}: IF current and IF voltage in the wrong sense "
                           f"(Z_IF = {z_if:.4g} ohm): IF+/IF- sensing swapped")
    phase = (cmath.phase(at("iif", c.F_IF)) - cmath.phase(norton_phasor(c.F_RF1, i_n, t0))
             + cmath.phase(at("vlo", c.F_LO)))
    band = (f > 0) & (f <= 12.5e6)
    # a planted IF short leaves no IF voltage: its voltage figures are NaN or -inf (never a row
    # value: the spec checker refuses a non-finite one)
    with np.errstate(divide="ignore", invalid="ignore"):
        feed = db20(abs(at("vif", c.F_LO)) / abs(at("vif", c.F_IF))) + (p_dbm + 30.0)
        gv = db20(abs(at("vif", c.F_IF)) / abs(at("vrf", c.F_RF1)))
    out = {"ccg_db": db20(ccg), "formula_db": db20(formula), "gain_error": db20(ccg) - db20(formula),
           **taus, "a": a, "if_frequency": float(f[band][np.argmax(np.abs(spec["iif"][band]))]) / 1e6,
           # LO feedthrough referred to a -30 dBm RF input (the IF tone scales with the RF level)
           "lo_if_feedthrough": feed,
           "lo_cm_mv": abs(at("vcm", c.F_LO)) * 1e3, "lo2_cm_mv": abs(at("vcm", 2 * c.F_LO)) * 1e3,
           "lo2_diff_mv": abs(at("vif", 2 * c.F_LO)) * 1e3,
           "idd_ma": float(np.mean(t["idd"][rec])) * 1e3, "p_dbm": p_dbm,
           "i_rf_ua": i_rf * 1e6, "i_pin_ua": i_pin * 1e6, "i_if_ua": i_if * 1e6, "i_n_ua": i_n * 1e6,
           # the gain on one reference for both blocks
           "ccg_pin_db": db20(i_if / i_pin), "gt_db": db20(i_if / i_n),
           "gv_db": gv,
           "zin_re": z_in.real, "zin_im": z_in.imag, "s11_db": db20(abs((z_in - c.RS) / (z_in + c.RS))),
           "node_g_ms": y_node.real * 1e3, "node_c_ff": c_node * 1e15,
           "pole_ghz": y_node.real / (2 * math.pi * c_node) / 1e9 if c_node > 0 else math.inf,
           "zif_re": z_if.real, "zif_im": z_if.imag,
           "conv_phase_deg": math.degrees(math.remainder(phase, 2 * math.pi)),
           "v_if_per_in": abs(at("vif", c.F_IF)) / i_n}
    band = (f > 0) & (f <= 30e6)
    out["spectrum"] = {"f_mhz": (f[band] / 1e6).tolist(), "iif_ua": (np.abs(spec["iif"][band]) * 1e6).tolist()}
    if two_tone:
        im3 = max(abs(at("iif", abs(f_im))) for f_im in c.IM3_IF)
        out["im3_dbc"] = db20(im3 / i_if)
        out["iip3"] = p_dbm + (db20(i_if) - db20(im3)) / 2
    return out


SLOPE_TOL = 0.2


def iip3_two_levels(hi: dict, lo: dict, strict: bool = True) -> dict:
    """IIP3 from two two-tone runs 10 dB apart: the IM3 slope (dB of IM3 per dB of input,
    referred to the input) must be 3 +- SLOPE_TOL, else the intercept is not valid (IM3 at its
    numerical floor, or the block out of its cubic range). strict: an invalid slope is an error;
    otherwise it is returned with valid False, and the caller may only use it to fail a row
    (chirmix.signoff). The reported IIP3 is the lower level's extrapolation; the higher level's
    is kept beside it."""
    dp = hi["p_dbm"] - lo["p_dbm"]
    if not 5.0 <= dp <= 15.0:
        raise ValueError(f"IIP3 levels {lo['p_dbm']:g} and {hi['p_dbm']:g} dBm are not ~10 dB apart")
    im3 = lambda m: db20(m["i_if_ua"]) + m["im3_dbc"]
    slope = (im3(hi) - im3(lo)) / dp
    fund = (db20(hi["i_if_ua"]) - db20(lo["i_if_ua"])) / dp
    valid = abs(slope - 3.0) <= SLOPE_TOL
    out = {"iip3": lo["iip3"], "iip3_hi": hi["iip3"], "im3_slope": slope, "fund_slope": fund,
           "p_lo_dbm": lo["p_dbm"], "p_hi_dbm": hi["p_dbm"], "valid": valid}
    if strict and not valid:
        raise MeasureError(f"IM3 slope {slope:.2f} between {lo['p_dbm']:g} and {hi['p_dbm']:g} dBm "
                           f"is outside 3 +- {SLOPE_TOL:g}: IIP3 not valid")
    return out
