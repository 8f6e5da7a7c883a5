# ==============================================================================
# kick.py                    Slicer kick on the slicer input
# ==============================================================================

from types import SimpleNamespace

import numpy as np


class Kick:
    """Each slicer's kick on the amplifier output, from the characterisation.

    The profiles span one clock period from a slicer's rising clock edge, at
    dt_ps. At any time the slicer input carries

        common + kick_a d_a + kick_b d_b + kick_ab d_a d_b

    where d is the latest decision of each slicer as +-1. A decision counts
    from switch_ps before its own rising edge, where its kick is quietest.
    common, kick_a and kick_ab run from slicer A's edge, kick_b from B's.
    """

    def __init__(self, c):
        k = c.kick
        self.dt_ps = c.dt_ps
        self.period_ps = 2 * c.ui_ps
        self.spacing_ps = k.spacing_ps
        self.switch_ps = {"a": k.switch_a_ps, "b": k.switch_b_ps}
        self.common = k.common_v - np.mean(k.common_v)
        self.profile = {"a": k.a_v, "b": k.b_v, "ab": k.ab_v}

    def at(self, profile, phase_ps):
        grid = np.arange(profile.size + 1) * self.dt_ps
        return np.interp(np.asarray(phase_ps, dtype=float) % self.period_ps, grid, np.append(profile, profile[0]))

    # --------------------------------------------------------------------------
    # Waveform of given decisions
    # --------------------------------------------------------------------------

    def latest(self, time_ps, edges_ps, decisions, slicer):
        """Latest decision (+-1, 0 before the first) and the phase after its
        own edge, at every time."""
        edges_ps = np.asarray(edges_ps, dtype=float)
        index = np.searchsorted(edges_ps + self.switch_ps[slicer], time_ps, side="right") - 1
        known = index >= 0
        held = np.where(known, np.asarray(decisions, dtype=float)[np.clip(index, 0, None)], 0.0)
        phase = time_ps - edges_ps[np.clip(index, 0, None)]
        return held, phase

    def wave(self, time_ps, edges_a_ps, decisions_a, edges_b_ps, decisions_b):
        """Kick at time_ps for rising edges of each slicer and the decisions
        they take (+-1), both edge lists in rising order."""
        time_ps = np.asarray(time_ps, dtype=float)
        held_a, phase_a = self.latest(time_ps, edges_a_ps, decisions_a, "a")
        held_b, phase_b = self.latest(time_ps, edges_b_ps, decisions_b, "b")
        started = held_a != 0
        return (np.where(started, self.at(self.common, phase_a), 0.0)
                + held_a * self.at(self.profile["a"], phase_a)
                + held_b * self.at(self.profile["b"], phase_b)
                + held_a * held_b * self.at(self.profile["ab"], phase_a))

    # --------------------------------------------------------------------------
    # Terms of the peak-distortion eye
    # --------------------------------------------------------------------------

    def terms(self, sampling_ps):
        """(own, previous) kick at each slicer's sampling instant, V.

        own multiplies the slicer's own bit and previous the bit before it,
        which the other slicer decided. The product term moves with the
        previous bit once the own bit is fixed, so it joins previous with
        the own bit's sign.
        """
        a, b = sampling_ps["a"], sampling_ps["b"]
        spacing = self.spacing_ps
        own_a = float(self.at(self.profile["a"], a))
        previous_a = float(self.at(self.profile["b"], a + self.period_ps - spacing))
        cross_a = float(self.at(self.profile["ab"], a))
        own_b = float(self.at(self.profile["b"], b))
        previous_b = float(self.at(self.profile["a"], b + spacing))
        cross_b = float(self.at(self.profile["ab"], b + spacing))
        return {"a": SimpleNamespace(own=own_a, previous=previous_a, cross=cross_a),
                "b": SimpleNamespace(own=own_b, previous=previous_b, cross=cross_b)}
