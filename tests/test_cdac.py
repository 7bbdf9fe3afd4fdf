import pytest

from menkap import cdac
from menkap.power import RunError

NETLIST = """* cells
.subckt comparator inp inn
C1 inp inn 1f
.ends comparator
.subckt cdac bp_p[0] bp_p[1] top_p bridge_p reset_top vcm VSS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 top_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 top_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 bridge_p bp_p[1] sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 bridge_p top_p sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X5 top_p reset_top vcm VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15
Cw0 top_p bp_p[0] 3e-15
Cw1 top_p VSS 10e-15
Cw2 bridge_p bp_p[1] 1.5e-15
Cw3 bridge_p VSS 4e-15
Cw4 bridge_p top_p 2.5e-15
.ends cdac
"""
TERMS = {"top-bottom": 1e-15, "top-substrate": 0.5e-15}


def wiring(text):
    first, last = cdac.cell_span(text)
    return {tuple(sorted(pair)): value for pair, (_, value) in cdac.capacitors(text.split("\n")[first:last]).items()}


def test_over_capm_terms_come_off_node_by_node():
    found = wiring(cdac.without_over_capm(NETLIST, TERMS))
    # two units on bp_p[0], one on bp_p[1], and the bridge unit, whose capm is the bridge node
    assert found[("bp_p[0]", "top_p")] == pytest.approx(1e-15)
    assert found[("bp_p[1]", "bridge_p")] == pytest.approx(0.5e-15)
    assert found[("bridge_p", "top_p")] == pytest.approx(1.5e-15)
    assert found[("VSS", "top_p")] == pytest.approx(9e-15)
    assert found[("VSS", "bridge_p")] == pytest.approx(3e-15)
    assert "C1 inp inn 1f" in cdac.without_over_capm(NETLIST, TERMS)


def test_over_capm_terms_larger_than_the_extraction_fail():
    with pytest.raises(RunError, match="exceed"):
        cdac.without_over_capm(NETLIST, {"top-bottom": 2e-15, "top-substrate": 0.5e-15})
    with pytest.raises(RunError, match="no capacitor between"):
        cdac.without_over_capm(NETLIST.replace("Cw2 bridge_p bp_p[1] 1.5e-15\n", ""), TERMS)


def test_wiring_scales_and_units_stay():
    text = cdac.scaled(NETLIST, 1.1)
    assert wiring(text)[("VSS", "top_p")] == pytest.approx(11e-15)
    assert "X1 top_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 l=6 w=6" in text
    assert "C1 inp inn 1f" in text


def test_bypass_is_the_plain_capacitance_from_bridge_to_top():
    assert cdac.bypass(NETLIST, "p") == pytest.approx(2.5e-15)
    assert cdac.bypass(cdac.without_over_capm(NETLIST, TERMS), "p") == pytest.approx(1.5e-15)


def test_one_unit_terms(tmp_path):
    (tmp_path / "unit_bare.spice").write_text(".subckt unit_bare top bottom\nC0 top bottom 0.5f\nC1 top VSUBS 0.15f\n"
                                              "C2 bottom VSUBS 3f\n.ends\n")
    (tmp_path / "unit_strap.spice").write_text(".subckt unit_strap top bottom\nC0 top bottom 1.52f\nC1 top VSUBS 0.67f\n"
                                               "C2 bottom VSUBS 3f\n.ends\n")
    terms = cdac.unit_terms(tmp_path)
    assert terms["top-bottom"] == pytest.approx(1.02e-15)
    assert terms["top-substrate"] == pytest.approx(0.52e-15)
    (tmp_path / "unit_strap.spice").unlink()
    with pytest.raises(RunError, match="make layout"):
        cdac.unit_terms(tmp_path)


def test_top_cell_estimates_on_the_array_nodes():
    text = ".subckt menkap a\ncw_top_p top_p VSS 2f\ncw_bp_p0 bp_p[0] VSS 1.5f\ncw_vcm vcm VSS 45f\n.ends\n"
    assert cdac.estimates(text) == ["cest_top_p top_p 0 2f"]


def test_garbled_cell_fails():
    with pytest.raises(RunError, match="subcircuits cdac"):
        cdac.scaled(NETLIST.replace(".subckt cdac", ".subckt other"), 1.1)
    with pytest.raises(RunError, match="two capacitors"):
        cdac.scaled(NETLIST.replace("Cw1 top_p VSS", "Cw1 bp_p[0] top_p"), 1.1)
