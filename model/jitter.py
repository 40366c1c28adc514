import json
import math

import numpy as np

from model.pump import skew_current

OFFSETS = (10e3, 50e6)
POINTS_PER_DECADE = 50
HARMONICS = 4


class NoiseDataError(ValueError):
    pass


# measured densities

ARRAYS = ("isf_phase_rad", "isf_rad_per_c", "node_phase_rad", "node_frequency_hz",
          "node_a2_per_hz", "ctl_frequency_hz", "ctl_v2_per_hz")


def checked(noise):
    """The measured densities as arrays, or NoiseDataError for a missing or garbled entry."""
    if not isinstance(noise, dict):
        raise NoiseDataError("noise data must be a mapping")
    missing = [key for key in ARRAYS + ("frequency_hz", "node_count") if key not in noise]
    if missing:
        raise NoiseDataError(f"noise data lacks {missing}")
    data = {}
    for key in ARRAYS:
        try:
            data[key] = np.asarray(noise[key], dtype=float)
        except (TypeError, ValueError) as error:
            raise NoiseDataError(f"{key} is not numeric") from error
        if data[key].size == 0 or not np.all(np.isfinite(data[key])):
            raise NoiseDataError(f"{key} is empty or holds non-finite values")
    try:
        data["frequency_hz"] = float(noise["frequency_hz"])
        data["node_count"] = int(noise["node_count"])
    except (TypeError, ValueError) as error:
        raise NoiseDataError("frequency_hz or node_count is not a number") from error
    if not data["frequency_hz"] > 0 or data["node_count"] < 1:
        raise NoiseDataError("frequency_hz and node_count must be positive")

    if data["isf_phase_rad"].shape != data["isf_rad_per_c"].shape \
            or data["isf_phase_rad"].ndim != 1 or data["isf_phase_rad"].size < 2 * HARMONICS + 1:
        raise NoiseDataError(f"the ISF needs at least {2 * HARMONICS + 1} kicks of one phase each")
    points, frequencies = data["node_phase_rad"].size, data["node_frequency_hz"].size
    if data["node_a2_per_hz"].shape != (points, frequencies):
        raise NoiseDataError("node_a2_per_hz must hold one spectrum for each bias point")
    if data["ctl_v2_per_hz"].shape != data["ctl_frequency_hz"].shape:
        raise NoiseDataError("ctl_v2_per_hz and ctl_frequency_hz differ in length")
    for key in ("node_frequency_hz", "ctl_frequency_hz"):
        if frequencies < 2 or np.any(np.diff(data[key]) <= 0) or data[key][0] <= 0:
            raise NoiseDataError(f"{key} must rise from a positive start")
    for key in ("node_a2_per_hz", "ctl_v2_per_hz"):
        if np.any(data[key] <= 0):
            raise NoiseDataError(f"{key} holds a density that is not positive")
    if data["node_frequency_hz"][0] > OFFSETS[0] or data["ctl_frequency_hz"][0] > OFFSETS[0] \
            or data["node_frequency_hz"][-1] < data["frequency_hz"] \
            or data["ctl_frequency_hz"][-1] < OFFSETS[1]:
        raise NoiseDataError("a spectrum does not cover the offsets and the oscillation frequency")
    return data


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not saved")


def save(noise, path):
    with open(path, "w") as handle:
        json.dump(noise, handle, indent=1, default=plain)


def load(path):
    with open(path) as handle:
        return json.load(handle)


def log_interp(x, xp, fp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


# impulse sensitivity

def isf_fit(phase, value, harmonics=HARMONICS):
    """Fourier coefficients (dc, cos 1, sin 1, cos 2, ...) fitted to ISF samples."""
    phase, value = np.asarray(phase, dtype=float), np.asarray(value, dtype=float)
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def isf_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phase) + coefficients[2 * n] * np.sin(n * phase)
    return value


def gamma(phase, shift, charge, q_max=1.0, harmonics=HARMONICS):
    """Gamma rms and Gamma dc of the ISF from kick phases, phase steps (rad) and kick charge.

    Gamma = q_max * shift / charge. With q_max = 1 both are in radians per coulomb.
    """
    if not charge > 0:
        raise NoiseDataError("the kick charge must be positive")
    coefficients = isf_fit(phase, np.asarray(shift, dtype=float) * q_max / charge, harmonics)
    rms = math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    return rms, float(coefficients[0])


# loop

def kvco_hz_per_v(params):
    return abs(params.ln_slope) * params.n * params.reference_hz


def output_hz(params):
    return params.n * params.reference_hz


def filter_impedance(params, f):
    capacitance = params.c_filter_f + params.c_ctl_f
    return params.r_filter_ohm / (1 + 2j * np.pi * f * params.r_filter_ohm * capacitance)


def bang_bang_gain(params, sigma_s):
    """Linear gain of the sampler and accumulator, DAC current per second per second of error."""
    lsb_a = params.dac_step_v / params.r_filter_ohm
    return lsb_a * params.tracking_step_lsb * math.sqrt(2 / math.pi) / sigma_s


def open_loop(params, f, sigma_s):
    """G(s) = Kvco Z(s) (Icp + Kbb / s) / (N s), with the bang-bang path linear at sigma_s."""
    s = 2j * np.pi * f
    current = skew_current(params) + bang_bang_gain(params, sigma_s) / s
    return kvco_hz_per_v(params) * filter_impedance(params, f) * current / (params.n * s)


def bandwidth_hz(params):
    """Proportional-path bandwidth Icp R Kvco / (2 pi N), Icp the charge per second of skew."""
    gain = skew_current(params) * params.r_filter_ohm * kvco_hz_per_v(params)
    return gain / (2 * np.pi * params.n)


# phase noise by source, S_phi in rad^2/Hz at the output

def tail_calibration(noise):
    """Ratio of the ring's own response to the reference step to the weighted ISF's prediction.

    The low-frequency excess at the nodes flows only while a node's side of the pair conducts,
    so it is tail current, and at offsets far below the oscillation its effect is the slow
    frequency response to the tail current, which the step measures on the ring itself.
    """
    try:
        direct = float(noise["tail_step_direct_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseDataError("no ring response to the reference step") from error
    predicted = tail_step_hz(noise)
    ratio = direct / predicted if predicted else math.nan
    if not 0.1 < ratio < 10:
        raise NoiseDataError(f"the weighted ISF predicts {predicted:.3g} Hz for the reference step "
                             f"where the ring moves {direct:.3g} Hz")
    return ratio


def ring_open(data, f, calibration=1.0):
    """Free-running ring: every node's white noise on its own, the low-frequency excess in step.

    L(f) = N_nodes mean(Gamma^2 i_w^2) / (8 pi^2 q_max^2 f^2) for the white part, with Gamma / q_max
    from the kicks and i_w^2 the node density at the oscillation frequency at each bias point.
    The excess over i_w^2 at low frequency comes from the tail mirror and bias, which all tails
    share, so it adds coherently over the nodes through Gamma dc, scaled by calibration.
    """
    coefficients = isf_fit(data["isf_phase_rad"], data["isf_rad_per_c"])
    sensitivity = isf_value(coefficients, data["node_phase_rad"])
    spectra = data["node_a2_per_hz"]
    white = np.array([log_interp(data["frequency_hz"], data["node_frequency_hz"], row)
                      for row in spectra])
    excess = np.array([np.maximum(log_interp(f, data["node_frequency_hz"], row) - level, 0.0)
                       for row, level in zip(spectra, white)])
    nodes = data["node_count"]
    white_term = nodes * np.mean(sensitivity ** 2 * white)
    flicker_term = (calibration * nodes
                    * np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0)) ** 2
    single_sided_l = (white_term + flicker_term) / (8 * np.pi ** 2 * f ** 2)
    return 2 * single_sided_l


def tail_step_hz(noise):
    """Frequency change that the weighted ISF predicts for the measured reference step.

    At each bias point the step moves ph_p0 by dV through the node's low-frequency resistance,
    which is a current dV / R into the node. Every node takes the same share, so
    df = N mean(h dV / R) / (2 pi). The ring bench's own change for the step checks it.
    """
    data = checked(noise)
    try:
        steps = np.asarray(noise["tail_step_node_v"], dtype=float)
        resistance = np.asarray(noise["node_resistance_ohm"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseDataError("no usable tail step data") from error
    if steps.shape != data["node_phase_rad"].shape or resistance.shape != steps.shape \
            or not np.all(np.isfinite(steps)) or not np.all(resistance > 0):
        raise NoiseDataError("tail step data must hold one finite value for each bias point")
    sensitivity = isf_value(isf_fit(data["isf_phase_rad"], data["isf_rad_per_c"]),
                            data["node_phase_rad"])
    return float(data["node_count"] * np.mean(sensitivity * steps / resistance) / (2 * np.pi))


def ctl_open(params, data, f):
    """Phase noise of the ring from ctl noise alone: S_phi = Kvco^2 S_v / f^2."""
    s_v = log_interp(f, data["ctl_frequency_hz"], data["ctl_v2_per_hz"])
    return kvco_hz_per_v(params) ** 2 * s_v / f ** 2


def dac_current_to_ctl_phase(params, f, s_i):
    """Open-loop phase noise from a current density into the ctl node."""
    return kvco_hz_per_v(params) ** 2 * s_i * np.abs(filter_impedance(params, f)) ** 2 / f ** 2


def quantisation_open(params, f):
    """First-order sigma-delta on the DAC code and bang-bang decision noise, as ctl currents.

    The modulator's error, 1/12 LSB^2 white over the reference rate, is shaped by (1 - z^-1). The
    sign decision leaves (1 - 2/pi) of its unit power as white noise, which the accumulator
    integrates at the tracking step.
    """
    lsb_a = params.dac_step_v / params.r_filter_ohm
    shaping = np.abs(2 * np.sin(np.pi * f / params.reference_hz)) ** 2
    sigma_delta = lsb_a ** 2 / 12 * 2 / params.reference_hz * shaping
    bang_bang = (lsb_a * params.tracking_step_lsb) ** 2 * (1 - 2 / np.pi) * 2 \
        / params.reference_hz / shaping
    return dac_current_to_ctl_phase(params, f, sigma_delta + bang_bang)


def reference_open(params, f):
    """Reference buffer, PFD and divider: a flat in-band floor, not simulated."""
    return np.full_like(f, 2 * 10 ** (params.reference_floor_dbc_hz / 10))


def offsets(low=OFFSETS[0], high=OFFSETS[1]):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * POINTS_PER_DECADE) + 1)


def phase_noise(params, noise, sigma_s, f=None, calibrate=True):
    """Closed-loop S_phi (rad^2/Hz) of each source at offsets f.

    With calibrate, the ring's low-frequency term follows the ring's own response to the
    reference step, otherwise the weighted ISF alone.
    """
    data = checked(noise)
    calibration = tail_calibration(noise) if calibrate else 1.0
    f = offsets() if f is None else np.asarray(f, dtype=float)
    gain = open_loop(params, f, sigma_s)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    return f, {
        "ring": ring_open(data, f, calibration) * high_pass,
        "ctl": ctl_open(params, data, f) * high_pass,
        "quantisation": quantisation_open(params, f) * high_pass,
        "reference": reference_open(params, f) * low_pass,
    }


def rms_ps(params, f, s_phi):
    """Integrated rms jitter in ps over the grid f from a single-sided S_phi."""
    variance = np.trapezoid(s_phi, f)
    return math.sqrt(variance) / (2 * np.pi * output_hz(params)) * 1e12


def jitter_rms_ps(params, noise):
    """Random jitter estimate in ps rms from 10 kHz to 50 MHz."""
    return estimate(params, noise)[0]


def estimate(params, noise, calibrate=True, iterations=40, start_s=2e-12, tolerance=1e-4):
    """Random jitter estimate in ps rms from 10 kHz to 50 MHz, and its parts by source.

    The bang-bang path's gain depends on the rms error it sees, so the estimate is iterated until
    that error agrees with the jitter it gives.
    """
    sigma_s = start_s
    for _ in range(iterations):
        f, parts = phase_noise(params, noise, sigma_s, calibrate=calibrate)
        total = rms_ps(params, f, sum(parts.values()))
        if abs(total * 1e-12 - sigma_s) < tolerance * sigma_s:
            break
        sigma_s = total * 1e-12
    else:
        raise NoiseDataError("the jitter estimate does not settle")
    by_source = {name: rms_ps(params, f, value) for name, value in parts.items()}
    return total, by_source
