"""IF offset and its calibration. Per run (seed): (1) transient with the LO running and RF off,
DAC at 0: DC of V(IF+) - V(IF-) over an integer number of LO periods, and the supply current;
(2) a DC sweep of all 31 DAC codes with the LO frozen (the DAC is a DC current into the IF load,
so its steps add to the offset the same way with the LO running), giving the best code and the
LSB step at it; (3) a transient at the best code: the residual, in units of that LSB; (4) where
that residual is over half an LSB, a transient at the neighbour code on its other side, keeping
the smaller residual (the frozen-LO step can differ from the running-LO one)."""
import numpy as np

from .. import sim
from ..blocks import Block
from ..corners import Condition
from . import common as c

T_SETTLE = 80e-9
# The offset is a DC average, so the LO edges need less time resolution than the gain bench's
# tau_sw: at tt, MC seeds 1 and 3, 20 ps / 50 LO periods moves the running-LO offset from the
# 10 ps / 100-period figures by 0.14 mV of 15-20 mV (SCM, LSB ~10 mV) and by 0.005 mV
# (Gilbert, LSB ~1.2 mV), at half the CI time.
N_PERIODS = 50
T_STEP = 20e-12
DAC_CODES = list(range(-15, 16))


def tran_job(block: Block, cond: Condition, code, dac: int = 0, tag: str = "",
             op_nodes: tuple = ()) -> sim.Job:
    """op_nodes: nodes whose mean, minimum and maximum over the record are echoed as RUNOPV
    lines (the running operating point the noise benches size their sources from: this run is
    the LO running with the RF off, the noise transient's own state)."""
    net = block.netlist()
    t_end = T_SETTLE + N_PERIODS / c.F_LO
    lines = c.dut_lines(block, net, code, dac) + ["RSP rfp 0 50", "RSN rfn 0 50"] + c.lo_lines()
    ctl = (f"tran {T_STEP:g} {t_end:g} 0 {T_STEP:g}\n"
           "let vif = v(ifp) - v(ifn)\nlet idd = -i(vdd)\nwrdata tr.txt vif idd")
    for k, n in enumerate(op_nodes):
        ctl += "".join(f"\nmeas tran op{m}{k} {m} v({n}) from={T_SETTLE:g} to={t_end:g}"
                       for m in ("avg", "min", "max"))
        ctl += f"\necho RUNOPV {n} $&opavg{k} $&opmin{k} $&opmax{k}"
    save = " ".join(["v(ifp) v(ifn) i(vdd)"] + [f"v({n})" for n in op_nodes])
    return sim.Job(f"offset_{block.name}_c{code}_d{dac}{tag}", net + "\n" + "\n".join(lines)
                   + "\n.save " + save, ctl, cond, outputs=("tr.txt",), timeout=3600)


def running_op(r: sim.Result) -> dict:
    """node -> (mean, min, max) voltage from a run with op_nodes."""
    out = {}
    for ln in r.log.splitlines():
        if ln.startswith("RUNOPV"):
            _, n, a, lo, hi = ln.split()
            out[n] = (float(a), float(lo), float(hi))
    return out


def tran_measure(r: sim.Result) -> dict:
    t = r.table("tr.txt")
    k = t["time"] >= T_SETTLE
    # time average (trapezoid) over the integer number of LO periods
    vos = np.trapezoid(t["vif"][k], t["time"][k]) / (t["time"][k][-1] - t["time"][k][0])
    idd = np.trapezoid(t["idd"][k], t["time"][k]) / (t["time"][k][-1] - t["time"][k][0])
    return {"vos_mv": float(vos) * 1e3, "idd_ma": float(idd) * 1e3}


def dac_sweep_job(block: Block, cond: Condition, code) -> sim.Job:
    net = block.netlist(sense=False, freeze=(1.0, 0.0))
    lines = c.dut_lines(block, net, code, 0) + c.quiet_ports()
    ds, *bits = block.dac_pins
    steps = []
    for dac in DAC_CODES:
        mag = abs(dac)
        alters = [f"alter v{ds.lower()} dc = {1 if dac > 0 else 0}"]
        alters += [f"alter v{b.lower()} dc = {(mag >> k) & 1}" for k, b in enumerate(bits)]
        steps.append("\n".join(alters) + "\nop\nlet vv = v(ifp) - v(ifn)\n"
                     f"echo DACV {dac} $&vv")
    ctl = "\n".join(steps)
    return sim.Job(f"dacsweep_{block.name}_c{code}", net + "\n" + "\n".join(lines), ctl, cond)


def dac_sweep(r: sim.Result) -> np.ndarray:
    """V(IF+) - V(IF-) per DAC code (V), in DAC_CODES order, from the run's log."""
    got = {}
    for ln in r.log.splitlines():
        if ln.startswith("DACV"):
            _, code, v = ln.split()
            got[int(code)] = float(v)
    missing = [k for k in DAC_CODES if k not in got]
    if missing:
        raise sim.SimError(f"{r.job.name}: DAC sweep has no value for code(s) {missing}")
    return np.array([got[k] for k in DAC_CODES])


def best_code(r: sim.Result, vos0_mv: float) -> tuple[int, float]:
    """Best DAC code for a running-LO offset vos0, and the LSB step (mV) at that code."""
    v = dac_sweep(r) * 1e3
    delta = v - v[DAC_CODES.index(0)]
    total = vos0_mv + delta
    k = int(np.argmin(np.abs(total)))
    neighbours = [abs(total[j] - total[k]) for j in (k - 1, k + 1) if 0 <= j < len(total)]
    return DAC_CODES[k], float(np.mean(neighbours))


def neighbour_code(r: sim.Result, code: int, residual_mv: float) -> int | None:
    """The adjacent DAC code that moves the offset against a residual (None at the range end)."""
    v = dac_sweep(r)
    i = DAC_CODES.index(code)
    j = i + 1 if i + 1 < len(v) else i - 1
    slope = (v[max(i, j)] - v[min(i, j)])           # offset change per code step, sign of the DAC
    step = -1 if residual_mv * slope > 0 else 1
    k = i + step
    return DAC_CODES[k] if 0 <= k < len(DAC_CODES) else None
