import numpy as np
import pytest

from fieldclock.blocks import HOT_KELVIN, LAW_CTL, MID_CTL, ring_params


class RingTable:
    """Ring with the interface of blocks.Ring, from a frequency law, that records its jobs."""

    def __init__(self, top=6e9, ratio=0.9, slope=-0.5, drift=-3e-3):
        self.top, self.ratio, self.slope, self.drift = top, ratio, slope, drift
        self.found = {}
        self.jobs = []

    def law(self, band, ctl, kelvin):
        return (self.top * self.ratio ** band * np.exp(self.slope * (ctl - MID_CTL))
                * np.exp(self.drift * kelvin))

    def batches(self, batches):
        for points, kelvin in batches:
            points = [p for p in points if (p, kelvin) not in self.found]
            if points:
                self.jobs.append((points, kelvin))
                for band, ctl in points:
                    self.found[((band, ctl), kelvin)] = self.law(band, ctl, kelvin)

    def frequency(self, band, ctl, kelvin=0.0):
        self.batches([([(band, ctl)], kelvin)])
        return self.found[((band, ctl), kelvin)]


def test_ring_params_give_every_point_of_the_law_its_own_job():
    ring = RingTable()
    band, values = ring_params(ring)
    searched = len(ring.jobs) - 4
    later = ring.jobs[searched:]
    assert all(len(points) == 1 for points, _ in ring.jobs)
    searched_bands = {points[0][0] for points, _ in ring.jobs[:searched]}
    neighbours = {((b, MID_CTL), 0.0) for b in (band - 1, band + 1) if b not in searched_bands}
    assert {(points[0], kelvin) for points, kelvin in later} == {
        ((band, LAW_CTL[0]), 0.0), ((band, LAW_CTL[2]), 0.0), ((band, MID_CTL), HOT_KELVIN),
        *neighbours}
    assert len(neighbours) == 1
    assert values["ln_slope"] == pytest.approx(-0.5)
    assert values["ln_curve"] == pytest.approx(0.0, abs=1e-9)
    assert values["drift_per_kelvin"] == pytest.approx(-3e-3)
    assert np.isfinite(values["ln_f_band"][band - 1]) and np.isfinite(values["ln_f_band"][band + 1])
