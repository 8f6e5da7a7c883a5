# ==============================================================================
# kick.py                    Slicer kick on the slicer input
# ==============================================================================

from types import SimpleNamespace

import numpy as np


class Kick:
    """Each slicer's kick on the amplifier output, from the characterisation.

    The profiles span one clock period from a slicer's rising clock edge, at
    dt_ps. At any time the slicer input carries

        common + sum over slicers (input v + part d) + ab d_a d_b

    where d is the latest decision of each slicer as +-1 and v the slicer
    input at that decision's edge. A decision counts from switch_ps before
    its own edge, where its kick is quietest. common and ab run from slicer
    A's edge, every other profile from its own slicer's edge.
    """

    def __init__(self, c):
        k = c.kick
        self.dt_ps = c.dt_ps
        self.period_ps = 2 * c.ui_ps
        self.spacing_ps = k.spacing_ps
        self.level_v = k.level_v
        self.switch_ps = {"a": k.switch_a_ps, "b": k.switch_b_ps}
        self.common = k.common_v - np.mean(k.common_v)
        self.part = {"a": k.a_v, "b": k.b_v}
        self.input = {"a": k.a_input, "b": k.b_input}
        self.product = k.ab_v

    def at(self, profile, phase_ps):
        grid = np.arange(profile.size + 1) * self.dt_ps
        return np.interp(np.asarray(phase_ps, dtype=float) % self.period_ps, grid, np.append(profile, profile[0]))

    # --------------------------------------------------------------------------
    # Waveform of given decisions
    # --------------------------------------------------------------------------

    def latest(self, time_ps, edges_ps, values, slicer):
        """Latest value of each column (0 before the first edge) and the phase
        after its own edge, at every time."""
        edges_ps = np.asarray(edges_ps, dtype=float)
        if edges_ps.size == 0:
            return [np.zeros(time_ps.size) for _ in values], np.zeros(time_ps.size)
        index = np.searchsorted(edges_ps + self.switch_ps[slicer], time_ps, side="right") - 1
        known = index >= 0
        held = [np.where(known, np.asarray(column, dtype=float)[np.clip(index, 0, None)], 0.0) for column in values]
        return held, time_ps - edges_ps[np.clip(index, 0, None)]

    def wave(self, time_ps, edges, decisions, levels):
        """Kick at time_ps. Each argument maps a slicer to its rising edges in
        order, its decisions (+-1) and its input at those edges (V)."""
        time_ps = np.asarray(time_ps, dtype=float)
        total = np.zeros(time_ps.size)
        held = {}
        for slicer in "ab":
            (decided, level), phase = self.latest(time_ps, edges[slicer], (decisions[slicer], levels[slicer]), slicer)
            held[slicer] = (decided, phase)
            total += decided * self.at(self.part[slicer], phase) + level * self.at(self.input[slicer], phase)
        decided_a, phase_a = held["a"]
        total += np.where(decided_a != 0, self.at(self.common, phase_a), 0.0)
        return total + decided_a * held["b"][0] * self.at(self.product, phase_a)

    # --------------------------------------------------------------------------
    # Terms of the peak-distortion eye
    # --------------------------------------------------------------------------

    def terms(self, sampling_ps):
        """Kick terms at each slicer's sampling instant.

        own and gain multiply the slicer's own bit and its own input. previous
        goes with the bit before, which the other slicer decided at about the
        characterised level, and cross with the product of both bits.
        """
        result = {}
        for slicer, other, since_other, product_phase in (
                ("a", "b", self.period_ps - self.spacing_ps, 0.0),
                ("b", "a", self.spacing_ps, self.spacing_ps)):
            instant = sampling_ps[slicer]
            previous = (self.at(self.part[other], instant + since_other)
                        + self.level_v * self.at(self.input[other], instant + since_other))
            result[slicer] = SimpleNamespace(
                own=float(self.at(self.part[slicer], instant)),
                gain=float(self.at(self.input[slicer], instant)),
                previous=float(previous),
                cross=float(self.at(self.product, instant + product_phase)))
        return result
