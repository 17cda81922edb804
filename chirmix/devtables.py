"""Read the committed device tables (reports/devices/*.csv) and interpolate in them."""
import csv
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


def _read(path: Path) -> list[dict]:
    with open(path) as f:
        rows = list(csv.DictReader(f))
    out = []
    for r in rows:
        out.append({k: (v if k in ("device", "corner") else float(v)) for k, v in r.items()})
    return out


class DeviceTables:
    def __init__(self, folder: Path):
        folder = Path(folder)
        self.gmid = _read(folder / "gmid.csv")
        self.mismatch = _read(folder / "mismatch.csv")
        self.passives = {r["corner"]: r for r in _read(folder / "passives.csv")}
        self.corners = {r["corner"]: r for r in _read(folder / "corners.csv")}

    def _curve(self, dev: str, l_um: float) -> list[dict]:
        rows = [r for r in self.gmid if r["device"] == dev and abs(r["L_um"] - l_um) < 1e-9]
        if not rows:
            raise KeyError(f"no gm/Id rows for {dev} L={l_um} um")
        return sorted(rows, key=lambda r: r["vgs"])

    def at_gmid(self, dev: str, l_um: float, gm_id: float) -> dict:
        """Operating point per um of width at a given gm/Id (1/V)."""
        rows = self._curve(dev, l_um)
        g = np.array([r["gm_id"] for r in rows])[::-1]   # rising gm/Id
        out = {"gm_id": gm_id}
        for k in ("vgs", "id_per_um", "ft_ghz", "gm_gds", "vdsat", "cjd_ff_per_um"):
            out[k] = float(np.interp(gm_id, g, np.array([r[k] for r in rows])[::-1]))
        out["gm_per_um"] = gm_id * out["id_per_um"]
        out["cgg_per_um"] = out["gm_per_um"] / (2 * math.pi * out["ft_ghz"] * 1e9)
        return out

    def at_vgs(self, dev: str, l_um: float, vgs: float) -> dict:
        """Operating point per um of width at a given |Vgs| (saturation, |Vds| = 0.5 V)."""
        rows = self._curve(dev, l_um)
        v = np.array([r["vgs"] for r in rows])
        if not v[0] <= vgs <= v[-1]:
            raise ValueError(f"|Vgs| = {vgs:.3f} V outside the {dev} L={l_um} table "
                             f"[{v[0]:.3f}, {v[-1]:.3f}] V")
        gm_id = float(np.interp(vgs, v, [r["gm_id"] for r in rows]))
        return self.at_gmid(dev, l_um, gm_id)

    def id_of_vgs(self, dev: str, l_um: float):
        """Smooth Id/W(|Vgs|) (A/um) through the table, for nonlinearity estimates."""
        rows = self._curve(dev, l_um)
        v = np.array([r["vgs"] for r in rows])
        lni = np.log([r["id_per_um"] for r in rows])
        spl = CubicSpline(v, lni)
        return lambda x: np.exp(spl(x)), (v[0], v[-1])

    def a_vt_pair(self, dev: str) -> float:
        """Pelgrom coefficient of the pair difference, mV*um, mean over pairs with WL >= 0.5 um^2."""
        rr = [r["A_dVgs_mVum"] for r in self.mismatch if r["device"] == dev and r["WL_um2"] >= 0.5]
        return float(np.mean(rr))

    def rppd_pair_sigma(self) -> tuple[float, float]:
        """(sigma of dR/R of an rppd pair, its W*L in um^2)."""
        r = next(r for r in self.mismatch if r["device"] == "rppd")
        return r["sigma_dId_pct"] / 100.0, r["WL_um2"]

    def rsh(self, corner="typ") -> float:
        return self.passives[corner]["rppd_sheet_ohm_sq"]

    def cmim_density(self, corner="typ") -> float:
        """F/um^2."""
        return self.passives[corner]["cmim_area_fF_um2"] * 1e-15
