"""Edits a bench makes to a block netlist (a copy in build/, never the schematic): sense sources
on internal branches, frozen LO drivers, planted faults. Works on xschem's hierarchical output."""
import re


class NetEditError(ValueError):
    pass


def _subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    start = next((i for i, ln in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", ln, re.I)), None)
    if start is None:
        raise NetEditError(f"no .subckt {name}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def subckt_ports(text: str, name: str) -> list[str]:
    lines = text.splitlines()
    s, _ = _subckt_span(lines, name)
    return [t for t in lines[s].split()[2:] if "=" not in t]


def _instance(lines, s, e, inst):
    for i in range(s + 1, e):
        if lines[i].split() and lines[i].split()[0].upper() == inst.upper():
            return i
    raise NetEditError(f"no instance {inst} in subckt at line {s}")


def rewire(text: str, parent: str, inst: str, pin: str, new_net: str) -> str:
    """Connect pin `pin` of instance `inst` (inside `parent`) to `new_net`."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, parent)
    i = _instance(lines, s, e, inst)
    toks = lines[i].split()
    nodes = [t for t in toks[1:] if "=" not in t]
    child = nodes[-1]
    ports = subckt_ports(text, child)
    k = [p.upper() for p in ports].index(pin.upper())
    toks[1 + k] = new_net
    lines[i] = " ".join(toks)
    return "\n".join(lines)


def add_lines(text: str, parent: str, new: list[str]) -> str:
    lines = text.splitlines()
    _, e = _subckt_span(lines, parent)
    return "\n".join(lines[:e] + new + lines[e:])


def replace_instance(text: str, parent: str, inst: str, new: list[str]) -> str:
    lines = text.splitlines()
    s, e = _subckt_span(lines, parent)
    i = _instance(lines, s, e, inst)
    return "\n".join(lines[:i] + new + lines[i + 1:])


def set_param(text: str, parent: str, inst: str, key: str, value: str) -> str:
    lines = text.splitlines()
    s, e = _subckt_span(lines, parent)
    i = _instance(lines, s, e, inst)
    toks = lines[i].split()
    hit = [j for j, t in enumerate(toks) if t.lower().startswith(key.lower() + "=")]
    if not hit:
        raise NetEditError(f"{inst} has no parameter {key}")
    toks[hit[0]] = f"{key}={value}"
    lines[i] = " ".join(toks)
    return "\n".join(lines)


def clone_subckt(text: str, name: str, new_name: str) -> str:
    lines = text.splitlines()
    s, e = _subckt_span(lines, name)
    body = lines[s:e + 1]
    body[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}", rf"\g<1>{new_name}", body[0], flags=re.I)
    return "\n".join(lines + [""] + body)


def retarget(text: str, parent: str, inst: str, new_child: str) -> str:
    """Make instance `inst` use subckt `new_child` (same ports)."""
    lines = text.splitlines()
    s, e = _subckt_span(lines, parent)
    i = _instance(lines, s, e, inst)
    toks = lines[i].split()
    k = max(j for j, t in enumerate(toks) if "=" not in t)
    toks[k] = new_child
    lines[i] = " ".join(toks)
    return "\n".join(lines)


def devices(text: str, top: str, prefix: str = "xdut") -> list[tuple[str, str]]:
    """Every MOS leaf under `top` as (ngspice device path, model), e.g.
    ('n.xdut.xa.xm2a.nsg13_lv_nmos', 'sg13_lv_nmos')."""
    lines = text.splitlines()
    subckts = {}
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            subckts[ln.split()[1].lower()] = None
    out = []

    def walk(name, path):
        s, e = _subckt_span(lines, name)
        for ln in lines[s + 1:e]:
            toks = ln.split()
            if not toks or not toks[0][0] in "xX":
                continue
            nodes = [t for t in toks[1:] if "=" not in t]
            child = nodes[-1].lower()
            inst = toks[0].lower()
            if child in ("sg13_lv_nmos", "sg13_lv_pmos"):
                out.append((f"n.{path}.{inst}.n{child}", child))
            elif child in subckts:
                walk(child, f"{path}.{inst}")

    walk(top, prefix)
    return out


# ---------------------------------------------------------------- flattened leaves (noise)

MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES_CELLS = ("rppd", "rsil", "rhigh")


def leaves(text: str, top: str, top_nodes: list[str], prefix: str = "xdut") -> list[dict]:
    """Every noisy leaf under `top` with its terminals in ngspice's flattened node names, for
    benches that put sources across a device (chirmix.benches.noise_running):

        {"path": "xdut.xa.xm2a", "noise": "n.xdut.xa.xm2a.", "kind": "mos", "cell": "sg13_lv_nmos",
         "nodes": ["ifp", "xdut.xa.g2", "0", "0"], "params": ["w=WU", ...]}

    top_nodes: the bench's nets on the ports of `top` (in port order). MOS cells' nodes are
    (d, g, s, b); a kit resistor's (a, b, bulk); a plain R element's (a, b). `noise` is the
    prefix of the device's vectors in ngspice's noise plots (onoise_<noise><mechanism>)."""
    lines = text.splitlines()
    subckts = {ln.split()[1].lower() for ln in lines if ln.lower().startswith(".subckt")}
    out = []

    def walk(name, path, port_nodes):
        s, e = _subckt_span(lines, name)
        ports = [p.lower() for p in subckt_ports(text, name)]
        where = dict(zip(ports, port_nodes))

        def node(n):
            n = n.lower()
            if n in ("0", "gnd"):
                return "0"
            return where.get(n, f"{path}.{n}")

        for ln in lines[s + 1:e]:
            toks = ln.split()
            if not toks or toks[0].startswith(("*", "+", ".")):
                continue
            kind = toks[0][0].lower()
            if kind == "x":
                nodes = [t for t in toks[1:] if "=" not in t]
                child = nodes[-1].lower()
                inst = toks[0].lower()
                conn = [node(n) for n in nodes[:-1]]
                params = [t for t in toks[1:] if "=" in t]
                if child in MOS_CELLS:
                    out.append({"path": f"{path}.{inst}", "noise": f"n.{path}.{inst}.", "kind": "mos",
                                "cell": child, "nodes": conn, "params": params})
                elif child in RES_CELLS:
                    out.append({"path": f"{path}.{inst}", "noise": f"n.{path}.{inst}.", "kind": "res",
                                "cell": child, "nodes": conn, "params": params})
                elif child in subckts:
                    walk(child, f"{path}.{inst}", conn)
            elif kind == "r":
                nm = toks[0].lower()
                out.append({"path": f"{path}.{nm}", "noise": f"r.{path}.{nm}", "kind": "r",
                            "cell": "r", "nodes": [node(toks[1]), node(toks[2])],
                            "params": toks[3:]})

    walk(top.lower(), prefix, [n.lower() for n in top_nodes])
    return out
