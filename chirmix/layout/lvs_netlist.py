"""LVS reference netlist of an xschem cell with numeric sizes, in the form the kit's LVS reads.

xschem's LVS netlister keeps the symbolic sizes of the schematic (`w=WPL l=LP ng=NGWPL`) and
writes rppd with a tcl expression and `$SUB=..`; the kit's reader needs numbers and
`R1 a b sub rppd w=..u l=..u ps=0 b=0 m=1 R=..` / `C1 a b cap_cmim w=..u l=..u m=1 C=..`.
The values come from chirmix.scm_design (the generator of build/scm/scm_params.spice that the
simulations include), so layout and schematic read one source and cannot drift.

API:  reference(sch, out_dir) -> Path of <cell>.ref.spice;  params() -> {name: value in um}.
"""
from __future__ import annotations

import ast
import contextlib
import functools
import operator
import re
from pathlib import Path

from chirmix import ROOT, scm_design, xschem
from chirmix.scm_design import write_atomic
from chirmix.layout import passives

SCM_DIR = Path(ROOT) / "xschem" / "scm"


_ACTIVE = ["scm"]          # the design whose parameters params() returns (see design())


def params() -> dict[str, float]:
    """Every .param of the active design's parameter file (scm_params.spice by default): sizes
    in um (WPL, LP, ...) and finger counts NG<W>."""
    return _params(_ACTIVE[-1])


@functools.lru_cache(maxsize=None)
def _params(name: str) -> dict[str, float]:
    if name == "scm":
        p, _ = scm_design.sizes()
        ng = {f"NG{k}": scm_design.fingers(v) for k, v in p.items() if k.startswith("W")}
    elif name == "gilbert":
        from chirmix import gilbert_design
        p, _ = gilbert_design.sizes()
        ng = gilbert_design.finger_counts(p)
    else:
        raise ValueError(f"unknown design {name!r} (scm, gilbert)")
    return {**p, **{k: float(n) for k, n in ng.items()}}


params.cache_clear = _params.cache_clear


@contextlib.contextmanager
def design(name: str):
    """Within the block, params() (and so every layout generator and LVS reference) reads the
    named design's sizes: the Gilbert layout reuses the SCM's leaf cells with its own values."""
    _ACTIVE.append(name)
    try:
        yield
    finally:
        _ACTIVE.pop()


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expr: str, values: dict[str, float] | None = None) -> float:
    """Arithmetic over parameter names, e.g. '{WU/2}', "'2*WPU'", '0.5u'; result in the
    parameter's unit (um for sizes). An unknown name raises: nothing is guessed."""
    values = params() if values is None else values
    text = expr.strip().strip("{}'\"")
    m = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if m:                                    # literal in um
        return float(m.group(1))

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise KeyError(f"parameter {node.id!r} (in {expr!r}) not in the design parameters")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        raise ValueError(f"unsupported expression {expr!r}")
    return ev(ast.parse(text, mode="eval"))


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _kv(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    pos, kv = [], {}
    for t in tokens:
        if "=" in t and not t.startswith("$"):
            k, v = t.split("=", 1)
            kv[k.lower()] = v
        else:
            pos.append(t)
    return pos, kv


def _um(v: float) -> str:
    return f"{round(v, 6):g}u"


def _int(v: float, what: str) -> int:
    if abs(v - round(v)) > 1e-9:
        raise ValueError(f"{what} = {v} is not an integer")
    return int(round(v))


def convert_line(line: str) -> str:
    """One xschem LVS element line -> kit-reader form with numeric values."""
    kind = line[0].upper()
    if kind == "M":
        pos, kv = _kv(line.split())
        name, d, g, s, b, model = pos[:6]
        w, l = evaluate(kv["w"]), evaluate(kv["l"])
        ng = _int(evaluate(kv.get("ng", "1")), "ng")
        m = _int(evaluate(kv.get("m", "1")), "m")
        return f"{name} {d} {g} {s} {b} {model} w={_um(w)} l={_um(l)} ng={ng} m={m}"
    if kind == "R" and "[rppd]" in line:
        # 'RRB a b expr_eng(...) $SUB=net $[rppd] w=.. l=.. b=0 m=1'
        name, a, b = line.split()[:3]
        sub = re.search(r"\$SUB=(\S+)", line).group(1)
        tail = line.split("$[rppd]", 1)[1].split()
        _, kv = _kv(tail)
        w, l = evaluate(kv["w"]), evaluate(kv["l"])
        m = _int(evaluate(kv.get("m", "1")), "m")
        if _int(evaluate(kv.get("b", "0")), "b") != 0:
            raise ValueError(f"rppd with bends not supported: {line}")
        r = passives.rppd_sheet_ohm() * l / w
        return f"{name} {a} {b} {sub} rppd w={_um(w)} l={_um(l)} ps=0 b=0 m={m} R={r:.6g}"
    if kind == "C" and "cap_cmim" in line:
        pos, kv = _kv(line.split())
        name, a, b = pos[:3]
        w, l = evaluate(kv["w"]), evaluate(kv["l"])
        m = _int(evaluate(kv.get("m", "1")), "m")
        c = passives.cmim_area_farad_per_um2() * w * l
        return f"{name} {a} {b} cap_cmim w={_um(w)} l={_um(l)} m={m} C={c:.6g}"
    if kind == "X":
        pos, kv = _kv(line.split())
        extra = " ".join(f"{k}={evaluate(v):g}" for k, v in kv.items())
        return " ".join(pos) + (" " + extra if extra else "")
    raise ValueError(f"element not handled for LVS: {line}")


def convert(text: str) -> str:
    out = []
    for ln in _logical_lines(text):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("."):
            out.append(s)
        else:
            out.append(convert_line(s))
    return "\n".join(out) + "\n"


def reference(sch, out_dir) -> Path:
    """Write <cell>.ref.spice (numeric, kit-reader form) for an xschem schematic; return it.
    `sch` is a path or a cell name in xschem/scm/."""
    sch = Path(sch)
    if not sch.suffix:
        sch = SCM_DIR / f"{sch}.sch"
    out_dir = Path(out_dir)
    raw = xschem.netlist(sch, out_dir, lvs=True)
    out = out_dir / f"{sch.stem}.ref.spice"
    # atomic: test processes build the same reference at once (pytest-xdist)
    return write_atomic(out, f"* {sch.stem}: xschem LVS netlist, sizes from the {_ACTIVE[-1]} design\n"
                        + convert(raw.read_text()))
