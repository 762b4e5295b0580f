# ---------------------------------------------------------------------------
# test_logic_bench.py  known answers and bad inputs of the logic bench
# ---------------------------------------------------------------------------
import math
import random

import pytest

from dapix import logic_bench


def ideal_part(ideal_i, ideal_q):
    """Nominal DACs, axes on the steps, no offset and no noise."""
    part = {"leak_re": -(ideal_i - 128.0), "leak_im": -(ideal_q - 128.0),
            "ui_re": 1.0, "ui_im": 0.0, "uq_re": 0.0, "uq_im": 1.0,
            "zero_i": 128.0, "zero_q": 128.0,
            "ai_re": 1.0, "ai_im": 0.0, "aq_re": 0.0, "aq_im": 1.0,
            "det_offset_i": 0.0, "det_offset_q": 0.0, "cmp_offset": 0.0, "noise_sigma": 0.0, "seed": 1}
    for bit in range(8):
        part[f"wi{bit}"] = 2.0 ** bit
        part[f"wq{bit}"] = 2.0 ** bit
    return part


def write_part(path, part, skip=(), replace=None):
    lines = [f"{key} {value}" for key, value in part.items() if key not in skip]
    if replace:
        lines = [replace.get(line.split()[0], line) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def test_known_part(tmp_path, capsys):
    # Zeros 0.4 code above 150 and 100: each pass keeps the last code whose
    # carrier is negative. Seven rounds (the seventh moves nothing) and the
    # check are 94 decisions of 7 clocks, after 80 clocks of wait and 3 of
    # START synchronizer.
    path = write_part(tmp_path / "part.txt", ideal_part(150.4, 100.4))
    assert logic_bench.main(["part", str(path), "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["code_i"] == 150
    assert found["code_q"] == 100
    assert found["done"] == 1
    assert found["trim_fail"] == 0
    assert found["clocks"] == 3 + 80 + 94 * 7
    assert found["residual_lsb"] == pytest.approx(math.hypot(0.4, 0.4), abs=1e-3)


def test_leak_beyond_range_fails_to_mid_scale(tmp_path, capsys):
    path = write_part(tmp_path / "part.txt", ideal_part(300.0, 60.0))
    assert logic_bench.main(["part", str(path), "--folder", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["code_i"], found["code_q"], found["trim_fail"], found["done"]) == (128, 128, 1, 1)


@pytest.mark.parametrize("change", [
    {"skip": ("leak_im",)},
    {"replace": {"leak_re": "leak_re abc"}},
    {"replace": {"seed": "seed 1.5"}},
    {"replace": {"ai_re": "ai_rx 1.0"}},
])
def test_missing_or_garbled_part_fails(tmp_path, capsys, change):
    path = write_part(tmp_path / "part.txt", ideal_part(150.4, 100.4), **change)
    assert logic_bench.main(["part", str(path), "--folder", str(tmp_path)]) != 0
    assert "code_i" not in capsys.readouterr().out


def test_missing_part_file_fails(tmp_path):
    assert logic_bench.main(["part", str(tmp_path / "absent.txt"), "--folder", str(tmp_path)]) != 0


def test_case_list_is_fixed():
    first = logic_bench.generate_cases()
    second = logic_bench.generate_cases()
    assert [case[0] for case in first] == [case[0] for case in second]
    assert [case[2] for case in first] == [case[2] for case in second]
    names = [case[0] for case in first]
    assert len(names) == len(set(names))


def test_dac_steps_within_half_an_lsb():
    rng = random.Random(3)
    for extreme in (False, True):
        weights, zero = logic_bench.dac_weights(rng, extreme=extreme)
        values = [logic_bench.dac_value(weights, zero, code) for code in range(256)]
        steps = [b - a for a, b in zip(values, values[1:])]
        assert min(steps) >= 0.5 - 1e-9 and max(steps) <= 1.5 + 1e-9
        assert abs(values[128]) <= 0.5


def test_results_must_cover_every_case():
    good = "RESULT a PASS x\nRESULT b FAIL y\nSUMMARY cases=2\n"
    results = logic_bench.parse_results(good, ["a", "b"], "rtl")
    assert results["a"][0] and not results["b"][0]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results("RESULT a PASS x\nSUMMARY cases=2\n", ["a", "b"], "rtl")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results(good + "stray line\n", ["a", "b"], "rtl")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_results("RESULT a PASS x\nRESULT b PASS y\n", ["a", "b"], "rtl")
