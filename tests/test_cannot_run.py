"""A check that cannot run fails: a NaN noise figure is never "agreement", an unparsed noise
table entry is an error (never a zero or an assumed exponent), and a missing klayout-pex is an
open item (exit 1), never a pass."""
import math
from pathlib import Path

import numpy as np
import pytest

from chirmix.benches import noise as nz
from chirmix.benches import noise_running as nr
from chirmix.extract import kpex_peer
from chirmix.measure import MeasureError
from chirmix.signoff import nf_row_value


@pytest.mark.parametrize("model,tran", [(math.nan, 12.0), (12.0, math.nan), (math.inf, 12.0),
                                        (12.0, -math.inf)])
def test_nf_rule_refuses_a_value_that_was_not_measured(model, tran):
    with pytest.raises(MeasureError, match="NF not measured"):
        nf_row_value(model, tran)


def test_nf_rule_still_decides_measured_values():
    assert nf_row_value(12.0, 12.5) == (12.0, False)
    assert nf_row_value(12.0, 14.0) == (14.0, True)


class _Block:
    def netlist(self, sense=True):
        return ""


class _Result:
    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return self.folder / name


def _tables(monkeypatch, tmp_path, psd_by_file, kind="mos", contributors=("thermal", "flicker")):
    """read_tables on a stub: one device 'x1' of `kind`; psd_by_file: raw name -> {class: PSD}
    as classify would return for the copy xt0 (a class left out is an unparsed entry)."""
    dev = {"path": "x1", "kind": kind, "nodes": ["d", "g", "s", "b"][: 4 if kind == "mos" else 3]}
    monkeypatch.setattr(nr, "_dev_map", lambda block, net: {"x1": dev})
    monkeypatch.setattr(nr.spice_raw, "read", lambda p: Path(p).name)
    monkeypatch.setattr(nr.nz, "classify", lambda name, copies: (
        {nz.Contributor("xt0", c): np.array([v]) for c, v in psd_by_file[name].items()}, None, None))
    ctr = [nz.Contributor("x1", c) for c in contributors]
    return nr.read_tables(_Result(tmp_path), _Block(), ctr)


def _mos_raws(flicker10=1e-22, flicker1=1e-21, drop=None):
    out = {}
    for j in range(len(nr.VGS_GRID)):
        out[f"td{j}.raw"] = {"thermal": 1e-23, "flicker": flicker10, "gate": 0.0}
        out[f"tf{j}.raw"] = {"thermal": 1e-23, "flicker": flicker1, "gate": 0.0}
    if drop:
        name, cls = drop
        del out[name][cls]
    return out


def test_noise_table_of_a_mos_reads_its_exponent(monkeypatch, tmp_path):
    t = _tables(monkeypatch, tmp_path, _mos_raws())["x1"]
    assert t["alpha"] == pytest.approx(1.0)
    assert t["thermal"][0] == pytest.approx(1e-23)


@pytest.mark.parametrize("drop", [("td0.raw", "flicker"), ("tf3.raw", "flicker"), ("td2.raw", "thermal"),
                                  ("td1.raw", "gate")])
def test_unparsed_noise_entry_is_an_error(monkeypatch, tmp_path, drop):
    with pytest.raises(ValueError, match="unparsed"):
        _tables(monkeypatch, tmp_path, _mos_raws(drop=drop))


@pytest.mark.parametrize("f10,f1", [(0.0, 1e-21), (1e-22, 0.0), (0.0, 0.0)])
def test_missing_flicker_exponent_is_an_error(monkeypatch, tmp_path, f10, f1):
    with pytest.raises(ValueError, match="no flicker exponent"):
        _tables(monkeypatch, tmp_path, _mos_raws(f10, f1))


def test_resistor_has_only_thermal_noise(monkeypatch, tmp_path):
    t = _tables(monkeypatch, tmp_path, {"td0.raw": {"thermal": 2e-23}, "tf0.raw": {"thermal": 2e-23}},
                kind="res", contributors=("thermal",))["x1"]
    assert t["thermal"][0] == pytest.approx(2e-23) and t["alpha"] is None
    with pytest.raises(ValueError, match="unparsed"):
        _tables(monkeypatch, tmp_path, {"td0.raw": {}, "tf0.raw": {}}, kind="res", contributors=("thermal",))


def test_missing_kpex_is_an_open_item_not_a_pass(monkeypatch, capsys):
    monkeypatch.setattr(kpex_peer, "ensure_kpex", lambda: (None, "no Python 3.12 found"))
    assert kpex_peer.main(["--install"]) == 1
    assert "open item" in capsys.readouterr().out
    monkeypatch.setattr(kpex_peer, "ensure_kpex", lambda: (Path("/bin/true"), None))
    assert kpex_peer.main(["--install"]) == 0


def test_entry_point_crash_is_an_error_not_a_failing_check(capsys):
    """The layout and kpex entry points run through chirmix.run_entry: their own exit (1: checks
    fail) passes through, any exception is 2, which make signoff stops on."""
    from chirmix import run_entry
    assert run_entry(lambda: 1) == 1 and run_entry(lambda: 0) == 0
    assert run_entry(lambda: 1 / 0) == 2
    assert "ERROR: ZeroDivisionError" in capsys.readouterr().err
