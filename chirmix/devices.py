"""Device characterisation from the kit's models: gm/Id tables, Pelgrom mismatch, rppd and cmim.

    python -m chirmix.devices --out reports/devices

writes gmid.csv, mismatch.csv, passives.csv, corners.csv and devices.png. Every figure comes
from ngspice runs on the kit's models; nothing here is typed from a data sheet.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from . import ROOT, BUILD, sim, xschem
from .corners import Condition, PROCESS, process

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.18, 0.26, 0.5, 1.0)
W_UM = 10.0           # sweep device: 10 um in 2 fingers
VDS = 0.5             # |Vds| of the sweep: mid-rail at 1.0 V
GMID_GRID = tuple(range(4, 25))   # gm/Id rows kept in the committed table (1/V)
# Mismatch pairs: (W, L) in um, spanning W*L from 0.13 to 10 um^2.
MM_SIZES = ((1.0, 0.13), (2.0, 0.26), (4.0, 0.5), (2.0, 1.0), (10.0, 1.0))
MM_SEEDS = 40
MM_RPPD = (2.0, 8.0)  # rppd mismatch pair (W, L) in um
MM_VGS = 0.6          # common gate drive for the Id-ratio pair
MM_IDIODE_PER_SQ = 1e-6  # diode-pair current per square (W/L): moderate inversion
N_SAVE = ("gm", "gds", "vdss", "cgg", "cjd")


def _dut_body(dev: str) -> str:
    return xschem.subckt_text(xschem.netlist(ROOT / "xschem" / "devices" / f"lv_{dev}_dut.sch"))


def sweep_job(dev: str, l_um: float, cond: Condition = Condition()) -> sim.Job:
    """Vgs sweep 0..1 V at |Vds| = 0.5 V, saving the PSP operating-point variables."""
    sgn = 1 if dev == "nmos" else -1
    inst = f"n.xdut.xm1.nsg13_lv_{dev}"
    body = (_dut_body(dev) +
            f"\n.param W={W_UM}u L={l_um}u NG=2\n"
            f"Vd d 0 {sgn * VDS}\nVg g 0 dc 0 ac 1\n"
            f"Xdut d g 0 0 lv_{dev}_dut\n"
            ".save i(vd) v(g) i(vg) " + " ".join(f"@{inst}[{p}]" for p in N_SAVE) + "\n")
    # The kit's device subcircuit adds extrinsic gate capacitance that the PSP cgg variable does
    # not include: Cgg for fT is therefore measured as Im(Ig)/w in a 1 GHz AC run at each bias.
    ctl = (f"dc vg 0 {sgn * 1.0} {sgn * 0.005}\n"
           f"wrdata sweep.txt i(vd) " + " ".join(f"@{inst}[{p}]" for p in N_SAVE) + "\n"
           f"let vgs = v(g)\nlet n = length(vgs)\nlet cgac = vgs * 0\nlet k = 0\n"
           f"while k < n\n  let vnow = vgs[k]\n  alter vg dc = $&vnow\n  ac lin 1 1e9 1e9\n"
           f"  let cval = abs(imag(i(vg)))/(2*pi*1e9)\n  set cv = \"$&cval\"\n  setplot dc1\n"
           f"  let cgac[k] = $cv\n  destroy ac1\n  let k = k + 1\nend\n"
           f"wrdata cgac.txt cgac")
    return sim.Job(f"dev_{dev}_L{l_um}", body, ctl, cond, outputs=("sweep.txt", "cgac.txt"))


def sweep_table(r: sim.Result) -> dict:
    tab = r.table("sweep.txt")
    tab["cgac"] = r.table("cgac.txt")["cgac"]
    return tab


def gmid_rows(dev: str, l_um: float, tab: dict) -> list[dict]:
    inst = f"n.xdut.xm1.nsg13_lv_{dev}"
    vgs = np.abs(tab["v-sweep"])
    idd = np.abs(tab["i(vd)"])
    gm = np.abs(tab[f"@{inst}[gm]"])
    gds = np.abs(tab[f"@{inst}[gds]"])
    vdsat = np.abs(tab[f"@{inst}[vdss]"])
    cgg = np.abs(tab["cgac"])
    cjd = np.abs(tab[f"@{inst}[cjd]"])
    ok = idd > 1e-9
    gmid = gm[ok] / idd[ok]
    # keep the monotonic (falling gm/Id) branch above the peak
    k0 = int(np.argmax(gmid))
    g = gmid[k0:]
    cols = {"vgs": vgs[ok][k0:], "id_per_um": idd[ok][k0:] / W_UM,
            "ft_ghz": gm[ok][k0:] / (2 * math.pi * cgg[ok][k0:]) / 1e9,
            "gm_gds": gm[ok][k0:] / gds[ok][k0:], "vdsat": vdsat[ok][k0:],
            "cjd_ff_per_um": cjd[ok][k0:] / W_UM * 1e15}
    rows = []
    for target in GMID_GRID:
        if not (g.min() <= target <= g.max()):
            continue
        # g falls with vgs: interpolate on the reversed (rising) arrays
        row = {"device": dev, "L_um": l_um, "gm_id": target}
        for k, v in cols.items():
            row[k] = float(np.interp(target, g[::-1], v[::-1]))
        rows.append(row)
    return rows


def mismatch_job(seed: int) -> sim.Job:
    """All pair sizes of both devices in one deck; each device draws its own mismatch sample."""
    lines = []
    for dev in DEVICES:
        sgn = 1 if dev == "nmos" else -1
        for k, (w, l) in enumerate(MM_SIZES):
            i_d = MM_IDIODE_PER_SQ * w / l * (1 if dev == "nmos" else 0.4)
            tag = f"{dev[0]}{k}"
            # diode pair at equal forced current: Delta Vgs
            for s in "ab":
                lines.append(f"I{tag}{s} 0 g{tag}{s} {sgn * i_d:.4e}")
                lines.append(f"XM{tag}{s} g{tag}{s} g{tag}{s} 0 0 sg13_lv_{dev} w={w}u l={l}u ng=1 m=1")
            # equal-Vgs pair: Id ratio
            for s in "ab":
                lines.append(f"Vd{tag}{s} d{tag}{s} 0 {sgn * VDS}")
                lines.append(f"XN{tag}{s} d{tag}{s} vg{dev[0]} 0 0 sg13_lv_{dev} w={w}u l={l}u ng=1 m=1")
    # rppd pair (2 x 8 um): relative resistance mismatch for the load analysis
    for s in "ab":
        lines.append(f"Vr{s} r{s} 0 1\nXR{s} r{s} 0 0 rppd w={MM_RPPD[0]}u l={MM_RPPD[1]}u m=1 b=0")
    body = (f"Vgn vgn 0 {MM_VGS}\nVgp vgp 0 {-MM_VGS}\n" + "\n".join(lines))
    outs = []
    for dev in DEVICES:
        for k in range(len(MM_SIZES)):
            tag = f"{dev[0]}{k}"
            outs.append(f"v(g{tag}a)-v(g{tag}b)")
            outs.append(f"i(vd{tag}a)/i(vd{tag}b)")
    outs.append("i(vra)/i(vrb)")
    ctl = "op\nwrdata mm.txt " + " ".join(outs)
    return sim.Job("mismatch", body, ctl, Condition(seed=seed), outputs=("mm.txt",))


def passives_job(cond: Condition) -> sim.Job:
    """rppd at two lengths (sheet from the slope) and cmim at two sizes (area density)."""
    body = ("Vr r 0 1\n"
            "XR1 r 0 0 rppd w=1u l=5u m=1 b=0\nVr2 r2 0 1\nXR2 r2 0 0 rppd w=1u l=20u m=1 b=0\n"
            "Vc1 c1 0 dc 0 ac 1\nXC1 c1 0 cap_cmim w=10u l=10u m=1\n"
            "Vc2 c2 0 dc 0 ac 1\nXC2 c2 0 cap_cmim w=20u l=20u m=1\n")
    ctl = ("op\nlet r5 = -1/i(vr)\nlet r20 = -1/i(vr2)\nwrdata res.txt r5 r20\n"
           "ac lin 1 1e6 1e6\nlet c10 = abs(imag(i(vc1)))/(2*pi*1e6)\n"
           "let c20 = abs(imag(i(vc2)))/(2*pi*1e6)\nwrdata cap.txt c10 c20")
    return sim.Job("passives", body, ctl, cond, outputs=("res.txt", "cap.txt"))


def corner_job(cond: Condition) -> sim.Job:
    """Drain current of a fixed-bias nmos and pmos (10/0.13 um, |Vgs| = 0.6 V, |Vds| = 0.5 V)."""
    body = ("Vdn dn 0 0.5\nVgn gn 0 0.6\nXMN dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1\n"
            "Vdp dp 0 -0.5\nVgp gp 0 -0.6\nXMP dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=2 m=1\n")
    ctl = "op\nlet idn = -i(vdn)\nlet idp = i(vdp)\nwrdata id.txt idn idp"
    return sim.Job("corner_id", body, ctl, cond, outputs=("id.txt",))


def write_csv(path: Path, rows: list[dict]):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0].keys()))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})


def mismatch_stats(results: list[sim.Result]) -> list[dict]:
    rows = []
    tabs = [r.table("mm.txt") for r in results]
    for dev in DEVICES:
        for k, (w, l) in enumerate(MM_SIZES):
            tag = f"{dev[0]}{k}"
            dv = np.array([t[f"v(g{tag}a)-v(g{tag}b)"][0] for t in tabs])
            ratio = np.array([t[f"i(vd{tag}a)/i(vd{tag}b)"][0] for t in tabs])
            s_dv = float(np.std(dv, ddof=1))
            rows.append({"device": dev, "W_um": w, "L_um": l, "WL_um2": w * l, "runs": len(tabs),
                         "sigma_dVgs_mV": s_dv * 1e3,
                         "sigma_dId_pct": float(np.std(ratio - 1, ddof=1)) * 100,
                         "A_dVgs_mVum": s_dv * 1e3 * math.sqrt(w * l)})
    ratio = np.array([t["i(vra)/i(vrb)"][0] for t in tabs])
    w, l = MM_RPPD
    rows.append({"device": "rppd", "W_um": w, "L_um": l, "WL_um2": w * l, "runs": len(tabs),
                 "sigma_dVgs_mV": float("nan"),
                 "sigma_dId_pct": float(np.std(ratio - 1, ddof=1)) * 100,
                 "A_dVgs_mVum": float("nan")})
    return rows


def characterise(out: Path, workers=None, run_root=None) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    sweeps = [sweep_job(d, l) for d in DEVICES for l in LENGTHS_UM]
    mms = [mismatch_job(s) for s in range(1, MM_SEEDS + 1)]
    pas = [passives_job(Condition(res=c, cap=c)) for c in ("typ", "bcs", "wcs")]
    cor = [corner_job(process(c)) for c in PROCESS]
    res = sim.run_all(sweeps + mms + pas + cor, workers=workers, root=run_root)
    r_sw, r_mm = res[:len(sweeps)], res[len(sweeps):len(sweeps) + len(mms)]
    r_pa, r_co = res[len(sweeps) + len(mms):-len(cor)], res[-len(cor):]

    gmid = []
    for j, r in zip(sweeps, r_sw):
        dev, l_um = j.name.split("_")[1], float(j.name.split("_L")[1])
        gmid += gmid_rows(dev, l_um, sweep_table(r))
    write_csv(out / "gmid.csv", gmid)
    mm = mismatch_stats(r_mm)
    write_csv(out / "mismatch.csv", mm)

    passives = []
    for r in r_pa:
        rt, ct = r.table("res.txt"), r.table("cap.txt")
        r5, r20 = float(rt["r5"][0]), float(rt["r20"][0])
        c10, c20 = float(ct["c10"][0]), float(ct["c20"][0])
        # R = Rsh*l/w + Rend ; C = Ca*A + Cp*P  (two sizes, two unknowns each)
        rsh = (r20 - r5) / (15.0)          # per square for w = 1 um
        ca = (c20 / 80.0 - c10 / 40.0) / (400.0 / 80.0 - 100.0 / 40.0)   # F/um^2
        cp = (c10 - ca * 100.0) / 40.0                                      # F/um
        passives.append({"corner": r.job.cond.res, "rppd_sheet_ohm_sq": rsh,
                         "rppd_end_ohm_um": (r5 - rsh * 5.0), "cmim_area_fF_um2": ca * 1e15,
                         "cmim_perim_fF_um": cp * 1e15})
    write_csv(out / "passives.csv", passives)

    corners = []
    for r in r_co:
        t = r.table("id.txt")
        corners.append({"corner": r.job.cond.mos, "idn_uA": float(t["idn"][0]) * 1e6,
                        "idp_uA": float(t["idp"][0]) * 1e6})
    write_csv(out / "corners.csv", corners)
    plot(out / "devices.png", gmid, mm)
    return {"gmid": gmid, "mismatch": mm, "passives": passives, "corners": corners}


def plot(path: Path, gmid: list[dict], mm: list[dict]):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    for dev, ls in (("nmos", "-"), ("pmos", "--")):
        for l_um in LENGTHS_UM:
            rr = [r for r in gmid if r["device"] == dev and r["L_um"] == l_um]
            x = [r["gm_id"] for r in rr]
            ax[0].semilogy(x, [r["ft_ghz"] for r in rr], ls, label=f"{dev} L={l_um}")
            ax[1].plot(x, [r["gm_gds"] for r in rr], ls)
    for dev, m in (("nmos", "o"), ("pmos", "s")):
        rr = [r for r in mm if r["device"] == dev]
        ax[2].loglog([1 / math.sqrt(r["WL_um2"]) for r in rr], [r["sigma_dVgs_mV"] for r in rr], m,
                     label=dev)
    ax[0].set(xlabel="gm/Id (1/V)", ylabel="fT (GHz)", title="transit frequency")
    ax[1].set(xlabel="gm/Id (1/V)", ylabel="gm/gds", title=f"intrinsic gain, |Vds|={VDS} V")
    ax[2].set(xlabel="1/sqrt(WL) (1/um)", ylabel="sigma dVgs (mV)", title="Pelgrom, pair")
    ax[0].legend(fontsize=6, ncol=2)
    ax[2].legend(fontsize=7)
    for a in ax:
        a.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "devices")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    characterise(a.out, a.jobs, BUILD / "runs" / "devices")
    print(f"device tables written to {a.out}")


if __name__ == "__main__":
    sys.exit(main())
