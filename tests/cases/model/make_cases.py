# ==============================================================================
# make_cases.py              Synthetic characterisation files of the model
# ==============================================================================
# The files beside this script are written by it and are not measured. Rerun
# with .venv/bin/python tests/cases/model/make_cases.py from the repository root.
# The fields follow the model bench's characterisation file, conditions
# included; a test holds them against the bench's own field lines.

import json
from pathlib import Path

import numpy as np

UI_PS = 125.0
DT_PS = 1.0


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def single_pole_step(amplitude, tau_ps, lead_ps=200.0, length_ui=26, slow_share=0.0, slow_tau_ps=300.0):
    """Step from -amplitude to +amplitude, sample 0 lead_ps before its 50 %
    crossing. slow_share of the swing settles with slow_tau_ps."""
    time = np.arange(0.0, lead_ps + length_ui * UI_PS, DT_PS)
    fine = np.arange(0.0, 20 * tau_ps + 20 * slow_tau_ps, 0.01)
    rise = (1 - slow_share) * (1 - np.exp(-fine / tau_ps)) + slow_share * (1 - np.exp(-fine / slow_tau_ps))
    half = fine[np.argmax(rise >= 0.5)]
    elapsed = np.clip(time - lead_ps + half, 0.0, None)
    rise = (1 - slow_share) * (1 - np.exp(-elapsed / tau_ps)) + slow_share * (1 - np.exp(-elapsed / slow_tau_ps))
    return amplitude * (2 * rise - 1)


def crosstalk_step(peak_v, width_ps, lead_ps=200.0, length_ui=26):
    time = np.arange(0.0, lead_ps + length_ui * UI_PS, DT_PS)
    return peak_v * np.exp(-0.5 * ((time - lead_ps - 10.0) / width_ps) ** 2)


def clock_wave(amplitude, sharpness=3.0, periods=3):
    time = np.arange(0.0, periods * 2 * UI_PS, DT_PS)
    return amplitude * np.tanh(sharpness * np.sin(np.pi * time / UI_PS)) / np.tanh(sharpness)


def amplifier(gain=2.0, limit_v=0.137, pole_hz=8e9, delay_ps=8.0, linear=False, top_hz=4e10):
    in_v = np.round(np.arange(-0.4, 0.4001, 0.005), 6)
    out_v = gain * in_v if linear else limit_v * np.tanh(gain * in_v / limit_v)
    freq = np.logspace(7, np.log10(top_hz), 61)
    response = gain * np.exp(-2j * np.pi * freq * delay_ps * 1e-12)
    if pole_hz:
        response = response / (1 + 1j * freq / pole_hz)
    return ({"in_v": in_v.tolist(), "out_v": out_v.tolist()},
            {"freq_hz": freq.tolist(), "gain_re": response.real.tolist(), "gain_im": response.imag.tolist()})


def deskew_table(base_ps=60.0, tap_ps=10.5, fine_ps=1.4):
    codes = np.arange(256)
    return (base_ps + tap_ps * (codes // 8) + fine_ps * (codes % 8)).tolist()


def kick_profile(peak_v, edge_ps=125.0, tau_ps=15.0):
    """One clock period from the slicer's edge: a step at its reset edge
    that decays with tau_ps."""
    phase = np.arange(0.0, 2 * UI_PS, DT_PS)
    return np.where(phase >= edge_ps, peak_v * np.exp(-(phase - edge_ps) / tau_ps), 0.0)


def kick(peak_v=0.0):
    profile = kick_profile(peak_v).tolist()
    zeros = [0.0] * len(profile)
    return {"spacing_ps": 121.0, "switch_a_ps": -20.0, "switch_b_ps": -20.0, "level_v": 0.15,
            "common_v": zeros, "a_v": profile, "b_v": profile, "ab_v": zeros, "a_input": zeros, "b_input": zeros}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# Supply and temperature conditions beside the nominal one: tag, supply,
# temperature, and the scales of the swing, the amplifier, the clock delays,
# the clock root's and the data path's moves (ps) and the sampling instants'
# move (ps)
CONDITIONS = [
    ("vdd0p665", 0.665, 25.0, 0.97, 0.95, 1.08, 14.0, 0.8, 0.6),
    ("vdd0p735", 0.735, 25.0, 1.03, 1.04, 0.93, -11.0, -0.6, -0.5),
    ("temp_m40", 0.700, -40.0, 1.01, 1.03, 0.91, -18.0, -0.4, -0.8),
    ("temp_125", 0.700, 125.0, 0.98, 0.96, 1.12, 24.0, 0.9, 1.1),
]


def blocks(step, amp, swing=1.0, gain=1.0, clock=1.0, root_ps=0.0, data_ps=0.0, sampling_ps=0.0):
    """Fields that the bench writes for every condition."""
    amp_dc, amp_ac = amp
    spine = 30.0 + 4.0 * (15 - np.arange(16))
    return {
        "data_step_v": [float(value) * swing for value in step],
        "data_static_v": 0.2 * swing,
        "amp_dc": {"in_v": amp_dc["in_v"], "out_v": [value * gain for value in amp_dc["out_v"]]},
        "amp_ac": {name: [value * gain for value in values] if name != "freq_hz" else values
                   for name, values in amp_ac.items()},
        "sampling_ps": {"a": 12.0 + sampling_ps, "b": 11.0 + sampling_ps},
        "clock_root_ps": 180.0 + root_ps,
        "data_path_ps": 14.0 + data_ps,
        "deskew_delay_ps": (60.0 * clock + (np.array(deskew_table()) - 60.0) * clock).tolist(),
        "dcd_spacing_ps": (121.0 + 2.6 * clock * (np.arange(16) - 8)).tolist(),
        "spine_delay_ps": (spine * clock).tolist(),
        "spine_high_loss_ps": (4.0 * clock * (16 - np.arange(16)) / 16).tolist(),
    }


def characterisation(step=None, fext_peak_v=0.004, amp=None, conditions=CONDITIONS):
    """A characterisation with tt-like figures, shaped as the model bench
    writes it; every field can be replaced."""
    step = single_pole_step(0.2, 30.0, slow_share=0.1) if step is None else step
    amp = amplifier() if amp is None else amp
    record = {
        "corner": "tt", "process": "tt",
        "vdd_v": 0.7, "temp_c": 25.0, "rspread": 1.0, "cspread": 1.0, "wire_scale": 1.0,
        "ui_ps": UI_PS, "dt_ps": DT_PS,
        "data_step_lead_ps": 200.0,
        "fext_step_v": {"left": crosstalk_step(fext_peak_v, 12.0).tolist(),
                        "right": crosstalk_step(-fext_peak_v, 12.0).tolist()},
        "fext_step_lead_ps": 200.0,
        "neighbour_swing_v": 0.15,
        "clock_wave_v": clock_wave(0.2).tolist(),
        "trim_code_a": 5, "trim_code_b": -3,
        "residual_offset_mv": {"a": 1.5, "b": -2.0},
        "trim_lsb_mv": 3.5,
        "sensitivity_mv": 5.0,
        "eye_phase_ps": 40.0,
        "deskew_measured_codes": [0, 1, 2, 4, 8, 16, 32, 64, 128, 255],
        "deskew_method": "synthetic: 32 taps of 10.5 ps and 8 fine steps of 1.4 ps",
        "dcd_code_measured": 0,
        "clk_rx_high_ps": 125.0,
        "aperture_ps": {"a": 5.0, "b": 6.0},
        "condition_method": "synthetic: every condition scales the nominal blocks",
        "condition": {},
        "kick": kick(),
    }
    record.update(blocks(step, amp))
    for tag, vdd, temp, swing, gain, clock, root, data, sampling in conditions:
        record["condition"][tag] = dict(blocks(step, amp, swing, gain, clock, root, data, sampling),
                                        vdd_v=vdd, temp_c=temp)
    return record


def main():
    folder = Path(__file__).resolve().parent
    (folder / "nominal.json").write_text(json.dumps(characterisation()))
    victim = (np.arange(300) * 7 % 11 > 4).astype(int)
    (folder / "bits_victim.txt").write_text("\n".join(map(str, victim)) + "\n")
    (folder / "bits_left.txt").write_text("\n".join(map(str, np.roll(victim, 17))) + "\n")
    (folder / "bits_right.txt").write_text("\n".join(map(str, np.roll(victim, 41))) + "\n")


if __name__ == "__main__":
    main()
