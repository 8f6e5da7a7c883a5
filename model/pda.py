# ==============================================================================
# pda.py                     Peak-distortion eye contours
# ==============================================================================

import numpy as np

from lobvane.waves import crossings


# ------------------------------------------------------------------------------
# Cursor sums
# ------------------------------------------------------------------------------

def cursor_sums(pulse, samples_per_ui):
    """Sum of |p| over every cursor, for each phase within one UI."""
    pulse = np.asarray(pulse, dtype=float)
    rows = -(-pulse.size // samples_per_ui)
    padded = np.zeros(rows * samples_per_ui)
    padded[:pulse.size] = pulse
    return np.abs(padded.reshape(rows, samples_per_ui)).sum(axis=0)


def crosstalk_peak(pulse, samples_per_ui):
    """Peak-distortion crosstalk of one neighbour at its worst alignment.

    The neighbour steps are timed at their own source and the victim's at the
    far end, so the file does not fix their alignment. Every neighbour is
    taken at the alignment that hurts most, which also covers the trace skews.
    """
    return float(cursor_sums(pulse, samples_per_ui).max())


# ------------------------------------------------------------------------------
# Eye contours
# ------------------------------------------------------------------------------

class Eye:
    """Inner eye at the slicer input against sampling phase.

    top is the worst 1 and bottom the worst 0, both in V. time_ps runs over
    two UI around the pulse peak, and centre_ps is the middle of the eye at
    zero threshold, which the training and the lane bench both call the eye
    centre (the widest opening when the eye is closed).
    """

    def __init__(self, time_ps, top, bottom):
        self.time_ps = time_ps
        self.top = top
        self.bottom = bottom
        window = self.window(0.0, relative=False)
        if window is None:
            self.centre_ps = float(time_ps[np.argmax(top - bottom)])
        else:
            self.centre_ps = 0.5 * (window[0] + window[1])

    def window(self, band_v, relative=True):
        """Edges (ps) of the open region at +-band_v, around the widest
        opening, relative to the centre; None when closed."""
        opening = np.minimum(self.top - band_v, -band_v - self.bottom)
        best = int(np.argmax(self.top - self.bottom))
        if opening[best] <= 0:
            return None
        left = best
        while left > 0 and opening[left - 1] > 0:
            left -= 1
        right = best
        while right < opening.size - 1 and opening[right + 1] > 0:
            right += 1
        edges = []
        for inside, outside in ((left, left - 1), (right, right + 1)):
            if outside < 0 or outside >= opening.size:
                edges.append(self.time_ps[inside])
                continue
            share = opening[inside] / (opening[inside] - opening[outside])
            edges.append(self.time_ps[inside] + share * (self.time_ps[outside] - self.time_ps[inside]))
        if relative:
            return edges[0] - self.centre_ps, edges[1] - self.centre_ps
        return edges[0], edges[1]

    def height_v(self, offset_ps):
        """Worst 1 minus worst 0 at offset_ps from the centre."""
        time = self.centre_ps + np.asarray(offset_ps, dtype=float)
        return np.interp(time, self.time_ps, self.top) - np.interp(time, self.time_ps, self.bottom)

    def width_ps(self, band_v=0.0):
        window = self.window(band_v)
        return 0.0 if window is None else window[1] - window[0]


def contours(pulse, crosstalk_v, amplifier, samples_per_ui, dt_ps, kicks=()):
    """Peak-distortion eye of a linear-stage pulse.

    pulse is the victim's pulse after the amplifier's linear stage, and
    crosstalk_v the summed worst-case crosstalk there. The static curve is
    monotonic, so the pattern that gives the lowest 1 at the linear stage also
    gives the lowest 1 at the slicer input, and taking the curve of the
    worst-case value keeps the analysis exact for this Wiener model.

    kicks holds each slicer's kick terms at its sampling instant (model.kick):
    own, previous and cross in V at the slicer input, and gain on the
    slicer's own input. The previous bit moves both its cursor and the kick,
    so both of its values are tried, and the eye is the worst of the slicers.
    """
    pulse = np.concatenate([np.zeros(samples_per_ui), np.asarray(pulse, dtype=float), np.zeros(samples_per_ui)])
    sums = cursor_sums(pulse, samples_per_ui)
    peak = int(np.argmax(pulse))
    index = np.arange(max(peak - samples_per_ui, 0), min(peak + samples_per_ui + 1, pulse.size))

    main = pulse[index]
    later = index + samples_per_ui
    previous = np.where(later < pulse.size, pulse[np.clip(later, 0, pulse.size - 1)], 0.0)
    others = sums[index % samples_per_ui] - np.abs(main) - np.abs(previous) + crosstalk_v
    time_ps = (index - samples_per_ui) * dt_ps
    if not kicks:
        return Eye(time_ps, amplifier.static(main - others - np.abs(previous)),
                   amplifier.static(-main + others + np.abs(previous)))

    top = np.full(index.size, np.inf)
    bottom = np.full(index.size, -np.inf)
    for kick in kicks:
        for bit in (-1.0, 1.0):
            scale = 1.0 + kick.gain
            one = scale * amplifier.static(main - others + bit * previous) + kick.own + bit * (kick.previous + kick.cross)
            zero = scale * amplifier.static(-main + others + bit * previous) - kick.own + bit * (kick.previous - kick.cross)
            top = np.minimum(top, one)
            bottom = np.maximum(bottom, zero)
    return Eye(time_ps, top, bottom)


# ------------------------------------------------------------------------------
# Clock edge shift
# ------------------------------------------------------------------------------

def clock_slope_v_per_ps(wave, dt_ps):
    """Mean |dv/dt| of the clock wave at its zero crossings."""
    wave = np.asarray(wave, dtype=float)
    time = np.arange(wave.size) * dt_ps
    zeros = crossings(time, wave, 0.0)
    if zeros.size < 2:
        raise ValueError("the clock wave crosses zero fewer than twice")
    slope = np.gradient(wave, dt_ps)
    return float(np.mean(np.abs(np.interp(zeros, time, slope))))


def clock_crosstalk_shift_ps(crosstalk_pad_v, slope_v_per_ps):
    """Edge shift of the forwarded clock by the neighbours' worst crosstalk."""
    return crosstalk_pad_v / slope_v_per_ps
