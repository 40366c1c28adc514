import math
from dataclasses import replace

import numpy as np
import pytest

from model.integral import dac_ctl
from model.loop import Loop
from model.params import LoopParams
from model.pump import ControlNode, PhaseDetector, overrun, pump_current, skew_current

TARGET = 3.2e9
PERIOD = 10e-9


def plain(**changes):
    """Bands 7 % apart, band 8 at 3.2 GHz on mid ctl, an ideal pump and no delays."""
    bands = [math.log(TARGET) - 0.07 * (band - 8) for band in range(16)]
    return replace(LoopParams(ln_f_band=bands, ln_slope=-0.5), **changes)


def test_divided_period_is_n_ring_cycles():
    params = plain()
    loop = Loop(params)
    loop.reset(5, 700)
    frequency = float(loop.ring.frequency(5, dac_ctl(params, 700)))
    edges = []
    for k in range(6):
        edges += [k * PERIOD + e for e in loop.cycle(5, 700, pump_enabled=False).div_edges]
    assert np.allclose(np.diff(edges), 32 / frequency, rtol=1e-12, atol=0)


def test_search_count_against_the_reference():
    params = plain()
    loop = Loop(params)
    loop.reset(6, 512)
    count = sum(len(loop.cycle(6, 512, pump_enabled=False).div_edges) for _ in range(256))
    expected = 256 * PERIOD * float(loop.ring.frequency(6, dac_ctl(params, 512))) / 32
    assert abs(count - expected) <= 1


def test_start_phase_error_is_as_set():
    params = plain()
    loop = Loop(params)
    for error in (120e-12, -120e-12):
        loop.reset(8, 512, phase_error_s=error)
        assert loop.cycle(8, 512, pump_enabled=False).phase_error_s == pytest.approx(error,
                                                                                   abs=1e-15)


def locked_ctl(params, band):
    return Loop(params).ring.ctl_for(band, TARGET)


def code_of(params, ctl):
    return (ctl - params.dac_offset_v) / params.dac_step_v


@pytest.mark.parametrize("start", [60e-12, -60e-12])
def test_proportional_decay_factor(start):
    # without capacitance and curvature each cycle keeps exp(ln_slope r i) of the error
    params = plain(c_filter_f=0.0, ln_curve=0.0)
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=start)
    errors = [loop.cycle(8, code_of(params, ctl), True).phase_error_s for _ in range(5)]
    factor = math.exp(params.ln_slope * params.r_filter_ohm * params.pump_up_a)
    assert np.allclose(np.array(errors[1:]) / np.array(errors[:-1]), factor, rtol=1e-6)
    assert abs(errors[-1]) < abs(start) * 0.35


def test_late_divided_edge_lowers_ctl_and_early_one_raises_it():
    params = plain()
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=100e-12)
    assert loop.cycle(8, code_of(params, ctl), True).ctl < ctl
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=-100e-12)
    assert loop.cycle(8, code_of(params, ctl), True).ctl > ctl


def test_ring_with_the_wrong_gain_sign_diverges():
    params = plain(ln_slope=0.5)
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=20e-12)
    errors = [loop.cycle(8, code_of(params, ctl), True).phase_error_s for _ in range(6)]
    assert abs(errors[-1]) > 3 * abs(errors[0])


def test_net_charge_moves_ctl_by_its_area():
    # the node holds r times the charge as volt-seconds whatever its capacitance
    params = plain(pump_net_charge_c=-1e-15)
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl)
    loop.cycle(8, code_of(params, ctl), True, ring_enabled=False)
    node = ControlNode(params)
    assert loop.ctl < ctl
    step = (loop.ctl - ctl) / math.exp(-(PERIOD - params.reset_s) / node.tau)
    assert step * node.capacitance == pytest.approx(-1e-15, rel=0.02)


def pulse_charge(params, skew):
    """Charge into ctl from one pair of edges, the reference edge at 0."""
    pfd = PhaseDetector(params)
    pfd.reference_edge(0.0)
    pfd.divided_edge(skew)
    t, charge = min(0.0, skew), 0.0
    while math.isfinite(pfd.next_event()):
        event = pfd.next_event()
        charge += pump_current(params, pfd.up, pfd.down, True) * (event - t)
        t = event
        pfd.fire(t)
    return charge


OVERRUN = dict(pump_up_a=50e-6, pump_down_a=52e-6, pfd_delay_s=250e-12, reset_s=180e-12,
               pump_up_overrun_s=22e-12, pump_up_overrun_gain=0.3,
               pump_down_overrun_s=23e-12, pump_down_overrun_gain=0.4)


@pytest.mark.parametrize("skew", [-400e-12, -20e-12, 0.0, 20e-12, 400e-12])
def test_overrun_adds_to_the_one_sided_time(skew):
    params = plain(**OVERRUN)
    if skew < 0:
        expected = params.pump_up_a * (-skew + 22e-12 * math.tanh(0.3 * -skew / 22e-12))
    else:
        expected = -params.pump_down_a * (skew + 23e-12 * math.tanh(0.4 * skew / 23e-12))
    assert pulse_charge(params, skew) == pytest.approx(expected, rel=1e-9, abs=1e-24)


def test_overrun_gain_at_small_skews_and_limit_at_large_ones():
    params = plain(**OVERRUN)
    assert overrun(params, -1e-15) == pytest.approx(0.3e-15, rel=1e-6)
    assert overrun(params, 1e-15) == pytest.approx(0.4e-15, rel=1e-6)
    assert overrun(params, -2e-9) == pytest.approx(22e-12, rel=1e-9)
    assert overrun(params, 2e-9) == pytest.approx(23e-12, rel=1e-9)
    small = 1e-15
    slope = (pulse_charge(params, small) - pulse_charge(params, -small)) / (2 * small)
    assert -slope == pytest.approx(skew_current(params), rel=1e-6)


def test_overrun_outside_the_reset_pulse_fails():
    with pytest.raises(ValueError):
        Loop(plain(**{**OVERRUN, "pump_down_overrun_s": 180e-12}))
    with pytest.raises(ValueError):
        Loop(plain(**{**OVERRUN, "pump_up_overrun_gain": -0.1}))


def test_sampler_sense():
    params = plain()
    loop = Loop(params)
    loop.reset(7, 512)
    assert loop.cycle(7, 512, pump_enabled=False).bb == 1
    loop.reset(9, 512)
    assert loop.cycle(9, 512, pump_enabled=False).bb == 0


def test_sampler_offset_moves_the_decision():
    for offset, decision in ((10e-12, 1), (-10e-12, 0)):
        params = plain(sampler_offset_s=offset)
        ctl = locked_ctl(params, 8)
        loop = Loop(params)
        loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=5e-12)
        loop.cycle(8, code_of(params, ctl), False)
        assert loop.bb == decision


def test_sampler_memory_holds_the_last_decision():
    # 0.4 ps late is a 0 from a fresh start, a 1 after a 1 and a 0 after a 0
    params = plain(sampler_memory_s=1.2e-12)
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=0.4e-12)
    assert loop.bb == 0
    for previous in (1, 0):
        loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=0.4e-12)
        loop.bb = previous
        loop.cycle(8, code_of(params, ctl), False)
        assert abs(loop.skew - 0.4e-12) < 0.2e-12
        assert loop.bb == previous


def test_stopped_reference_leaves_the_pump_sourcing():
    params = plain()
    ctl = locked_ctl(params, 8)
    loop = Loop(params)
    loop.reset(8, code_of(params, ctl), ctl=ctl, phase_error_s=-50e-12)
    loop.cycle(8, code_of(params, ctl), True)
    for _ in range(5):
        result = loop.cycle(8, code_of(params, ctl), True, reference_present=False)
    assert result.ctl == pytest.approx(ctl + params.r_filter_ohm * params.pump_up_a, abs=5e-3)
    assert result.frequency_hz < TARGET


def test_stopped_ring_gives_no_edges():
    loop = Loop(plain())
    loop.reset(8, 512)
    result = loop.cycle(8, 512, True, ring_enabled=False)
    assert result.div_edges == [] and result.frequency_hz == 0.0


def test_missing_band_and_unreset_loop_fail():
    params = LoopParams()
    loop = Loop(params)
    with pytest.raises(ValueError):
        loop.reset(4, 512)
    with pytest.raises(RuntimeError):
        Loop(plain()).cycle(8, 512, True)


def test_lower_modulus_mid_count_gives_an_edge_at_once():
    params = plain()
    loop = Loop(params)
    loop.reset(8, 512, phase_error_s=1e-9)
    loop.cycle(8, 512, pump_enabled=False)
    params.n = 24
    result = loop.cycle(8, 512, pump_enabled=False)
    assert result.div_edges[0] == 0.0
    assert np.diff(result.div_edges) == pytest.approx(24 / 3.2e9, rel=1e-3)
