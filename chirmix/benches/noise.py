"""DSB noise figure. ngspice has no periodic noise analysis, so (docs/ports.md):

1. `.noise` at 10 MHz with the LO frozen in each switch state (LO high, LO low, and the
   transition state with LO and LOB both at VDD/2); the LO buffers are replaced by ideal DC levels
   on the LO/LOB nets in these runs (stated idealisation).
2. Output noise PSD at the IF port (V(IF+) - V(IF-)) is time-weighted: transition state for
   2 tau_sw per LO period, the two switch states share the rest equally. White noise at the input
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
            "RLOP lop 0 50", "RLON lon 0 50"]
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


def nf_dsb(n_out: float, v_if_per_in: float) -> float:
    """n_out: integrated PSD over 1 Hz (V^2/Hz); v_if_per_in: |V_IF,diff| / |I_N,diff| (ohm)."""
    s_n = 2 * 4 * K_B * T0 / c.RS
    n_src = 2 * v_if_per_in ** 2 * s_n
    return 10 * math.log10(n_out / n_src)
