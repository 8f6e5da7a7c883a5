# ==============================================================================
# test_sparams.py            Tests of mixed-mode S-parameters and pulse check
# ==============================================================================

import numpy as np
import pytest

from lobvane import sparams
from lobvane.sparams import SParamError


def port_voltages(s):
    """Port voltages when each port in turn is driven with 2 V EMF."""
    count = s.shape[-1]
    sources = np.broadcast_to(2.0 * np.eye(count), s.shape).astype(complex)
    return s + np.eye(count), sources


def write_ac(path, frequency, vectors):
    with open(path, "w") as handle:
        names = " ".join(f"{name:<15} {name:<15}" for name in vectors)
        handle.write(f" {'frequency':<15} {names}\n")
        for k, f in enumerate(frequency):
            fields = [f"{f: .8e}"]
            for values in vectors.values():
                fields += [f"{values[k].real: .8e}", f"{values[k].imag: .8e}"]
            handle.write(" " + " ".join(fields) + "\n")
    return path


# ------------------------------------------------------------------------------
# Single-ended and mixed-mode
# ------------------------------------------------------------------------------

def attenuator_pair(gain_p, gain_n, crossed=False):
    """Matched attenuators on both lines, ports p1 n1 p2 n2."""
    s = np.zeros((1, 4, 4), dtype=complex)
    far_p, far_n = (3, 2) if crossed else (2, 3)
    s[0, far_p, 0] = s[0, 0, far_p] = gain_p
    s[0, far_n, 1] = s[0, 1, far_n] = gain_n
    return s


def test_s_matrix_recovers_attenuator():
    s = attenuator_pair(0.8, 0.6)
    voltages, sources = port_voltages(s)
    assert np.allclose(sparams.s_matrix(voltages, sources), s, atol=1e-12)


def test_s_matrix_scales_with_source():
    s = attenuator_pair(0.8, 0.6)
    voltages, sources = port_voltages(s)
    assert np.allclose(sparams.s_matrix(3 * voltages, 3 * sources), s, atol=1e-12)


def test_unequal_lines_convert_modes():
    mixed = sparams.mixed_mode(attenuator_pair(0.8, 0.6), [(0, 1), (2, 3)])
    assert mixed["dd"][0, 1, 0] == pytest.approx(0.7)
    assert mixed["cc"][0, 1, 0] == pytest.approx(0.7)
    assert mixed["cd"][0, 1, 0] == pytest.approx(0.1)
    assert mixed["dc"][0, 1, 0] == pytest.approx(0.1)
    assert abs(mixed["dd"][0, 0, 0]) < 1e-12


def test_unequal_lines_other_order():
    mixed = sparams.mixed_mode(attenuator_pair(0.6, 0.8), [(0, 1), (2, 3)])
    assert mixed["dd"][0, 1, 0] == pytest.approx(0.7)
    assert mixed["cd"][0, 1, 0] == pytest.approx(-0.1)


def test_crossed_pair_inverts_differential():
    mixed = sparams.mixed_mode(attenuator_pair(0.5, 0.5, crossed=True), [(0, 1), (2, 3)])
    assert mixed["dd"][0, 1, 0] == pytest.approx(-0.5)
    assert mixed["cc"][0, 1, 0] == pytest.approx(0.5)


def test_swapped_pair_order_inverts_differential():
    s = attenuator_pair(0.5, 0.5)
    straight = sparams.mixed_mode(s, [(0, 1), (2, 3)])["dd"][0, 1, 0]
    swapped = sparams.mixed_mode(s, [(0, 1), (3, 2)])["dd"][0, 1, 0]
    assert swapped == pytest.approx(-straight)


def test_dependent_excitations_fail():
    voltages, sources = port_voltages(attenuator_pair(0.8, 0.6))
    sources[:, :, 1] = sources[:, :, 0]
    with pytest.raises(SParamError, match="not independent"):
        sparams.s_matrix(voltages, sources)


def test_bad_pairs_fail():
    with pytest.raises(SParamError, match="distinct"):
        sparams.mode_matrix([(0, 1), (1, 2)], 4)
    with pytest.raises(SParamError, match="unpaired"):
        sparams.mode_matrix([(0, 1)], 4)


# ------------------------------------------------------------------------------
# RC low-pass through ngspice
# ------------------------------------------------------------------------------

RC_DECK = """RC low-pass between two 50 ohm ports
V1   s1  0  dc 0 ac 0
V2   s2  0  dc 0 ac 0
R1   s1  a  50
R2   s2  b  50
Rs   a   b  100
Cb   b   0  1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
alter @v1[acmag]=2
ac dec 10 10meg 100g
wrdata {folder}/port1.txt v(a) v(b)
alter @v1[acmag]=0
alter @v2[acmag]=2
ac dec 10 10meg 100g
wrdata {folder}/port2.txt v(a) v(b)
echo LOBVANE RUN COMPLETE
.endc
.end
"""


def rc_lowpass(frequency):
    """Closed-form S of series 100 ohm, then 1 pF to ground at port 2."""
    load = 50 / (1 + 2j * np.pi * frequency * 50e-12)
    inward = 100 + load
    s11 = (inward - 50) / (inward + 50)
    s21 = 2 * load / (50 + inward)
    outward = 1 / (1 / 150 + 2j * np.pi * frequency * 1e-12)
    s22 = (outward - 50) / (outward + 50)
    return s11, s21, s22


def test_rc_lowpass_from_ngspice(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK.format(folder=tmp_path))
    sparams.run_ngspice(deck, tmp_path / "rc.log")

    tables = [sparams.read_ac(tmp_path / f"port{k}.txt") for k in (1, 2)]
    frequency = tables[0].frequency
    voltages = np.stack([np.stack([table["v(a)"], table["v(b)"]], axis=1) for table in tables], axis=2)
    sources = np.broadcast_to(2.0 * np.eye(2), voltages.shape).astype(complex)
    s = sparams.s_matrix(voltages, sources)

    s11, s21, s22 = rc_lowpass(frequency)
    assert np.allclose(s[:, 0, 0], s11, rtol=1e-5, atol=1e-7)
    assert np.allclose(s[:, 1, 0], s21, rtol=1e-5, atol=1e-7)
    assert np.allclose(s[:, 0, 1], s21, rtol=1e-5, atol=1e-7)
    assert np.allclose(s[:, 1, 1], s22, rtol=1e-5, atol=1e-7)
    assert sparams.db(sparams.value_at(frequency, s[:, 1, 0], 1e8)) == pytest.approx(
        20 * np.log10(2 * 50 / 200), abs=0.01)


def test_failing_deck_is_caught(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "bad.cir"
    deck.write_text("broken\nX1 a b nosuchcell\n.control\nop\necho LOBVANE RUN COMPLETE\n.endc\n.end\n")
    with pytest.raises(SParamError):
        sparams.run_ngspice(deck, tmp_path / "bad.log")


def test_deck_without_end_marker_fails(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "quiet.cir"
    deck.write_text("quiet\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SParamError, match="end marker"):
        sparams.run_ngspice(deck, tmp_path / "quiet.log")


# ------------------------------------------------------------------------------
# Reading AC tables
# ------------------------------------------------------------------------------

def test_read_ac_round_trip(tmp_path):
    frequency = np.array([1e6, 1e7, 1e8])
    values = np.array([1 + 2j, -0.5j, 0.25])
    table = sparams.read_ac(write_ac(tmp_path / "a.txt", frequency, {"v(out)": values}))
    assert np.allclose(table.frequency, frequency)
    assert np.allclose(table["V(OUT)"], values)
    with pytest.raises(SParamError, match="no vector"):
        table["v(in)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SParamError, match="no such file"):
        sparams.read_ac(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n 0 1\n 1 2\n", "not frequency"),
    (" frequency v(a)\n 1 1\n", "pairs"),
    (" frequency v(a) v(b)\n 1 1 0\n", "not real and imaginary"),
    (" frequency v(a) v(a)\n 1 1\n", "columns"),
    (" frequency v(a) v(a)\n 1 1 x\n", "not a number"),
    (" frequency v(a) v(a)\n 2 1 0\n 1 1 0\n", "rising"),
    (" frequency v(a) v(a)\n 1 nan 0\n", "non-finite"),
    (" frequency v(a) v(a)\n", "no data"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SParamError, match=message):
        sparams.read_ac(path)


def test_off_grid_frequency_fails():
    with pytest.raises(SParamError, match="not a point"):
        sparams.value_at(np.array([1e9, 2e9]), np.array([1, 2]), 1.5e9)


# ------------------------------------------------------------------------------
# Pulse check
# ------------------------------------------------------------------------------

WIDTH, EDGE, START = 125e-12, 20e-12, 100e-12
STEP, F_MAX = 125e6, 40e9


def sweep(f_max=F_MAX):
    """Linear sweep from 1 Hz in steps of STEP, as the channel's .ac."""
    count = round(f_max / STEP)
    return np.arange(count + 1) * STEP + np.r_[1.0, np.zeros(count)]


def ramp_response(time, tau):
    time = np.maximum(time, 0.0)
    return time - tau * (1 - np.exp(-time / tau))


def lowpass_pulse(time, amplitude, tau):
    """Trapezoid through 1/(1 + s tau), exact."""
    slope = amplitude / EDGE
    return slope * (ramp_response(time - START, tau) - ramp_response(time - START - EDGE, tau)
                    - ramp_response(time - START - WIDTH, tau)
                    + ramp_response(time - START - WIDTH - EDGE, tau))


def test_trapezoid_spectrum_matches_fft():
    step = 1e-13
    time = np.arange(0, 4e-9, step)
    wave = sparams.trapezoid(time, 0.3, WIDTH, EDGE, START)
    frequency = np.fft.rfftfreq(len(time), step)[:400]
    numeric = np.fft.rfft(wave)[:400] * step
    exact = sparams.trapezoid_spectrum(frequency, 0.3, WIDTH, EDGE, START)
    assert np.allclose(numeric, exact, atol=1e-3 * 0.3 * WIDTH)


def test_lowpass_pulse_matches_closed_form():
    tau = 30e-12
    frequency = sweep()
    transfer = 1 / (1 + 2j * np.pi * frequency * tau)
    time = np.linspace(0, 3e-9, 3001)
    response = sparams.pulse_response(frequency, transfer, time, 0.3, WIDTH, EDGE, START)
    exact = lowpass_pulse(time, 0.3, tau)
    assert sparams.peak_error(response, exact) < 0.01
    assert sparams.peak_error(2 * response, exact) > 0.9
    assert sparams.peak_error(-response, exact) > 1.9


def test_delay_moves_pulse_later():
    # An unfiltered trapezoid needs a wide sweep, or the truncation ripple at
    # its corners reaches 5 % of the peak.
    frequency = sweep(320e9)
    transfer = 0.5 * np.exp(-2j * np.pi * frequency * 200e-12)
    time = np.linspace(0, 2e-9, 2001)
    response = sparams.pulse_response(frequency, transfer, time, 0.3, WIDTH, EDGE, START)
    exact = 0.5 * sparams.trapezoid(time, 0.3, WIDTH, EDGE, START + 200e-12)
    assert sparams.peak_error(response, exact) < 0.02
    early = 0.5 * sparams.trapezoid(time, 0.3, WIDTH, EDGE, START + 190e-12)
    assert sparams.peak_error(response, early) > 0.05


def test_peak_error_takes_largest_either_end():
    reference = np.array([1.0, 2.0, 1.0, 0.0])
    assert sparams.peak_error(reference + [0.2, 0, 0, 0.1], reference) == pytest.approx(0.1)
    assert sparams.peak_error(reference + [0.1, 0, 0, 0.2], reference) == pytest.approx(0.1)


def test_pulse_needs_linear_sweep_from_zero():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(SParamError, match="linear"):
        sparams.pulse_response(np.logspace(6, 10, 20), np.ones(20), time, 1, WIDTH, EDGE, START)
    with pytest.raises(SParamError, match="must start"):
        sparams.pulse_response(1e9 + np.arange(20) * 1e9, np.ones(20), time, 1, WIDTH, EDGE, START)
    with pytest.raises(SParamError, match="period"):
        sparams.pulse_response(np.arange(20) * 1e9, np.ones(20), time * 2, 1, WIDTH, EDGE, START)


def test_peak_error_needs_matching_lengths():
    with pytest.raises(SParamError, match="differ"):
        sparams.peak_error(np.ones(3), np.ones(4))
    with pytest.raises(SParamError, match="zero"):
        sparams.peak_error(np.zeros(3), np.zeros(3))
