"""Conversion-gain bench: coherent transient with one or two RF tones. CCG, tau_sw, gain error
against 2a/pi sinc(pi f_LO tau_sw), IIP3 (two tones), IF frequency, LO feedthrough, V_IF per
Norton current (for NF) and supply current come from one run.

Timeline: LO only until T_RF_ON (tau_sw is measured on [T_TAU, T_RF_ON]); the RF tones start at
T_RF_ON; the coherent record starts after settling and lasts one period of the resolution
frequency (5 MHz with two tones 5 MHz apart, 10 MHz with one tone).

A block without tau_branches (post-layout, chirmix.blocks_pex: the commutated branches merge
inside the extracted core) cannot give tau_sw; measure() then takes it as an argument, from the
schematic run at the same condition and code, so the formula and gain error use that value."""
import math
import re

import numpy as np

from .. import sim
from ..blocks import Block
from ..corners import Condition
from ..measure import coherent_spectrum, tone, sinc, db20
from . import common as c

T_TAU = 30e-9           # bias, CMFB and coupling caps settle first
T_RF_ON = 45e-9
T_SETTLE = 75e-9
T_STEP = 10e-12          # 5 ps changes CCG by < 0.05 dB (checked at tt, code 2)


def f_res(two_tone: bool) -> float:
    return c.F_RES if two_tone else 2 * c.F_RES


def job(block: Block, cond: Condition, code=None, p_dbm: float = -20.0, two_tone: bool = True,
        fault: str | None = None, netlist: str | None = None, tag: str = "") -> sim.Job:
    net = netlist or block.netlist(fault=fault)
    t_end = T_SETTLE + 1 / f_res(two_tone)
    tones = [(c.F_RF1, p_dbm)] + ([(c.F_RF2, p_dbm)] if two_tone else [])
    lines = c.dut_lines(block, net, code) + c.rf_lines(tones, delay=T_RF_ON) + c.lo_lines()
    a, b = block.tau_exprs() if block.tau_branches else ("0 * time", "0 * time")
    ctl = (f"tran {T_STEP:g} {t_end:g} 0 {T_STEP:g}\n"
           f"let irf = {block.rf_expr()}\n"
           f"let iif = {block.sense_expr()}\n"
           f"let ita = {a}\nlet itb = {b}\n"
           "let idd = -i(vdd)\nlet vif = v(ifp) - v(ifn)\n"
           "wrdata tr.txt irf iif ita itb idd vif")
    # the sense vectors the IF expression reads (one per if_branch)
    save = ".save i(vsrfp) i(vsrfn) i(vdd) v(ifp) v(ifn) " + " ".join(
        dict.fromkeys(re.findall(r"i\(v\.xdut\.[^)]+\)", block.sense_expr() + block.rf_expr())))
    name = (f"{'gain2' if two_tone else 'gain1'}_{block.name}" + (f"_c{code}" if code is not None else "")
            + f"_p{p_dbm:g}" + (f"_{fault}" if fault else "") + tag)
    return sim.Job(name, net + "\n" + "\n".join(lines) + "\n" + save, ctl, cond,
                   outputs=("tr.txt",), timeout=3600)


def measure(r: sim.Result, block: Block, code, p_dbm: float, two_tone: bool = True,
            tau_sw: float | None = None) -> dict:
    """tau_sw [s]: only for a block without tau_branches (then required); otherwise measured."""
    t = r.table("tr.txt")
    tt = t["time"]
    res = f_res(two_tone)
    f, irf = coherent_spectrum(tt, t["irf"], T_SETTLE, res)
    _, iif = coherent_spectrum(tt, t["iif"], T_SETTLE, res)
    _, vif = coherent_spectrum(tt, t["vif"], T_SETTLE, res)
    rec = tt >= T_SETTLE
    a = block.a_of(code)
    i_rf = abs(tone(f, irf, c.F_RF1))
    i_if = abs(tone(f, iif, c.F_IF))
    ccg = i_if / i_rf
    if block.tau_branches:
        q = (tt >= T_TAU) & (tt < T_RF_ON)
        tau = c.crossings_tau(tt[q], c.switching_function(t["ita"][q], t["itb"][q]))
    elif tau_sw is None:
        raise ValueError(f"{block.name} has no tau branches: pass tau_sw (the schematic's)")
    else:
        tau = tau_sw
    formula = 2 * a / math.pi * sinc(math.pi * c.F_LO * tau)
    band = (f > 0) & (f <= 12.5e6)
    out = {"ccg_db": db20(ccg), "formula_db": db20(formula), "gain_error": db20(ccg) - db20(formula),
           "tau_sw_ps": tau * 1e12, "a": a, "if_frequency": float(f[band][np.argmax(np.abs(iif[band]))]) / 1e6,
           # LO feedthrough referred to a -30 dBm RF input (the IF tone scales with the RF level)
           "lo_if_feedthrough": db20(abs(tone(f, vif, c.F_LO)) / abs(tone(f, vif, c.F_IF))) + (p_dbm + 30.0),
           "idd_ma": float(np.mean(t["idd"][rec])) * 1e3, "p_dbm": p_dbm,
           "i_rf_ua": i_rf * 1e6, "i_if_ua": i_if * 1e6,
           "v_if_per_in": abs(tone(f, vif, c.F_IF)) / (2 * c.rf_peak(p_dbm))}
    band = (f > 0) & (f <= 30e6)
    out["spectrum"] = {"f_mhz": (f[band] / 1e6).tolist(), "iif_ua": (np.abs(iif[band]) * 1e6).tolist()}
    if two_tone:
        im3 = max(abs(tone(f, iif, 2 * c.F_RF1 - c.F_RF2 - c.F_LO)),
                  abs(tone(f, iif, 2 * c.F_RF2 - c.F_RF1 - c.F_LO)))
        out["iip3"] = p_dbm + (db20(i_if) - db20(im3)) / 2
    return out
