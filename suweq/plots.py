"""Figures for the documentation"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import channel  # noqa: E402


def loss_plot(path):
    """Insertion loss of both channels at full length, 10 MHz to 25 GHz."""
    frequency = np.linspace(10e6, 25e9, 1000)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)

    # Draw curves and 8 GHz targets
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        model = channel.channel(name)
        spec = model.spec
        loss = 20 * np.log10(np.abs(model.s21(frequency, "full")))
        axes.plot(frequency / 1e9, loss, color=colour, lw=1.4,
                  label=f"{name}: {spec.length:g} m, {spec.loss_db:g} dB target")
        axes.plot(channel.REFERENCE_FREQUENCY / 1e9, -spec.loss_db, "o", color=colour, ms=5,
                  mfc="none")
        if model.notch_frequency:
            axes.annotate(f"via stub notch {model.notch_frequency / 1e9:.1f} GHz",
                          (model.notch_frequency / 1e9, -52), xytext=(-6, 0),
                          textcoords="offset points", ha="right", va="center", fontsize=7,
                          color=colour)

    # Label axes
    axes.axvline(8, color="grey", lw=0.6, ls="--")
    axes.set_xlim(0, frequency[-1] / 1e9)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel insertion loss, one side in the odd mode (model)", fontsize=9)
    axes.grid(True, lw=0.3, alpha=0.6)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def eye_plot(path, halves, ui, corner):
    """Selected latch input of each half around its sampling edge, coloured by the bit sent."""
    figure, axes = plt.subplots(1, len(halves), figsize=(6, 2.8), dpi=100, sharey=True)
    for axis, (half, (windows, bits)) in zip(np.atleast_1d(axes), halves.items()):
        offsets = np.linspace(-ui / 2, ui / 2, windows.shape[1]) * 1e12
        for row, bit in zip(windows, bits):
            axis.plot(offsets, row * 1e3, color="tab:red" if bit else "tab:blue", lw=0.4, alpha=0.5)
        axis.axhline(0, color="black", lw=0.6)
        axis.axvline(0, color="grey", lw=0.6, ls="--")
        axis.set_title(f"{half} half", fontsize=8)
        axis.set_xlabel("time from sampling edge (ps)", fontsize=8)
        axis.grid(True, lw=0.3, alpha=0.6)
    np.atleast_1d(axes)[0].set_ylabel("latch input re threshold (mV)", fontsize=8)
    figure.suptitle(f"Lane eye at the selected latch input, {corner} (transistors, extracted front end)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def training_trace(path, trace, title):
    """The six DAC codes against time from reset, as the logic drove them."""
    from .decisions import SLICERS

    if not trace:
        raise ValueError("the training trace is empty")
    times = np.array([point[0] for point in trace])
    codes = np.array([point[1] for point in trace])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # Draw one line per slicer
    for index, name in enumerate(SLICERS):
        axes.step(times, codes[:, index], where="post", lw=1.0, label=name)

    # Label axes
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("DAC code")
    axes.set_ylim(-135, 135)
    axes.set_title(f"Training trace, {title}", fontsize=9)
    axes.grid(True, lw=0.3, alpha=0.6)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def bathtub_plot(path, phases, log_rates, ui, title):
    """Estimated bit-error rate against sampling phase, with the 1e-12 line."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(np.asarray(phases) / ui, log_rates, color="tab:red", lw=1.4)
    axes.axhline(-12, color="grey", lw=0.6, ls="--")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(max(-40, float(np.min(log_rates)) - 1), 0)
    axes.set_xlabel("sampling phase from the best peak-distortion phase (UI)")
    axes.set_ylabel("log10 BER (estimate)")
    axes.set_title(f"Bathtub, {title} (model)", fontsize=9)
    axes.grid(True, lw=0.3, alpha=0.6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
