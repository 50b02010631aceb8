import pytest

import core_caps
from core_caps import BadNetlist

NETLIST = """* test core
.subckt other XP VSS
C0 XP VSS 1p
.ends other
.subckt altzin_core VDD VSS XP XN VGP VGN OAP OAN
X0 xp VGP cap_cmim l=8.1u w=8.1u
X1 OAN xp cap_cmim l=8.15u w=8.15u
C0 xp VSS 40f
C1 VGP xp 2e-14
C2 xn VSS 4.2e-14
C3 VGN xn 20f
C4 xp xn 1f
C5 OAP xp 0.1f
C6 OAN xp 0.5f
C7 xn OAN 0.1f
C8 OAP
+ xn 0.5f
C9 VGP VSS 70f
C10 VGN VSS 71f
C11 VGP VGN 5f
C12 VSS VSS 1p
.ends altzin_core
"""


def test_known_sums():
    found = core_caps.figures(core_caps.capacitors(NETLIST))
    assert found["cx_p_ff"] == pytest.approx(40 + 20 + 2)
    assert found["cx_n_ff"] == pytest.approx(42 + 20 + 2)
    assert found["cs_p_ff"] == pytest.approx(0.1)
    assert found["co_p_ff"] == pytest.approx(0.5)
    assert found["coupling_p_ff"] == pytest.approx(33 * 0.1 - 31 * 0.5)
    assert found["excess_n_ff"] == pytest.approx(64 + 33 * 0.1 - 31 * 0.5)
    assert found["cvg_p_ff"] == pytest.approx(20 + 70 + 5)
    assert found["cx_ff"] == pytest.approx(64)
    assert found["cres_excess_ff"] == pytest.approx(64 + 3.3 - 15.5)


def test_units_and_suffixes():
    assert core_caps.spice_number("4.5e-15") == pytest.approx(4.5e-15)
    assert core_caps.spice_number("12fF") == pytest.approx(12e-15)
    assert core_caps.spice_number("1meg") == pytest.approx(1e6)


def test_garbled_value_fails():
    with pytest.raises(BadNetlist, match="not a number"):
        core_caps.capacitors(NETLIST.replace("40f", "forty"))


def test_cut_netlist_fails():
    with pytest.raises(BadNetlist, match="no complete"):
        core_caps.capacitors(NETLIST.split(".ends altzin_core")[0])


def test_missing_net_fails():
    text = NETLIST.replace("C5 OAP xp 0.1f\n", "").replace("C8 OAP\n+ xn 0.5f\n", "")
    with pytest.raises(BadNetlist, match="oap"):
        core_caps.figures(core_caps.capacitors(text))


def test_no_capacitor_fails():
    with pytest.raises(BadNetlist, match="no capacitor"):
        core_caps.capacitors(".subckt altzin_core A B\nX0 A B cap_cmim\n.ends\n")


def test_missing_file_exits_nonzero(tmp_path, capsys):
    assert core_caps.main(["core_caps.py", str(tmp_path / "none.spice")]) == 1
    assert "core_caps:" in capsys.readouterr().err


def test_prints_figures(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert core_caps.main(["core_caps.py", str(path)]) == 0
    assert "cres_excess_ff = 51.800" in capsys.readouterr().out
