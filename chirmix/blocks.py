"""The blocks under test. A bench takes a Block and asks it for its netlist (with the bench's
sense sources, frozen LO or a planted fault) and for the lines that instantiate it."""
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ROOT, BUILD, xschem, netedit
from .benches.switching import Switch, SwitchCell, Switching


@dataclass
class Block:
    name: str
    sch: Path
    top: str
    params: Callable[[], str]                 # .param lines with the sizes
    codes: tuple = (None,)                    # trim codes (None: no trim)
    a_of: Callable = lambda code: 1.0         # mirror ratio of a code (1 for the Gilbert cell)
    nominal_code: int | None = None
    # (instance, pin, sign) inside `top` whose currents sum to the differential IF current
    if_branches: tuple = ()
    # two complementary commutated branches fed from one input: instances whose sense sources
    # carry them (the DC trim ratio reads the first)
    tau_branches: tuple = ()
    # the physical switching (chirmix.benches.switching): gate drives for tau_sw (gate edge) and
    # the commutated pair with its cell for the conduction-only cross-check
    switching: "Switching | None" = None
    # the RF input node (differential pair of node paths) whose admittance sets the input pole
    rf_node: tuple = ()
    # (instance, pin, sign) whose currents sum to the differential RF current the CCG row divides
    # by; empty: the bench's RF pin current (SCM). Gilbert: the quad's tail currents (ports.md)
    rf_branches: tuple = ()
    lo_drivers: dict = field(default_factory=dict)   # net -> instance that drives it (frozen LO)
    # nets AC-coupled from an LO net (no DC path from it): frozen at the level the running LO
    # gives them, as a function of the LO net's frozen level
    lo_coupled: dict = field(default_factory=dict)    # net -> (LO net, level function)
    # frozen LO: level 0..1 (low..high) -> volts against freeze_ref (SCM: logic levels on VSS;
    # Gilbert: the LO sine's peaks around its common-mode net)
    lo_level: Callable = lambda v: v
    freeze_ref: str = "VSS"
    faults: dict = field(default_factory=dict)       # name -> edit(text) -> text
    code_pins: tuple = ()
    dac_pins: tuple = ()
    # devices meant to be saturated (device path inside the block, upper case) and the current
    # below which a device counts as off
    saturated: "re.Pattern" = None
    on_current: float = 1e-6

    def base_netlist(self) -> str:
        """xschem's netlist of the block, made once per process (benches ask for it per job)."""
        key = (self.sch, self.sch.stat().st_mtime)
        if key not in _NETLISTS:
            _NETLISTS[key] = xschem.subckt_text(xschem.netlist(self.sch, BUILD / "netlists"))
        return _NETLISTS[key]

    def netlist(self, sense: bool = True, freeze: tuple | None = None, fault: str | None = None) -> str:
        text = self.base_netlist()
        if fault:
            text = self.faults[fault](text)
        if sense:
            extra = []
            for inst, pin, _ in self.if_branches + self.rf_branches:
                tag = _tag(inst, pin)
                text = netedit.rewire(text, self.top, inst, pin, f"SNS_{tag}")
                orig = _pin_net(self.base_netlist(), self.top, inst, pin)
                extra.append(f"VS{tag} SNS_{tag} {orig} 0")
            text = netedit.add_lines(text, self.top, extra)
        if freeze:
            levels = dict(zip(self.lo_drivers, freeze))
            for net, level in levels.items():
                text = netedit.replace_instance(text, self.top, self.lo_drivers[net], [
                    f"VFRZ_{net} {net} {self.freeze_ref} {self.lo_level(level):g}"])
            text = netedit.add_lines(text, self.top, [
                f"VFRZ_{net} {net} VSS {fn(levels[src]):g}" for net, (src, fn) in self.lo_coupled.items()])
        return self.params() + text

    def sense_expr(self, prefix="xdut") -> str:
        """ngspice expression of the differential IF current (into the mixing core's outputs)."""
        terms = " ".join(f"{'+' if sg > 0 else '-'} i(v.{prefix}.vs{_tag(inst, pin).lower()})"
                         for inst, pin, sg in self.if_branches)
        # the sense source current flows from the core output node into the load net; the core
        # sinks current, so the IF current delivered to the load is minus that
        return f"-(0 {terms})"

    def rf_expr(self, prefix="xdut") -> str:
        """ngspice expression of the differential RF current the CCG row divides by."""
        if not self.rf_branches:
            return "i(vsrfp) - i(vsrfn)"
        return "0 " + " ".join(f"{'+' if sg > 0 else '-'} i(v.{prefix}.vs{_tag(inst, pin).lower()})"
                               for inst, pin, sg in self.rf_branches)

    def sense_vectors(self, prefix="xdut") -> list[str]:
        """The sense-source currents the IF and RF expressions read (for .save)."""
        return [f"i(v.{prefix}.vs{_tag(i, p).lower()})" for i, p, _ in self.if_branches + self.rf_branches]

    def _if_pin(self, inst: str) -> str:
        return next(p for i, p, _ in self.if_branches if i == inst)

    def ratio_sense(self) -> str:
        """Sense source (inside the block) of one mirror's output, for the DC trim ratios."""
        inst = self.tau_branches[0]
        return f"vs{_tag(inst, self._if_pin(inst)).lower()}"



_NETLISTS: dict = {}


@dataclass
class TextBlock(Block):
    """A block whose netlist is given as text (a known-answer circuit of the tests), not made
    by xschem; `params` may return "" when the text carries its own .param lines."""
    text: str = ""

    def base_netlist(self) -> str:
        return self.text


def _tag(inst: str, pin: str) -> str:
    """Name of a sense point: one per (instance, pin), so two pins of one cell can be sensed."""
    return f"{inst}_{pin}"


def _pin_net(text, parent, inst, pin):
    lines = text.splitlines()
    s, e = netedit._subckt_span(lines, parent)
    i = netedit._instance(lines, s, e, inst)
    toks = lines[i].split()
    nodes = [t for t in toks[1:] if "=" not in t]
    ports = netedit.subckt_ports(text, nodes[-1])
    return nodes[[p.upper() for p in ports].index(pin.upper())]


# ---------------------------------------------------------------- SCM mixer

def _scm_params() -> str:
    from . import scm_design
    return scm_design.write_params().read_text()


def _scm_half_base_finger(text: str) -> str:
    """Planted fault: the base M2 finger (weight 2, on in every code) drawn at half width."""
    return netedit.set_param(text, "scm_mirror", "XM2A", "w", "{WU/2}")


SCM = Block(
    name="scm",
    sch=ROOT / "xschem" / "scm" / "scm_mixer.sch",
    top="scm_mixer",
    params=_scm_params,
    codes=tuple(range(8)),
    a_of=lambda code: (2 + code) / 4,
    nominal_code=2,
    if_branches=(("XA", "OUT", +1), ("XC", "OUT", +1), ("XB", "OUT", -1), ("XD", "OUT", -1)),
    tau_branches=("XA", "XB"),
    # tau_sw: the M2 gate nodes of mirrors A and B (both fed by G1P); conduction: their M2
    # fingers at the code, in a copy of scm_mirror without its TG and pull-down
    switching=Switching(
        gates=(("xdut.xa.g2", None), ("xdut.xb.g2", None)),
        switches=(Switch("xdut.xa.g2", "ifp"), Switch("xdut.xb.g2", "ifn")),
        cell=SwitchCell("scm_mirror", {"gate": "G2", "drain": "OUT"}, drop=("XMTN", "XMTP", "XMPD"),
                        code_pins=("C0", "C1", "C2"))),
    rf_node=("xdut.g1p", "xdut.g1n"),
    lo_drivers={"LO": "XLO", "LOB": "XLOB"},
    # the switch-gate nets below ground: high level clamped near VCLP, swing 0.88 V
    # (measured in the running-LO transient at tt)
    lo_coupled={"LOBN_S": ("LOB", lambda v: 0.43 - 0.88 * (1 - v)),
                "LON_S": ("LO", lambda v: 0.43 - 0.88 * (1 - v))},
    faults={"m2_half_finger": _scm_half_base_finger},
    code_pins=("C0", "C1", "C2"),
    dac_pins=("DS", "D0", "D1", "D2", "D3"),
    saturated=re.compile(r"^(XIN[PN]\.XM(1|PB)|X[ABCD]\.XM2\w+|XM(LP|LN|VP|VN)|XBIAS\.XM(PA|PB|NA|NB)"
                         r"|XCMFB\.XM(PT|NT|TAIL|IN1|IN2|OL1|OL2)|XDAC\.XM(PN|NB|U\d))$"),
)

# ---------------------------------------------------------------- Gilbert cell

def _gilbert_params() -> str:
    from . import gilbert_design
    return gilbert_design.write_params().read_text()


def _gilbert_half_gm(text: str) -> str:
    """Planted fault: the IF+/RF+ transconductor (NMOS) drawn at half width."""
    return netedit.set_param(text, "gilbert_mixer", "XMGNP", "w", "{WGN/2}")


LO_PEAK_V = 0.447     # the LO port's open-circuit peak per side (0 dBm from 50 ohm, docs/ports.md)

GILBERT = Block(
    name="gilbert",
    sch=ROOT / "xschem" / "gilbert" / "gilbert_mixer.sch",
    top="gilbert_mixer",
    params=_gilbert_params,
    # no mirror ratio: a = 1 and no trim code (the milestone-1 mapping, docs/hand_analysis.md)
    if_branches=(("XS1", "D", +1), ("XS3", "D", +1), ("XS2", "D", -1), ("XS4", "D", -1)),
    tau_branches=("XS1", "XS2"),            # the two switches fed from the tail node XP
    # tau_sw: the quad's differential gate drive; conduction: XS1/XS2 from their Vgs on XP
    switching=Switching(
        gates=(("xdut.lgp", "xdut.lgn"),),
        switches=(Switch("xdut.lgp", "ifp", "xdut.xp"), Switch("xdut.lgn", "ifn", "xdut.xp")),
        cell=SwitchCell("gilbert_switch", {"gate": "G", "drain": "D", "source": "S"})),
    # the RF pins: both transconductor gates hang on each through their DC blocks
    rf_node=("rfp", "rfn"),
    rf_branches=(("XS1", "S", +1), ("XS2", "S", +1), ("XS3", "S", -1), ("XS4", "S", -1)),
    # frozen LO: the coupling caps replaced by the sine's peak levels around the LO common mode
    lo_drivers={"LGP": "XCLOP", "LGN": "XCLON"},
    lo_level=lambda v: (2 * v - 1) * LO_PEAK_V,
    freeze_ref="VLOCM",
    faults={"gm_half": _gilbert_half_gm},
    dac_pins=("DS", "D0", "D1", "D2", "D3"),
    saturated=re.compile(r"^(XMGN[PN]|XMRU[PN]|XMBL[PN]|XMR(N|PN|SP|SB|P|B|PL)|XBIAS\.XM(PA|PB|NA|NB)"
                         r"|XDAC\.XM(PN|NB|U\d))$"),
)

BLOCKS = {"scm": SCM, "gilbert": GILBERT}
# post-layout extractions of a block (chirmix.blocks_pex): ours and klayout-pex
PEX_VARIANTS = ("own", "kpex")
