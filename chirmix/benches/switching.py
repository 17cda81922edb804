"""tau_sw from the physical switching, in the gain bench's LO-only segment (docs/ports.md):

- gate edge (held by the gain row): the switch devices' gate drive (SCM: each M2 gate node G2;
  Gilbert: the quad's differential gate drive LGP - LGN), 10-90 % of its own swing (its minimum
  and maximum over the segment), extrapolated to 0-100 % (divided by 0.8), rising and falling
  edges reported apart and averaged;
- conduction (cross-check): each commutated device's drain current computed from its gate
  voltage through a DC Id(Vg) table of the same cell at the same condition (so no Cgd or Cgs
  displacement current enters), s = i_A / (i_A + i_B), 10-90 % of its swing likewise.

Why not the drain currents themselves: the M2 drain currents carry displacement spikes as large
as half their DC (the gate edge couples through Cgd), so their ratio swings far outside [0, 1]
and its "edge" is the gap between opposite spikes, ~T_LO/2 at every corner (issue 15).

The Id(Vg) table is a DC sweep of a copy of the block's own switch cell (its gate made a port,
the devices that drive the gate removed) run in the gain deck after the transient, with the
drain and source held at their mean running-LO voltages."""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from .. import netedit

EDGE_LO, EDGE_HI = 0.1, 0.9
VG_STEP = 0.005          # Id(Vg) table step (V); linear interpolation between points


class SwitchingError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    """One commutated device for the conduction estimate: the bench's node names of its gate,
    drain and source (inside the block 'xdut.<path>', a block pin by the bench's net name);
    source None: the cell's source is fixed (its own switch to ground)."""
    gate: str
    drain: str
    source: str | None = None


@dataclass(frozen=True)
class SwitchCell:
    """The subckt that holds one commutated device, for its Id(Vg) table: `pins` maps the
    roles gate/drain/source to its pins (gate may be an internal net: it is made a port);
    `drop` are the instances inside it that drive the gate (removed in the copy); every other
    pin is tied to ground, or to VDD if listed in `high`, or to the code level if a code pin."""
    name: str
    pins: dict
    drop: tuple = ()
    high: tuple = ()
    code_pins: tuple = ()


@dataclass(frozen=True)
class Switching:
    gates: tuple                      # (pos, neg | None) bench node names: the gate drives
    switches: tuple = ()              # two Switch: the pair commutating one input (conduction)
    cell: SwitchCell | None = None


# ---------------------------------------------------------------- edges

def cross(t, y, level, rising):
    s = np.sign(y - level)
    idx = (np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising
           else np.where((s[:-1] > 0) & (s[1:] <= 0))[0])
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def edges(t, x, f_lo: float) -> dict:
    """10-90 % rise and 90-10 % fall times (s) of x over its own swing (min..max of the record),
    each as the list of every complete edge shorter than half an LO period."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    lo, hi = float(np.min(x)), float(np.max(x))
    if not hi - lo > 1e-9:
        raise SwitchingError("no swing on the switching signal")
    y = (x - lo) / (hi - lo)
    out = {}
    for key, a, b in (("rise", EDGE_LO, EDGE_HI), ("fall", EDGE_HI, EDGE_LO)):
        up = key == "rise"
        ta, tb = cross(t, y, a, up), cross(t, y, b, up)
        got = []
        for t0 in ta:
            later = tb[tb > t0]
            if len(later) and later[0] - t0 < 0.5 / f_lo:
                got.append(float(later[0] - t0))
        out[key] = got
    if not out["rise"] or not out["fall"]:
        raise SwitchingError(f"no complete 10-90 % edge (rising {len(out['rise'])}, falling "
                             f"{len(out['fall'])})")
    return {**out, "swing": (lo, hi)}


def tau_of(t, signals: list, f_lo: float) -> dict:
    """tau_sw (0-100 %, i.e. the 10-90 % time / 0.8) of one or more switching signals: the mean
    rising and the mean falling edge over every signal, and tau = their mean (ps)."""
    rise, fall = [], []
    for x in signals:
        e = edges(t, x, f_lo)
        rise += e["rise"]
        fall += e["fall"]
    k = 1e12 / (EDGE_HI - EDGE_LO)
    r, f = float(np.mean(rise)) * k, float(np.mean(fall)) * k
    return {"rise_ps": r, "fall_ps": f, "tau_ps": (r + f) / 2, "edges": len(rise) + len(fall)}


# ---------------------------------------------------------------- deck pieces

def vec(node: str) -> str:
    return f"v({node})"


def gate_exprs(sw: Switching) -> list[str]:
    return [vec(p) + (f" - {vec(n)}" if n else "") for p, n in sw.gates]


def nodes(sw: Switching) -> list[str]:
    """Every node the switching measurements read (for .save and wrdata)."""
    out = [p for g in sw.gates for p in g if p]
    for s in sw.switches:
        out += [s.gate, s.drain] + ([s.source] if s.source else [])
    return list(dict.fromkeys(out))


def _expose(text: str, cell: str, net: str) -> str:
    lines = text.splitlines()
    s, _ = netedit._subckt_span(lines, cell)
    if net.upper() not in (p.upper() for p in netedit.subckt_ports(text, cell)):
        lines[s] = lines[s].rstrip() + f" {net}"
    return "\n".join(lines)


def table_lines(sw: Switching, netlist: str, code, vdd_node: str = "vdd") -> list[str]:
    """Netlist lines of the Id(Vg) cell (a copy of the switch cell with its gate a port, the
    gate's drivers removed), its instance and the sources that hold it, for the deck."""
    c = sw.cell
    copy = f"{c.name}_idvg"
    text = netedit.clone_subckt(netlist, c.name, copy)
    for inst in c.drop:
        text = netedit.replace_instance(text, copy, inst, [])
    text = _expose(text, copy, c.pins["gate"])
    ports = netedit.subckt_ports(text, copy)
    role = {v.upper(): k for k, v in c.pins.items()}
    nodes = []
    for p in ports:
        r = role.get(p.upper())
        if r:
            nodes.append(f"tbl_{r[0]}")
        elif p.upper() in (x.upper() for x in c.code_pins):
            k = [x.upper() for x in c.code_pins].index(p.upper())
            nodes.append(vdd_node if code is not None and (code >> k) & 1 else "0")
        elif p.upper() in (x.upper() for x in c.high) or p.upper() == "VDD":
            nodes.append(vdd_node)
        else:
            nodes.append("0")
    sub = re.search(rf"^\.subckt\s+{copy}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I).group(0)
    return [sub, f"XTBL {' '.join(nodes)} {copy}", "VTBLG tbl_g 0 0", "VTBLD tbl_d 0 0.5",
            "VTBLS tbl_s 0 0"]


def table_control(sw: Switching, vdd: float) -> str:
    """After the transient: hold the table cell's drain and source at the mean running-LO
    voltages of the switches' drains and sources, sweep its gate over 0..VDD, write idvg.txt
    (the operating levels are echoed into the log as TBLOP)."""
    d = " + ".join(f"mean({vec(s.drain)})" for s in sw.switches)
    srcs = [s.source for s in sw.switches if s.source]
    src = " + ".join(f"mean({vec(s)})" for s in srcs) if srcs else "0"
    n_s = max(len(srcs), 1)
    return (f"let tbl_vd = ({d}) / {len(sw.switches)}\nlet tbl_vs = ({src}) / {n_s}\n"
            "echo TBLOP $&tbl_vd $&tbl_vs\n"
            "alter vtbld dc = $&tbl_vd\nalter vtbls dc = $&tbl_vs\n"
            f"dc vtblg 0 {vdd:g} {VG_STEP:g}\nlet idt = -i(vtbld)\nwrdata idvg.txt idt\n")


def table_op(log: str) -> tuple[float, float]:
    for ln in log.splitlines():
        if ln.startswith("TBLOP"):
            _, vd, vs = ln.split()
            return float(vd), float(vs)
    raise SwitchingError("no TBLOP line: the Id(Vg) table did not run")


def conduction_tau(t, waves: dict, table: dict, vs_table: float, sw: Switching, f_lo: float) -> dict:
    """tau from the conduction-only switching function: i = Id(vg - vs + vs_table) per switch
    from the table (vs: the switch's own source voltage in the transient, if it moves)."""
    vg_t = np.asarray(table["v-sweep"], float)      # the dc sweep's scale, as ngspice names it
    id_t = np.asarray(table["idt"], float)
    order = np.argsort(vg_t)
    vg_t, id_t = vg_t[order], np.clip(id_t[order], 0.0, None)
    cur = []
    for s in sw.switches:
        vgs = waves[s.gate] - (waves[s.source] - vs_table if s.source else 0.0)
        cur.append(np.interp(vgs, vg_t, id_t))
    tot = cur[0] + cur[1]
    if np.min(tot) <= 0:
        raise SwitchingError("both switches off at once in the conduction estimate")
    return tau_of(t, [cur[0] / tot], f_lo)
