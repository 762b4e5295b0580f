# ---------------------------------------------------------------------------
# model.py  image, carrier, compression, noise and OFDM EVM
# ---------------------------------------------------------------------------
"""The DAPIX error and noise model, written as its equations.

The up-converter is taken in complex baseband at the tank. With I and Q the
two baseband inputs and c_I, c_Q each mixer's complex conversion gain, the
tank carries

    z = c_I t_I(I) + c_Q t_Q(Q) + C

where t is each transconductor's static transfer normalised to unit slope
and C the carrier. Ideal mixers have c_Q = j c_I, and writing
c_Q = j c_I G with G = g exp(j p) gives, for x = I + jQ,

    z = alpha x + beta conj(x),   alpha = c_I (1 + G)/2,   beta = c_I (1 - G)/2

so a tone at +f leaves an image at -f of beta/alpha, and the sideband
rejection is |alpha/beta|^2 = (1 + 2g cos p + g^2)/(1 - 2g cos p + g^2). The
gains are measured at the two sidebands of one tone and taken linear in
frequency between them. The driver maps the tank envelope z to the output by
its measured AM-AM and AM-PM, y = H(|z|) z, and the output noise density is
added over the channel.
"""

import json
import math
import pathlib

import numpy as np

from dapix import coherent

# ---------------------------------------------------------------------------
# IEEE 802.11a OFDM, from the standard's PHY clause (OFDM PLCP sublayer)
# ---------------------------------------------------------------------------

SPACING = 312.5e3
FFT_SIZE = 64
PREFIX = 16
USED = np.array([k for k in range(-26, 27) if k != 0])
PILOTS = np.array([-21, -7, 7, 21])
PILOT_VALUES = np.array([1, 1, 1, -1])
DATA = np.array([k for k in USED if k not in PILOTS])

# Long training sequence L(-26..26), with L(0) = 0
LONG_TRAINING = np.array([
    1, 1, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, 1, 1, 1, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, 1,
    0,
    1, -1, -1, 1, 1, -1, 1, -1, 1, -1, -1, -1, -1, -1, 1, 1, -1, -1, 1, -1, 1, -1, 1, 1, 1, 1])

# ---------------------------------------------------------------------------
# Model settings
# ---------------------------------------------------------------------------

OVERSAMPLE = 8            # room for the third-order products of the channel
SYMBOLS = 400             # EVM moves by under 0.1 dB between data seeds
BACKOFF_DB = 10.0         # OFDM average power below the test tone's
TONE = 10e6               # test tone of the sideband rejection row
TONE_SAMPLES = 64         # samples over one period of the test tone
TRANSFER_SPAN = 1.25      # static transfer fitted out to 1.25 tone peaks
SEED = 1


class ModelError(coherent.RecordError):
    """A block record that the model cannot use."""


# ---------------------------------------------------------------------------
# Block record
# ---------------------------------------------------------------------------

def _complex(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) for part in value)):
        raise ModelError(f"{where}: not a [real, imaginary] pair")
    result = complex(value[0], value[1])
    if not np.isfinite(result):
        raise ModelError(f"{where}: not finite")
    return result


def _real(value, where, positive=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{where}: not positive")
    return float(value)


def _array(value, where, length=None, positive=False):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where}: not a list of numbers")
    result = np.array([_real(item, f"{where}[{index}]", positive)
                       for index, item in enumerate(value)])
    if length is not None and len(result) != length:
        raise ModelError(f"{where}: {len(result)} values, {length} expected")
    return result


def _field(record, path):
    node = record
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"block record has no {path}")
        node = node[key]
    return node


def _phasors(node, where, names):
    if not isinstance(node, dict):
        raise ModelError(f"{where}: not a table")
    result = {}
    for name in names:
        if name not in node:
            raise ModelError(f"block record has no {where}.{name}")
        result[name] = _complex(node[name], f"{where}.{name}")
    return result


def _sideband_pair(record, path):
    return _phasors(_field(record, path), path, ("upper", "lower"))


def _single_sideband(node, where):
    return _phasors(node, where, ("wanted", "image", "carrier", "lo_i", "lo_q"))


def load(path):
    """Read and check a block record written by dapix.model_bench."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no block record")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    return blocks(record)


def blocks(record):
    """The model's inputs, checked, from a block record."""
    result = {
        "f_lo": _real(_field(record, "f_lo"), "f_lo", positive=True),
        "baseband_peak": _real(_field(record, "baseband_peak"), "baseband_peak", positive=True),
        "f_bb": _real(_field(record, "tone.f_bb"), "tone.f_bb", positive=True),
        "mixer_i": _sideband_pair(record, "tone.mixer_i"),
        "mixer_q": _sideband_pair(record, "tone.mixer_q"),
        "lo_i": _complex(_field(record, "tone.lo_i"), "tone.lo_i"),
        "lo_q": _complex(_field(record, "tone.lo_q"), "tone.lo_q"),
    }

    level = _array(_field(record, "transfer.level"), "transfer.level")
    if np.any(np.diff(level) <= 0):
        raise ModelError("transfer.level does not rise")
    result["transfer"] = {
        "level": level,
        "mixer_i": _array(_field(record, "transfer.mixer_i"), "transfer.mixer_i", len(level)),
        "mixer_q": _array(_field(record, "transfer.mixer_q"), "transfer.mixer_q", len(level)),
    }

    tank = _array(_field(record, "driver.tank"), "driver.tank", positive=True)
    if np.any(np.diff(tank) <= 0):
        raise ModelError("driver.tank does not rise")
    gain = _field(record, "driver.gain")
    if not isinstance(gain, list) or len(gain) != len(tank):
        raise ModelError(f"driver.gain: {len(tank)} pairs expected")
    result["driver"] = {
        "tank": tank,
        "gain": np.array([_complex(item, f"driver.gain[{index}]")
                          for index, item in enumerate(gain)]),
    }

    frequency = _array(_field(record, "noise.frequency"), "noise.frequency", positive=True)
    result["noise"] = {
        "frequency": frequency,
        "density": _array(_field(record, "noise.density"), "noise.density", len(frequency),
                          positive=True),
    }

    result["mismatch_f_bb"] = _real(_field(record, "mismatch.f_bb"), "mismatch.f_bb",
                                    positive=True)
    result["nominal"] = _single_sideband(_field(record, "mismatch.nominal"), "mismatch.nominal")
    seeds = _field(record, "mismatch.seeds")
    if not isinstance(seeds, list) or not seeds:
        raise ModelError("mismatch.seeds: no seed runs")
    result["seeds"] = []
    for index, seed in enumerate(seeds):
        where = f"mismatch.seeds[{index}]"
        entry = _single_sideband(seed, where)
        entry["seed"] = int(_real(_field(seed, "seed"), f"{where}.seed"))
        result["seeds"].append(entry)
    return result


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def mixer_gains(model):
    """c_I and c_Q at the two sidebands, per volt of baseband peak.

    I = a cos puts c_I a/2 on each sideband, and Q = a sin puts c_Q a/(2j)
    on the upper and -c_Q a/(2j) on the lower, so the tones' phasors give
    the gains directly. The tone fundamental is divided by the describing
    gain of the static transfer, which the model applies again.
    """
    peak = model["baseband_peak"]
    gains = {}
    for name, scale in (("mixer_i", {"upper": 2 / peak, "lower": 2 / peak}),
                        ("mixer_q", {"upper": 2j / peak, "lower": -2j / peak})):
        describing = describing_gain(transfer_polynomial(model, name), peak)
        gains[name] = {side: model[name][side] * scale[side] / describing
                       for side in ("upper", "lower")}
        if min(abs(value) for value in gains[name].values()) == 0:
            raise ModelError(f"{name}: no conversion gain")
    return gains


def gain_at(gains, f_bb, frequency):
    """Gain at baseband frequencies, linear between the two sidebands."""
    frequency = np.asarray(frequency, float)
    span = np.clip(frequency / f_bb, -1.0, 1.0)
    return gains["lower"] + (gains["upper"] - gains["lower"]) * (span + 1) / 2


def transfer_polynomial(model, name):
    """Static transfer t(v) = v + k2 v^2 + k3 v^3 of one transconductor.

    Fitted to the held-switch DC sweep out to 1.25 tone peaks, then
    normalised to unit slope. Returns (k2, k3).
    """
    transfer = model["transfer"]
    level = transfer["level"]
    current = transfer[name]
    inside = np.abs(level) <= TRANSFER_SPAN * model["baseband_peak"] * (1 + 1e-9)
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"transfer of {name}: fewer than five points inside the fit")
    coefficients = np.polyfit(level[inside], current[inside], 3)
    k3, k2, k1, _ = coefficients
    if k1 == 0:
        raise ModelError(f"transfer of {name}: no slope")
    return k2 / k1, k3 / k1


def apply_transfer(polynomial, voltage):
    k2, k3 = polynomial
    return voltage + k2 * voltage**2 + k3 * voltage**3


def describing_gain(polynomial, peak):
    """Fundamental of t(a cos theta) over a, the tone's gain through t."""
    theta = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    output = apply_transfer(polynomial, peak * np.cos(theta))
    return 2 * np.mean(output * np.cos(theta)) / peak


def lo_figures(lo_i, lo_q):
    """Quadrature error (deg) and Q over I amplitude (dB) at the mixer ports."""
    ratio = lo_q / lo_i
    return math.degrees(np.angle(ratio)) - 90.0, coherent.db(abs(ratio))


def image_ratio(wanted, image):
    """G = c_Q/(j c_I) from a single-sideband run's wanted and image tones."""
    if wanted == 0 or image == -wanted:
        raise ModelError("single-sideband run with no wanted tone")
    rho = image / wanted
    return (1 - rho) / (1 + rho)


def driver_gain(model, amplitude):
    """The driver's complex gain at tank envelope amplitudes.

    Below the sweep the smallest level's gain holds. An envelope above the
    sweep is an error, because the driver's compression there is unknown.
    """
    tank = model["driver"]["tank"]
    gain = model["driver"]["gain"]
    amplitude = np.asarray(amplitude, float)
    top = float(np.max(amplitude)) if amplitude.size else 0.0
    if top > tank[-1] * (1 + 1e-9):
        raise ModelError(f"tank envelope {top:.4g} V is above the driver sweep's {tank[-1]:.4g} V")
    magnitude = np.interp(amplitude, tank, np.abs(gain))
    phase = np.interp(amplitude, tank, np.unwrap(np.angle(gain)))
    return magnitude * np.exp(1j * phase)


def noise_density(model):
    """Mean output noise power density over the channel, V^2/Hz."""
    return float(np.mean(model["noise"]["density"] ** 2))


# ---------------------------------------------------------------------------
# The up-converter
# ---------------------------------------------------------------------------

class Upconverter:
    """Baseband I and Q to the output envelope, for one set of block figures."""

    def __init__(self, model, gain_error=1.0 + 0j, carrier=None):
        self.model = model
        self.f_bb = model["f_bb"]
        gains = mixer_gains(model)
        self.gain_i = gains["mixer_i"]
        self.gain_q = {side: value * gain_error for side, value in gains["mixer_q"].items()}
        self.transfer_i = transfer_polynomial(model, "mixer_i")
        self.transfer_q = transfer_polynomial(model, "mixer_q")
        self.carrier = model["nominal"]["carrier"] if carrier is None else carrier

    def tank(self, i_wave, q_wave, sample_rate):
        """Tank envelope for sampled baseband, periodic over the record."""
        count = len(i_wave)
        frequency = np.fft.fftfreq(count, 1 / sample_rate)
        i_spectrum = np.fft.fft(apply_transfer(self.transfer_i, i_wave))
        q_spectrum = np.fft.fft(apply_transfer(self.transfer_q, q_wave))
        spectrum = (gain_at(self.gain_i, self.f_bb, frequency) * i_spectrum
                    + gain_at(self.gain_q, self.f_bb, frequency) * q_spectrum)
        return np.fft.ifft(spectrum) + self.carrier

    def drive(self, envelope):
        """Output envelope for a tank envelope, through the driver."""
        return driver_gain(self.model, np.abs(envelope)) * envelope

    def output(self, i_wave, q_wave, sample_rate):
        return self.drive(self.tank(i_wave, q_wave, sample_rate))


def tone_figures(upconverter, tone=TONE):
    """Sideband and carrier rejection, CIM3 and gain for the I/Q test tone."""
    peak = upconverter.model["baseband_peak"]
    count = TONE_SAMPLES
    time = np.arange(count) / (count * tone)
    envelope = upconverter.tank(peak * np.cos(2 * math.pi * tone * time),
                                peak * np.sin(2 * math.pi * tone * time), count * tone)
    output = upconverter.drive(envelope)
    spectrum = np.fft.fft(output) / count
    wanted, image, carrier, cim3 = (abs(spectrum[index]) for index in (1, -1, 0, -3))
    if wanted == 0:
        raise ModelError("no wanted tone at the output")
    floor = 1e-30
    return {
        "sideband_rejection_db": coherent.db(wanted / max(image, floor)),
        "carrier_rejection_db": coherent.db(wanted / max(carrier, floor)),
        "cim3_dbc": coherent.db(max(cim3, floor) / wanted),
        "conversion_gain_db": coherent.db(wanted / peak),
        "tank_peak_v": float(np.max(np.abs(envelope))),
    }


# ---------------------------------------------------------------------------
# OFDM
# ---------------------------------------------------------------------------

def qam64(count, generator):
    """Gray-free 64-QAM points of unit average power (the levels are what count)."""
    levels = np.array([-7, -5, -3, -1, 1, 3, 5, 7])
    points = generator.choice(levels, count) + 1j * generator.choice(levels, count)
    return points / math.sqrt(42)


def ofdm_frame(symbols, generator):
    """Two long training symbols and the data symbols, oversampled, with prefixes.

    Returns the waveform, the data subcarrier values (symbols x 48) and the
    sample rate.
    """
    size = FFT_SIZE * OVERSAMPLE
    prefix = PREFIX * OVERSAMPLE
    training = np.zeros(size, complex)
    training[np.arange(-26, 27) % size] = LONG_TRAINING
    data = qam64(symbols * len(DATA), generator).reshape(symbols, len(DATA))
    blocks = [training, training]
    for row in data:
        spectrum = np.zeros(size, complex)
        spectrum[DATA % size] = row
        spectrum[PILOTS % size] = PILOT_VALUES
        blocks.append(spectrum)
    waves = [np.fft.ifft(spectrum) for spectrum in blocks]
    frame = np.concatenate([np.concatenate((wave[-prefix:], wave)) for wave in waves])
    return frame, data, FFT_SIZE * OVERSAMPLE * SPACING


def demodulate(received, symbols):
    """Subcarrier values of every block: (symbols + 2) x 64 slots, index k + 32."""
    size = FFT_SIZE * OVERSAMPLE
    prefix = PREFIX * OVERSAMPLE
    blocks = received.reshape(symbols + 2, size + prefix)[:, prefix:]
    spectra = np.fft.fft(blocks, axis=1)
    return spectra[:, np.arange(-32, 32) % size]


def equalise(upconverter, symbols=SYMBOLS, seed=SEED):
    """Equalised data subcarriers, the data sent, and every received slot.

    The OFDM average power is 10 dB below the test tone's. Each data
    subcarrier is equalised by the mean of the two long training symbols,
    with ideal timing.
    """
    generator = np.random.default_rng(seed)
    frame, data, sample_rate = ofdm_frame(symbols, generator)
    peak = upconverter.model["baseband_peak"]
    scale = peak * 10 ** (-BACKOFF_DB / 20) / math.sqrt(np.mean(np.abs(frame) ** 2))
    baseband = frame * scale
    output = upconverter.output(baseband.real, baseband.imag, sample_rate)

    slots = demodulate(output, symbols)
    training = LONG_TRAINING[np.arange(-26, 27) + 26]
    channel = np.mean(slots[:2, np.arange(-26, 27) + 32], axis=0)
    channel = {k: channel[k + 26] / training[k + 26] for k in range(-26, 27) if k != 0}
    equalised = np.array([slots[2:, k + 32] / channel[k] for k in DATA]).T
    return equalised, data, slots, sample_rate


def evm(upconverter, symbols=SYMBOLS, seed=SEED, noise=True):
    """EVM (dB) of 64-QAM OFDM, and the centre subcarrier's carrier (dBc).

    The carrier falls on the unused centre subcarrier and is given apart,
    against the power of all 52 used subcarriers. Output noise enters as its
    expected error power, not as a draw: the density over a subcarrier's bin
    once in the data symbol and half again through the two training
    symbols. A drawn noise would move the figure with the draw in the
    training symbols, however many data symbols follow.
    """
    equalised, data, slots, sample_rate = equalise(upconverter, symbols, seed)
    error = np.mean(np.abs(equalised - data) ** 2) / np.mean(np.abs(data) ** 2)

    if noise:
        # A real band-pass noise of one-sided density N has an envelope of
        # variance 2 N fs per sample, and an FFT bin of that times its size.
        size = FFT_SIZE * OVERSAMPLE
        bin_noise = size * 2 * noise_density(upconverter.model) * sample_rate
        signal = np.mean(np.abs(slots[2:, DATA + 32]) ** 2, axis=0)
        error += 1.5 * np.mean(bin_noise / signal)

    used_power = np.sum(np.mean(np.abs(slots[2:, USED + 32]) ** 2, axis=0))
    centre_power = np.mean(np.abs(slots[2:, 32]) ** 2)
    return 10 * math.log10(error), 10 * math.log10(max(centre_power, 1e-300) / used_power)


def evm_closed_form_db(sideband_rejection_db):
    """EVM from the image alone, with equalisation from the training symbols.

    Each data subcarrier takes the image of its mirror, and its channel
    estimate takes the image of the mirror's training value, so the error
    power is twice the image power: EVM = 3.01 dB - rejection.
    """
    return 10 * math.log10(2) - sideband_rejection_db


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def seed_cases(model):
    """Each seed's gain error on c_Q and its carrier.

    A seed's G against the nominal run's G at the same tone is the
    mismatch's gain and phase error, and multiplies the nominal c_Q.
    """
    nominal = image_ratio(model["nominal"]["wanted"], model["nominal"]["image"])
    cases = []
    for seed in model["seeds"]:
        error = image_ratio(seed["wanted"], seed["image"]) / nominal
        cases.append({"seed": seed["seed"], "gain_error": error, "carrier": seed["carrier"],
                      "lo": lo_figures(seed["lo_i"], seed["lo_q"]),
                      "offset": seed["carrier"] / seed["wanted"] * model["baseband_peak"]})
    return cases


def worst_case(cases, key, largest=True):
    """The case whose key is the worst, picked by value and never by order."""
    if not cases:
        raise ModelError("no cases to choose from")
    return (max if largest else min)(cases, key=lambda case: case[key])


def figures(model):
    """Every figure that the model bench prints."""
    nominal = Upconverter(model)
    tone = tone_figures(nominal)
    evm_nominal, centre_nominal = evm(nominal)

    lo_error, lo_ratio = lo_figures(model["lo_i"], model["lo_q"])
    gains = mixer_gains(model)
    mixer = {}
    for side in ("upper", "lower"):
        mixer[side] = (gains["mixer_q"][side] / model["lo_q"] * abs(model["lo_q"])) / (
            gains["mixer_i"][side] / model["lo_i"] * abs(model["lo_i"]))
    mixer_ratio = np.mean([abs(value) for value in mixer.values()])
    mixer_phase = np.mean([math.degrees(np.angle(value)) for value in mixer.values()])

    driver = model["driver"]
    small = abs(driver["gain"][0])
    compression = coherent.db(small / abs(driver_gain(model, [tone["tank_peak_v"]])[0]))

    cases = []
    for case in seed_cases(model):
        upconverter = Upconverter(model, case["gain_error"], case["carrier"])
        case.update(tone_figures(upconverter))
        case["evm_db"], case["centre_dbc"] = evm(upconverter)
        cases.append(case)
    worst_evm = worst_case(cases, "evm_db")
    worst_rejection = worst_case(cases, "sideband_rejection_db", largest=False)
    worst_carrier = worst_case(cases, "carrier_rejection_db", largest=False)
    worst_offset = max(abs(case["offset"]) for case in cases)

    result = {
        "sideband_rejection_db": tone["sideband_rejection_db"],
        "carrier_rejection_db": tone["carrier_rejection_db"],
        "cim3_dbc": tone["cim3_dbc"],
        "conversion_gain_db": tone["conversion_gain_db"],
        "evm_db": max(worst_evm["evm_db"], evm_nominal),
        "evm_nominal_db": evm_nominal,
        "evm_seed": worst_evm["seed"],
        "sideband_rejection_seed_db": worst_rejection["sideband_rejection_db"],
        "carrier_rejection_seed_db": worst_carrier["carrier_rejection_db"],
        "ofdm_carrier_dbc": max(centre_nominal, max(case["centre_dbc"] for case in cases)),
        "offset_seed_mv": 1e3 * worst_offset,
        "lo_quad_error_deg": lo_error,
        "lo_ratio_db": lo_ratio,
        "mixer_gain_ratio_db": coherent.db(mixer_ratio),
        "mixer_phase_deg": mixer_phase,
        "driver_compression_db": compression,
        "noise_dbm_hz": 10 * math.log10(noise_density(model) / 100 / 1e-3),
        "seeds": len(cases),
    }
    # A dead block gives zeros that turn into infinities or NaN on the way.
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"not finite: {', '.join(bad)}")
    return result
