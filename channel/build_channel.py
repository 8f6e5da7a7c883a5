#!/usr/bin/env python3
# ==============================================================================
# build_channel.py           Coupled RLGC channel model generator
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lobvane.sparams import db, mixed_mode  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
SCRIPT  = "channel/build_channel.py"

# ------------------------------------------------------------------------------
# Traces and materials
# ------------------------------------------------------------------------------
# Six fine-line traces on one pitch, on the top build-up layer over a ground
# plane and under solder resist. GAP, HEIGHT and SKIN_CORNER are fitted to the
# targets below (--fit prints them).

CONDUCTORS     = ("lp", "ln", "vp", "vn", "rp", "rn")
PAIRS          = ((0, 1), (2, 3), (4, 5))
VICTIM         = 1

LENGTH         = 15.0e-3       # m
WIDTH          = 8.0e-6        # m
THICKNESS      = 10.0e-6       # m
GAP            = 9.84e-6       # m, edge to edge, every two neighbours
HEIGHT         = 9.17e-6       # m, equivalent height of the wire model
EPS_GROUND     = 3.1           # trace to plane, build-up film
EPS_MUTUAL     = 2.9           # trace to trace, film and solder resist
LOSS_TANGENT   = 0.02
RESISTIVITY    = 1.72e-8       # ohm m, copper at 20 C
SKIN_CORNER    = 11.67e6       # Hz

# L and C come from round wires of the trace's geometric mean radius over the
# plane. HEIGHT is that model's height, not the drawn dielectric thickness,
# which a thin-wire model cannot give for a trace this close to its plane.
#
# R at 4 GHz is 13 times R at DC. The current crowds onto the face over the
# plane and into the plane itself, and the foil is rough.

MU0            = 4e-7 * math.pi
EPS0           = 8.8541878128e-12

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

# Ten sections a wavelength at 16 GHz keep SDD21 within 0.02 dB and 0.2 degrees
# of a 256-section ladder at 4 GHz (0.4 dB and 8 degrees at 16 GHz). Twenty
# cost 2.6 times the transient time in the channel's own PRBS deck.
F_MAX            = 16e9        # shortest wavelength resolved
SEGMENTS_WAVE    = 10          # sections per wavelength at F_MAX
SKIN_RUNGS       = 5
SKIN_SPAN        = 2600        # rungs fitted up to 2600 skin corners
DIELECTRIC_POLES = (1e9, 15e9)
DIELECTRIC_BAND  = (1e9, 20e9) # flat loss tangent fitted here

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
# Zdiff is the magnitude of the lossy characteristic impedance at F_FIT, which
# is what SDD11 sees there. The lossless value is about 80 ohm, because the
# skin effect's internal inductance raises the impedance of so narrow a trace.

F_FIT          = 4e9
SDD21_DB       = -4.0
FEXT_DB        = -30.0
ZDIFF          = 100.0
REFERENCE      = 50.0

# victim per mm, recomputed by --check
PER_MM = {
    "r_dc_ohm":       0.2150,
    "r_4g_ohm":       2.785,
    "l_self_nh":      0.3034,
    "c_ground_pf":    0.06660,
    "c_pair_pf":      0.02567,
    "c_neighbour_pf": 0.02569,
    "g_4g_us":        53.72,
    "delay_ps":       7.302,
}


# ------------------------------------------------------------------------------
# Skin-effect and dielectric rungs
# ------------------------------------------------------------------------------

def skin_fit():
    """Foster R-L rungs for Z = R_dc sqrt(1 + j f/f_skin), normalised.

    Returns corners p_k (in skin corners) and resistances r_k (in R_dc), so
    Z/R_dc = 1 + sum r_k jx / (p_k + jx) with x = f/f_skin.
    """
    x = np.logspace(-2, math.log10(SKIN_SPAN), 300)
    target = np.sqrt(1 + 1j * x)
    weight = 1 / np.abs(target)

    def solve(log_corner):
        corner = 10.0 ** log_corner
        basis = (1j * x[:, None]) / (corner[None, :] + 1j * x[:, None])
        system = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
        wanted = np.concatenate([(target - 1).real * weight, (target - 1).imag * weight])
        ratio, _ = nnls(system, wanted)
        misfit = (1 + basis @ ratio - target) * weight
        return corner, ratio, np.concatenate([misfit.real, misfit.imag])

    start = np.linspace(0.3, math.log10(SKIN_SPAN) + 0.3, SKIN_RUNGS)
    best = least_squares(lambda log_corner: solve(log_corner)[2], start)
    corner, ratio, _ = solve(best.x)
    return corner, ratio


def dielectric_fit():
    """Series R-C rungs for a flat loss tangent, as fractions of a capacitance.

    Returns (c_inf, c_k, tau_k) with C(w) = C (c_inf + sum c_k / (1 + j w tau_k))
    and Re C(F_FIT) = C.
    """
    tau = 1 / (2 * math.pi * np.array(DIELECTRIC_POLES))
    frequency = np.logspace(math.log10(DIELECTRIC_BAND[0]), math.log10(DIELECTRIC_BAND[1]), 300)
    basis = 1 / (1 + 2j * math.pi * frequency[:, None] * tau[None, :])
    fraction, _ = nnls(-basis.imag, np.full(len(frequency), LOSS_TANGENT))
    c_inf = 1 - np.sum(fraction / (1 + (2 * math.pi * F_FIT * tau) ** 2))
    return c_inf, fraction, tau


SKIN = skin_fit()
DIELECTRIC = dielectric_fit()


def skin_impedance(frequency, skin_corner):
    corner, ratio = SKIN
    jx = 1j * np.asarray(frequency)[..., None] / skin_corner
    return dc_resistance() * (1 + np.sum(ratio * jx / (corner + jx), axis=-1))


def dielectric_factor(frequency):
    c_inf, fraction, tau = DIELECTRIC
    omega = 2 * math.pi * np.asarray(frequency)[..., None]
    return c_inf + np.sum(fraction / (1 + 1j * omega * tau), axis=-1)


# ------------------------------------------------------------------------------
# Per-unit-length matrices
# ------------------------------------------------------------------------------

def dc_resistance():
    return RESISTIVITY / (WIDTH * THICKNESS)


def centres(gap):
    pitch = WIDTH + gap
    return pitch * (np.arange(len(CONDUCTORS)) - (len(CONDUCTORS) - 1) / 2)


def inductance(height, gap):
    """External inductance per metre, images in a perfect plane."""
    radius = 0.2235 * (WIDTH + THICKNESS)
    x = centres(gap)
    distance = np.abs(x[:, None] - x[None, :])
    np.fill_diagonal(distance, 1.0)
    matrix = MU0 / (4 * math.pi) * np.log(1 + (2 * height / distance) ** 2)
    np.fill_diagonal(matrix, MU0 / (2 * math.pi) * math.log(2 * height / radius))
    return matrix


def capacitance(height, gap):
    """Capacitance per metre at F_FIT as (ground vector, mutual matrix).

    The air capacitance follows from L, and its ground and mutual parts take
    their own permittivity.
    """
    air = MU0 * EPS0 * np.linalg.inv(inductance(height, gap))
    ground = EPS_GROUND * air.sum(axis=1)
    mutual = -EPS_MUTUAL * air
    np.fill_diagonal(mutual, 0.0)
    return ground, mutual


def nearest(matrix):
    index = np.arange(len(CONDUCTORS))
    return np.where(np.abs(index[:, None] - index[None, :]) == 1, matrix, 0.0)


def maxwell(ground, mutual):
    return np.diag(ground + mutual.sum(axis=1)) - mutual


def per_metre(frequency, height, gap, skin_corner):
    """Series impedance and shunt admittance matrices per metre.

    Only the nearest-neighbour and ground capacitances carry dielectric rungs,
    as in the netlist.
    """
    count = len(CONDUCTORS)
    omega = 2 * math.pi * frequency
    ground, mutual = capacitance(height, gap)
    lossy = maxwell(ground, nearest(mutual))
    plain = maxwell(np.zeros(count), mutual - nearest(mutual))
    series = (skin_impedance(frequency, skin_corner) * np.eye(count)
              + 1j * omega * inductance(height, gap))
    shunt = 1j * omega * (dielectric_factor(frequency) * lossy + plain)
    return series, shunt


# ------------------------------------------------------------------------------
# Ladder response
# ------------------------------------------------------------------------------

def segment_count(height, gap, skin_corner):
    """Sections for SEGMENTS_WAVE per wavelength of the slowest mode at F_MAX."""
    series, shunt = per_metre(F_MAX, height, gap, skin_corner)
    phase = np.sqrt(np.linalg.eigvals(series @ shunt)).imag.max()
    return math.ceil(SEGMENTS_WAVE * LENGTH * phase / (2 * math.pi))


def ladder_s(frequency, height, gap, skin_corner):
    """12-port S of the pi-section ladder, near end 0-5 then far end 6-11.

    This is the netlist's own circuit, so ngspice and this function differ
    only by the rounding of printed values.
    """
    segments = segment_count(height, gap, skin_corner)
    count = len(CONDUCTORS)
    identity = np.eye(count)
    unit = np.eye(2 * count)
    result = []
    for f in np.atleast_1d(frequency):
        series, shunt = (matrix * LENGTH / segments
                         for matrix in per_metre(f, height, gap, skin_corner))
        half = shunt / 2
        section = np.block([[identity + series @ half, series],
                            [shunt + half @ series @ half, identity + half @ series]])
        chain = np.linalg.matrix_power(section, segments)

        # chain to admittance to S
        a, b = chain[:count, :count], chain[:count, count:]
        c, d = chain[count:, :count], chain[count:, count:]
        b_inverse = np.linalg.inv(b)
        admittance = np.block([[d @ b_inverse, c - d @ b_inverse @ a],
                               [-b_inverse, b_inverse @ a]])
        result.append((unit - REFERENCE * admittance) @ np.linalg.inv(unit + REFERENCE * admittance))
    return np.array(result)


def port_pairs():
    """Near-end pairs 0-2, then far-end pairs 3-5."""
    count = len(CONDUCTORS)
    return list(PAIRS) + [(p + count, n + count) for p, n in PAIRS]


def differential_impedance(frequency, height, gap, skin_corner):
    """|Zc| of the victim pair, Zc = (ZY)^-1/2 Z of the lossy line."""
    series, shunt = per_metre(frequency, height, gap, skin_corner)
    values, vectors = np.linalg.eig(series @ shunt)
    root = vectors @ np.diag(np.sqrt(values)) @ np.linalg.inv(vectors)
    characteristic = np.linalg.inv(root) @ series
    p, n = PAIRS[VICTIM]
    return abs(characteristic[p, p] + characteristic[n, n] - 2 * characteristic[p, n])


def figures(height=HEIGHT, gap=GAP, skin_corner=SKIN_CORNER):
    mixed = mixed_mode(ladder_s(F_FIT, height, gap, skin_corner), port_pairs())["dd"][0]
    far = len(PAIRS) + VICTIM
    return {
        "sdd21_db":      float(db(mixed[far, VICTIM])),
        "fext_left_db":  float(db(mixed[far, 0])),
        "fext_right_db": float(db(mixed[far, 2])),
        "sdd11_db":      float(db(mixed[VICTIM, VICTIM])),
        "zdiff_ohm":     float(differential_impedance(F_FIT, height, gap, skin_corner)),
        "r_ch_ohm":      2 * dc_resistance() * LENGTH,
        "segments":      segment_count(height, gap, skin_corner),
    }


def per_mm(height=HEIGHT, gap=GAP, skin_corner=SKIN_CORNER):
    ground, mutual = capacitance(height, gap)
    lossy = maxwell(ground, nearest(mutual))
    p, n = PAIRS[VICTIM]

    # mode closest to the victim's differential voltage
    series, shunt = per_metre(F_FIT, height, gap, skin_corner)
    values, vectors = np.linalg.eig(series @ shunt)
    differential = np.zeros(len(CONDUCTORS))
    differential[[p, n]] = 1, -1
    mode = np.argmax(np.abs(differential @ vectors) / np.linalg.norm(vectors, axis=0))
    phase = np.sqrt(values[mode]).imag

    conductance = -2 * math.pi * F_FIT * dielectric_factor(F_FIT).imag * lossy[p, p]
    return {
        "r_dc_ohm":       dc_resistance() * 1e-3,
        "r_4g_ohm":       float(skin_impedance(F_FIT, skin_corner).real) * 1e-3,
        "l_self_nh":      inductance(height, gap)[p, p] * 1e6,
        "c_ground_pf":    ground[p] * 1e9,
        "c_pair_pf":      mutual[p, n] * 1e9,
        "c_neighbour_pf": mutual[p, p - 1] * 1e9,
        "g_4g_us":        float(conductance) * 1e3,
        "delay_ps":       phase / (2 * math.pi * F_FIT) * 1e9,
    }


def fit():
    """Gap, height and skin corner that meet the three targets at F_FIT."""
    def misfit(values):
        gap, height, corner = values[0] * 1e-6, values[1] * 1e-6, values[2] * 1e6
        result = figures(height, gap, corner)
        return [result["zdiff_ohm"] - ZDIFF,
                result["fext_left_db"] - FEXT_DB,
                result["sdd21_db"] - SDD21_DB]

    best = least_squares(misfit, [GAP * 1e6, HEIGHT * 1e6, SKIN_CORNER * 1e-6],
                         bounds=([2, 5, 1], [60, 60, 500]), xtol=1e-10)
    return best.x[0] * 1e-6, best.x[1] * 1e-6, best.x[2] * 1e6


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(number):
    return f"{number:.6g}"


def row(*fields, widths=(12, 10, 10)):
    cells = [str(field).ljust(width) for field, width in zip(fields, widths)]
    cells += [str(field) for field in fields[len(widths):]]
    return "  ".join(cells).rstrip() + "\n"


def series_cell(segment_length, height, gap, skin_corner):
    """One section's series branch: R_dc, external L, skin rungs, K."""
    corner, ratio = SKIN
    external = inductance(height, gap) * segment_length
    resistance = dc_resistance() * segment_length
    ends = [f"a_{name}" for name in CONDUCTORS] + [f"b_{name}" for name in CONDUCTORS]
    text = f".subckt channel_series {' '.join(ends)}\n"

    for i, name in enumerate(CONDUCTORS):
        nodes = [f"a_{name}"] + [f"{name}_{k}" for k in range(1, SKIN_RUNGS + 2)] + [f"b_{name}"]
        text += f"\n* {name}\n"
        text += row(f"R{name}", nodes[0], nodes[1], value(resistance))
        text += row(f"L{name}", nodes[1], nodes[2], value(external[i, i]))
        for k in range(SKIN_RUNGS):
            rung_resistance = resistance * ratio[k]
            rung_inductance = rung_resistance / (2 * math.pi * skin_corner * corner[k])
            text += row(f"R{name}_s{k + 1}", nodes[k + 2], nodes[k + 3], value(rung_resistance))
            text += row(f"L{name}_s{k + 1}", nodes[k + 2], nodes[k + 3], value(rung_inductance))

    # K couples only the external inductance. The skin rungs are each trace's
    # own, so the model has no mutual resistance, and that loss imbalance
    # between modes gives most of the far-end crosstalk.
    text += "\n* mutual inductance\n"
    for i in range(len(CONDUCTORS)):
        for j in range(i + 1, len(CONDUCTORS)):
            coupling = external[i, j] / math.sqrt(external[i, i] * external[j, j])
            text += row(f"K{CONDUCTORS[i]}_{CONDUCTORS[j]}", f"L{CONDUCTORS[i]}",
                        f"L{CONDUCTORS[j]}", f"{coupling:.6f}")
    return text + ".ends channel_series\n"


def shunt_cell(segment_length, height, gap):
    """Shunt branch at one node, scaled by share (1/2 at the two ends)."""
    c_inf, fraction, tau = DIELECTRIC
    ground, mutual = capacitance(height, gap)
    text = f".subckt channel_shunt {' '.join(CONDUCTORS)} vss share=1\n"

    def branch(label, plus, minus, capacity):
        lines = row(f"C{label}", plus, minus, f"{{share*{value(capacity * c_inf)}}}")
        for k in range(len(tau)):
            node = f"{label}_d{k + 1}"
            rung_capacity = capacity * fraction[k]
            lines += row(f"R{label}_d{k + 1}", plus, node, f"{{{value(tau[k] / rung_capacity)}/share}}")
            lines += row(f"C{label}_d{k + 1}", node, minus, f"{{share*{value(rung_capacity)}}}")
        return lines

    text += "\n* to ground\n"
    for i, name in enumerate(CONDUCTORS):
        text += branch(name, name, "vss", ground[i] * segment_length)

    text += "\n* between neighbours\n"
    for i in range(len(CONDUCTORS) - 1):
        label = f"{CONDUCTORS[i]}_{CONDUCTORS[i + 1]}"
        text += branch(label, CONDUCTORS[i], CONDUCTORS[i + 1], mutual[i, i + 1] * segment_length)

    # Farther traces couple through plain capacitors. Their share of the
    # dielectric loss is negligible, and each rung would add a node to every
    # transient step of the lane.
    text += "\n* between farther traces\n"
    for i in range(len(CONDUCTORS)):
        for j in range(i + 2, len(CONDUCTORS)):
            text += row(f"C{CONDUCTORS[i]}_{CONDUCTORS[j]}", CONDUCTORS[i], CONDUCTORS[j],
                        f"{{share*{value(mutual[i, j] * segment_length)}}}")
    return text + ".ends channel_shunt\n"


def header(segments, result, values, height, gap, skin_corner):
    rule = "* " + "=" * 78 + "\n"
    text = rule + "* channel.sp                 Coupled RLGC model of six package traces\n" + rule
    text += f"* Generated by {SCRIPT}. Edit the generator and run it again.\n*\n"
    text += (f"* {LENGTH * 1e3:g} mm in {segments} pi-sections of {LENGTH / segments * 1e3:.4f} mm, "
             f"each with {SKIN_RUNGS} skin R-L rungs\n"
             f"* and {len(DIELECTRIC_POLES)} dielectric R-C rungs on every capacitance to ground or "
             "to a neighbour.\n* Victim values per mm:\n*\n")
    labels = {
        "r_dc_ohm":       "R at DC (ohm)",
        "r_4g_ohm":       "R at 4 GHz (ohm)",
        "l_self_nh":      "L, external (nH)",
        "c_ground_pf":    "C to ground (pF)",
        "c_pair_pf":      "C to own pair (pF)",
        "c_neighbour_pf": "C to neighbour pair (pF)",
        "g_4g_us":        "G at 4 GHz (uS)",
        "delay_ps":       "Differential delay at 4 GHz (ps)",
    }
    for key, label in labels.items():
        text += f"*   {label:<34} {values[key]:.4g}\n"
    impedances = [differential_impedance(f, height, gap, skin_corner) for f in (1e9, 4e9, 16e9)]
    text += ("*\n* At 4 GHz, 50 ohm ports: SDD21 "
             f"{result['sdd21_db']:.2f} dB, FEXT {result['fext_left_db']:.2f} dB (left) and "
             f"{result['fext_right_db']:.2f} dB (right),\n"
             f"* SDD11 {result['sdd11_db']:.1f} dB. Zdiff {impedances[0]:.0f}, {impedances[1]:.0f} "
             f"and {impedances[2]:.0f} ohm at 1, 4 and 16 GHz. R_ch {result['r_ch_ohm']:.2f} ohm.\n")
    return text


def netlist(height=HEIGHT, gap=GAP, skin_corner=SKIN_CORNER):
    segments = segment_count(height, gap, skin_corner)
    segment_length = LENGTH / segments
    text = header(segments, figures(height, gap, skin_corner), per_mm(height, gap, skin_corner),
                  height, gap, skin_corner)

    # top level
    near = [f"{name}_ne" for name in CONDUCTORS]
    far = [f"{name}_fe" for name in CONDUCTORS]
    text += f"\n.subckt channel {' '.join(near)} {' '.join(far)} vss\n\n"
    previous = near
    text += row("Xs0", " ".join(previous + ["vss"]), "channel_shunt share=0.5", widths=(6, 72))
    for k in range(1, segments + 1):
        nodes = far if k == segments else [f"{name}{k}" for name in CONDUCTORS]
        share = "0.5" if k == segments else "1"
        text += row(f"Xl{k}", " ".join(previous + nodes), "channel_series", widths=(6, 72))
        text += row(f"Xs{k}", " ".join(nodes + ["vss"]), f"channel_shunt share={share}", widths=(6, 72))
        previous = nodes
    text += ".ends channel\n\n"

    text += series_cell(segment_length, height, gap, skin_corner) + "\n"
    text += shunt_cell(segment_length, height, gap)
    return text


def element_count(text):
    """Elements of the flattened channel."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"elements": 0, "children": []}
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0] in "xX":
            cells[current]["children"].append(next(w for w in words if w.startswith("channel_")))
        elif current:
            cells[current]["elements"] += 1

    def total(name):
        return cells[name]["elements"] + sum(total(child) for child in cells[name]["children"])
    return total("channel")


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def same_netlist(text, other, tolerance=1e-4):
    """Equal but for the last printed digit of numbers.

    The rung fits are least-squares solutions, which may move in the sixth
    digit with another numpy or scipy.
    """
    words, other_words = NUMBER.split(text), NUMBER.split(other)
    numbers, other_numbers = NUMBER.findall(text), NUMBER.findall(other)
    if words != other_words or len(numbers) != len(other_numbers):
        return False
    return all(abs(float(a) - float(b)) <= tolerance * max(abs(float(a)), abs(float(b)))
               for a, b in zip(numbers, other_numbers))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(text, result, values):
    faults = []
    if not NETLIST.is_file():
        faults.append(f"{NETLIST} is missing (run {SCRIPT})")
    elif not same_netlist(NETLIST.read_text(), text):
        faults.append(f"{NETLIST} differs from the generator's output (run {SCRIPT})")
    for key, stated in PER_MM.items():
        if abs(values[key] - stated) > 2e-3 * abs(stated):
            faults.append(f"per-mm {key} is {values[key]:.4g}, PER_MM states {stated}")
    if F_MAX * 1.25 / SKIN_CORNER > SKIN_SPAN:
        faults.append(f"SKIN_SPAN {SKIN_SPAN} does not reach 1.25 F_MAX")
    limits = {
        "sdd21_db":      (SDD21_DB - 0.05, SDD21_DB + 0.05),
        "fext_left_db":  (FEXT_DB - 0.2, FEXT_DB + 0.2),
        "fext_right_db": (FEXT_DB - 0.2, FEXT_DB + 0.2),
        "zdiff_ohm":     (ZDIFF - 1.0, ZDIFF + 1.0),
        "r_ch_ohm":      (0.0, 12.0),
    }
    for key, (low, high) in limits.items():
        if not low <= result[key] <= high:
            faults.append(f"{key} = {result[key]:.3f} is outside {low} to {high}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write channel/channel.sp from the trace model.")
    parser.add_argument("--check", action="store_true",
                        help="write nothing; fail unless channel.sp, PER_MM and the targets agree")
    parser.add_argument("--fit", action="store_true",
                        help="print GAP, HEIGHT and SKIN_CORNER solved for the targets")
    args = parser.parse_args(argv)

    if args.fit:
        gap, height, corner = fit()
        print(f"GAP            = {gap * 1e6:.2f}e-6")
        print(f"HEIGHT         = {height * 1e6:.2f}e-6")
        print(f"SKIN_CORNER    = {corner * 1e-6:.2f}e6")
        return 0

    text = netlist()
    result = figures()
    values = per_mm()
    if not args.check:
        NETLIST.write_text(text)

    for key, number in result.items():
        print(f"{key} = {number:.4f}" if isinstance(number, float) else f"{key} = {number}")
    print(f"elements = {element_count(text)}")
    for key, number in values.items():
        print(f"per_mm_{key} = {number:.4g}")

    faults = check(text, result, values) if args.check else []
    sys.stdout.flush()
    for fault in faults:
        print(f"build_channel: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
