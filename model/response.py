# ==============================================================================
# response.py                Pulse responses and the receiver amplifier
# ==============================================================================

import numpy as np


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulse(step, samples_per_ui):
    """p(t) = (s(t) - s(t - UI)) / 2, one sample per dt.

    The step is held at its first value before sample 0 and at its last value
    after its end, so the pulse is one UI longer than the step. A symbol
    sequence b_k of -1 and +1 then gives v(t) = sum b_k p(t - k UI).
    """
    step = np.asarray(step, dtype=float)
    extended = np.concatenate([step, np.full(samples_per_ui, step[-1])])
    delayed = np.concatenate([np.full(samples_per_ui, step[0]), extended[:-samples_per_ui]])
    return 0.5 * (extended - delayed)


# ------------------------------------------------------------------------------
# Amplifier, linear stage
# ------------------------------------------------------------------------------

def normalised_gain(freq_hz, gain, grid_hz):
    """Small-signal response at grid_hz with unity gain at DC.

    Magnitude and unwrapped phase are interpolated, because a few picoseconds
    of delay turn the real and imaginary parts over several times up to
    40 GHz. Below the first point the gain is flat and the phase goes linearly
    to zero. Above the last point the magnitude falls as 1/f^2 and the phase
    keeps its last slope.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    dc = gain[0].real if abs(gain[0].imag) < abs(gain[0].real) else abs(gain[0])
    magnitude = np.abs(gain) / abs(dc)
    phase = np.unwrap(np.angle(gain / np.sign(dc)))

    grid_hz = np.asarray(grid_hz, dtype=float)
    result_magnitude = np.interp(grid_hz, freq_hz, magnitude)
    result_phase = np.interp(grid_hz, freq_hz, phase)

    low = grid_hz < freq_hz[0]
    result_magnitude[low] = 1.0
    result_phase[low] = phase[0] * grid_hz[low] / freq_hz[0]

    high = grid_hz > freq_hz[-1]
    slope = (phase[-1] - phase[-2]) / (freq_hz[-1] - freq_hz[-2]) if freq_hz.size > 1 else 0.0
    result_magnitude[high] = magnitude[-1] * (freq_hz[-1] / grid_hz[high]) ** 2
    result_phase[high] = phase[-1] + slope * (grid_hz[high] - freq_hz[-1])
    return result_magnitude * np.exp(1j * result_phase)


def filter_linear(signal, dt_ps, freq_hz, gain, tail_ps=2000.0):
    """Signal through the normalised small-signal response, by FFT.

    The signal is padded with zeros at the end before the transform and
    returned with tail_ps added, so the amplifier's delay and settling stay
    inside the result instead of wrapping onto its start.
    """
    signal = np.asarray(signal, dtype=float)
    tail = int(round(tail_ps / dt_ps))
    size = 1 << int(np.ceil(np.log2(signal.size + 2 * tail)))
    grid_hz = np.fft.rfftfreq(size, d=dt_ps * 1e-12)
    spectrum = np.fft.rfft(signal, size) * normalised_gain(freq_hz, gain, grid_hz)
    return np.fft.irfft(spectrum, size)[:signal.size + tail]


# ------------------------------------------------------------------------------
# Amplifier, static curve
# ------------------------------------------------------------------------------

class Amplifier:
    """Wiener model of rx_amp: normalised linear stage, then the DC curve.

    The curve is moved so that 0 V in gives 0 V out, because with cal_en the
    trim already cancels whatever the amplifier gives at 0 V, and what is left
    is the slicer's residual offset.
    """

    def __init__(self, freq_hz, gain, in_v, out_v, dt_ps, out_scale=1.0):
        self.freq_hz = np.asarray(freq_hz, dtype=float)
        self.gain = np.asarray(gain, dtype=complex)
        self.in_v = np.asarray(in_v, dtype=float)
        self.out_v = (np.asarray(out_v, dtype=float) - np.interp(0.0, in_v, out_v)) * out_scale
        self.dt_ps = dt_ps

    @classmethod
    def from_characterisation(cls, c, out_scale=1.0):
        return cls(c.amp_freq_hz, c.amp_gain, c.amp_in_v, c.amp_out_v, c.dt_ps, out_scale)

    def linear(self, signal):
        return filter_linear(signal, self.dt_ps, self.freq_hz, self.gain)

    def static(self, value):
        """Slicer-input differential of a linear-stage value, held at the
        curve's ends outside the measured range."""
        return np.interp(value, self.in_v, self.out_v)

    def limits(self):
        return self.out_v[0], self.out_v[-1]
