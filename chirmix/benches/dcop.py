"""DC operating margins: every transistor's Vgs, Vds, Vdsat and current with the LO frozen in
each switch state; devices meant to be saturated are held to Vds - Vdsat >= 0 (the margin is
reported per device and condition). Switches, logic and devices carrying no current are listed
but not held to saturation."""

from .. import sim, netedit
from ..blocks import Block
from ..corners import Condition
from . import common as c

VARS = ("vgs", "vds", "vdss", "ids")


def job(block: Block, cond: Condition, code, state: str) -> sim.Job:
    levels = {"lo_high": (1.0, 0.0), "lo_low": (0.0, 1.0)}[state]
    net = block.netlist(sense=False, freeze=levels)
    devs = netedit.devices(net, block.top)
    lines = c.dut_lines(block, net, code, 0) + c.quiet_ports()
    vecs = [f"@{p}[{v}]" for p, _ in devs for v in VARS]
    ctl = "op\n" + "".join(f"wrdata dev{k}.txt {' '.join(vecs[i:i + 40])}\n"
                           for k, i in enumerate(range(0, len(vecs), 40)))
    outs = tuple(f"dev{k}.txt" for k in range((len(vecs) + 39) // 40))
    return sim.Job(f"dcop_{block.name}_c{code}_{state}", net + "\n" + "\n".join(lines)
                   + "\n.save " + " ".join(vecs) + " i(vdd)", ctl, cond, outputs=outs)


def measure(r: sim.Result, block: Block) -> list[dict]:
    vals = {}
    for f in r.job.outputs:
        for k, v in r.table(f).items():
            vals[k] = float(v[0])
    rows = []
    for key in sorted({k.split("[")[0] for k in vals if k.startswith("@")}):
        d = {v: vals[f"{key}[{v}]"] for v in VARS}
        path = key[1:]
        name = ".".join(path.split(".")[2:-1]).upper()   # n.xdut.<path>.nsg13_lv_*
        sat = bool(block.saturated.search(name)) and abs(d["ids"]) > block.on_current
        rows.append({"device": name, "vgs": d["vgs"], "vds": d["vds"], "vdsat": d["vdss"],
                     "ids_ua": d["ids"] * 1e6, "held": sat,
                     "margin": abs(d["vds"]) - abs(d["vdss"])})
    return rows


def ratio_job(block: Block, cond: Condition) -> sim.Job:
    """Short-form trim check under mismatch: with the LO frozen (LO high), the DC current of the
    on mirror A per code (post-layout: the core's IF+ pin, which only A feeds with LO high):
    a(code) as built, one op per code. The block's DC supply current per code is echoed too:
    it names the worst code for the core-current row (chirmix.signoff)."""
    net = block.netlist(sense=True, freeze=(1.0, 0.0))
    lines = c.dut_lines(block, net, block.codes[0], 0) + c.quiet_ports()
    vs = block.ratio_sense()
    steps = []
    for code in block.codes:
        alters = "\n".join(f"alter v{pin.lower()} dc = {(code >> k) & 1}"
                           for k, pin in enumerate(block.code_pins))
        steps.append(f"{alters}\nop\nlet ia = -i(v.xdut.{vs})\necho RATIO {code} $&ia\n"
                     f"let idd = -i(vdd)\necho IDD {code} $&idd")
    return sim.Job(f"ratio_{block.name}", net + "\n" + "\n".join(lines), "\n".join(steps), cond)


def ratios(r: sim.Result, block: Block, key: str = "RATIO") -> list[float]:
    got = {}
    for ln in r.log.splitlines():
        if ln.startswith(key + " "):
            _, code, v = ln.split()
            got[int(code)] = float(v)
    missing = [k for k in block.codes if k not in got]
    if missing:
        raise sim.SimError(f"{r.job.name}: no {key} value for code(s) {missing}")
    return [got[k] for k in block.codes]


def worst_code(r: sim.Result, block: Block) -> int:
    """The code drawing the most DC supply current (LO frozen high)."""
    idd = ratios(r, block, "IDD")
    return block.codes[max(range(len(idd)), key=idd.__getitem__)]
