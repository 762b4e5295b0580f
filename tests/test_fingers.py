# ---------------------------------------------------------------------------
# test_fingers.py  merging of extracted fingers
# ---------------------------------------------------------------------------
import pytest

from dapix import coherent, fingers

HEAD = ".subckt cell D G S B"
END = ".ends cell"


def device(name, drain, source, area_d, area_s, width=2, gate="G", bulk="B", length=0.15):
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_01v8 "
            f"ad={area_d} pd={2 * area_d} as={area_s} ps={2 * area_s} w={width} l={length}")


def merged_devices(lines):
    return [line for line in fingers.merge(lines) if " nf=" in line]


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_sum_width_and_junctions_per_net():
    lines = [HEAD, device("X1", "D", "S", 0.3, 0.5), device("X2", "S", "D", 0.7, 0.2),
             device("X3", "D", "S", 0.1, 0.4), END]
    (line,) = merged_devices(lines)
    values = params(line)
    assert line.split()[1:5] == ["D", "G", "S", "B"]
    assert float(values["w"]) == 6 and int(values["nf"]) == 3
    # drain net: 0.3 + 0.2 + 0.1, source net: 0.5 + 0.7 + 0.4
    assert float(values["ad"]) == pytest.approx(0.6)
    assert float(values["as"]) == pytest.approx(1.6)
    assert float(values["pd"]) == pytest.approx(1.2)
    assert float(values["ps"]) == pytest.approx(3.2)


def test_different_gate_length_or_width_stay_apart():
    lines = [HEAD, device("X1", "D", "S", 0.3, 0.3), device("X2", "D", "S", 0.3, 0.3, gate="G2"),
             device("X3", "D", "S", 0.3, 0.3, length=0.3), device("X4", "D", "S", 0.3, 0.3, width=4),
             END]
    assert len(merged_devices(lines)) == 4


def test_other_lines_kept_and_shorted_dummy_untouched():
    dummy = device("X9", "S", "S", 0.2, 0.2)
    lines = [HEAD, "C1 D S 1e-15", "X5 D S B sky130_fd_pr__res_high_po_1p41 l=3", dummy, END]
    out = fingers.merge(lines)
    assert "C1 D S 1e-15" in out and dummy in out
    assert out[-1] == END


@pytest.mark.parametrize("bad", [
    "X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=2",
    "X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=two l=0.15",
    "X1 D G S sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=2 l=0.15",
    "X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.3 ps=1 w=2 l=0.15 nf=2",
])
def test_garbled_device_fails(bad):
    with pytest.raises(coherent.RecordError):
        fingers.merge([HEAD, bad, END])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
