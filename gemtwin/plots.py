# ----------------------------------------------------------------------------
# plots.py : eye and channel plots for the datasheet
# ----------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 62.5e-12


def eye(table, found, vdd, path, start, stop):
    """Inbound eye at the comparator inputs, folded on two UI around the sampling phase."""
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    time = time[keep]
    diff = (table["v(xlane.outp)"] - table["v(xlane.outn)"])[keep] * 1e3
    from gemtwin import timing
    edges = timing.crossings(table["time"], table["v(xlane.rck_0)"], vdd / 2, True, start, stop)
    sampling = (timing.phase(edges, UI) + found["aperture_ps"] * 1e-12) % UI
    grid = np.arange(time[0], time[-1], 0.5e-12)
    values = np.interp(grid, time, diff)
    folded = ((grid - sampling + UI) % (2 * UI)) - UI
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    order = np.argsort(grid)
    breaks = np.nonzero(np.diff(folded[order]) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(folded[order], breaks), np.split(values[order], breaks)):
        axes.plot(piece_time * 1e12, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0.0, color="tab:red", linewidth=0.8, label="sampling instant")
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # a 32-colour palette keeps the many antialiased traces small on disk
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)
