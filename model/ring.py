import math

import numpy as np

# Gauss-Legendre nodes on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(12)
NODES = (_NODES + 1) / 2
WEIGHTS = _WEIGHTS / 2


class Ring:
    """Ring oscillator as a phase integrator, phase in ring cycles."""

    def __init__(self, params):
        self.params = params

    def log_band(self, band):
        if not 0 <= band < len(self.params.ln_f_band):
            raise ValueError(f"band {band} is outside the bank")
        value = self.params.ln_f_band[band]
        if not math.isfinite(value):
            raise ValueError(f"band {band} has no fitted frequency")
        return value

    def frequency(self, band, ctl, kelvin=0.0):
        """Frequency (Hz) at ctl, kelvin above the corner temperature."""
        p = self.params
        x = np.asarray(ctl, dtype=float) - p.ctl_mid
        law = np.exp(self.log_band(band) + p.ln_slope * x + p.ln_curve * x * x)
        return law * (1.0 + p.drift_per_kelvin * kelvin)

    def ctl_for(self, band, frequency, kelvin=0.0):
        """ctl at which the band runs at frequency, on the falling branch of the law."""
        p = self.params
        target = math.log(frequency / (1.0 + p.drift_per_kelvin * kelvin)) - self.log_band(band)
        if p.ln_curve == 0.0:
            return p.ctl_mid + target / p.ln_slope
        roots = np.roots([p.ln_curve, p.ln_slope, -target])
        falling = [r.real for r in roots
                   if abs(r.imag) < 1e-12 and p.ln_slope + 2 * p.ln_curve * r.real < 0]
        if not falling:
            raise ValueError(f"band {band} never reaches {frequency / 1e9:.4f} GHz")
        return p.ctl_mid + min(falling, key=abs)

    def advance(self, band, node, ctl, current, duration, kelvin=0.0):
        """Ring cycles gained over duration while current flows into the ctl node."""
        if duration <= 0.0:
            return 0.0
        times, weights = _quadrature(duration, node.tau)
        voltages = node.voltage(ctl, current, times)
        return float(np.dot(weights, self.frequency(band, voltages, kelvin)))

    def crossing(self, band, node, ctl, current, duration, cycles, kelvin=0.0):
        """Time within duration at which the ring has gained cycles, or None."""
        if self.advance(band, node, ctl, current, duration, kelvin) < cycles:
            return None
        low, high = 0.0, duration
        guess = min(cycles / float(self.frequency(band, ctl, kelvin)), duration)

        # safeguarded newton, the phase rises monotonically
        for _ in range(60):
            error = self.advance(band, node, ctl, current, guess, kelvin) - cycles
            if error > 0:
                high = guess
            else:
                low = guess
            if high - low < 1e-17:
                break
            slope = float(self.frequency(band, node.voltage(ctl, current, guess), kelvin))
            step = guess - error / slope
            if abs(step - guess) < 1e-18:
                guess = step
                break
            guess = step if low < step < high else (low + high) / 2
        return min(max(guess, 0.0), duration)


def _quadrature(duration, tau):
    """Nodes and weights over [0, duration], split at tau, 2 tau, 4 tau and so on.

    The ctl node moves as exp(-t / tau), so each piece sees at most a factor of e^-2 of its own
    change and twelve nodes integrate it to rounding.
    """
    if tau <= 0.0 or duration <= tau:
        edges = [0.0, duration]
    else:
        edges = [0.0]
        mark = tau
        while mark < duration:
            edges.append(mark)
            mark *= 2
        edges.append(duration)
    edges = np.asarray(edges)
    widths = np.diff(edges)
    times = (edges[:-1, None] + widths[:, None] * NODES[None, :]).ravel()
    weights = (widths[:, None] * WEIGHTS[None, :]).ravel()
    return times, weights
