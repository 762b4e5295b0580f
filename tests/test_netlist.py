# ---------------------------------------------------------------------------
# test_netlist.py  netlist flattening and network output capacitance
# ---------------------------------------------------------------------------

import pytest

from dapix import coherent, core_post, netlist

CELLS = """* cells
.subckt quad_network IN_P IN_N VCM LP_P LP_N HP_P HP_N VSS lunit=3.13
Xc1 LP_P VCM sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cwire_lp_p LP_P VSS 4f
Cwire_hp_p HP_P VSS {hp_p}
Cwire_lp_n LP_N VSS 4f
Cwire_hp_n HP_N VSS 4f
.ends quad_network
.subckt lo_core VDD VSS NIN_P NIN_N VCM
Xquad NIN_P NIN_N VCM ILIM_P ILIM_N QLIM_P QLIM_N VSS quad_network lunit=3
C0 ILIM_P VSS 0.5fF
C1 QLIM_N ILIM_N 1.25e-15
.ends lo_core
"""


def write(tmp_path, hp_p="4f"):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("{hp_p}", hp_p))
    return path


def test_values():
    assert netlist.value("4f") == pytest.approx(4e-15)
    assert netlist.value("0.5fF") == pytest.approx(0.5e-15)
    assert netlist.value("1.25e-15") == pytest.approx(1.25e-15)
    assert netlist.value("2meg") == pytest.approx(2e6)
    with pytest.raises(coherent.RecordError):
        netlist.value("{2*c}")


def test_capacitance_through_the_hierarchy(tmp_path):
    result = core_post.network_capacitance(write(tmp_path))
    assert result["cap_ilim_p_ff"] == pytest.approx(4.5)
    assert result["cap_qlim_p_ff"] == pytest.approx(4.0)
    # A capacitor between two outputs counts on both
    assert result["cap_ilim_n_ff"] == pytest.approx(5.25)
    assert result["cap_qlim_n_ff"] == pytest.approx(5.25)
    assert result["cap_diff_p_ff"] == pytest.approx(-0.5)
    assert result["cap_diff_n_ff"] == pytest.approx(0.0)


@pytest.mark.parametrize("hp_p, difference", [("6f", 1.5), ("2f", -2.5)])
def test_difference_keeps_its_sign(tmp_path, hp_p, difference):
    result = core_post.network_capacitance(write(tmp_path, hp_p))
    assert result["cap_diff_p_ff"] == pytest.approx(difference)


def test_missing_net_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("{hp_p}", "4f").replace("QLIM_N ILIM_N", "QX ILIM_N")
                    .replace("ILIM_N QLIM_P QLIM_N", "ILIM_N QLIM_P QZ"))
    with pytest.raises(coherent.RecordError, match="no net qlim_n"):
        core_post.network_capacitance(path)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("{hp_p}", "4f").replace("lo_core", "other_core"))
    with pytest.raises(coherent.RecordError, match="no subcircuit lo_core"):
        core_post.network_capacitance(path)


def test_expression_value_fails(tmp_path):
    with pytest.raises(coherent.RecordError, match="plain number"):
        core_post.network_capacitance(write(tmp_path, "{2*cw}"))
