import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import jitter as bench  # noqa: E402
from model import jitter  # noqa: E402
from model.params import LoopParams  # noqa: E402

CASES = ROOT / "tests/cases"
F0 = 3.2e9


def synthetic(amplitude=1e13, dc=0.0, white=1e-22, corner_hz=0.0, ctl=1e-16, nodes=8):
    """ISF amplitude * sin(x) + dc in rad/C, node density white * (1 + corner / f), flat ctl.

    The ring's response to the reference step equals the weighted ISF's prediction.
    """
    kicks = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    points = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    frequency = np.logspace(3, 10.3, 74)
    steps = -0.006 * (1 + np.sin(points))
    return {
        "tail_step_node_v": steps, "node_resistance_ohm": np.full(points.size, 300.0),
        "tail_step_direct_hz": nodes * np.mean((amplitude * np.sin(points) + dc) * steps / 300.0)
        / (2 * np.pi),
        "frequency_hz": F0, "node_count": nodes,
        "isf_phase_rad": kicks, "isf_rad_per_c": amplitude * np.sin(kicks) + dc,
        "node_phase_rad": points, "node_frequency_hz": frequency,
        "node_a2_per_hz": np.tile(white * (1 + corner_hz / frequency), (points.size, 1)),
        "ctl_frequency_hz": frequency[:60], "ctl_v2_per_hz": np.full(60, ctl),
    }


# integration

def test_white_floor_integrates_to_analytic_rms():
    params = LoopParams()
    f = jitter.offsets()
    s_phi = np.full_like(f, 1e-12)
    expected = math.sqrt(1e-12 * (f[-1] - f[0])) / (2 * math.pi * 3.2e9) * 1e12
    assert jitter.rms_ps(params, f, s_phi) == pytest.approx(expected, rel=1e-9)
    assert jitter.rms_ps(params, f, 2 * s_phi) == pytest.approx(math.sqrt(2) * expected, rel=1e-9)


def test_offsets_span_the_band():
    f = jitter.offsets()
    assert f[0] == pytest.approx(10e3) and f[-1] == pytest.approx(50e6)


# impulse sensitivity

def test_sine_isf_gives_gamma_rms_of_a_sine():
    phase = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    charge, q_max = 2e-15, 50e-15
    shift = 0.8 * np.sin(phase + 0.3) * charge / q_max
    rms, dc = jitter.gamma(phase, shift, charge, q_max)
    assert rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_twice_the_charge_halves_gamma():
    phase = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    shift = 0.02 * np.sin(phase) + 0.005
    single = jitter.gamma(phase, shift, 1e-15, 50e-15)
    double = jitter.gamma(phase, shift, 2e-15, 50e-15)
    assert double[0] == pytest.approx(single[0] / 2, rel=1e-9)
    assert double[1] == pytest.approx(single[1] / 2, rel=1e-9)
    assert single[1] == pytest.approx(0.005 * 50, rel=1e-9)


def test_kick_shifts_recover_phase_steps_and_sign():
    period = 1 / F0
    kicks = (12 + np.arange(16) * (5 + 1 / 16)) * period + 0.05 * period
    steps = 0.05 * np.cos(2 * np.pi * ((kicks / period) % 1))
    t = np.arange(0, kicks[-1] + 6 * period, period / 100)
    phase = 2 * np.pi * t / period + np.array([steps[kicks < time].sum() for time in t])
    result = bench.kick_shifts(t, np.sin(phase), kicks, period)
    assert result["shift"] == pytest.approx(steps, abs=2e-4)
    earlier = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    expected = (2 * np.pi * kicks / period + earlier) % (2 * np.pi)
    assert result["phase"] == pytest.approx(expected, abs=2e-3)
    assert result["period"] == pytest.approx(period, rel=1e-6)


def test_kick_shifts_reject_unordered_kicks():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(bench.JitterError):
        bench.kick_shifts(t, np.sin(2 * np.pi * F0 * t), [5e-9, 4e-9], 1 / F0)


# ring and loop

def test_white_ring_noise_matches_the_isf_formula():
    noise = synthetic(amplitude=1e13, white=1e-22)
    f = np.array([1e6, 1e7])
    expected = 2 * 8 * (1e13 ** 2 / 2) * 1e-22 / (8 * np.pi ** 2 * f ** 2)
    assert jitter.ring_open(jitter.checked(noise), f) == pytest.approx(expected, rel=1e-3)


def test_twice_the_node_current_shows_in_the_ring_term():
    params = LoopParams()
    single = jitter.estimate(params, synthetic(white=1e-22))[1]["ring"]
    double = jitter.estimate(params, synthetic(white=2e-22))[1]["ring"]
    assert double / single == pytest.approx(math.sqrt(2), rel=0.1)


def test_flicker_upconverts_through_gamma_dc_only():
    f = np.array([1e5])
    odd = jitter.ring_open(jitter.checked(synthetic(corner_hz=1e7)), f)
    white = jitter.ring_open(jitter.checked(synthetic()), f)
    assert odd == pytest.approx(white, rel=1e-2)
    shifted = jitter.ring_open(jitter.checked(synthetic(dc=2e12, corner_hz=1e7)), f)
    assert shifted > 10 * white


def test_tail_step_prediction_from_a_flat_isf():
    noise = synthetic(amplitude=0.0, dc=3e12)
    noise["tail_step_node_v"] = np.full(12, -0.006)
    noise["node_resistance_ohm"] = np.full(12, 300.0)
    expected = 8 * 3e12 * (-0.006 / 300) / (2 * np.pi)
    assert jitter.tail_step_hz(noise) == pytest.approx(expected, rel=1e-9)
    noise["node_resistance_ohm"] = np.full(12, 600.0)
    assert jitter.tail_step_hz(noise) == pytest.approx(expected / 2, rel=1e-9)
    del noise["tail_step_node_v"]
    with pytest.raises(jitter.NoiseDataError):
        jitter.tail_step_hz(noise)


def test_tail_calibration_scales_only_the_low_frequency_term():
    params = LoopParams()
    noise = synthetic(dc=2e12, corner_hz=1e7)
    f = np.array([1e5])
    data = jitter.checked(noise)
    assert jitter.tail_calibration(noise) == pytest.approx(1.0, rel=1e-9)
    whole = jitter.ring_open(data, f)
    white = jitter.ring_open(jitter.checked(synthetic(dc=2e12)), f)
    half = jitter.ring_open(data, f, 0.5)
    assert half - white == pytest.approx((whole - white) / 4, rel=1e-3)
    noise["tail_step_direct_hz"] /= 2
    assert jitter.tail_calibration(noise) == pytest.approx(0.5, rel=1e-9)
    assert jitter.estimate(params, noise)[1]["ring"] < \
        jitter.estimate(params, noise, calibrate=False)[1]["ring"]


def test_tail_calibration_of_the_wrong_sign_fails():
    noise = synthetic(dc=2e12)
    noise["tail_step_direct_hz"] *= -1
    with pytest.raises(jitter.NoiseDataError):
        jitter.jitter_rms_ps(LoopParams(), noise)


def test_ctl_noise_follows_kvco_squared():
    params = LoopParams(ln_slope=-0.4)
    f = np.array([1e5, 1e6])
    noise = jitter.checked(synthetic(ctl=1e-16))
    expected = (0.4 * 3.2e9) ** 2 * 1e-16 / f ** 2
    assert jitter.ctl_open(params, noise, f) == pytest.approx(expected, rel=1e-6)


def test_loop_high_passes_ring_and_low_passes_reference():
    params = LoopParams()
    gain = jitter.open_loop(params, np.array([1e4, 1e8]), 2e-12)
    assert abs(1 / (1 + gain[0])) < 0.01 and abs(1 / (1 + gain[1])) > 0.95
    assert abs(gain[0] / (1 + gain[0])) > 0.95 and abs(gain[1] / (1 + gain[1])) < 0.1


def test_bandwidth_from_pump_resistor_and_kvco():
    params = LoopParams(ln_slope=-0.42, pump_up_a=50e-6, pump_down_a=50e-6, r_filter_ohm=12e3)
    expected = 50e-6 * 12e3 * 0.42 * 3.2e9 / (2 * np.pi * 32)
    assert jitter.bandwidth_hz(params) == pytest.approx(expected, rel=1e-9)
    doubled = LoopParams(ln_slope=-0.42, pump_up_a=100e-6, pump_down_a=100e-6)
    assert jitter.bandwidth_hz(doubled) == pytest.approx(2 * expected, rel=1e-9)


def test_more_ctl_noise_gives_more_jitter():
    params = LoopParams()
    quiet = jitter.estimate(params, synthetic(ctl=1e-16))
    loud = jitter.estimate(params, synthetic(ctl=4e-16))
    assert loud[1]["ctl"] > 1.9 * quiet[1]["ctl"]
    assert loud[0] > quiet[0]


# missing and garbled data

@pytest.mark.parametrize("key", ["isf_rad_per_c", "node_a2_per_hz", "ctl_v2_per_hz",
                                 "frequency_hz", "node_count", "tail_step_direct_hz"])
def test_missing_entry_fails(key):
    noise = synthetic()
    del noise[key]
    with pytest.raises(jitter.NoiseDataError):
        jitter.jitter_rms_ps(LoopParams(), noise)


@pytest.mark.parametrize("key, value", [
    ("isf_rad_per_c", [1.0, float("nan")] * 12),
    ("node_a2_per_hz", np.ones((3, 74))),
    ("ctl_v2_per_hz", -np.ones(60)),
    ("ctl_frequency_hz", np.logspace(5, 9, 60)),
    ("isf_phase_rad", "garbled"),
])
def test_garbled_entry_fails(key, value):
    noise = synthetic()
    noise[key] = value
    with pytest.raises(jitter.NoiseDataError):
        jitter.jitter_rms_ps(LoopParams(), noise)


def test_saved_noise_reads_back(tmp_path):
    noise = synthetic()
    noise["ctl_parts_v2_per_hz"] = {"dac": np.ones(3)}
    jitter.save(noise, tmp_path / "noise.json")
    again = jitter.load(tmp_path / "noise.json")
    assert jitter.jitter_rms_ps(LoopParams(), again) == \
        pytest.approx(jitter.jitter_rms_ps(LoopParams(), noise), rel=1e-9)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        jitter.checked(jitter.load(CASES / "jitter_garbled.json"))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_spectrum(tmp_path / "node0.raw", "inoise_spectrum")


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "node0.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                     b"\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tnoise\nBinary:\n" + bytes(40))
    with pytest.raises(bench.JitterError):
        bench.read_spectrum(path, "inoise_spectrum")


# device contributions on ctl

def test_noise_parts_group_devices_and_skip_their_parts():
    total = np.array([5.0, 5.0])
    wave = {"onoise_n.xfilter.xr.nr1": np.ones(2), "onoise_n.xfilter.xr.nr1_body": np.ones(2),
            "onoise_n.xdac.xpso.nsg13_lv_pmos": np.full(2, 2.0),
            "onoise_n.xdac.xpso.nsg13_lv_pmos_flicker": np.full(2, 2.0),
            "onoise_spectrum": np.sqrt(total)}
    parts = bench.noise_parts(wave, total)
    assert parts["filter"] == pytest.approx([1.0, 1.0])
    assert parts["dac"] == pytest.approx([4.0, 4.0])
    with pytest.raises(bench.JitterError):
        bench.noise_parts(wave, 2 * total)
