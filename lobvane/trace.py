# ==============================================================================
# trace.py                   Training trace plot of the logic bench
# ==============================================================================

import argparse
import sys

import numpy as np


class TraceError(ValueError):
    pass


def read_trace(path):
    """Rows of time_ns, lane, deskew code, dcd and sequencer state."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            try:
                values = [float(fields[0])] + [int(each) for each in fields[1:]]
            except ValueError:
                raise TraceError(f"{path}, line {number}: not a number: {line}") from None
            if len(values) != 5:
                raise TraceError(f"{path}, line {number}: expected 5 fields, found {len(values)}")
            if not 0 <= values[1] < 16 or not 0 <= values[2] < 256 or not 0 <= values[3] < 16:
                raise TraceError(f"{path}, line {number}: lane, code or dcd out of range: {line}")
            rows.append(values)
    if not rows:
        raise TraceError(f"{path}: no trace rows")
    return np.array(rows)


def lane_steps(rows, lane, end_ns):
    """Time and deskew code of one lane as a step trace to end_ns."""
    own = rows[rows[:, 1] == lane]
    if own.size == 0:
        raise TraceError(f"lane {lane} has no trace rows")
    return np.append(own[:, 0], end_ns), np.append(own[:, 2], own[-1, 2])


def trained(rows, lane, ready_state):
    """Time and deskew code of one lane at every entry into the ready state."""
    own = rows[(rows[:, 1] == lane) & (rows[:, 4] == ready_state)]
    return own[:, 0], own[:, 2]


def plot(path, rows, title, ready_state):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    end_ns = rows[:, 0].max()
    figure, (codes, states) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for lane in (0, 1):
        time_ns, code = lane_steps(rows, lane, end_ns)
        codes.step(time_ns / 1e3, code, where="post", linewidth=0.5, color="0.75", zorder=1)
    for lane in range(15, -1, -1):
        time_ns, code = trained(rows, lane, ready_state)
        codes.plot(time_ns / 1e3, code, marker="o", markersize=2.5, linewidth=0.8, zorder=2,
                   color="black" if lane == 0 else "tab:blue", alpha=1.0 if lane == 0 else 0.45,
                   label="lane 0 at ready" if lane == 0 else ("lanes 1 to 15" if lane == 1 else None))
    codes.plot([], [], color="0.75", linewidth=0.5, label="sweeps of lanes 0 and 1")
    codes.set_ylabel("deskew code")
    codes.set_ylim(0, 255)
    codes.set_title(title, fontsize=9)
    codes.legend(fontsize=7, loc="upper right")
    codes.grid(alpha=0.3)
    states.step(rows[:, 0] / 1e3, rows[:, 4], where="post", linewidth=0.8, color="tab:red")
    states.set_ylabel("state")
    states.set_xlabel("time (us)")
    states.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.trace",
                                     description="Deskew codes and sequencer state of a logic bench trace.")
    parser.add_argument("trace")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--title", default="logic bench training trace")
    parser.add_argument("--ready-state", type=int, required=True,
                        help="SEQ_READY of rtl/lobvane_regs_pkg.sv")
    args = parser.parse_args(argv)
    try:
        rows = read_trace(args.trace)
        plot(args.plot, rows, args.title, args.ready_state)
    except (TraceError, OSError) as error:
        print(f"trace: {error}", file=sys.stderr)
        return 1
    print(f"trace_rows = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
