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


def centre_nudge(wave, value, skip, count, ui):
    """Shift of the eye centre that the waveform's own zero crossings give."""
    start = skip * ui + wave.centre_ps - 0.5 * ui
    stop = (count - 1) * ui + wave.centre_ps
    keep = (wave.time_ps >= start) & (wave.time_ps <= stop)
    zeros = crossings(wave.time_ps[keep], value[keep], 0.0)
    if zeros.size < 2:
        raise ValueError("the model waveform crosses zero fewer than twice")
    centre = (circular_centre(zeros, ui) + 0.5 * ui) % ui
    return float(fold(centre - wave.centre_ps, ui)), keep


def eye_figures(c, wave, victim, offsets_ps, skip, parity_a=0, kick=None):
    """Eye height and width as the transistor eye is measured.

    Slicer A takes the symbols of parity_a and slicer B the others, each at
    its own clock edge, given as an offset from the centre that the zero
    crossings give. With kick, each slicer's kick for the bits it decides is
    added at its own edges, and the centre is found again on the result.
    """
    ui = c.ui_ps
    count = len(victim)
    if count < skip + 8:
        raise ValueError(f"{count} bits leave fewer than 8 after the {skip} start-up bits")
    if parity_a not in (0, 1):
        raise ValueError(f"slicer A's parity must be 0 or 1, not {parity_a}")
    symbols = np.arange(count)
    parities = (parity_a, 1 - parity_a)
    signs = 2.0 * np.asarray(victim, dtype=float) - 1.0

    # kicked waveform, centre found on it
    value = wave.value_v
    nudge, keep = centre_nudge(wave, value, skip, count, ui)
    if kick is not None:
        for _ in range(2):
            edges, decisions, levels = {}, {}, {}
            for slicer, parity, offset in zip("ab", parities, offsets_ps):
                chosen = symbols[symbols % 2 == parity]
                edges[slicer] = chosen * ui + wave.centre_ps + nudge + offset
                decisions[slicer] = signs[chosen]
                levels[slicer] = np.interp(edges[slicer], wave.time_ps, wave.value_v)
            value = wave.value_v + kick.wave(wave.time_ps, edges, decisions, levels)
            nudge, keep = centre_nudge(wave, value, skip, count, ui)

    heights = []
    later = symbols[skip:]
    for parity, offset in zip(parities, offsets_ps):
        chosen = later[later % 2 == parity]
        instants = chosen * ui + wave.centre_ps + nudge + offset
        heights.append(eye_height_mv(wave.time_ps, value, instants, victim[chosen]))
    width, _ = eye_width(wave.time_ps[keep], value[keep], ui)
    return SimpleNamespace(height_mv=min(heights), height_a_mv=heights[0], height_b_mv=heights[1], width_ps=width,
                           value_v=value, nudge_ps=nudge)
