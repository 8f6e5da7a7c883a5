# ==============================================================================
# energy.py                  Energy per bit from supply source currents
# ==============================================================================

import argparse
import sys

import numpy as np

from lobvane.waves import WaveError, figure_name, quantity, read_wrdata, spice_number

# A supply may return a little charge over a quiet window, so only a net
# return above this share of the total is taken as a swapped sign.
RETURN_TOLERANCE = 1e-3


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def window_integral(time, value, t0, t1):
    """Trapezoidal integral of value over [t0, t1], ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not t0 < t1:
        raise ValueError(f"window start {t0:g} s is not before its end {t1:g} s")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s is outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t0) & (time < t1)
    points = np.concatenate([[t0], time[inside], [t1]])
    samples = np.concatenate([[np.interp(t0, time, value)], value[inside],
                              [np.interp(t1, time, value)]])
    return np.trapezoid(samples, points)


def supply_energies(time, currents, voltages, t0, t1):
    """Energy each supply delivers over [t0, t1], J.

    currents are ngspice i(v) of the supply sources. ngspice counts current
    from the + node through the source to the - node, so a source that
    delivers power reads negative, and the delivered current is -i(v).
    voltages are numbers or waveforms, one for each current.
    """
    if len(currents) != len(voltages):
        raise ValueError(f"{len(currents)} supply currents but {len(voltages)} voltages")
    if not currents:
        raise ValueError("no supply current")
    energies = []
    for current, voltage in zip(currents, voltages):
        delivered = -np.asarray(current, dtype=float)
        power = np.asarray(voltage, dtype=float) * delivered
        energies.append(window_integral(time, np.broadcast_to(power, np.shape(time)), t0, t1))
    return np.array(energies)


def energy_per_bit_pj(time, currents, voltages, t0, t1, bits, names=None):
    """Delivered supply energy over [t0, t1] per bit, pJ/bit."""
    if bits <= 0:
        raise ValueError(f"bit count must be positive, got {bits}")
    energies = supply_energies(time, currents, voltages, t0, t1)
    total = energies.sum()
    names = names or [f"supply {k}" for k in range(len(energies))]

    # sign check
    if total <= 0:
        raise ValueError(f"the supplies absorb {-total:.4g} J net: supply current sign is swapped "
                         "(a delivering source reads negative i(v) in ngspice)")
    for name, energy in zip(names, energies):
        if energy < -RETURN_TOLERANCE * total:
            raise ValueError(f"{name} absorbs {-energy:.4g} J net: its current sign is swapped "
                             "(a delivering source reads negative i(v) in ngspice)")
    return total / bits * 1e12


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_supply(text):
    current, equals, voltage = text.rpartition("=")
    if not equals or not current or not voltage:
        raise argparse.ArgumentTypeError(f"supply '{text}' is not CURRENT=VOLTAGE, e.g. i(vdd)=0.7")
    return current, voltage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.energy",
                                     description="Energy per bit from supply currents in a wrdata table.")
    parser.add_argument("path")
    parser.add_argument("--stop",   type=quantity, required=True, help="expected stop time, s")
    parser.add_argument("--supply", type=parse_supply, action="append", required=True,
                        metavar="I=V", help="i(vsource)=volts or i(vsource)=v(node), repeated")
    parser.add_argument("--from",   dest="start", type=quantity, required=True, help="window start, s")
    parser.add_argument("--to",     dest="end", type=quantity, required=True, help="window end, s")
    parser.add_argument("--bits",   type=int, required=True, help="bits sent in the window")
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.path, args.stop)
        currents, voltages, names = [], [], []
        for current, voltage in args.supply:
            currents.append(waves[current])
            try:
                voltages.append(spice_number(voltage))
            except WaveError:
                voltages.append(waves[voltage])
            names.append(current)
        result = energy_per_bit_pj(waves.time, currents, voltages, args.start, args.end,
                                   args.bits, names)
        energies = supply_energies(waves.time, currents, voltages, args.start, args.end)
    except (ValueError, OSError) as error:
        print(f"lobvane.energy: {error}", file=sys.stderr)
        return 1

    duration = args.end - args.start
    print(f"energy_pj_bit = {result:.5g}")
    print(f"power_mw = {energies.sum() / duration * 1e3:.5g}")
    for name, energy in zip(names, energies):
        print(f"power_{figure_name(name)}_mw = {energy / duration * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
