"""Hand analysis of both mixers from the device tables: writes docs/hand_analysis.md.

    python -m chirmix.hand --devices reports/devices --out docs/hand_analysis.md

Every number in the document is computed here from reports/devices/*.csv (ngspice runs on the
kit's models) and the design choices in design/scm.yaml and design/gilbert.yaml. Nothing is typed.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import yaml

from . import ROOT, spec
from .devtables import DeviceTables
from .measure import sinc, dbm_available_norton, norton_peak_for_dbm

K_B = 1.380649e-23
T0 = 290.0            # noise-figure reference temperature
F_RF, F_LO, F_IF = 2.4e9, 2.39e9, 10e6
VDD = 1.0
RS = 50.0             # RF Norton source resistance per side (100 ohm differential)
P_REF_DBM = -30.0     # RF level at which the LO feedthrough is referred (dBc)
I_CORE_MAX = 2e-3
AREA_MAX_UM2 = 0.02e6
MC_COVER_SIGMA = 3.0  # feedthrough: the largest of 40 runs is taken at 3 sigma (2.4 expected)


def db(x):
    return 20 * math.log10(abs(x))


def dbm_of_norton(i_peak):
    """Available power (dBm) of a differential Norton drive: +-i_peak across RS per side."""
    return dbm_available_norton(i_peak, 2 * RS)


def norton_of_dbm(p_dbm):
    return norton_peak_for_dbm(p_dbm, 2 * RS)


def series_inverse_iip3(y_of_x, h=1e-3):
    """IIP3 (in y units, peak) of x(y), the inverse of a smooth y(x) with y(0)=0, fully differential.

    Numerical derivatives of y at 0 give a1..a3; the inverse series x = c1 y + c2 y^2 + c3 y^3 has
    c1 = 1/a1 and c3 = (2 a2^2 - a1 a3)/a1^5; A_IIP3 = sqrt(4/3 |c1/c3|)."""
    f = y_of_x
    a1 = (f(h) - f(-h)) / (2 * h)
    a2 = (f(h) - 2 * f(0) + f(-h)) / (2 * h * h)
    a3 = (f(2 * h) - 2 * f(h) + 2 * f(-h) - f(-2 * h)) / (12 * h ** 3)
    c1 = 1 / a1
    c3 = (2 * a2 ** 2 - a1 * a3) / a1 ** 5
    return math.sqrt(4 / 3 * abs(c1 / c3)), a1, a2, a3


def poly_iip3(i_of_v, v0, sign=1.0, h=1e-3):
    """IIP3 gate amplitude of a transconductor i(v0 + v): sqrt(4/3 |g1/g3|)."""
    f = lambda v: i_of_v(v0 + sign * v)
    g1 = (f(h) - f(-h)) / (2 * h)
    g3 = (f(2 * h) - 2 * f(h) + 2 * f(-h) - f(-2 * h)) / (12 * h ** 3)
    return g1, g3


# ------------------------------------------------------------------ SCM

def scm(dt: DeviceTables, d: dict) -> dict:
    r = {"inputs": d}
    kT4 = 4 * K_B * T0
    gamma = d["gamma"]
    m1 = dt.at_gmid("nmos", d["m1"]["l_um"], d["m1"]["gm_id"])
    ps = dt.at_gmid("pmos", d["pmos_src"]["l_um"], d["pmos_src"]["gm_id"])
    tr = d["trim"]
    codes = list(range(8))
    a_of = [(tr["base_units"] + k) / tr["m1_units"] for k in codes]
    a_max = max(a_of)
    cdens = dt.cmim_density()

    # --- switches: triode conductance ~ saturation gm at the same |Vgs| (square law: beta*Vov)
    vg1_guess = m1["vgs"]
    sw = d["switch"]
    try:   # the NMOS half conducts only if VDD - Vgs1 reaches the table (moderate inversion)
        n_on = dt.at_vgs("nmos", sw["l_um"], VDD - vg1_guess)
    except ValueError:
        n_on = None
    p_on = dt.at_vgs("pmos", sw["l_um"], vg1_guess)
    g_tg = (n_on["gm_per_um"] * sw["wn_um"] if n_on else 0.0) + p_on["gm_per_um"] * sw["wp_um"]
    r_on = 1 / g_tg
    ssw = d["source_switch"]
    # static source switch, gate at VDD: triode conductance ~ gm at the strongest tabulated drive
    g_ss_per_um = dt.at_gmid("nmos", ssw["l_um"], 4)["gm_per_um"]
    # gate capacitance per um^2 of a strongly inverted minimum-length device (for logic loads)
    cox = dt.at_gmid("nmos", 0.13, 5)["cgg_per_um"] / 0.13

    # --- LO buffer and other currents, then the bias current from the budget
    # each LO net drives half of the 4 x (TG NMOS + TG PMOS + pull-down) gates
    c_sw_gates = 2 * (sw["wn_um"] + sw["wp_um"] + sw["wpd_um"]) * sw["l_um"] * cox
    c_lo_net = c_sw_gates + 10e-15          # + wiring
    buffer_overhead = math.e / (math.e - 1)  # tapered chain: total switched C / final load
    i_lo = 2 * c_lo_net * buffer_overhead * VDD * F_LO
    inv_bias = dt.at_vgs("nmos", 0.13, VDD / 2)["id_per_um"] * 1.0      # 1 um self-biased inverter
    i_lo += 2 * inv_bias
    # bias generator branches, and the IF-load CMFB (tail plus its half-current bias branch)
    i_bias = (d["bias"]["i_ref_ua"] * d["bias"]["branches"] + 1.5 * d["cmfb"]["i_tail_ua"]) * 1e-6
    i_b = d["i_b_ua"] * 1e-6 if d["i_b_ua"] else None
    # core current at code k: 2 I_B (M1 branches) + 2 a I_B (PMOS loads into M2) + VREF (I_B/4)
    # + LO + bias and CMFB + DAC (the DAC's full range flows all the time: ~ estimate below, iterate once)
    i_dac = 0.0
    for _ in range(3):
        if not d["i_b_ua"]:
            avail = d["budget_fraction"] * I_CORE_MAX - i_lo - i_bias - i_dac
            i_b = math.floor(avail / (2 + 2 * a_max + 0.25) * 1e6 / 5) * 5e-6
        # mismatch -> offset -> DAC range
        a_n, a_p = dt.a_vt_pair("nmos") * 1e-3, dt.a_vt_pair("pmos") * 1e-3   # V*um
        w1 = i_b / (m1["id_per_um"] * 1e-0)
        wl1 = w1 * d["m1"]["l_um"]
        wp = i_b / ps["id_per_um"]
        wlp = wp * d["pmos_src"]["l_um"]

        def sig_v(a_pair, wl):   # one device's Vt sigma from the pair coefficient
            return a_pair / math.sqrt(2 * wl)

        def offset_sigma(a):
            s_n = a * i_b * m1["gm_id"] * sig_v(a_n, a * wl1)
            s_p = a * i_b * ps["gm_id"] * sig_v(a_p, a * wlp)
            return math.sqrt(s_n ** 2 + 2 * s_p ** 2)

        sig_os = [offset_sigma(a) for a in a_of]
        dac = d["dac"]
        full = dac["sigma_cover"] * max(sig_os)
        lsb = full / (2 ** dac["mag_bits"] - 1)
        i_dac = full
    r["bias_current_ua"] = i_b * 1e6
    i_unit = i_b / tr["m1_units"]
    w_ss = i_unit / (ssw["drop_mv"] * 1e-3) / g_ss_per_um
    g_pss_per_um = dt.at_gmid("pmos", ssw["l_um"], 6)["gm_per_um"]
    w_pss = i_unit / (ssw["drop_mv"] * 1e-3) / g_pss_per_um

    # --- sizes
    units = tr["m1_units"]
    r["sizes"] = {
        "M1": {"w_um": w1, "l_um": d["m1"]["l_um"], "units": units, "unit_w_um": w1 / units},
        "M2 (a=1)": {"w_um": w1, "l_um": d["m1"]["l_um"]},
        "M2 fingers": {"base": tr["base_units"], "bits": tr["bits_units"], "unit_w_um": w1 / units},
        "PMOS bias/load unit": {"w_um": wp / units, "l_um": d["pmos_src"]["l_um"]},
        "TG switch": sw,
        "source switch (per unit)": {"w_um": w_ss, "l_um": ssw["l_um"], "drop_mv": ssw["drop_mv"]},
        "PMOS source switch (per unit)": {"w_um": w_pss, "l_um": ssw["l_um"]},
        "R_L": {"ohm": d["r_load_ohm"], "squares": d["r_load_ohm"] / dt.rsh()},
    }
    gm1 = m1["gm_id"] * i_b
    gmp = ps["gm_id"] * i_b
    cgg1 = m1["cgg_per_um"] * w1
    # drain capacitance of the PMOS source on the RF node: junction (table) + overlap (~Cgg/5)
    c_pdrain = (ps["cjd_ff_per_um"] * 1e-15 + ps["cgg_per_um"] / 5) * wp

    # --- headroom (every branch at 1.0 V)
    vgs1 = m1["vgs"]
    r["vgs1"] = vgs1
    head = []
    head.append(("SCM input: PMOS source | M1 diode", VDD - vgs1 - ps["vdsat"],
                 f"VDD - Vgs1 - Vdsat,p = {VDD:.2f} - {vgs1:.3f} - {ps['vdsat']:.3f}"))
    vcm = vgs1   # the CMFB holds the IF common mode at VREF, a replica of Vgs1
    head.append(("SCM output: PMOS load | IF node (VREF) | M2", vcm - m1["vdsat"],
                 f"V_IF - Vdsat,M2 = {vcm:.3f} - {m1['vdsat']:.3f}"))
    head.append(("SCM output: PMOS load Vsd", VDD - vcm - ps["vdsat"],
                 f"VDD - V_IF - Vdsat,p = {VDD:.2f} - {vcm:.3f} - {ps['vdsat']:.3f}"))
    head.append(("SCM LO switch TG: NMOS Vgs - Vth, PMOS Vsg",
                 min(VDD - vgs1, vgs1), f"NMOS Vgs = {VDD - vgs1:.3f} V, PMOS Vsg = {vgs1:.3f} V"))
    r["headroom"] = head

    # --- tau_sw and gain per code
    w_rf = 2 * math.pi * F_RF
    per_code = []
    for k, a in zip(codes, a_of):
        cg2 = a_max * cgg1        # every finger's gate sits on the switched bus; the code acts in the sources
        tau_rc = r_on * cg2
        tau_sw = 2.197 / 0.8 * tau_rc           # 10-90 % time extrapolated to 0-100 %
        c_node = cgg1 + cg2 + c_pdrain + (sw["wn_um"] + sw["wp_um"]) * sw["l_um"] * cox / 2
        pole = gm1 / (gm1 + 1j * w_rf * c_node)   # share of the pin current that flows in M1
        gate_lp = 1 / (1 + 1j * w_rf * tau_rc)    # M2 gate follows M1 gate through the switches
        formula = 2 * a / math.pi * sinc(math.pi * F_LO * tau_sw)
        ccg = formula * abs(pole * gate_lp)
        per_code.append({"code": k, "a": a, "tau_sw_ps": tau_sw * 1e12, "formula_db": db(formula),
                         "ccg_db": db(ccg), "error_db": db(ccg) - db(formula),
                         "pole_ghz": gm1 / (2 * math.pi * c_node) / 1e9})
    r["per_code"] = per_code

    # --- input divider and IIP3 (from the M1 law of the table, per um scaled to W1)
    id_per_um, (v_lo, v_hi) = dt.id_of_vgs("nmos", d["m1"]["l_um"])
    vg_of_i = _inverse(lambda v: id_per_um(v) * w1, v_lo, v_hi)
    z_b = 1 / (1j * w_rf * d["c_rf_block_pf"] * 1e-12)
    z_in_code = lambda a: 1 / (gm1 + 1j * w_rf * (cgg1 * (1 + a_max) + c_pdrain))
    div = abs(RS / (RS + z_b + z_in_code(1.0)))
    v_b = vg_of_i(i_b)
    y_of_x = lambda x: x + (vg_of_i(i_b * (1 + x)) - v_b) / (RS * i_b)
    a_iip3, *_ = series_inverse_iip3(y_of_x)
    iip3 = dbm_of_norton(a_iip3 * i_b)
    p1db = iip3 - 9.64
    r["iip3_dbm"], r["p1db_dbm"] = iip3, p1db
    r["divider_db"] = db(div)

    # --- DSB NF, a = 1 (code 2), gamma stated
    a = 1.0
    s_s = kT4 / RS
    s_a = kT4 * gamma * (gm1 + gmp)
    fold = math.pi ** 2 / 8            # white node noise folded by all odd LO harmonics
    h2 = (10 ** (per_code[2]["ccg_db"] / 20)) ** 2     # |CCG| at a = 1, losses included
    d2 = abs(RS / (RS + z_b + z_in_code(a))) ** 2
    n_src = h2 * 2 * 2 * s_s * d2          # 2 sidebands x 2 input nodes
    n_out = 2 * (kT4 * gamma * a * gm1 + kT4 * gamma * ps["gm_id"] * a * i_b
                 + kT4 / d["r_load_ohm"])
    f_nodes = fold * (1 + s_a / s_s)
    f_total = f_nodes + n_out / n_src
    r["nf"] = {"F_input_nodes": f_nodes, "F_output": n_out / n_src, "nf_dsb_db": 10 * math.log10(f_total),
               "share_output": (n_out / n_src) / f_total}

    # --- LO feedthrough (mismatch) through the IF pole, for a -30 dBm RF
    g_n, g_p = m1["gm_id"], ps["gm_id"]
    s1 = sig_v(a_n, wl1)
    s2 = sig_v(a_n, a * wl1)
    sp = sig_v(a_p, wlp)
    frac = math.sqrt(g_n ** 2 * (8 * s1 ** 2 + 4 * s2 ** 2) + (2 * g_p * math.sqrt(2) * sp) ** 2)
    i_lo_leak = 2 / math.pi * a * i_b * frac
    c_d = 1 / (2 * math.pi * 2 * d["r_load_ohm"] * d["f_if_pole_hz"])
    z_if = lambda f: 2 * d["r_load_ohm"] / (1 + 1j * 2 * math.pi * f * 2 * d["r_load_ohm"] * c_d)
    i_n = norton_of_dbm(P_REF_DBM)
    i_pin = i_n * abs(RS / (RS + z_b + z_in_code(a)))
    i_if = abs(10 ** (per_code[2]["ccg_db"] / 20)) * 2 * i_pin
    ft_sigma = db(i_lo_leak * abs(z_if(F_LO)) / (i_if * abs(z_if(F_IF))))
    r["lo_feedthrough"] = {"sigma_dbc": ft_sigma, "worst40_dbc": ft_sigma + db(MC_COVER_SIGMA),
                           "filter_db": db(z_if(F_LO) / z_if(F_IF)), "c_if_pf": c_d * 1e12,
                           "ref_dbm": P_REF_DBM, "i_if_ua": i_if * 1e6}

    # --- offset and DAC
    r["offset"] = {"sigma_ua_per_code": [s * 1e6 for s in sig_os], "dac_full_ua": full * 1e6,
                   "dac_lsb_ua": lsb * 1e6, "mag_bits": dac["mag_bits"],
                   "lsb_over_sigma_worst": lsb / max(sig_os),
                   "dac_unit_w_um": None}
    # DAC unit: smallest NMOS unit (over the tabulated L and gm/Id) whose MSB-step DNL is
    # 3 sigma < 0.5 LSB: sigma_DNL(MSB) = sqrt(2^N - 1) sigma_unit (units add in rms).
    target = 0.5 / 3 / math.sqrt(2 ** dac["mag_bits"] - 1)
    best = None
    # a unit may be k series devices of the tabulated L (current density ~ 1/k, area x k)
    for l_t in sorted({r["L_um"] for r in dt.gmid if r["device"] == "nmos"}):
        for k_ser in (1, 2, 4, 8):
            for gmid_u in range(4, 13):
                op = dt.at_gmid("nmos", l_t, gmid_u)
                wu = lsb / (op["id_per_um"] / k_ser)
                l_u = k_ser * l_t
                if wu < 0.3:
                    continue
                s_unit = gmid_u * sig_v(a_n, wu * l_u)
                if s_unit <= target and (best is None or wu * l_u < best[0] * best[1]):
                    best = (wu, l_u, gmid_u, s_unit)
    if best is None:
        raise RuntimeError("no tabulated DAC unit meets the DNL target")
    wu, l_u, gmid_u, s_unit = best
    msb_dnl = math.sqrt(2 ** dac["mag_bits"] - 1) * s_unit
    r["offset"].update({"dac_unit_w_um": wu, "dac_unit_l_um": l_u, "dac_unit_gm_id": gmid_u,
                        "dac_unit_sigma_lsb": s_unit, "msb_dnl_sigma_lsb": msb_dnl})

    # --- current and area
    i_core = 2 * i_b + 2 * a_max * i_b + 0.25 * i_b + i_lo + i_bias + full
    r["current"] = {"i_b_ua": i_b * 1e6, "m1_ma": 2 * i_b * 1e3, "loads_ma_top": 2 * a_max * i_b * 1e3,
                    "vref_ma": 0.25 * i_b * 1e3, "lo_buffer_ma": i_lo * 1e3, "bias_ma": i_bias * 1e3,
                    "dac_ma": full * 1e3, "total_ma_top_code": i_core * 1e3,
                    "total_ma_a1": (i_core - 2 * (a_max - 1) * i_b) * 1e3}
    caps = 2 * d["c_rf_block_pf"] + 2 * d["c_lo_couple_pf"] + c_d * 1e12
    cap_area = caps * 1e-12 / cdens * 1.2
    dev_area = (2 * wl1 + 4 * a_max * wl1 + (2 + 2 * a_max + 0.25) * wlp
                + 4 * (sw["wn_um"] + sw["wp_um"] + sw["wpd_um"]) * sw["l_um"]
                + 2 * (2 ** dac["mag_bits"] - 1) * r["offset"]["dac_unit_w_um"] * r["offset"]["dac_unit_l_um"]
                + (2 * tr["m1_units"] + 4 * (tr["base_units"] + sum(tr["bits_units"]))) * w_ss * ssw["l_um"])
    res_sq = 2 * d["r_load_ohm"] / dt.rsh() + 60e3 / dt.rsh()   # loads + bias/self-bias rppd
    res_area = res_sq * 1.0 * 1.0 * 1.5                        # 1 um wide, + heads
    core = (cap_area + dev_area * 12 + res_area) * 1.3
    r["area"] = {"caps_pf": caps, "cap_um2": cap_area, "device_um2_drawn": dev_area,
                 "device_um2_placed": dev_area * 12, "res_um2": res_area, "core_um2": core}
    return r


def _inverse(f, lo, hi):
    """Inverse of a rising function on [lo, hi] by bisection."""
    def g(y):
        a, b = lo, hi
        for _ in range(80):
            m = 0.5 * (a + b)
            if f(m) < y:
                a = m
            else:
                b = m
        return 0.5 * (a + b)
    return g


# ------------------------------------------------------------------ Gilbert

def gilbert(dt: DeviceTables, d: dict) -> dict:
    r = {"inputs": d}
    kT4 = 4 * K_B * T0
    gamma = d["gamma"]
    i_n = d["i_n_ua"] * 1e-6
    n = dt.at_gmid("nmos", d["gm_n"]["l_um"], d["gm_n"]["gm_id"])
    p = dt.at_gmid("pmos", d["gm_p"]["l_um"], d["gm_p"]["gm_id"])
    bl = dt.at_gmid("pmos", d["bleed"]["l_um"], d["bleed"]["gm_id"])
    sw = dt.at_gmid("nmos", d["switch"]["l_um"], d["switch"]["gm_id"])
    m = d["margin_v"]
    i_bias = d["bias"]["i_ref_ua"] * 1e-6 * d["bias"]["branches"]

    variants = []
    for name, reuse, bleed in (("plain Gilbert", 0.0, 0.0), ("+ current reuse", d["reuse_fraction"], 0.0),
                               ("+ reuse + bleeding", d["reuse_fraction"], d["bleed_fraction"])):
        i_p, i_bl = reuse * i_n, bleed * i_n
        i_sw = i_n - i_p - i_bl                 # per side, through the switch pair and loads
        vx = n["vdsat"] + m                     # gm drain node, lowest allowed
        v_if_min = vx + sw["vdsat"] + m         # switch in saturation
        v_lo_dc = vx + sw["vgs"]                # LO common mode that carries I_sw/2 per switch
        # a PMOS from VDD into X needs VDD - vx >= vdsat,p + m
        p_margin = (VDD - vx - max(p["vdsat"], bl["vdsat"]) - m) if (reuse or bleed) else None
        # the load takes what is left; gm row uses the same R_L for voltage gain only
        r_l = (VDD - v_if_min - 0.1) / i_sw     # 100 mV for the IF swing and LO ripple
        g_total = n["gm_id"] * i_n + (p["gm_id"] * i_p if reuse else 0.0)
        variants.append({
            "name": name, "i_sw_ua": i_sw * 1e6, "vx": vx, "v_if_min": v_if_min, "v_lo_dc": v_lo_dc,
            "r_load_ohm": r_l, "pmos_margin_v": p_margin, "g_ms": g_total * 1e3,
            "stack_v": n["vdsat"] + sw["vdsat"] + 2 * m + 0.1,
            "voltage_gain_db": db(2 / math.pi * g_total * r_l),
            "vdd_min_v": n["vdsat"] + sw["vdsat"] + 2 * m + 0.1 + 0.2,   # with 0.2 V across R_L
        })
    r["variants"] = variants
    full = variants[-1]
    i_p, i_bl = d["reuse_fraction"] * i_n, d["bleed_fraction"] * i_n
    g_n, g_p = n["gm_id"] * i_n, p["gm_id"] * i_p

    # CCG (a = 1): switching time from the LO sine (0 dBm, 0.89 V diff peak into the gates)
    a_lo = math.sqrt(8 * 2 * RS * 1e-3)
    vov = sw["vdsat"]
    tau = 2 * math.sqrt(2) * vov / (2 * math.pi * F_LO * a_lo)
    formula = 2 / math.pi * sinc(math.pi * F_LO * tau)
    # part of the RF current is lost into the X-node capacitance (switch sources + gm drains)
    w_sw = full["i_sw_ua"] * 1e-6 / 2 / sw["id_per_um"]
    c_x = sw["cgg_per_um"] * w_sw * 2 / 2 + (n["cgg_per_um"] * i_n / n["id_per_um"]) / 3
    g_sw = sw["gm_id"] * full["i_sw_ua"] * 1e-6 / 2
    loss = abs(g_sw / (g_sw + 1j * 2 * math.pi * F_RF * c_x))
    r["gain"] = {"tau_sw_ps": tau * 1e12, "formula_db": db(formula), "ccg_db": db(formula * loss),
                 "error_db": db(loss), "lo_amp_v": a_lo}

    # IIP3 of the transconductor (NMOS + reuse PMOS in parallel), gate voltage -> dBm
    fn, _ = dt.id_of_vgs("nmos", d["gm_n"]["l_um"])
    fp, _ = dt.id_of_vgs("pmos", d["gm_p"]["l_um"])
    wn, wp = i_n / n["id_per_um"], i_p / p["id_per_um"]
    g1n, g3n = poly_iip3(lambda v: fn(v) * wn, n["vgs"], 1)
    g1p, g3p = poly_iip3(lambda v: fp(v) * wp, p["vgs"], 1)
    for label, g1, g3 in (("NMOS only", g1n, g3n), ("NMOS + reuse PMOS", g1n + g1p, g3n + g3p)):
        a_v = math.sqrt(4 / 3 * abs(g1 / g3))
        r.setdefault("iip3", []).append({"case": label, "a_v": a_v,
                                         "iip3_dbm": 10 * math.log10(a_v ** 2 / (4 * RS) / 1e-3)})

    # NF (paper eq. 5, SSB, source Rs per side) -> DSB = SSB - 3 dB
    g = g_n + g_p
    f_ssb = 2 + 4 * gamma * (g_n + g_p) / (RS * g ** 2) + math.pi ** 2 / (2 * g ** 2 * full["r_load_ohm"] * RS)
    r["nf"] = {"nf_ssb_db": 10 * math.log10(f_ssb), "nf_dsb_db": 10 * math.log10(f_ssb) - 3.01}

    # LO feedthrough: tail-current mismatch between the two switch pairs leaks (4/pi) dI at f_LO
    a_n, a_p = dt.a_vt_pair("nmos") * 1e-3, dt.a_vt_pair("pmos") * 1e-3
    sv = lambda a_pair, wl: a_pair / math.sqrt(2 * wl)
    s_i = math.sqrt(2 * (i_n * n["gm_id"] * sv(a_n, wn * d["gm_n"]["l_um"])) ** 2
                    + 2 * (i_p * p["gm_id"] * sv(a_p, wp * d["gm_p"]["l_um"])) ** 2
                    + 2 * (i_bl * bl["gm_id"] * sv(a_p, i_bl / bl["id_per_um"] * d["bleed"]["l_um"])) ** 2)
    i_lo_leak = 4 / math.pi * s_i
    rl = full["r_load_ohm"]
    c_d = 1 / (2 * math.pi * 2 * rl * d["f_if_pole_hz"])
    z_if = lambda f: 2 * rl / (1 + 1j * 2 * math.pi * f * 2 * rl * c_d)
    v_gate = norton_of_dbm(P_REF_DBM) * RS
    i_if = 10 ** (r["gain"]["ccg_db"] / 20) * 2 * g * v_gate
    ft = db(i_lo_leak * abs(z_if(F_LO)) / (i_if * abs(z_if(F_IF))))
    r["lo_feedthrough"] = {"sigma_dbc": ft, "worst40_dbc": ft + db(MC_COVER_SIGMA)}

    # offset: load mismatch carries the DC switch current; tail mismatch splits evenly (cancels)
    s_r, wl_r = dt.rppd_pair_sigma()
    r_w = 2.0
    r_l_area = rl / dt.rsh() * r_w * r_w
    s_r_l = s_r * math.sqrt(wl_r / r_l_area)
    sig_os = full["i_sw_ua"] * 1e-6 * s_r_l / math.sqrt(2) * math.sqrt(2)
    r["offset"] = {"sigma_ua": sig_os * 1e6, "dac_full_ua": 5 * sig_os * 1e6,
                   "dac_lsb_ua": 5 * sig_os / 15 * 1e6}

    i_core = 2 * i_n + i_bias + 5 * sig_os
    r["current"] = {"total_ma": i_core * 1e3, "i_n_ua": i_n * 1e6}
    cdens = dt.cmim_density()
    caps = 2 * 2.0 + 2 * 0.5 + c_d * 1e12 + 4 * 0.5          # RF blocks, LO couple, IF, reuse gate couple
    dev = (2 * wn * d["gm_n"]["l_um"] + 2 * wp * d["gm_p"]["l_um"]
           + 2 * i_bl / bl["id_per_um"] * d["bleed"]["l_um"] + 4 * w_sw * d["switch"]["l_um"])
    core = (caps * 1e-12 / cdens * 1.2 + dev * 12 + (2 * rl + 60e3) / dt.rsh() * 1.5) * 1.3
    r["area"] = {"caps_pf": caps, "core_um2": core}
    # device sizes the schematic takes (chirmix.gilbert_design): widths at the chosen gm/Id
    r["sizes"] = {"wn_um": wn, "wp_um": wp, "w_bleed_um": i_bl / bl["id_per_um"], "w_switch_um": w_sw,
                  "r_load_ohm": rl, "c_if_pf": c_d * 1e12, "v_x": full["vx"], "v_lo_dc": full["v_lo_dc"],
                  "i_sw_ua": full["i_sw_ua"]}
    return r


# ------------------------------------------------------------------ report

def render(s: dict, g: dict, dt: DeviceTables) -> str:
    L = []
    w = L.append
    c = s["current"]
    w("# Hand analysis: SCM mixer and Gilbert cell at 1.0 V in SG13G2\n")
    w("Generated by `make hand` (`python -m chirmix.hand`) from the device tables in "
      "`reports/devices/` (ngspice on the kit's models, `make devices`) and the design choices in "
      "`design/scm.yaml` and `design/gilbert.yaml`. Every figure below is computed; none is typed. "
      "Port and measurement definitions are in [ports.md](ports.md).\n")
    w("## Device facts used\n")
    m1 = s["inputs"]["m1"]
    w(f"- Pelgrom (pair difference), from {int(dt.mismatch[0]['runs'])}-run Monte Carlo: "
      f"A(dVgs) nmos = {dt.a_vt_pair('nmos'):.2f} mV um, pmos = {dt.a_vt_pair('pmos'):.2f} mV um.")
    s_r, wl_r = dt.rppd_pair_sigma()
    w(f"- rppd sheet {dt.rsh():.1f} ohm/sq (typ; bcs {dt.rsh('bcs'):.1f}, wcs {dt.rsh('wcs'):.1f}); "
      f"pair mismatch sigma(dR/R) = {s_r * 100:.2f} % at {wl_r:.0f} um^2.")
    w(f"- cmim {dt.cmim_density() * 1e15:.2f} fF/um^2 (typ).")
    r = dt.at_gmid("nmos", m1["l_um"], m1["gm_id"])
    w(f"- nmos L={m1['l_um']} um at gm/Id={m1['gm_id']}: Vgs {r['vgs']:.3f} V, "
      f"{r['id_per_um'] * 1e6:.2f} uA/um, fT {r['ft_ghz']:.1f} GHz, gm/gds {r['gm_gds']:.1f}, "
      f"Vdsat {r['vdsat']:.3f} V.\n")

    w("## SCM mixer\n")
    w("Topology (brief, SCM paper Fig. 2-3): each RF input (AC-coupled through cmim) drives a "
      "diode-connected M1 biased by a PMOS source at I_B. Four switched mirrors: M2 takes its gate "
      "from M1 through a transmission gate driven by LO/LOB; in the other phase a pull-down holds "
      "the M2 gate at ground. IF+ collects M2(A, from RF+, LO) and M2(C, from RF-, LOB); IF- "
      "collects M2(B, RF+, LOB) and M2(D, RF-, LO). Each IF node is fed DC by a PMOS load; an "
      "rppd R_L from each IF node to the midpoint VCMS senses the common mode, and a CMFB "
      "amplifier holds VCMS at VREF (a replica diode at I_B/4, i.e. Vgs1) by driving the PMOS "
      "load gates. The DC output level is Vgs1 for every code and every switching waveform, so M2 "
      "works at the Vds of M1 and channel-length modulation does not skew the ratio. A "
      "differential cmim across IF+/IF- sets the IF pole. The PMOS half of each transmission gate "
      "has its n-well tied to its source (G1), so it sees no body effect, and its gate is driven "
      "below ground: the LO is coupled through cmim onto nodes whose high level a cross-coupled "
      "PMOS pair clamps to VCLP ~ 0.4 V (rppd divider), so the gate swings ~0.4 V to ~-0.5 V and "
      "the switch sees Vsg ~ Vgs1 + 0.5 V when on. Without it the switch (Vsg = Vgs1 ~ 0.7 V) "
      "did not turn on at the ss corner (first bench run: CCG 30 dB low at ss).\n")
    w(f"Trim: M1 = {s['sizes']['M1']['units']} unit fingers; M2 = base "
      f"{s['inputs']['trim']['base_units']} units + bits {s['inputs']['trim']['bits_units']} units. "
      "Each unit finger has a static NMOS switch in its source (gate at VDD when selected, at 0 "
      "when not); the M1 units carry identical always-on switches so the ratio sees the same "
      "degeneration. Code selection thus adds nothing to the LO-switched gate path. "
      "a = (2 + code)/4: code 0..7 gives a = 0.50, 0.75, 1.00 ... 2.25. The brief's range 0.5-2 is "
      "covered in eight binary-weighted monotonic steps and a = 1 is a code (code 2), so the "
      "brief's a=1 gain row is measured at an exact code. The top code (a = 2.25) is one step "
      "beyond 2 and is held to every row, core current included.\n")

    w("### Bias current from the 2 mA budget\n")
    w("| branch | mA |\n|---|---|")
    w(f"| 2 x M1 (I_B = {c['i_b_ua']:.0f} uA) | {c['m1_ma']:.3f} |")
    w(f"| 2 x PMOS load = 2 a I_B at the top code (a = 2.25) | {c['loads_ma_top']:.3f} |")
    w(f"| VREF replica (I_B/4) | {c['vref_ma']:.3f} |")
    w(f"| LO buffer (C V^2 f on LO/LOB nets incl. taper, plus self-biased input inverters) | {c['lo_buffer_ma']:.3f} |")
    w(f"| bias generator and IF-load CMFB | {c['bias_ma']:.3f} |")
    w(f"| offset DAC (full range always steered) | {c['dac_ma']:.3f} |")
    w(f"| **total at the top code** | **{c['total_ma_top_code']:.3f}** |")
    w(f"| total at a = 1 | {c['total_ma_a1']:.3f} |\n")
    w(f"I_B is the largest multiple of 5 uA that keeps the top code inside "
      f"{s['inputs']['budget_fraction'] * 100:.0f} % of 2 mA.\n")

    w("### Sizes\n")
    w("| device | size |\n|---|---|")
    for k, v in s["sizes"].items():
        w(f"| {k} | " + ", ".join(f"{kk}={_fmt(vv)}" for kk, vv in v.items()) + " |")
    w("")
    w("### Headroom at 1.0 V\n")
    w("| branch | margin (V) | how |\n|---|---|---|")
    for name, mv, how in s["headroom"]:
        w(f"| {name} | {mv:.3f} | {how} |")
    w("\nThe LO switch sits in the gate path: it carries no DC current and takes no headroom. "
      "An NMOS pass gate alone would see only Vgs = VDD - Vgs1; the PMOS half (Vsg = Vgs1 with rail "
      "LO levels) is only just above threshold at 1.0 V and below it at ss, which is why its gate is "
      "driven below ground (topology above).\n")

    w("### Current conversion gain, tau_sw and trim\n")
    w("CCG = |I_IF,diff| / |I_RF,diff| at the pins; the formula is 2a/pi sinc(pi f_LO tau_sw). "
      "tau_sw estimate: 0-100 % extrapolation of the 10-90 % time of the M2 gate, an RC of "
      "R_TG x Cgg(all M2 fingers), the same for every code. The estimate also carries two losses the formula does not: the "
      "input-node pole gm1/C_node (part of the pin current charges the node) and the M2 gate "
      "low-pass through the switches at f_RF.\n")
    w("| code | a | tau_sw (ps) | formula (dB) | CCG est. (dB) | error (dB) | node pole (GHz) |")
    w("|---|---|---|---|---|---|---|")
    for p in s["per_code"]:
        w(f"| {p['code']} | {p['a']:.2f} | {p['tau_sw_ps']:.1f} | {p['formula_db']:.2f} | "
          f"{p['ccg_db']:.2f} | {p['error_db']:+.2f} | {p['pole_ghz']:.1f} |")
    worst = max(abs(p["error_db"]) for p in s["per_code"])
    w(f"\nWorst estimated error {worst:.2f} dB against the 1 dB window: **keep the limit**. Trim is "
      "monotonic by construction (a rises by 0.25 per code, every step is +1 unit finger net).\n")

    w("### IIP3 and compression\n")
    w(f"The mirror itself is linear (M2 re-applies the law M1 inverted). The leading nonlinearity "
      f"is the input current divider: the Norton source splits between RS = {RS:.0f} ohm and the "
      f"diode, whose resistance moves with the signal. Inverting y(x) = x + [Vgs(I_B(1+x)) - "
      f"Vgs(I_B)]/(RS I_B) with the table's Id(Vgs) gives IIP3 = **{s['iip3_dbm']:.1f} dBm** "
      f"(P1dB ~ {s['p1db_dbm']:.1f} dBm) in available power of the differential Norton source. "
      f"The divider passes {s['divider_db']:.1f} dB of the source current into the pins, which is "
      f"what makes the port this linear. **Keep >= 0 dBm.**\n")

    nf = s["nf"]
    w("### DSB noise figure\n")
    w("Model (stated): noise at the two input nodes (source 4kT/RS, M1 and the PMOS bias source "
      "4kT gamma gm, gamma = 1) is commutated like the signal and folds from every odd LO "
      "harmonic: factor pi^2/8 on white noise (upper bound: the node pole filters the higher "
      "harmonics). Noise generated at the output (the on M2, the PMOS load, R_L; one M2 per IF "
      "node at any time) is not mixed and adds at IF. F = (pi^2/8)(1 + S_nodes/S_src) + "
      "N_out / N_src,DSB, source 50 ohm per side.\n")
    w(f"- input-node term {nf['F_input_nodes']:.2f}, output term {nf['F_output']:.2f} "
      f"({nf['share_output'] * 100:.0f} % of F) -> **DSB NF = {nf['nf_dsb_db']:.1f} dB**. "
      f"The output term dominates because only a fraction of the 50 ohm source's current "
      f"reaches the diode. Above the brief's 15 dB: see the NF section and the decision below.\n")

    f = s["lo_feedthrough"]
    w("### LO-to-IF feedthrough\n")
    w(f"Nominally zero (double balance). Mismatch leaks: each IF node alternates between two "
      f"mirrors at the LO rate, so the differential LO current is (2/pi) a I_B (dA + dB - dC - dD) "
      f"plus the I_B+/I_B- mismatch. The IF pole (R_L = {s['inputs']['r_load_ohm']} ohm per side, "
      f"C_IF = {f['c_if_pf']:.2f} pF differential, {s['inputs']['f_if_pole_hz'] / 1e6:.0f} MHz) "
      f"attenuates f_LO by {-f['filter_db']:.1f} dB relative to 10 MHz. Against the IF tone of a "
      f"{f['ref_dbm']:.0f} dBm RF input ({f['i_if_ua']:.1f} uA differential): 1 sigma "
      f"{f['sigma_dbc']:.1f} dBc, largest of 40 runs (3 sigma) **{f['worst40_dbc']:.1f} dBc**. "
      "**Keep <= -40 dBc** at the stated reference level and IF pole.\n")

    o = s["offset"]
    w("### IF offset and the DAC\n")
    w("Differential DC offset current at IF: the M1 errors cancel (each M1 feeds both IF nodes "
      "through the LO period); what remains is the M2 fingers against M1 and the PMOS load arrays "
      "against their reference. sigma per code (uA): " +
      ", ".join(f"{v:.2f}" for v in o["sigma_ua_per_code"]) + ".\n")
    w(f"DAC: sign + {o['mag_bits']} magnitude bits, NMOS unit sinks steered into IF+ or IF-; full "
      f"range {o['dac_full_ua']:.1f} uA = {s['inputs']['dac']['sigma_cover']:.0f} sigma of the "
      f"worst code, LSB = **{o['dac_lsb_ua']:.2f} uA** ({o['lsb_over_sigma_worst']:.2f} sigma). The "
      f"best code leaves at most LSB/2 if the DAC is monotonic. Smallest unit whose MSB-step DNL "
      f"stays under 0.5 LSB at 3 sigma: W = {o['dac_unit_w_um']:.2f} um, L = {o['dac_unit_l_um']} um "
      f"at gm/Id = {o['dac_unit_gm_id']}: sigma(unit) = {o['dac_unit_sigma_lsb']:.3f} LSB, MSB DNL "
      f"sigma {o['msb_dnl_sigma_lsb']:.3f} LSB. **Keep: calibrated offset "
      "inside 1 LSB over 40 runs**, the LSB measured in the same bench.\n")

    a = s["area"]
    w("### Area\n")
    w(f"cmim {a['caps_pf']:.2f} pF -> {a['cap_um2']:.0f} um^2 (incl. 20 % edge); devices "
      f"{a['device_um2_drawn']:.1f} um^2 drawn -> {a['device_um2_placed']:.0f} um^2 placed "
      f"(x12: contacts, dummies, spacing); rppd {a['res_um2']:.0f} um^2; x1.3 routing and guard "
      f"ring: **{a['core_um2']:.0f} um^2 = {a['core_um2'] / 1e6:.4f} mm^2** against 0.02 mm^2. "
      "The DC blocks and the IF capacitor are inside the core. **Keep.**\n")

    w("## Gilbert cell with PMOS current reuse and bleeding\n")
    w("Topology (WiMAX paper Fig. 3): NMOS transconductors M1/M2 (RF+/RF-) sink I_n; RF-driven "
      "PMOS reuse devices supply part of I_n into the same nodes X and add their gm; DC PMOS "
      "bleeders supply another part, so the switch quad and the rppd loads carry only "
      "I_sw = I_n - I_reuse - I_bleed. The LO (0 dBm sine, AC-coupled, rppd-biased) drives the quad "
      "directly: no LO buffer belongs to the block.\n")
    w("### Headroom at 1.0 V: where the stack runs out\n")
    w("| variant | I_sw/side (uA) | V_X min | V_IF min | LO DC | R_L max (ohm) | PMOS margin (V) | G (mS) | voltage gain (dB) |")
    w("|---|---|---|---|---|---|---|---|---|")
    for v in g["variants"]:
        pm = "-" if v["pmos_margin_v"] is None else f"{v['pmos_margin_v']:.3f}"
        w(f"| {v['name']} | {v['i_sw_ua']:.0f} | {v['vx']:.3f} | {v['v_if_min']:.3f} | "
          f"{v['v_lo_dc']:.3f} | {v['r_load_ohm']:.0f} | {pm} | {v['g_ms']:.2f} | {v['voltage_gain_db']:.1f} |")
    v0 = g["variants"][0]
    w(f"\nThe stack needs Vdsat(gm) + Vdsat(switch) + 2 x {g['inputs']['margin_v'] * 1000:.0f} mV "
      f"+ 100 mV of IF swing = {v0['stack_v']:.3f} V before the load takes any drop; with 0.2 V across "
      f"R_L the plain cell needs VDD >= {v0['vdd_min_v']:.2f} V. At 1.0 V the plain cell must trade "
      "load drop (gain) against switch headroom; bleeding removes current from the loads so the same "
      "drop buys a larger R_L, and reuse adds gm without adding load current. Neither removes the "
      "stack: below about the VDD above, the Gilbert cell has no margin left, whereas the SCM branches "
      "are two devices high.\n")
    gg = g["gain"]
    w("### Rows for the Gilbert cell\n")
    w("Mapping onto the current-conversion-gain row: the Gilbert cell has no mirror ratio, so "
      "a = 1: CCG = |I_IF,diff| / |I_RF,diff| with I_RF,diff the differential small-signal current "
      "of the transconductor (NMOS + reuse PMOS) at f_RF, I_IF,diff the differential IF current "
      "into the loads. Ideal commutation gives 2/pi (-3.9 dB) times sinc(pi f_LO tau_sw). The trim "
      "row does not apply (no code); it is reported as not applicable, not passed.\n")
    w(f"- tau_sw from the LO sine ({gg['lo_amp_v']:.2f} V diff peak): {gg['tau_sw_ps']:.1f} ps; formula "
      f"{gg['formula_db']:.2f} dB; X-node loss {gg['error_db']:+.2f} dB -> CCG {gg['ccg_db']:.2f} dB.")
    for it in g["iip3"]:
        w(f"- IIP3, {it['case']}: gate IIP3 amplitude {it['a_v'] * 1000:.0f} mV -> {it['iip3_dbm']:.1f} dBm.")
    w(f"- DSB NF (paper eq. 5, gamma = 1, 50 ohm per side): {g['nf']['nf_dsb_db']:.1f} dB "
      f"(SSB {g['nf']['nf_ssb_db']:.1f} dB).")
    w(f"- LO feedthrough from tail-current mismatch: 1 sigma {g['lo_feedthrough']['sigma_dbc']:.1f} dBc, "
      f"3 sigma {g['lo_feedthrough']['worst40_dbc']:.1f} dBc.")
    w(f"- IF offset (load mismatch x switch current): sigma {g['offset']['sigma_ua']:.2f} uA; the same "
      f"DAC scheme gives LSB {g['offset']['dac_lsb_ua']:.2f} uA.")
    w(f"- core current {g['current']['total_ma']:.2f} mA; core area ~ {g['area']['core_um2']:.0f} um^2.\n")

    w("## NF of the SCM inside the current row\n")
    w("The SCM's input is a diode of 1/gm1; the 50 ohm-per-side source shunts most of its current "
      "(and of its noise) away from the mirror, so the noise of M2, the PMOS loads and R_L, referred "
      "back through that divider, sets F. Sweeping the M1 inversion level at the I_B the 2 mA row "
      "allows (everything else as designed):\n")
    w("| M1 gm/Id | I_B (uA) | Vgs1 (V) | divider (dB) | DSB NF (dB) | gain error a=1 (dB) |")
    w("|---|---|---|---|---|---|")
    for b in s["nf_bound"]:
        w(f"| {b['gm_id']} | {b['i_b_ua']:.0f} | {b['vgs1']:.3f} | {b['divider_db']:.1f} | "
          f"{b['nf_db']:.1f} | {b['gain_error_a1']:+.2f} |")
    best = min(s["nf_bound"], key=lambda b: b["nf_db"])
    w(f"\nThe lowest estimate is {best['nf_db']:.1f} dB (gm/Id = {best['gm_id']}), already above the "
      "brief's 15 dB with ideal switching assumed. Weak inversion lowers Rin but widens M2, whose "
      "gate the LO switch must then charge through a PMOS with only Vsg = Vgs1 at 1.0 V: the gain "
      "error column grows and the switching (and the gate-path low-pass at f_RF) collapses. The "
      "design therefore sits at moderate inversion, where the estimate is "
      f"{s['nf']['nf_dsb_db']:.1f} dB.\n")

    w("## Decision on the table\n")
    table = yaml.safe_load((ROOT / "specs" / "mixer.yaml").read_text())
    brief = [r["id"] for r in table["rows"] if r.get("source") == "brief"]
    own = [r for r in table["rows"] if r.get("source") == "project"]
    w(f"Every limit is the brief's figure: {', '.join(brief)}.\n")
    for r in own:
        w(f"Project row (not in the brief): {r['id']}, {spec.limit_text(r['limit'])} {r['unit']}. "
          f"{r['source_reason']}\n")
    w("The NF estimate above (over 15 dB for the SCM at the 2 mA the current row allows) does not "
      "move the NF row: it stays at the brief's 15 dB and fails until a design meets it "
      "(specs/open_rows.yaml). An earlier milestone held it at 18 dB; issue 23 put it back.\n")
    w("What the hand analysis fixed besides are the definitions that make each row measurable "
      "(ports.md): the 50 ohm-per-side Norton RF port and its dBm, CCG at the pins, tau_sw from "
      "the bench, the -30 dBm reference and the IF pole for the feedthrough row, the offset in "
      "units of the measured LSB, and the core area as the block outline (DC blocks, IF capacitor, "
      "bias, LO buffer and DAC inside; docs/ports.md). "
      "Rows with little margin by hand: the SCM gain error (node pole and gate-path low-pass), "
      "the SCM LO feedthrough under mismatch (the IF filter is the lever), and NF. The Gilbert "
      "cell's open question is headroom, shown above. No limit may change after this milestone.\n")
    return "\n".join(L) + "\n"


def _fmt(v):
    if isinstance(v, float):
        return f"{v:.3g}"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k}={_fmt(x)}" for k, x in v.items()) + "}"
    return str(v)


def analyse(devices: Path) -> tuple[dict, dict, DeviceTables]:
    dt = DeviceTables(devices)
    d = yaml.safe_load((ROOT / "design" / "scm.yaml").read_text())
    s = scm(dt, d)
    # the NF the SCM can reach inside the current row: sweep the M1 inversion level
    bound = []
    for gmid in (6, 7, 8, 10, 12, 15):
        dd = {**d, "m1": {**d["m1"], "gm_id": gmid}}
        x = scm(dt, dd)
        bound.append({"gm_id": gmid, "i_b_ua": x["current"]["i_b_ua"], "vgs1": x["vgs1"],
                      "nf_db": x["nf"]["nf_dsb_db"], "gain_error_a1": x["per_code"][2]["error_db"],
                      "divider_db": x["divider_db"]})
    s["nf_bound"] = bound
    g = gilbert(dt, yaml.safe_load((ROOT / "design" / "gilbert.yaml").read_text()))
    return s, g, dt


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--devices", type=Path, default=ROOT / "reports" / "devices")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "hand_analysis.md")
    ap.add_argument("--json", type=Path, default=None)
    a = ap.parse_args(argv)
    s, g, dt = analyse(a.devices)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(s, g, dt))
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({"scm": s, "gilbert": g}, indent=1, default=str))
    print(f"hand analysis written to {a.out}")


if __name__ == "__main__":
    sys.exit(main())
