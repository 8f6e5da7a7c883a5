# ==============================================================================
# compare.py                 Model waveform of the lane's own bit sequences
# ==============================================================================

from types import SimpleNamespace

import numpy as np

from lobvane.eye import circular_centre, eye_height_mv, eye_width
from lobvane.waves import crossings
from model import pda
from model.response import Amplifier, pulse
from model.training import fold


def read_bits(path):
    try:
        lines = open(path).read().split()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or any(line not in ("0", "1") for line in lines):
        raise ValueError(f"{path}: expected one 0 or 1 a line")
    return np.array([int(line) for line in lines], dtype=np.int8)


def superpose(bits, response, samples_per_ui, length):
    train = np.zeros(len(bits) * samples_per_ui)
    train[::samples_per_ui] = 2.0 * np.asarray(bits, dtype=float) - 1.0
    wave = np.convolve(train, response)
    wave = np.concatenate([wave, np.zeros(max(length - wave.size, 0))])
    return wave[:length]


def sequence_wave(c, victim, neighbours, neighbour_offset_ps):
    """Slicer-input differential for the exact sequences, no noise or jitter.

    The time axis starts where the victim's symbol 0 begins its pulse.
    neighbour_offset_ps is the neighbour source's 50 % crossing of each
    symbol less the victim's far-end 50 % crossing of the same symbol.
    """
    spu, dt = c.samples_per_ui, c.dt_ps
    amplifier = Amplifier.from_characterisation(c)
    response = amplifier.linear(pulse(c.data_step_v, spu))
    length = len(victim) * spu + response.size
    time = np.arange(length) * dt
    linear = superpose(victim, response, spu, length)

    shift = c.data_step_lead_ps + neighbour_offset_ps - c.fext_step_lead_ps
    for side, bits in neighbours.items():
        if len(bits) < len(victim):
            raise ValueError(f"the {side} neighbour has {len(bits)} bits, fewer than the victim's {len(victim)}")
        crosstalk = amplifier.linear(pulse(c.fext_step_v[side], spu))
        wave = superpose(bits[:len(victim)], crosstalk, spu, length)
        linear += np.interp(time - shift, time, wave, left=0.0, right=0.0)

    eye = pda.contours(response, 0.0, amplifier, spu, dt)
    return SimpleNamespace(time_ps=time, value_v=amplifier.static(linear), centre_ps=eye.centre_ps)


def sampling_offsets(c, deskew_code, dcd):
    """Offsets of slicers A and B from the eye centre at the given codes."""
    delay = c.deskew_delay_ps[deskew_code]
    offset_a = fold(delay + c.sampling_ps["a"] - c.eye_phase_ps, c.ui_ps)
    offset_b = fold(delay + c.dcd_spacing_ps[dcd] + c.sampling_ps["b"] - c.eye_phase_ps, c.ui_ps)
    return float(offset_a), float(offset_b)


def eye_figures(c, wave, victim, offsets_ps, skip):
    """Eye height and width as the transistor eye is measured.

    Slicer A takes the even symbols and slicer B the odd ones, each at its
    own offset from the centre that the zero crossings give.
    """
    ui = c.ui_ps
    count = len(victim)
    if count < skip + 8:
        raise ValueError(f"{count} bits leave fewer than 8 after the {skip} start-up bits")
    start = skip * ui + wave.centre_ps - 0.5 * ui
    stop = (count - 1) * ui + wave.centre_ps
    keep = (wave.time_ps >= start) & (wave.time_ps <= stop)
    time, value = wave.time_ps[keep], wave.value_v[keep]

    zeros = crossings(time, value, 0.0)
    if zeros.size < 2:
        raise ValueError("the model waveform crosses zero fewer than twice")
    centre = (circular_centre(zeros, ui) + 0.5 * ui) % ui
    nudge = float(fold(centre - wave.centre_ps, ui))

    symbols = np.arange(skip, count)
    heights = []
    for parity, offset in enumerate(offsets_ps):
        chosen = symbols[symbols % 2 == parity]
        instants = chosen * ui + wave.centre_ps + nudge + offset
        heights.append(eye_height_mv(wave.time_ps, wave.value_v, instants, victim[chosen]))
    width, _ = eye_width(time, value, ui)
    return SimpleNamespace(height_mv=min(heights), height_a_mv=heights[0], height_b_mv=heights[1], width_ps=width)
