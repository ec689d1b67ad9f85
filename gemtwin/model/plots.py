# ----------------------------------------------------------------------------
# plots.py : statistical eye and bathtub of the model
# ----------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gemtwin.model.pulses import UI  # noqa: E402


def worst_comparator(receiver, codes, ber):
    heights, _ = receiver.eye(codes, ber, detail=True)
    return int(np.argmin(heights))


def statistical_eye(receiver, codes, path, ber=1e-12, title=""):
    """Error-ratio contours against phase and level for the worst comparator."""
    comparator = worst_comparator(receiver, codes, ber)
    eye = receiver.statistical_eye(codes).jittered(float(receiver.tables["jitter_rms"]),
                                                   float(receiver.tables["duty_residue"]))
    # error ratio of a slicer at every level, a one or a zero equally likely
    ratio = 0.5 * (eye.below + eye.above)
    ratio = np.clip(ratio, 1e-30, 0.5)
    phase = receiver.comparator_phase(comparator, codes)
    figure, axes = plt.subplots(figsize=(4.8, 3.4), dpi=80)
    levels = [-30, -24, -18, -12, -9, -6, -3]
    shown = axes.contourf(eye.phases / UI, eye.levels * 1e3, np.log10(ratio).T,
                          levels=[-40] + levels + [0], cmap="viridis")
    axes.contour(eye.phases / UI, eye.levels * 1e3, np.log10(ratio).T,
                 levels=[np.log10(ber)], colors="white", linewidths=0.8)
    axes.axvline(phase / UI, color="tab:red", linewidth=0.8)
    axes.axhline(-receiver.offset(comparator, codes) * 1e3, color="tab:red", linewidth=0.6,
                 linestyle="--")
    axes.set_xlim(-0.75, 0.75)
    reach = float(np.max(np.abs(receiver.far.values))) * 0.8e3
    axes.set_ylim(-reach, reach)
    axes.set_xlabel("phase from far cursor peak (UI)")
    axes.set_ylabel("comparator input (mV)")
    axes.set_title(title, fontsize=9)
    bar = figure.colorbar(shown, ax=axes)
    bar.set_label("log10 error ratio", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bathtub(receiver, codes, path, ber=1e-12, title=""):
    """Error ratio against sampling phase at each comparator's own threshold."""
    eye = receiver.statistical_eye(codes).jittered(float(receiver.tables["jitter_rms"]),
                                                   float(receiver.tables["duty_residue"]))
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=80)
    for comparator in range(4):
        errors = np.clip(eye.error_ratio(-receiver.offset(comparator, codes)), 1e-30, 0.5)
        shift = receiver.comparator_phase(comparator, codes)
        axes.semilogy((eye.phases - shift) / UI, errors, linewidth=0.9,
                      label=f"comparator {comparator}")
    axes.axhline(ber, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("phase from sampling instant (UI)")
    axes.set_ylabel("error ratio")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
