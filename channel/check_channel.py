#!/usr/bin/env python3
# ==============================================================================
# check_channel.py           ngspice checks and loss plot of the channel
# ==============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lobvane.sparams import (SParamError, db, mixed_mode, peak_error, pulse_response,  # noqa: E402
                             read_ac, run_ngspice, s_matrix, trapezoid, value_at)
from lobvane.waves import WaveError, read_wrdata  # noqa: E402

NETLIST        = ROOT / "channel" / "channel.sp"
CONDUCTORS     = ("lp", "ln", "vp", "vn", "rp", "rn")
PORTS          = [f"{name}_ne" for name in CONDUCTORS] + [f"{name}_fe" for name in CONDUCTORS]
PAIRS          = [(0, 1), (2, 3), (4, 5), (6, 7), (8, 9), (10, 11)]

# differential port numbers
LEFT_NE        = 0
VICTIM_NE      = 1
RIGHT_NE       = 2
VICTIM_FE      = 4

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_CHECK        = 4e9
POINTS_DECADE  = 50
SWEEP_START    = F_CHECK / 10 ** (140 / POINTS_DECADE)   # 6.3 MHz
SWEEP_STOP     = F_CHECK * 10 ** (31 / POINTS_DECADE)    # 16.7 GHz
PLOT_BAND      = (10e6, 16e9)

PULSE_EMF      = 0.30          # V, differential EMF: 150 mV on the matched line
PULSE_WIDTH    = 125e-12
PULSE_EDGE     = 20e-12
PULSE_START    = 100e-12
PULSE_STOP     = 3e-9
PULSE_STEP_HZ  = 125e6         # period 8 ns, longer than the response
PULSE_F_MAX    = 40e9

PRBS_STOP      = 40e-9
PRBS_UI        = 125e-12
PRBS_SWING     = 0.150         # V per line about PRBS_CM, as the lane's neighbours
PRBS_CM        = 0.350

LIMITS = {
    "sdd21_4g_db":      (-4.2, -3.8),
    "fext_left_4g_db":  (-31.0, -29.0),
    "fext_right_4g_db": (-31.0, -29.0),
    "sdd11_max_db":     (None, -15.0),
    "r_ch_ohm":         (None, 12.0),
    "pulse_error":      (None, 0.05),
}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def instance():
    return f"Xch {' '.join(PORTS)} 0 channel\n"


def terminations(driven):
    """50 ohm to ground on every port, through a source where driven."""
    text = ""
    for index, port in enumerate(PORTS):
        if port in driven:
            text += f"R{index + 1:<3} s{index + 1:<3} {port:<6} 50\n"
        else:
            text += f"R{index + 1:<3} 0     {port:<6} 50\n"
    return text


def end_marker(check="1"):
    return f"if {check}\n  echo LOBVANE RUN COMPLETE\nend\n"


def sparam_deck(folder):
    """One .ac sweep per port, each port driven in turn with 2 V EMF."""
    text = "Channel S-parameters, one port driven at a time\n"
    text += f".include {NETLIST}\n\n" + instance() + terminations(PORTS)
    for index in range(len(PORTS)):
        text += f"Vs{index + 1:<3} s{index + 1:<3} 0 dc 0 ac 0\n"
    text += "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    probes = " ".join(f"v({port})" for port in PORTS)
    for index in range(len(PORTS)):
        text += f"alter @vs{index + 1}[acmag]=2\n"
        text += f"ac dec {POINTS_DECADE} {SWEEP_START:.9g} {SWEEP_STOP:.6g}\n"
        text += f"wrdata {folder / f'ac_port{index + 1}.txt'} {probes}\n"
        text += f"alter @vs{index + 1}[acmag]=0\n"
    text += end_marker() + ".endc\n.end\n"
    return text


def resistance_deck():
    """DC loop through the victim pair, far end shorted."""
    text = "Channel differential DC resistance\n"
    text += f".include {NETLIST}\n\n" + instance()
    for port in PORTS:
        if not port.startswith("v"):
            text += f"R{port:<6} {port:<6} 0 50\n"
    text += "Vloop  vp_ne  0      dc 1\nVback  vn_ne  0      dc 0\nVshort vp_fe  vn_fe  dc 0\n"
    text += "\n.control\nop\nlet r_ch = 1 / abs(i(vshort))\necho RCH $&r_ch\n"
    text += end_marker() + ".endc\n.end\n"
    return text


def pwl(times, values):
    pairs = " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in zip(times, values))
    return f"pwl({pairs})"


def pulse_deck(folder):
    """Differential pulse into the victim, then a linear .ac for the IFFT."""
    corners = [0.0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
               PULSE_START + PULSE_WIDTH + PULSE_EDGE]
    shape = trapezoid(corners, 1.0, PULSE_WIDTH, PULSE_EDGE, PULSE_START)
    half = PULSE_EMF / 2
    text = "Channel pulse response against its AC response\n"
    text += f".include {NETLIST}\n\n" + instance() + terminations(["vp_ne", "vn_ne"])
    text += f"Vs3  s3   0 {pwl(corners, half * shape)} ac {half}\n"
    text += f"Vs4  s4   0 {pwl(corners, -half * shape)} ac {-half}\n"

    # .ac cannot run at 0 Hz, so the sweep starts at 1 Hz; the offset is
    # negligible against the step.
    count = round(PULSE_F_MAX / PULSE_STEP_HZ)
    text += "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    text += f"ac lin {count + 1} 1 {1 + count * PULSE_STEP_HZ:.12g}\n"
    text += f"wrdata {folder / 'pulse_ac.txt'} v(vp_fe) v(vn_fe)\n"
    text += f"tran 0.5p {PULSE_STOP * 1e9:g}n 0 1p\n"
    text += f"wrdata {folder / 'pulse_tran.txt'} v(vp_fe) v(vn_fe)\n"
    text += "let last = time[length(time)-1]\n"
    text += end_marker(f"last ge {PULSE_STOP * 0.999e9:g}n") + ".endc\n.end\n"
    return text


def prbs7(count, state):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def prbs_wave(bits, high, low, start, edge):
    times, values = [0.0], [low if bits[0] else high]
    level = values[0]
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            moment = start + k * PRBS_UI
            times += [moment, moment + edge]
            values += [level, target]
            level = target
    return pwl(times, values)


def prbs_deck():
    """All three pairs switching PRBS7 for 40 ns, stepped as the lane."""
    text = "Channel alone under PRBS7, CPU cost\n"
    text += f".include {NETLIST}\n\n" + instance() + terminations(PORTS[:6])
    count = int(PRBS_STOP / PRBS_UI)
    for pair, state in zip(((1, 2), (3, 4), (5, 6)), (0x35, 0x7F, 0x4B)):
        bits = prbs7(count, state)
        high, low = PRBS_CM + PRBS_SWING, PRBS_CM - PRBS_SWING
        text += f"Vs{pair[0]} s{pair[0]} 0 {prbs_wave(bits, high, low, 100e-12, 20e-12)}\n"
        text += f"Vs{pair[1]} s{pair[1]} 0 {prbs_wave(bits, low, high, 100e-12, 20e-12)}\n"
    text += ".save v(vp_fe) v(vn_fe)\n"
    text += f"\n.control\ntran 0.5p {PRBS_STOP * 1e9:g}n 0 1p\n"
    text += "let last = time[length(time)-1]\n"
    text += end_marker(f"last ge {PRBS_STOP * 0.999e9:g}n") + ".endc\n.end\n"
    return text


def run(folder, name, text):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    return run_ngspice(deck, folder / f"{name}.log")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def sparameters(folder):
    run(folder, "sparams", sparam_deck(folder))
    tables = [read_ac(folder / f"ac_port{k + 1}.txt") for k in range(len(PORTS))]
    frequency = tables[0].frequency
    for table in tables[1:]:
        if len(table.frequency) != len(frequency) or np.any(table.frequency != frequency):
            raise SParamError(f"{table.path}: frequency grid differs from the first port's")
    voltages = np.stack([np.stack([table[f"v({port})"] for port in PORTS], axis=1)
                         for table in tables], axis=2)
    sources = np.zeros_like(voltages)
    sources[:, np.arange(len(PORTS)), np.arange(len(PORTS))] = 2.0
    return frequency, mixed_mode(s_matrix(voltages, sources), PAIRS)


def resistance(folder):
    text = run(folder, "resistance", resistance_deck())
    for line in text.splitlines():
        if line.startswith("RCH "):
            return float(line.split()[1])
    raise SParamError(f"{folder / 'resistance.log'}: no RCH line")


def pulse_check(folder):
    run(folder, "pulse", pulse_deck(folder))
    waves = read_wrdata(folder / "pulse_tran.txt", PULSE_STOP)
    measured = waves["v(vp_fe)"] - waves["v(vn_fe)"]
    table = read_ac(folder / "pulse_ac.txt")

    # far-end volts per volt of differential EMF
    transfer = (table["v(vp_fe)"] - table["v(vn_fe)"]) / PULSE_EMF
    reference = pulse_response(table.frequency, transfer, waves.time, PULSE_EMF,
                               PULSE_WIDTH, PULSE_EDGE, PULSE_START)
    return waves.time, measured, reference


def prbs_cost(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(folder, "prbs", prbs_deck())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, frequency, dd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = (frequency >= PLOT_BAND[0] * 0.999) & (frequency <= PLOT_BAND[1] * 1.001)
    curves = [
        ("SDD21, victim",        dd[:, VICTIM_FE, VICTIM_NE], "tab:blue",   "-",  (8, 6)),
        ("FEXT from left pair",  dd[:, VICTIM_FE, LEFT_NE],   "tab:red",    "-",  (8, 6)),
        ("FEXT from right pair", dd[:, VICTIM_FE, RIGHT_NE],  "tab:orange", "--", (8, -14)),
    ]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, curve, colour, style, offset in curves:
        axes.semilogx(frequency[band] / 1e9, db(curve[band]), style, color=colour, label=label)
        point = db(value_at(frequency, curve, F_CHECK))
        axes.plot(F_CHECK / 1e9, point, "o", color=colour)
        axes.annotate(f"{point:.2f} dB", (F_CHECK / 1e9, point), textcoords="offset points",
                      xytext=offset, fontsize=9, color=colour)
    axes.axvline(F_CHECK / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(PLOT_BAND[0] / 1e9, PLOT_BAND[1] / 1e9)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("Channel model (15 mm), ngspice .ac with 50 ohm ports")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def judge(figures):
    faults = []
    for name, (low, high) in LIMITS.items():
        number = figures[name]
        if (low is not None and number < low) or (high is not None and number > high):
            faults.append(f"{name} = {number:.4g} is outside {low} to {high}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel model in ngspice and check it.")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "channel",
                        help="run folder for decks, logs and tables")
    parser.add_argument("--plot", type=Path, help="write the loss and crosstalk PNG here")
    parser.add_argument("--prbs", action="store_true",
                        help="also time a 40 ns PRBS7 transient of the channel alone")
    args = parser.parse_args(argv)

    if "SPICE_USERINIT_DIR" not in os.environ and (ROOT / "build" / "spiceinit" / ".spiceinit").is_file():
        os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "spiceinit")
    folder = args.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not NETLIST.is_file():
            raise SParamError(f"{NETLIST}: no channel model (run channel/build_channel.py)")
        frequency, mixed = sparameters(folder)
        dd = mixed["dd"]
        band = (frequency >= PLOT_BAND[0] * 0.999) & (frequency <= PLOT_BAND[1] * 1.001)
        sdd11 = value_at(frequency, dd[:, VICTIM_NE, VICTIM_NE], F_CHECK)
        figures = {
            "sdd21_4g_db":       db(value_at(frequency, dd[:, VICTIM_FE, VICTIM_NE], F_CHECK)),
            "fext_left_4g_db":   db(value_at(frequency, dd[:, VICTIM_FE, LEFT_NE], F_CHECK)),
            "fext_right_4g_db":  db(value_at(frequency, dd[:, VICTIM_FE, RIGHT_NE], F_CHECK)),
            "sdd11_4g_db":       db(sdd11),
            "sdd11_max_db":      np.max(db(dd[band, VICTIM_NE, VICTIM_NE])),
            "zin_diff_4g_ohm":   abs(100 * (1 + sdd11) / (1 - sdd11)),
            "r_ch_ohm":          resistance(folder),
        }
        _, measured, reference = pulse_check(folder)
        figures["pulse_peak_mv"] = 1e3 * np.max(np.abs(reference))
        figures["pulse_error"] = peak_error(measured, reference)
        if args.prbs:
            figures["prbs_cpu_s"] = prbs_cost(folder)
        if args.plot:
            args.plot.parent.mkdir(parents=True, exist_ok=True)
            plot(args.plot, frequency, dd)
    except (SParamError, WaveError, OSError) as error:
        print(f"check_channel: {error}", file=sys.stderr)
        return 1

    for name, number in figures.items():
        print(f"{name} = {float(number):.4f}")
    sys.stdout.flush()
    faults = judge(figures)
    for fault in faults:
        print(f"check_channel: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
