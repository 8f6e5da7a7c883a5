# ==============================================================================
# sparams.py                 Mixed-mode S-parameters and pulse check
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

REFERENCE_OHM = 50.0


class SParamError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

LOG_FAULTS = (
    r"[Ee]rror[: ]",
    r"simulation\(s\) aborted",
    r"[Tt]imestep too small",
    r"[Uu]nknown (subckt|model|parameter)",
    r"singular matrix",
    r"[Ff]atal",
)

END_MARKER = "LOBVANE RUN COMPLETE"


def run_ngspice(deck, log):
    """Run one deck in batch mode and return the log text.

    ngspice can abort an analysis and still exit 0, so the log is searched for
    faults and for the deck's end marker.
    """
    if shutil.which("ngspice") is None:
        raise SParamError("ngspice is not on the PATH")
    deck, log = Path(deck), Path(log)
    if not deck.is_file():
        raise SParamError(f"{deck}: no such deck")
    status = subprocess.run(["ngspice", "-b", str(deck), "-o", str(log)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if status.returncode != 0:
        raise SParamError(f"ngspice failed on {deck} (exit {status.returncode}, see {log})")
    for pattern in LOG_FAULTS:
        match = re.search(f".*{pattern}.*", text)
        if match:
            raise SParamError(f"{deck}: '{match.group(0).strip()}' (see {log})")
    if END_MARKER not in text:
        raise SParamError(f"{deck} did not reach its end marker (see {log})")
    return text


# ------------------------------------------------------------------------------
# AC tables
# ------------------------------------------------------------------------------

class AcTable:
    """Complex vectors of one .ac run against frequency."""

    def __init__(self, path, frequency, vectors):
        self.path = str(path)
        self.frequency = frequency
        self.vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            shown = " ".join(list(self.vectors)[:12])
            raise SParamError(f"{self.path}: no vector '{name}' (has: {shown})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors


def read_ac(path):
    """Read a complex wrdata table written with wr_singlescale and wr_vecnames.

    Each vector takes two columns, real then imaginary, under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise SParamError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SParamError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "frequency":
        raise SParamError(f"{path}: first column is '{names[0]}', not frequency "
                          "(write an .ac plot with wr_vecnames)")
    columns = names[1:]
    if not columns or len(columns) % 2:
        raise SParamError(f"{path}: {len(columns)} value columns, expected real and "
                          "imaginary pairs")
    pairs = columns[0::2]
    if pairs != columns[1::2]:
        raise SParamError(f"{path}: columns are not real and imaginary pairs of one name")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SParamError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SParamError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if not rows:
        raise SParamError(f"{path}: no data lines")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise SParamError(f"{path}: non-finite value")

    # frequency axis
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SParamError(f"{path}: frequency is not positive and rising")

    vectors = {name: table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i]
               for i, name in enumerate(pairs)}
    return AcTable(path, frequency, vectors)


# ------------------------------------------------------------------------------
# Single-ended and mixed-mode S-parameters
# ------------------------------------------------------------------------------

def s_matrix(voltages, sources):
    """S-parameters from port voltages under independent excitations.

    voltages, sources: (frequency, port, excitation); each port is driven by
    its source EMF through the reference resistance. Voltage waves a = E/2 and
    b = V - E/2 give S = B A^-1.
    """
    voltages = np.asarray(voltages, dtype=complex)
    sources = np.asarray(sources, dtype=complex)
    if voltages.ndim != 3 or voltages.shape != sources.shape:
        raise SParamError(f"voltages {voltages.shape} and sources {sources.shape} "
                          "must both be (frequency, port, excitation)")
    if voltages.shape[1] != voltages.shape[2]:
        raise SParamError(f"{voltages.shape[1]} ports need as many excitations, "
                          f"got {voltages.shape[2]}")
    incident = sources / 2
    reflected = voltages - incident
    if np.any(np.abs(np.linalg.det(incident)) < 1e-300):
        raise SParamError("the excitations are not independent")
    return reflected @ np.linalg.inv(incident)


def mode_matrix(pairs, ports):
    """Orthogonal map from single-ended to (differential..., common...) waves."""
    used = [port for pair in pairs for port in pair]
    if len(set(used)) != len(used) or any(port < 0 or port >= ports for port in used):
        raise SParamError(f"port pairs {pairs} do not fit {ports} distinct ports")
    if len(used) != ports:
        raise SParamError(f"port pairs {pairs} leave ports of {ports} unpaired")
    count = len(pairs)
    matrix = np.zeros((ports, ports))
    for k, (positive, negative) in enumerate(pairs):
        matrix[k, positive] = 1
        matrix[k, negative] = -1
        matrix[count + k, positive] = 1
        matrix[count + k, negative] = 1
    return matrix / np.sqrt(2)


def mixed_mode(s, pairs):
    """Mixed-mode blocks dd, dc, cd, cc of single-ended S, indexed by pair.

    dc is the differential response to a common-mode drive.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    ports = s.shape[-1]
    matrix = mode_matrix(pairs, ports)
    mixed = matrix @ s @ matrix.T
    count = len(pairs)
    return {
        "dd": mixed[:, :count, :count],
        "dc": mixed[:, :count, count:],
        "cd": mixed[:, count:, :count],
        "cc": mixed[:, count:, count:],
    }


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-300))


def value_at(frequency, response, point):
    """Response at one frequency of the table, which must be on the grid.

    ngspice builds a log sweep by repeated products, so a point may sit a few
    ppm off its nominal frequency; 100 ppm is accepted.
    """
    frequency = np.asarray(frequency)
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-4 * point:
        raise SParamError(f"{point:.4g} Hz is not a point of the sweep")
    return np.asarray(response)[index]


# ------------------------------------------------------------------------------
# Pulse check
# ------------------------------------------------------------------------------

def trapezoid(time, amplitude, width, edge, start):
    """Pulse of 50 % width `width` with linear edges of `edge`, rising at start."""
    time = np.asarray(time, dtype=float)
    points = [start, start + edge, start + width, start + width + edge]
    return np.interp(time, points, [0.0, amplitude, amplitude, 0.0], left=0.0, right=0.0)


def trapezoid_spectrum(frequency, amplitude, width, edge, start):
    """Fourier transform of trapezoid(), exact.

    The pulse is a rectangle of length width smoothed by a box of length edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def uniform_step(frequency):
    """Step of a sweep f_k = k df (the first point may sit just above 0 Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 8:
        raise SParamError("the pulse check needs a linear sweep of at least 8 points")
    step = (frequency[-1] - frequency[0]) / (len(frequency) - 1)
    if np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise SParamError("the pulse check needs a linear frequency sweep")
    if frequency[0] > 1e-6 * step:
        raise SParamError(f"the sweep starts at {frequency[0]:.4g} Hz; it must start at "
                          "(or just above) 0 Hz")
    return step


def pulse_response(frequency, transfer, time, amplitude, width, edge, start, oversample=8):
    """Inverse FFT of transfer times the pulse spectrum, at the given times.

    transfer is the output voltage per volt of source EMF on a linear sweep
    from 0 Hz. The result is periodic in 1/df, so time must end before that.
    """
    step = uniform_step(frequency)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != np.shape(frequency):
        raise SParamError("transfer and frequency differ in length")
    time = np.asarray(time, dtype=float)
    period = 1 / step
    if time[-1] >= period:
        raise SParamError(f"times up to {time[-1]:.4g} s exceed the period {period:.4g} s "
                          "of the frequency step")

    # spectrum on k df; the DC point is taken as real
    grid = np.arange(len(frequency)) * step
    spectrum = transfer * trapezoid_spectrum(grid, amplitude, width, edge, start)
    spectrum[0] = spectrum[0].real

    # zero padding above the sweep only refines the time grid
    samples = 2 * (len(frequency) - 1) * oversample
    response = np.fft.irfft(spectrum, n=samples) * samples * step
    sample_time = np.arange(samples) / (samples * step)
    return np.interp(time, sample_time, response)


def peak_error(measured, reference):
    """Largest difference as a fraction of the reference's largest magnitude."""
    measured = np.asarray(measured, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if measured.shape != reference.shape:
        raise SParamError(f"waveforms differ in length ({measured.shape} and {reference.shape})")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise SParamError("the reference pulse is zero")
    return float(np.max(np.abs(measured - reference)) / peak)
