"""Stimulus shared by the benches (docs/ports.md is the definition)."""

from .. import netedit
from ..blocks import Block
from ..measure import norton_peak_for_dbm

F_LO = 2.39e9
# Two tones 15 MHz apart: IF tones at 10 and 25 MHz, IM3 at 2 f1 - f2 - f_LO = -5 MHz (the
# product falls below the LO and comes out at 5 MHz) and 2 f2 - f1 - f_LO = 40 MHz. Every
# second-order product lands elsewhere (f2 - f1 = 15, 2 x 10 = 20, 10 + 25 = 35, 2 x 25 = 50
# MHz); with 5 MHz spacing both IM3 bins (5 and 20 MHz) coincided with one (f2 - f1 and 2 x IF1),
# which on the extracted SCM at ss and ff bent the IM3 slope to 2.3-2.8.
F_RF1, F_RF2 = 2.400e9, 2.415e9
F_RES = 5e6                           # every tone and product is a multiple of 5 MHz
F_IF = F_RF1 - F_LO
IM3_IF = (2 * F_RF1 - F_RF2 - F_LO, 2 * F_RF2 - F_RF1 - F_LO)
RS = 50.0
LO_AMP = 0.447                        # 0 dBm available from 50 ohm per side (0.894 V diff, open circuit)
T_RECORD = 1 / F_RES                  # 200 ns: one period of the resolution frequency


def rf_peak(p_dbm: float) -> float:
    """Per-side Norton peak current for a per-tone available power (both sides together)."""
    return norton_peak_for_dbm(p_dbm, 2 * RS)


def dut_lines(block: Block, netlist: str, code=None, dac: int = 0) -> list[str]:
    ports = netedit.subckt_ports(netlist, block.top)
    lines = ["VDD vdd 0 {vdd}", "XDUT " + " ".join(p.lower() if p != "VSS" else "0" for p in ports)
             + f" {block.top}"]
    if block.code_pins:
        for k, pin in enumerate(block.code_pins):
            lines.append(f"V{pin} {pin.lower()} 0 {((code >> k) & 1) * 1.0:g}")
    if block.dac_pins:
        sign, mag = (1 if dac > 0 else 0), abs(dac)
        lines.append(f"V{block.dac_pins[0]} {block.dac_pins[0].lower()} 0 {sign:g}")
        for k, pin in enumerate(block.dac_pins[1:]):
            lines.append(f"V{pin} {pin.lower()} 0 {((mag >> k) & 1) * 1.0:g}")
    return lines


def rf_lines(tones: list[tuple[float, float]], delay: float = 0.0) -> list[str]:
    """tones: (frequency, per-tone dBm). Antiphase Norton sources with RS per side; RF pin current
    sensed by VSRFP/VSRFN."""
    lines = ["RSP rsp 0 50", "RSN rsn 0 50", "VSRFP rsp rfp 0", "VSRFN rsn rfn 0"]
    for k, (f, p) in enumerate(tones):
        i = rf_peak(p) if p is not None else 0.0
        lines += [f"IRFP{k} 0 rsp sin(0 {i:.6e} {f:.6e} {delay:g})",
                  f"IRFN{k} 0 rsn sin(0 {-i:.6e} {f:.6e} {delay:g})"]
    return lines


def quiet_lo_lines() -> list[str]:
    """LO port terminated in its 50 ohm per side with no drive (benches that freeze the LO)."""
    return ["RLOP lop 0 50", "RLON lon 0 50"]


def quiet_ports() -> list[str]:
    """RF and LO ports terminated, nothing driven."""
    return ["RSP rfp 0 50", "RSN rfn 0 50"] + quiet_lo_lines()


def lo_lines(running: bool = True) -> list[str]:
    amp = LO_AMP if running else 0.0
    return [f"VLOP lops 0 sin(0.5 {amp} {F_LO:.6e})", f"VLON lons 0 sin(0.5 {-amp} {F_LO:.6e})",
            "RLOP lops lop 50", "RLON lons lon 50"]
