"""The LVS harness names black boxes in a reference netlist read as text (kit-style R/C lines)."""
from chirmix.layout import verify


def test_black_box_named_and_kit_style_passives_accepted(tmp_path):
    p = tmp_path / "ref.sp"
    p.write_text(".subckt top a b\n"
                 "XM1 a b a a sg13_lv_nmos w=1u l=0.13u\n"     # xschem style: undefined circuit
                 "R1 a b sub rppd w=1u l=2u\n"                 # kit style without a value
                 "XU a b inner\n.ends\n"
                 ".subckt inner a b\nC1 a b cap_cmim w=5u l=5u\n.ends\n")
    assert verify.schematic_black_boxes(p) == ["schematic calls black box: sg13_lv_nmos"]


def test_clean_reference_has_no_black_box(tmp_path):
    p = tmp_path / "ref.sp"
    p.write_text(".subckt top d g s\nM1 d g s s sg13_lv_nmos w=1u l=0.13u\n"
                 "+ m=1\nXI d g inner\n.ends\n.subckt inner a b\nR1 a b a rppd w=1u l=2u\n.ends\n")
    assert verify.schematic_black_boxes(p) == []
