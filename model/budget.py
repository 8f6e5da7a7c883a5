# ==============================================================================
# budget.py                  Voltage and timing budget of the margins
# ==============================================================================

from types import SimpleNamespace

# ------------------------------------------------------------------------------
# Assumptions of every estimated rate
# ------------------------------------------------------------------------------
# Q is the Gaussian tail of 1e-15 shared by 16 bits. The noise and jitter are
# assumed, never measured, so every margin below is an estimate under them.

Q_ESTIMATE         = 8.28    # 1e-15 over 16 bits
NOISE_RMS_MV       = 1.0     # slicer input
JITTER_RMS_PS      = 0.8
RAMP_C_PER_MS      = 1.0
RETRAIN_MS         = 1.0
WORD_NS            = 2.0

# A lane is retrained once a period plus once the length of a retrain of all
# 16 lanes, during which the period does not run. The length is the one the
# logic testbench prints, and must be updated from it when the logic changes.
RETRAIN_WORDS      = 11708
RETRAIN_SPACING_MS = RETRAIN_MS + RETRAIN_WORDS * WORD_NS * 1e-6


# ------------------------------------------------------------------------------
# Voltage band
# ------------------------------------------------------------------------------

def band_mv(residual_offset_mv, sensitivity_mv):
    """Half-width of the estimated decision band at the slicer input."""
    return abs(residual_offset_mv) + sensitivity_mv + Q_ESTIMATE * NOISE_RMS_MV


# ------------------------------------------------------------------------------
# Timing items per side
# ------------------------------------------------------------------------------

def timing_items(aperture_a_ps, aperture_b_ps, deskew_step_ps, dcd_step_ps, drift_ps_per_c, clock_shift_ps):
    """Estimated timing losses per side, ps, for slicer A and slicer B.

    Each slicer loses half its own measured aperture. Slicer A's clock does
    not pass the dcd trim, so only slicer B carries the dcd step.
    """
    common = {
        "random_jitter_ps":    Q_ESTIMATE * JITTER_RMS_PS,
        "deskew_half_step_ps": 0.5 * deskew_step_ps,
        "temp_drift_ps":       abs(drift_ps_per_c) * RAMP_C_PER_MS * RETRAIN_SPACING_MS,
        "clock_xtalk_ps":      abs(clock_shift_ps),
    }
    slicer_a = dict(common, aperture_half_ps=0.5 * aperture_a_ps, dcd_half_step_ps=0.0)
    slicer_b = dict(common, aperture_half_ps=0.5 * aperture_b_ps, dcd_half_step_ps=0.5 * dcd_step_ps)
    return SimpleNamespace(a=slicer_a, b=slicer_b, total_a=sum(slicer_a.values()), total_b=sum(slicer_b.values()))


def margins_ps(position_ps, window_ps, loss_ps):
    """Left and right timing margin of a sampling instant in an eye window.

    position_ps is the instant against the eye centre and window_ps the open
    region at the band, both as offsets from the centre. A closed eye has no
    window, and each margin is then the losses and the distance from the
    centre, taken negative.
    """
    if window_ps is None:
        return -loss_ps - abs(position_ps), -loss_ps - abs(position_ps)
    left, right = window_ps
    return position_ps - left - loss_ps, right - position_ps - loss_ps
