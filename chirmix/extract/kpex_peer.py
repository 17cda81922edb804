"""klayout-pex (kpex, 2.5D engine) as a peer of our extraction: total C per net, side by side.

kpex lives in its own Python 3.12 venv (build/kpex-venv).  If it cannot be installed or run,
the result says "kpex unavailable: <reason>" and no kpex number is shown; our column stands.
kpex runs its own LVS, so internal nets ('$12') are numbered differently from the kit LVS
we read: only named nets are compared.

    python -m chirmix.extract.kpex_peer GDS CELL --schematic REF.spice --lvsdb KIT.lvsdb
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from chirmix import BUILD
from chirmix.extract import rc

VENV = BUILD / "kpex-venv"
PY312 = Path("/root/.pyenv/versions/3.12.1/bin/python")


@dataclass
class PeerResult:
    ours_ff: dict[str, float]
    kpex_ff: dict[str, float] | None
    unavailable: str | None = None
    seconds: dict[str, float] = field(default_factory=dict)

    def rows(self) -> list[tuple[str, float, float | None, float | None]]:
        out = []
        for n in sorted(x for x in self.ours_ff if not x.startswith("$")):
            k = self.kpex_ff.get(n) if self.kpex_ff else None
            out.append((n, self.ours_ff[n], k, None if k is None else self.ours_ff[n] - k))
        return out

    def table(self) -> str:
        lines = ["| net | ours [fF] | kpex 2.5D [fF] | ours - kpex [fF] | diff [%] |",
                 "|---|---:|---:|---:|---:|"]
        for n, o, k, d in self.rows():
            if k is None:
                lines.append(f"| {n} | {o:.3f} | - | - | - |")
            else:
                lines.append(f"| {n} | {o:.3f} | {k:.3f} | {d:+.3f} | {100 * d / k:+.1f} |")
        if self.unavailable:
            lines.append(f"\nkpex unavailable: {self.unavailable}")
        return "\n".join(lines)


def _python312() -> str | None:
    if PY312.is_file():
        return str(PY312)
    return shutil.which("python3.12")


def ensure_kpex() -> tuple[Path | None, str | None]:
    """(kpex executable, None) or (None, reason)."""
    exe = VENV / "bin" / "kpex"
    if exe.is_file():
        return exe, None
    py = _python312()
    if py is None:
        return None, "no Python 3.12 found (/root/.pyenv/versions/3.12.1 or python3.12 on PATH)"
    log = BUILD / "extract" / "kpex_install.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    for cmd in ([py, "-m", "venv", str(VENV)], [str(VENV / "bin" / "pip"), "install", "-q", "klayout-pex"]):
        p = subprocess.run(cmd, capture_output=True, text=True)
        log.write_text(log.read_text() + p.stdout + p.stderr if log.exists() else p.stdout + p.stderr)
        if p.returncode != 0:
            return None, f"'{' '.join(cmd[-3:])}' failed (rc={p.returncode}): {(p.stderr or p.stdout).strip()[-300:]}"
    return (exe, None) if exe.is_file() else (None, "pip installed klayout-pex but no kpex executable")


def run_kpex(gds, cell: str, schematic, out_dir: Path, netlist: bool = False):
    """(total C per net [fF], None), or with netlist=True (kpex's SPICE netlist path, None);
    (None, reason) when kpex is unavailable or fails."""
    exe, why = ensure_kpex()
    if exe is None:
        return None, why
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC",
           "--gds", str(Path(gds).resolve()), "--cell", cell, "--out-dir", str(out_dir), "--threads", "4"]
    if schematic:
        cmd += ["--schematic", str(Path(schematic).resolve())]
    env = dict(os.environ, PATH=f"{VENV / 'bin'}:{os.environ.get('PATH', '')}")
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=out_dir)
    (out_dir / "kpex_run.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    csvs = sorted(out_dir.rglob("*_k25d_pex_netlist.csv"))
    if p.returncode != 0 or not csvs:
        return None, f"kpex run failed (rc={p.returncode}), see {out_dir}/kpex_run.log: {p.stderr.strip()[-300:]}"
    if netlist:
        spice = sorted(out_dir.rglob("*_k25d_pex_netlist.spice"))
        return (spice[0], None) if spice else (None, f"kpex wrote no SPICE netlist in {out_dir}")
    return read_kpex_csv(csvs[0]), None


def read_kpex_csv(path) -> dict[str, float]:
    """Total C per net [fF]: every capacitor the net takes part in (VSUBS included)."""
    tot: dict[str, float] = {}
    with open(path) as f:
        for row in csv.DictReader(f, delimiter=";"):
            c = row.get("Capacitance [fF]") or ""
            if not c.strip():
                continue
            for n in (row["Net1"], row["Net2"]):
                if n != "VSUBS":
                    tot[n] = tot.get(n, 0.0) + float(c)
    return tot


def compare(gds, cell: str, lvsdb, schematic=None, out_dir=None) -> PeerResult:
    out_dir = Path(out_dir or BUILD / "extract" / f"kpex_{cell}")
    t0 = time.monotonic()
    ex = rc.extract(gds, cell, lvsdb)
    ours = {n: c * 1e15 for n, c in ex.total_cap().items()}
    t1 = time.monotonic()
    kp, why = run_kpex(gds, cell, schematic, out_dir)
    t2 = time.monotonic()
    res = PeerResult(ours, kp, why, {"ours": t1 - t0, "kpex": t2 - t1})
    report = BUILD / "extract" / f"{cell}_ours_vs_kpex.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# {cell}: total C per net, ours vs kpex 2.5D\n\n{res.table()}\n\n"
                      f"run time: ours {res.seconds['ours']:.1f} s, kpex {res.seconds['kpex']:.1f} s\n")
    (report.with_suffix(".json")).write_text(json.dumps(
        {"ours_fF": ours, "kpex_fF": kp, "unavailable": why, "seconds": res.seconds}, indent=1))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chirmix.extract.kpex_peer", description=__doc__.split("\n")[0])
    ap.add_argument("gds", nargs="?")
    ap.add_argument("cell", nargs="?")
    ap.add_argument("--lvsdb", help="kit LVS result for our extraction")
    ap.add_argument("--schematic", help="reference SPICE for kpex's LVS (net names)")
    ap.add_argument("--install", action="store_true", help="only install kpex (or say why not)")
    a = ap.parse_args(argv)
    if a.install:
        exe, why = ensure_kpex()
        print(f"kpex: {exe}" if exe else f"kpex unavailable: {why} (an open item: specs/open_rows.yaml)")
        return 0 if exe else 1      # missing is an open item, never a pass (issue 23)
    if not (a.gds and a.cell and a.lvsdb):
        ap.error("GDS, CELL and --lvsdb are needed for the comparison")
    res = compare(a.gds, a.cell, a.lvsdb, a.schematic)
    print(res.table())
    print(f"run time: ours {res.seconds['ours']:.1f} s, kpex {res.seconds['kpex']:.1f} s")
    return 1 if res.kpex_ff is None else 0     # kpex missing: an open item, never a pass


if __name__ == "__main__":
    from chirmix import run_entry       # a crash is exit 2, never "kpex unavailable" (1)
    sys.exit(run_entry(main))
