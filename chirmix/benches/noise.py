"""DSB noise figure. ngspice has no periodic noise analysis, so (docs/ports.md):

1. `.noise` at 10 MHz with the LO frozen in each switch state (LO high, LO low, and the
   transition state with LO and LOB both at VDD/2); the LO buffers are replaced by ideal DC levels
   on the LO/LOB nets in these runs (stated idealisation).
2. Output noise PSD at the IF port (V(IF+) - V(IF-)) is time-weighted: transition state for
   2 tau_sw per LO period, the two switch states share the rest equally. tau_sw here is the
   conduction one (chirmix.benches.switching): the time both switches conduct, which is what
   the transition state stands for (the gate edge, which the gain row holds, spans the whole
   gate swing: with the Gilbert cell's sine LO it would put the transition state at ~3/4 of
   the period). White noise at the input
   nodes that the LO commutates keeps its PSD under a +-1 commutation, so the frozen-state average
   stands for the running mixer's output noise (folding from every odd harmonic included).
3. Noise due to the source in the DSB definition: 2 sidebands x |V_IF / I_N|^2 x S_N, with the
   voltage transfer from the differential Norton current I_N measured in the gain bench at the
   same condition and code, S_N = 4kT/RS per side (2 x 4kT/RS differential), T = 290 K.
F_DSB = N_out / N_src.
"""
import math

from .. import sim
from ..blocks import Block
from ..corners import Condition
from . import common as c

K_B = 1.380649e-23
T0 = 290.0
STATES = {"lo_high": (1.0, 0.0), "lo_low": (0.0, 1.0), "transition": (0.5, 0.5)}


def jobs(block: Block, cond: Condition, code=None) -> list[sim.Job]:
    out = []
    for state, levels in STATES.items():
        net = block.netlist(sense=False, freeze=levels)
        lines = c.dut_lines(block, net, code) + [
            # source resistors at 290 K whatever the circuit temperature (NF reference)
            "RSP rfp 0 50 temp=16.85", "RSN rfn 0 50 temp=16.85", "IRFN 0 rfn dc 0 ac 1",
            *c.quiet_lo_lines()]
        # noise of the source resistors at 290 K is what NF is referred to: RS carry tnom/temp
        ctl = ("noise v(ifp,ifn) IRFN lin 1 10e6 10e6\nsetplot noise1\n"
               "let onz = onoise_spectrum^2\nwrdata noise.txt onz\n")
        tag = f"noise_{block.name}" + (f"_c{code}" if code is not None else "") + f"_{state}"
        out.append(sim.Job(tag, net + "\n" + "\n".join(lines), ctl, cond, outputs=("noise.txt",)))
    return out


def output_psd(res: list[sim.Result], tau_sw: float) -> float:
    """Time-weighted output noise PSD (V^2/Hz) at 10 MHz from the three frozen states."""
    by = {}
    for r in res:
        for st in STATES:
            if r.job.name.endswith(st):
                by[st] = r.table("noise.txt")["onz"][0]
    w_t = min(1.0, 2 * tau_sw * c.F_LO)
    return w_t * by["transition"] + (1 - w_t) / 2 * (by["lo_high"] + by["lo_low"])


def n_src_dsb(v_if_per_in: float) -> float:
    """Output PSD due to the source at the two fundamental sidebands: 2 |V_IF/I_N|^2 S_N, with
    S_N = 2 x 4kT0/RS the differential Norton noise; v_if_per_in = |V_IF,diff| / |I_N,diff|."""
    return 2 * v_if_per_in ** 2 * 2 * 4 * K_B * T0 / c.RS


def nf_dsb(n_out: float, v_if_per_in: float) -> float:
    """n_out: output PSD at 10 MHz (V^2/Hz)."""
    return 10 * math.log10(n_out / n_src_dsb(v_if_per_in))


# ---------------------------------------------------------------- trnoise cross-check
# ngspice has no device noise in a transient. The cross-check injects the source's own noise
# (white trnoise current 4kT0/RS per side, the static case's source model) into the running
# mixer and measures the IF output PSD near 10 MHz: that is the source noise converted from
# every LO harmonic, which the frozen-LO model represents by 2 |V_IF/I_N|^2 S_N (fundamental,
# both sidebands). F_tran = (frozen-LO output noise + transient source noise) / N_src,DSB.
TRN_STEP = 20e-12                 # noise bandwidth 25 GHz: covers the LO harmonics that matter
TRN_SETTLE = 60e-9
TRN_RECORD = 400e-9
TRN_SEEDS = (11, 12)


def trnoise_jobs(block: Block, cond: Condition, code, seeds=TRN_SEEDS) -> list[sim.Job]:
    net = block.netlist(sense=False)
    s_src = 4 * K_B * T0 / c.RS
    amp = math.sqrt(s_src / (2 * TRN_STEP))          # one-sided PSD of white samples: 2 sigma^2 NT
    out = []
    for seed in seeds:
        lines = c.dut_lines(block, net, code) + [
            "RSP rfp 0 50 noisy=0", "RSN rfn 0 50 noisy=0",
            f"INP 0 rfp trnoise({amp:.4e} {TRN_STEP:g} 0 0)",
            f"INN 0 rfn trnoise({amp:.4e} {TRN_STEP:g} 0 0)"] + c.lo_lines()
        ctl = (f"setseed {seed}\ntran {TRN_STEP / 2:g} {TRN_SETTLE + TRN_RECORD:g} 0 {TRN_STEP / 2:g}\n"
               "let vif = v(ifp) - v(ifn)\nwrdata tr.txt vif")
        out.append(sim.Job(f"trnoise_{block.name}_c{code}_s{seed}",
                           net + "\n" + "\n".join(lines) + "\n.save v(ifp) v(ifn)", ctl, cond,
                           outputs=("tr.txt",), timeout=3600))
    return out


def trnoise_psd(res: list[sim.Result], f_lo_hz=5e6, f_hi_hz=25e6) -> float:
    """Mean one-sided PSD (V^2/Hz) of V(IF+) - V(IF-) over [f_lo, f_hi], all runs pooled."""
    import numpy as np
    vals = []
    for r in res:
        t = r.table("tr.txt")
        k = t["time"] >= TRN_SETTLE
        dt = TRN_STEP / 2
        tu = TRN_SETTLE + np.arange(int(TRN_RECORD / dt)) * dt
        x = np.interp(tu, t["time"][k], t["vif"][k])
        x = x - x.mean()
        spec = np.fft.rfft(x)
        f = np.fft.rfftfreq(len(x), dt)
        psd = 2 * np.abs(spec) ** 2 * dt / len(x)     # one-sided, V^2/Hz
        band = (f >= f_lo_hz) & (f <= f_hi_hz)
        vals.extend(psd[band])
    return float(np.mean(vals))


def nf_tran(n_out_frozen: float, n_src_tran: float, v_if_per_in: float) -> float:
    return 10 * math.log10((n_out_frozen + n_src_tran) / n_src_dsb(v_if_per_in))
