"""Static RF path: the block's RF-to-IF current gain at f_RF with the LO frozen in one switch
state (AC analysis at the DC point of that state), the mirror's input-node admittance, and the
gain lost per fF of capacitance added on a named net.

Why: the SCM's post-layout gain loss could come from the switched gate charge (a LO-rate,
large-signal effect) or from the linear RF path, the M1 diode node G1 and the on mirror's gate
G2 at 2.4 GHz. With the LO frozen no charge is switched, so the part of the loss this bench
sees is the linear part. It runs on any Block (schematic or post-layout) through the block's
own IF and RF sense expressions.

Idealised: the LO is frozen at the levels the running LO gives (blocks.Block.freeze), the RF
is an ideal AC current into the 50 ohm-per-side port, DC supply ideal."""
from __future__ import annotations

import math

from .. import netedit, sim
from ..blocks import Block
from ..corners import Condition
from . import common as c

STATE = (1.0, 0.0)          # LO high: mirrors A (G1P -> IF+) and D (G1N -> IF-) on


def job(block: Block, cond: Condition, code, added: dict | None = None, tag: str = "") -> sim.Job:
    """added: {(subckt, net): fF} capacitors to VSS put on the block's nets (sensitivity)."""
    net = block.netlist(sense=True, freeze=STATE)
    for (sub, node), ff in (added or {}).items():
        net = netedit.add_lines(net, sub, [f"CADD_{node} {node} VSS {ff:g}f"])
    lines = c.dut_lines(block, net, code) + c.quiet_lo_lines() + [
        "RSP rsp 0 50", "RSN rsn 0 50", "VSRFP rsp rfp 0", "VSRFN rsn rfn 0",
        f"IRFP 0 rsp dc 0 ac 1", f"IRFN 0 rsn dc 0 ac 1 180"]
    ctl = (f"ac lin 1 {c.F_RF1:g} {c.F_RF1:g}\n"
           f"let g = ({block.sense_expr()}) / ({block.rf_expr()})\n"
           "let zg = v(xdut.g1p) / i(vsrfp)\n"
           "let gmag = mag(g)\nlet zr = real(zg)\nlet zi = imag(zg)\n"
           "wrdata rf.txt gmag zr zi")
    name = f"rfpath_{block.name}" + (f"_c{code}" if code is not None else "") + tag
    return sim.Job(name, net + "\n" + "\n".join(lines), ctl, cond, outputs=("rf.txt",))


def measure(r: sim.Result) -> dict:
    """Static gain (dB) and the G1P node admittance: G (mS), C (fF), its pole (GHz)."""
    t = r.table("rf.txt")
    g = float(t["gmag"][0])
    z = complex(float(t["zr"][0]), float(t["zi"][0]))
    y = 1 / z
    w = 2 * math.pi * c.F_RF1
    return {"gain_db": 20 * math.log10(g), "g_ms": y.real * 1e3, "c_ff": y.imag / w * 1e15,
            "pole_ghz": y.real / (2 * math.pi * y.imag / w) / 1e9 if y.imag > 0 else math.inf}
