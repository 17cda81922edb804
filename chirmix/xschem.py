"""Netlist xschem schematics in batch with the project xschemrc (which sources the kit's)."""
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import BUILD, ROOT, pdk


RCFILE = ROOT / "xschem" / "xschemrc"   # sources the kit's xschemrc, adds our symbol folder


class NetlistError(RuntimeError):
    pass


def netlist(sch: Path, out_dir: Path | None = None, lvs: bool = False, subckt: bool = True) -> Path:
    """Write the SPICE netlist of a schematic; return its path. lvs=True gives the LVS form."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir or BUILD / "netlists").resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    name = sch.stem + (".lvs.spice" if lvs else ".spice")
    # xschem writes into a private folder, the result is renamed into place: test processes
    # running in parallel never read a half-written netlist of the same schematic
    final_dir, out_dir = out_dir, Path(tempfile.mkdtemp(prefix=".xschem-", dir=out_dir))
    tcl = []
    if subckt:
        tcl.append("set top_is_subckt 1")
    if lvs:
        tcl.append("set lvs_netlist 1")
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
           "-o", str(out_dir), "-N", name]
    if tcl:
        cmd += ["--tcl", "; ".join(tcl)]
    cmd.append(str(sch))
    p = subprocess.run(cmd, cwd=sch.parent, env=pdk.sim_env(), capture_output=True, text=True,
                       timeout=120)
    out = out_dir / name
    if p.returncode != 0 or not out.exists():
        raise NetlistError(f"xschem failed on {sch} (rc {p.returncode}): {p.stderr.strip()[-500:]}")
    text = out.read_text()
    if "** sch_path" not in text:
        raise NetlistError(f"xschem wrote no netlist for {sch}")
    final = final_dir / name
    os.replace(out, final)
    shutil.rmtree(out_dir, ignore_errors=True)
    return final


def subckt_text(netlist_path: Path) -> str:
    """The netlist without xschem's comment header lines, ready to paste into a deck."""
    return "\n".join(ln for ln in Path(netlist_path).read_text().splitlines()
                     if not ln.startswith("**"))
