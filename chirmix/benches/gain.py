"""Conversion-gain bench: coherent two-tone transient. CCG, tau_sw, gain error against
2a/pi sinc(pi f_LO tau_sw), IIP3, IF frequency, LO feedthrough and supply current from one run."""
import math

import numpy as np

from .. import sim
from ..blocks import Block
from ..corners import Condition
from ..measure import coherent_spectrum, tone, sinc, db20
from . import common as c

# Timeline: LO only until T_RF_ON (tau_sw is measured on [T_TAU, T_RF_ON]); RF on at T_RF_ON;
# the coherent record starts after the settling time.
T_TAU = 15e-9
T_RF_ON = 25e-9
T_SETTLE = {"short": 55e-9, "full": 75e-9}
T_STEP = 5e-12


def job(block: Block, cond: Condition, code=None, p_dbm: float = -20.0, form: str = "short",
        fault: str | None = None, netlist: str | None = None) -> sim.Job:
    net = netlist or block.netlist(fault=fault)
    t_end = T_SETTLE[form] + c.T_RECORD
    lines = c.dut_lines(block, net, code) + c.rf_lines([(c.F_RF1, p_dbm), (c.F_RF2, p_dbm)], delay=T_RF_ON) + c.lo_lines()
    ctl = (f"tran {T_STEP:g} {t_end:g} 0 {T_STEP:g}\n"
           "let irf = i(vsrfp) - i(vsrfn)\n"
           f"let iif = {block.sense_expr()}\n"
           f"let ita = {block.tau_exprs()[0]}\nlet itb = {block.tau_exprs()[1]}\n"
           "let idd = -i(vdd)\nlet vif = v(ifp) - v(ifn)\n"
           "wrdata tr.txt irf iif ita itb idd vif")
    save = ".save i(vsrfp) i(vsrfn) i(vdd) v(ifp) v(ifn) " + " ".join(
        f"i(v.xdut.vs{i.lower()})" for i, _, _ in block.if_branches)
    tag = f"gain_{block.name}" + (f"_c{code}" if code is not None else "") + f"_p{p_dbm:g}" + (f"_{fault}" if fault else "")
    return sim.Job(tag, net + "\n" + "\n".join(lines) + "\n" + save, ctl, cond,
                   outputs=("tr.txt",), timeout=3600)


def measure(r: sim.Result, block: Block, code, p_dbm: float, form: str = "short") -> dict:
    t = r.table("tr.txt")
    tt = t["time"]
    t0 = T_SETTLE[form]
    f, irf = coherent_spectrum(tt, t["irf"], t0, c.F_RES)
    _, iif = coherent_spectrum(tt, t["iif"], t0, c.F_RES)
    _, vif = coherent_spectrum(tt, t["vif"], t0, c.F_RES)
    rec = (tt >= t0)
    a = block.a_of(code)
    i_rf = abs(tone(f, irf, c.F_RF1))
    i_if = abs(tone(f, iif, c.F_IF))
    ccg = i_if / i_rf
    q = (tt >= T_TAU) & (tt < T_RF_ON)
    tau = c.crossings_tau(tt[q], c.switching_function(t["ita"][q], t["itb"][q]))
    formula = 2 * a / math.pi * sinc(math.pi * c.F_LO * tau)
    im3 = max(abs(tone(f, iif, 2 * c.F_RF1 - c.F_RF2 - c.F_LO)), abs(tone(f, iif, 2 * c.F_RF2 - c.F_RF1 - c.F_LO)))
    iip3 = p_dbm + (db20(i_if) - db20(im3)) / 2
    band = (f > 0) & (f <= 12.5e6)
    f_if = float(f[band][np.argmax(np.abs(iif[band]))])
    # LO feedthrough, referred to a -30 dBm RF input (the IF tone scales with the RF level)
    ft = db20(abs(tone(f, vif, c.F_LO)) / abs(tone(f, vif, c.F_IF))) + (p_dbm - (-30.0))
    return {"ccg_db": db20(ccg), "formula_db": db20(formula), "gain_error": db20(ccg) - db20(formula),
            "tau_sw_ps": tau * 1e12, "a": a, "iip3": iip3, "if_frequency": f_if / 1e6,
            "lo_if_feedthrough": ft, "idd_ma": float(np.mean(t["idd"][rec])) * 1e3,
            "p_dbm": p_dbm, "i_rf_ua": i_rf * 1e6, "i_if_ua": i_if * 1e6,
            "v_if_per_in": abs(tone(f, vif, c.F_IF)) / (2 * c.rf_peak(p_dbm))}
