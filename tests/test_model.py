# ---------------------------------------------------------------------------
# test_model.py  the error and noise model against known answers
# ---------------------------------------------------------------------------
import cmath
import copy
import json
import math

import numpy as np
import pytest

from dapix import coherent, model

PEAK = 0.25
F_BB = 2.44e9 / 64


def single_sideband(ratio, carrier=0.0):
    """Wanted, image and carrier tones of a run with G = ratio, unit c_I."""
    alpha = (1 + ratio) / 2
    beta = (1 - ratio) / 2
    return {"wanted": alpha * PEAK, "image": beta * PEAK, "carrier": carrier,
            "lo_i": 1.0, "lo_q": 1j}


def pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def record(gain=1.0, phase_deg=0.0, cubic=0.0, density=1e-15, driver_gain=3.0,
           seeds=((1.0, 0.0),), carrier=0.0):
    """A block record of ideal blocks with the given errors.

    The Q mixer has c_Q = j c_I g exp(j p). The transconductors follow
    i = v + cubic v^3, the driver has a flat gain, and each seed is a
    (gain, phase) error on top of the nominal run.
    """
    ratio = gain * cmath.exp(1j * math.radians(phase_deg))
    c_i = 1.0
    c_q = 1j * c_i * ratio
    level = np.linspace(-1.25 * PEAK, 1.25 * PEAK, 21)
    current = level + cubic * level**3
    seed_runs = []
    for number, (seed_gain, seed_phase) in enumerate(seeds, start=1):
        seed_ratio = ratio * seed_gain * cmath.exp(1j * math.radians(seed_phase))
        run = {name: pair(value) for name, value in single_sideband(seed_ratio, carrier).items()}
        run["seed"] = number
        seed_runs.append(run)
    return {
        "corner": "tt",
        "f_lo": 2.44e9,
        "baseband_peak": PEAK,
        "tone": {
            "f_bb": F_BB,
            "mixer_i": {"upper": pair(c_i * PEAK / 2), "lower": pair(c_i * PEAK / 2)},
            "mixer_q": {"upper": pair(c_q * PEAK / 2j), "lower": pair(-c_q * PEAK / 2j)},
            "lo_i": pair(1.0),
            "lo_q": pair(1j),
        },
        "transfer": {"level": level.tolist(), "mixer_i": current.tolist(),
                     "mixer_q": current.tolist()},
        "driver": {"tank": [0.001, 0.01, 0.1, 1.0],
                   "gain": [pair(driver_gain)] * 4},
        "noise": {"frequency": [2.43e9, 2.44e9, 2.45e9], "density": [density] * 3},
        "mismatch": {
            "f_bb": 2.44e9 / 16,
            "nominal": {name: pair(value)
                        for name, value in single_sideband(ratio, carrier).items()},
            "seeds": seed_runs,
        },
    }


def upconverter(blocks, **options):
    return model.Upconverter(model.blocks(blocks), **options)


# ---------------------------------------------------------------------------
# Sideband rejection
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain, phase", [(10 ** (1 / 20), 2.0), (10 ** (-0.3 / 20), -1.0),
                                         (1.0, 0.5)])
def test_rejection_follows_the_formula(gain, phase):
    figures = model.tone_figures(upconverter(record(gain, phase)))
    expected = coherent.rejection_formula_db(gain, phase)
    assert figures["sideband_rejection_db"] == pytest.approx(expected, abs=0.01)


def test_swapped_i_and_q_reads_negative():
    # The I tone (cos) reaches the Q mixer and the Q tone (sin) the I mixer.
    blocks = record(10 ** (0.2 / 20), 1.0)
    c_i = 2 * complex(*blocks["tone"]["mixer_i"]["upper"]) / PEAK
    c_q = 2j * complex(*blocks["tone"]["mixer_q"]["upper"]) / PEAK
    blocks["tone"]["mixer_i"] = {"upper": pair(c_q * PEAK / 2), "lower": pair(c_q * PEAK / 2)}
    blocks["tone"]["mixer_q"] = {"upper": pair(c_i * PEAK / 2j), "lower": pair(-c_i * PEAK / 2j)}
    figures = model.tone_figures(upconverter(blocks))
    assert figures["sideband_rejection_db"] < -20


def test_a_factor_of_two_in_a_gain_is_seen():
    blocks = record()
    for side in ("upper", "lower"):
        blocks["tone"]["mixer_q"][side] = pair(2 * complex(*blocks["tone"]["mixer_q"][side]))
    figures = model.tone_figures(upconverter(blocks))
    assert figures["sideband_rejection_db"] == pytest.approx(20 * math.log10(3), abs=0.01)


def test_conversion_gain_counts_the_driver():
    figures = model.tone_figures(upconverter(record(driver_gain=2.0)))
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


# ---------------------------------------------------------------------------
# Counter-intermodulation and compression
# ---------------------------------------------------------------------------

def test_counter_intermodulation_of_a_cubic_transfer():
    cubic = -0.5
    figures = model.tone_figures(upconverter(record(cubic=cubic)))
    third = cubic * PEAK**2 / 4
    expected = 20 * math.log10(abs(third / (1 + 3 * third)))
    assert figures["cim3_dbc"] == pytest.approx(expected, abs=0.05)


def test_tone_gain_is_not_compressed_twice():
    figures = model.tone_figures(upconverter(record(cubic=-0.5)))
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_driver_compression_lowers_the_gain():
    blocks = record()
    blocks["driver"] = {"tank": [0.01, 0.1, PEAK, 0.4],
                        "gain": [pair(3.0), pair(3.0), pair(3.0 * 10 ** (-1 / 20)), pair(2.0)]}
    figures = model.tone_figures(upconverter(blocks))
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(3.0) - 1, abs=0.05)


def test_an_envelope_above_the_driver_sweep_fails():
    blocks = record()
    blocks["driver"]["tank"] = [0.001, 0.01, 0.1, 0.2]
    with pytest.raises(model.ModelError, match="above the driver sweep"):
        model.tone_figures(upconverter(blocks))


# ---------------------------------------------------------------------------
# EVM
# ---------------------------------------------------------------------------

def test_evm_of_an_image_follows_the_closed_form():
    blocks = record(10 ** (0.5 / 20), 3.0)
    rejection = coherent.rejection_formula_db(10 ** (0.5 / 20), 3.0)
    result, _ = model.evm(upconverter(blocks), noise=False)
    assert result == pytest.approx(model.evm_closed_form_db(rejection), abs=0.1)


def test_evm_of_noise_follows_the_closed_form():
    density = 1e-7
    result, _ = model.evm(upconverter(record(density=density)))
    power = (3.0 * PEAK) ** 2 / 10 / 2
    # Training symbols are averaged in pairs, so the estimate adds half the noise again.
    expected = 10 * math.log10(1.5 * density**2 * 52 * model.SPACING / power)
    assert result == pytest.approx(expected, abs=0.2)


def test_evm_moves_under_a_tenth_of_a_db_between_data_seeds():
    converter = upconverter(record(10 ** (0.3 / 20), 2.0, density=3e-8))
    results = [model.evm(converter, seed=seed)[0] for seed in (1, 2, 3, 4, 5)]
    assert max(results) - min(results) < 0.1


def test_carrier_stays_out_of_the_evm():
    clean = model.evm(upconverter(record()), noise=False)
    leaky = model.evm(upconverter(record(carrier=0.02)), noise=False)
    assert leaky[0] == pytest.approx(clean[0], abs=0.5)
    assert leaky[1] > clean[1] + 40


# ---------------------------------------------------------------------------
# Mismatch seeds
# ---------------------------------------------------------------------------

def test_seed_error_adds_to_the_nominal_gains():
    figures = model.figures(model.blocks(record(seeds=((10 ** (1 / 20), 2.0),))))
    expected = coherent.rejection_formula_db(10 ** (1 / 20), 2.0)
    assert figures["sideband_rejection_seed_db"] == pytest.approx(expected, abs=0.02)
    assert figures["sideband_rejection_db"] > 80


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seed_is_picked_by_value_in_either_order(order):
    seeds = [(10 ** (0.2 / 20), 0.5), (10 ** (1.0 / 20), 3.0)]
    figures = model.figures(model.blocks(record(seeds=[seeds[index] for index in order])))
    expected = coherent.rejection_formula_db(10 ** (1.0 / 20), 3.0)
    assert figures["sideband_rejection_seed_db"] == pytest.approx(expected, abs=0.02)
    assert figures["evm_seed"] == order.index(1) + 1
    assert figures["evm_db"] == pytest.approx(model.evm_closed_form_db(expected), abs=0.2)


def test_a_dead_driver_fails_rather_than_printing():
    blocks = record()
    blocks["driver"]["gain"] = [pair(0.0)] * 4
    with pytest.raises(model.ModelError):
        model.figures(model.blocks(blocks))


def test_a_dead_mixer_fails_rather_than_printing():
    blocks = record()
    blocks["tone"]["mixer_i"] = {"upper": pair(0.0), "lower": pair(0.0)}
    with pytest.raises(model.ModelError):
        model.figures(model.blocks(blocks))


# ---------------------------------------------------------------------------
# Block records
# ---------------------------------------------------------------------------

def test_a_missing_block_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no block record"):
        model.load(tmp_path / "blocks.json")


def test_a_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"f_lo": 2.44e9, "tone": ')
    with pytest.raises(model.ModelError):
        model.load(path)


def test_a_good_record_reads_back(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(record()))
    assert model.load(path)["f_bb"] == pytest.approx(F_BB)


@pytest.mark.parametrize("damage", [
    lambda blocks: blocks["tone"].pop("mixer_q"),
    lambda blocks: blocks["tone"]["mixer_i"].update(upper=[1.0]),
    lambda blocks: blocks["tone"]["mixer_i"].update(lower=["1", 0]),
    lambda blocks: blocks["transfer"]["mixer_i"].pop(),
    lambda blocks: blocks["transfer"]["level"].reverse(),
    lambda blocks: blocks["driver"]["gain"].pop(),
    lambda blocks: blocks["noise"]["density"].__setitem__(0, float("nan")),
    lambda blocks: blocks["noise"]["density"].__setitem__(0, -1.0),
    lambda blocks: blocks["mismatch"].update(seeds=[]),
    lambda blocks: blocks["mismatch"]["seeds"][0].pop("image"),
    lambda blocks: blocks.update(baseband_peak=0),
])
def test_a_garbled_record_fails(damage):
    blocks = copy.deepcopy(record())
    damage(blocks)
    with pytest.raises(model.ModelError):
        model.blocks(blocks)
