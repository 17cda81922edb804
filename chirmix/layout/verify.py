"""Sign-off harness: the kit's own KLayout DRC and LVS scripts, run as-is, results parsed here.

DRC runs the full main deck plus the kit's extra ("maximal") rules, but without density
(`--no_density`): we check cells, not a finished tile, and density is a tile/chip property.
LVS runs `run_lvs.py --run_mode=deep`; that script exits 0 even on a mismatch, so the outcome
is read from its log and from the cross-reference in the .lvsdb.

A missing kit/tool or a crash of a script raises VerifyError: never a skip, never a pass.
"""
from __future__ import annotations

import argparse
import re
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from chirmix import ROOT
from chirmix.layout import tech

BUILD = Path(ROOT) / "build"
LVS_MATCH = "Congratulations! Netlists match."
LVS_NO_MATCH = "ERROR : Netlists don't match"


class VerifyError(RuntimeError):
    """The check could not run (tool/kit missing, script crash): not a result."""


@dataclass
class DrcResult:
    counts: dict[str, int]           # rule -> number of markers (only violated rules)
    by_cell: dict[str, dict[str, int]]  # cell the marker was reported in -> rule -> count
    seconds: float
    report: Path                     # the (merged) .lyrdb
    run_dir: Path
    density_checked: bool = False    # always False: --no_density (cells, not a tile)

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        head = (f"DRC {'clean' if self.clean else f'{self.total} markers'} in {self.seconds:.1f} s "
                f"(main + extra rules, density not checked: --no_density)")
        return "\n".join([head] + [f"  {r}: {n}" for r, n in sorted(self.counts.items())])


@dataclass
class LvsResult:
    match: bool
    reasons: list[str] = field(default_factory=list)
    seconds: float = 0.0
    lvsdb: Path | None = None
    log: Path | None = None
    run_dir: Path | None = None

    def summary(self) -> str:
        head = f"LVS {'match' if self.match else 'MISMATCH'} in {self.seconds:.1f} s"
        return "\n".join([head] + [f"  {r}" for r in self.reasons])


def _python() -> str:
    exe = os.environ.get("PYTHON_EXE") or sys.executable
    if not shutil.which(exe) and not Path(exe).is_file():
        raise VerifyError(f"python for the kit scripts not found: {exe!r} ($PYTHON_EXE)")
    if not shutil.which("klayout"):
        raise VerifyError("klayout executable not on PATH: the kit's DRC/LVS scripts need it")
    return exe


def _script(kind: str) -> Path:
    path = tech.klayout_tech_dir() / kind / f"run_{kind}.py"
    if not path.is_file():
        raise VerifyError(f"kit script missing: {path}")
    return path


def _fresh_dir(out_dir) -> Path:
    """out_dir, relative to build/ unless absolute; must lie under build/ (git-ignored)."""
    d = Path(out_dir)
    d = d if d.is_absolute() else BUILD / d
    d = d.resolve()
    if BUILD.resolve() not in d.parents and d != BUILD.resolve():
        raise VerifyError(f"run directory {d} is not under {BUILD}: reports must not go into git")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _run(cmd: list[str], run_dir: Path, log_name: str) -> tuple[subprocess.CompletedProcess, float]:
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    dt = time.monotonic() - t0
    (run_dir / log_name).write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    return proc, dt


def read_lyrdb(path) -> tuple[dict[str, int], dict[str, dict[str, int]]]:
    """({rule: markers}, {cell: {rule: markers}}) of a KLayout report database.  In deep mode
    markers sit in the cell where the violation is, so one run over many cells still says which."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    counts: dict[str, int] = {}
    by_cell: dict[str, dict[str, int]] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id()).name()
        counts[cat] = counts.get(cat, 0) + 1
        per = by_cell.setdefault(cell, {})
        per[cat] = per.get(cat, 0) + 1
    return counts, by_cell


DRC_THREADS = 2


def run_drc(gds_path, topcell: str, out_dir) -> DrcResult:
    """Kit DRC (main deck + extra rules, no density) on `topcell`; markers counted per rule.

    --mp=1: one KLayout process for the whole deck; splitting per table (--mp>1) costs one
    layout load per table and was 4x slower on small cells (measured: 14 s vs 56 s).
    --density_thr sets the deck's `threads` switch for every rule, not only density: KLayout
    0.30 crashed (exit 11) at start-up of the deep-mode maximal deck with 8 threads on this
    machine, so the thread count is fixed at DRC_THREADS (the CI machine has 2 cores)."""
    gds = Path(gds_path).resolve()
    if not gds.is_file():
        raise VerifyError(f"GDS not found: {gds}")
    run_dir = _fresh_dir(out_dir)
    cmd = [_python(), str(_script("drc")), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--run_mode=deep", "--mp=1", "--no_density",
           f"--density_thr={DRC_THREADS}"]
    proc, dt = _run(cmd, run_dir, "run_drc.out")
    text = proc.stdout + proc.stderr
    reports = sorted(run_dir.glob("*.lyrdb"))
    crashed = ("Traceback" in text or "generated an exception" in text
               or "did not generate any result" in text)
    # The script exits 1 both for violations and for failures: trust it only with a report.
    if crashed or not reports or (proc.returncode != 0 and "Violated rules" not in text):
        raise VerifyError(f"kit DRC did not complete (rc={proc.returncode}); see {run_dir}/run_drc.out\n"
                          + text[-2000:])
    full = [r for r in reports if r.name.endswith("_full.lyrdb")]
    report = full[0] if full else reports[0]
    counts, by_cell = read_lyrdb(report)
    if (proc.returncode == 0) != (not counts):
        raise VerifyError(f"DRC exit code {proc.returncode} disagrees with report {report} ({counts})")
    return DrcResult(counts=counts, by_cell=by_cell, seconds=dt, report=report, run_dir=run_dir)


def _dev_desc(d) -> str:
    if d is None:
        return "-"
    params = {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()
              if p.name in ("W", "L", "w", "l", "R", "C", "A", "P")}
    ps = " ".join(f"{k}={v:.4g}" for k, v in params.items())
    return f"{d.expanded_name()} ({d.device_class().name} {ps})"


def _black_boxes(netlist, side: str) -> list[str]:
    """Circuits that are instantiated but have no content: black boxes / unknown cells."""
    out = []
    for c in netlist.each_circuit():
        called = any(True for _ in c.each_ref())
        empty = not any(True for _ in c.each_device()) and not any(True for _ in c.each_subcircuit())
        if called and empty:
            out.append(f"black box / unknown circuit on {side} side: {c.name}")
    return out


def schematic_black_boxes(netlist_path) -> list[str]:
    """Subcircuits called but never defined (or defined empty) in the SPICE netlist.

    The kit's reader builds devices only from M/R/C/Q/D/L lines; e.g. an xschem-style
    'XM1 d g s b sg13_lv_nmos ...' is a call of an undefined circuit: a black box that the
    comparison then reports only as an unmatched circuit, so name it here. Read as text: the
    plain KLayout SPICE reader rejects kit-style 'R1 a b sub rppd w=.. l=..' lines that the
    kit's own reader accepts."""
    lines, cont = [], ""
    for raw in Path(netlist_path).read_text().splitlines():
        ln = raw.split("$")[0].rstrip()
        if ln.startswith("+"):
            cont += " " + ln[1:]
            continue
        if cont:
            lines.append(cont)
        cont = ln.strip()
    lines.append(cont)
    body: dict[str, int] = {}
    calls: list[str] = []
    current = None
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1:
            current = tok[1].lower()
            body[current] = 0
        elif head == ".ends":
            current = None
        elif head[0] in "mrcqdlx" and not head.startswith("."):
            if current is not None:
                body[current] += 1
            if head[0] == "x":
                nodes = [t for t in tok[1:] if "=" not in t]
                if nodes:
                    calls.append(nodes[-1].lower())
    return [f"schematic calls black box: {name}" for name in dict.fromkeys(calls)
            if body.get(name, 0) == 0]


def lvs_reasons(lvsdb_path) -> list[str]:
    """Every non-matching item of the cross-reference: circuits, nets, devices (incl.
    parameter mismatches W/L), pins, subcircuits, and black boxes on either side."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    if xref is None:
        return ["lvsdb holds no cross-reference (comparison did not run)"]
    S = db.NetlistCrossReference
    ok = (S.Match, S.MatchWithWarning)
    reasons: list[str] = []
    n_pairs = 0
    for cp in xref.each_circuit_pair():
        n_pairs += 1
        lay, ref = cp.first(), cp.second()
        cname = (lay or ref).name
        if lay is None or ref is None:
            reasons.append(f"circuit {cname}: only in {'schematic' if lay is None else 'layout'}")
            continue
        if cp.status() in ok:
            continue
        reasons.append(f"circuit {cname}: {cp.status()}")
        for p in xref.each_net_pair(cp):
            if p.status() not in ok:
                a, b = p.first(), p.second()
                reasons.append(f"  net {a.expanded_name() if a else '-'} <-> "
                               f"{b.expanded_name() if b else '-'}: {p.status()}")
        lay_only, ref_only = [], []
        for p in xref.each_device_pair(cp):
            a, b = p.first(), p.second()
            if a is not None and b is not None and p.status() not in ok:
                reasons.append(f"  device parameters differ: layout {_dev_desc(a)} vs schematic {_dev_desc(b)}")
            elif b is None:
                lay_only.append(_dev_desc(a))
            elif a is None:
                ref_only.append(_dev_desc(b))
        # unpaired devices: usually a size (W/L) difference or a broken connection
        if lay_only or ref_only:
            reasons.append(f"  unpaired devices (size or connection differs): layout [{'; '.join(lay_only)}] "
                           f"vs schematic [{'; '.join(ref_only)}]")
        for p in xref.each_pin_pair(cp):
            if p.status() not in ok:
                a, b = p.first(), p.second()
                reasons.append(f"  pin {a.expanded_name() if a else '-'} <-> "
                               f"{b.expanded_name() if b else '-'}: {p.status()}")
        for p in xref.each_subcircuit_pair(cp):
            if p.status() not in ok:
                a, b = p.first(), p.second()
                reasons.append(f"  subcircuit {a.expanded_name() if a else '-'} <-> "
                               f"{b.expanded_name() if b else '-'}: {p.status()}")
    if lvs.reference is None or not any(True for _ in lvs.reference.each_circuit()):
        reasons.append("schematic netlist is empty in the lvsdb (not read, or nothing the kit reader accepts)")
    if n_pairs == 0:
        reasons.append("no circuits compared (empty layout netlist or schematic)")
    reasons += _black_boxes(lvs.netlist(), "layout") + _black_boxes(lvs.reference, "schematic")
    return reasons


def run_lvs(gds_path, netlist_path, topcell: str, out_dir) -> LvsResult:
    """Kit LVS (deep mode) of `topcell` against the SPICE netlist; match only if the kit says
    so AND the cross-reference has no mismatch (nets, devices incl. W/L, pins, black boxes)."""
    gds, net = Path(gds_path).resolve(), Path(netlist_path).resolve()
    for p in (gds, net):
        if not p.is_file():
            raise VerifyError(f"input not found: {p}")
    run_dir = _fresh_dir(out_dir)
    cmd = [_python(), str(_script("lvs")), f"--layout={gds}", f"--netlist={net}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc, dt = _run(cmd, run_dir, "run_lvs.out")
    logs = [p for p in run_dir.glob("*.log") if not p.name.startswith("lvs_run_")]
    log_text = "".join(p.read_text(errors="replace") for p in logs)
    lvsdbs = sorted(run_dir.glob("*.lvsdb"))
    said_match, said_no = LVS_MATCH in log_text, LVS_NO_MATCH in log_text
    if proc.returncode != 0 or not lvsdbs or not (said_match or said_no):
        raise VerifyError(f"kit LVS did not complete (rc={proc.returncode}); see {run_dir}/run_lvs.out\n"
                          + (proc.stdout + proc.stderr)[-2000:])
    reasons = schematic_black_boxes(net) + lvs_reasons(lvsdbs[0])
    if said_no and not reasons:
        reasons.append("kit LVS reports 'Netlists don't match' (e.g. top-level port missing); see log")
    for line in log_text.splitlines():
        if "ERROR" in line and LVS_NO_MATCH not in line:
            reasons.append("log: " + line.split(" : ", 1)[-1].strip())
    return LvsResult(match=said_match and not reasons, reasons=reasons, seconds=dt,
                     lvsdb=lvsdbs[0], log=logs[0] if logs else None, run_dir=run_dir)


LVS_WORKERS = 2   # the CI machine has 2 cores


def run_lvs_many(jobs: dict, workers: int = LVS_WORKERS) -> dict:
    """run_lvs on several cells in parallel: {tag: (gds, netlist, topcell, out_dir)} ->
    {tag: LvsResult}, in the order given."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {tag: pool.submit(run_lvs, *args) for tag, args in jobs.items()}
        return {tag: f.result() for tag, f in futs.items()}


def planted_reference(netlist_path, pattern: str, repl: str, tag: str) -> Path:
    """A copy of a reference netlist with one regex edit (a planted fault); raises if the
    pattern does not occur, so a fault that plants nothing cannot pass unnoticed."""
    path = Path(netlist_path)
    text = path.read_text()
    bad = re.sub(pattern, repl, text, flags=re.M)
    if bad == text:
        raise VerifyError(f"planted fault {tag!r}: {pattern!r} not found in {path.name}")
    out = path.with_name(f"{path.stem.split('.')[0]}_{tag}.ref.spice")
    out.write_text(bad)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chirmix.layout.verify", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc", help="kit DRC, no density")
    d.add_argument("gds")
    d.add_argument("topcell")
    d.add_argument("--out", default=None, help="run dir under build/ (default build/verify/drc_<cell>)")
    l_ = sub.add_parser("lvs", help="kit LVS, deep mode")
    l_.add_argument("gds")
    l_.add_argument("netlist")
    l_.add_argument("topcell")
    l_.add_argument("--out", default=None, help="run dir under build/ (default build/verify/lvs_<cell>)")
    a = ap.parse_args(argv)
    if a.cmd == "drc":
        r = run_drc(a.gds, a.topcell, a.out or f"verify/drc_{a.topcell}")
        print(r.summary())
        return 0 if r.clean else 1
    r = run_lvs(a.gds, a.netlist, a.topcell, a.out or f"verify/lvs_{a.topcell}")
    print(r.summary())
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())
