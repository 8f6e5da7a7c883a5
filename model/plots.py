# ==============================================================================
# plots.py                   Margin and training figures
# ==============================================================================

import numpy as np


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_margin(path, state, code, dcd, drift, clock_shift, ui):
    """Estimated margin of bit 0 against deskew code, both slicers."""
    plt = _pyplot()
    codes = np.arange(state.c.deskew_delay_ps.size)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    margin = np.array([min(state.margins(each, dcd, drift, clock_shift)[:2]) for each in codes]) / ui
    axes.plot(codes, margin, color="tab:blue", linewidth=1.0, label="bit 0, both slicers")
    axes.axhline(0.15, color="tab:red", linewidth=0.8, linestyle="--", label="0.15 UI")
    axes.axvline(code, color="black", linewidth=0.8, label=f"trained code {code}")
    axes.set_ylim(max(margin.min(), -0.5), max(margin.max(), 0.2) + 0.05)
    axes.set_xlabel("deskew code")
    axes.set_ylabel("estimated margin (UI)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_training(path, temps_c, traces):
    """Deskew code of every bit through the temperature ramp."""
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    time_ms = temps_c - temps_c[0]
    for index, trace in traces.items():
        axes.step(time_ms, trace.codes, where="post", linewidth=0.8,
                  color="black" if index == 0 else "tab:blue", alpha=1.0 if index == 0 else 0.4)
    axes.set_xlabel("time in the -40 to 125 C ramp (ms)")
    axes.set_ylabel("deskew code")
    axes.set_ylim(0, 255)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
