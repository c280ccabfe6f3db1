# ==============================================================================
# plots.py    linearity sweep record and its plots
# ==============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURE_SIZE = (6.0, 3.2)


def plot_corner(record, corner, folder):
    data = np.load(record)
    names = []

    # worst draw's DNL and INL
    figure, axes = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 2 * FIGURE_SIZE[1]), sharex=True)
    axes[0].plot(np.arange(1, 1 + data["dnl"].size), data["dnl"], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, 1 + data["inl"].size), data["inl"], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{corner}, worst of {data['dnl_worst'].size} draws")
    figure.tight_layout()
    names.append(f"linearity_{corner}.png")
    figure.savefig(folder / names[-1], dpi=80)
    plt.close(figure)

    # worst draw's spectrum
    codes = data["codes"].astype(float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(np.arange(spectrum.size) / codes.size, spectrum_db, linewidth=0.5)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dB from signal")
    axis.set_ylim(-140, 5)
    axis.set_title(f"{corner}, worst SNDR {np.min(data['sndr']):.2f} dB")
    figure.tight_layout()
    names.append(f"spectrum_{corner}.png")
    figure.savefig(folder / names[-1], dpi=80)
    plt.close(figure)

    # spread over the draws
    figure, axes = plt.subplots(1, 3, figsize=(2 * FIGURE_SIZE[0], FIGURE_SIZE[1]))
    for axis, key, label in zip(axes, ("dnl_worst", "inl_worst", "sndr"),
                                ("worst |DNL| (LSB)", "worst |INL| (LSB)", "SNDR (dB)")):
        axis.hist(data[key], bins=20)
        axis.set_xlabel(label)
    axes[0].set_ylabel("draws")
    figure.suptitle(corner)
    figure.tight_layout()
    names.append(f"draws_{corner}.png")
    figure.savefig(folder / names[-1], dpi=80)
    plt.close(figure)
    return names


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.plots OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1])
    runs = out / "spec" / "model"
    lines = ["# Model linearity sweep", ""]
    values = out / "spec" / "values.csv"
    if values.exists():
        lines += ["```", values.read_text().rstrip(), "```", ""]
    else:
        lines += ["No spec/values.csv: the sweep printed no figure.", ""]

    corners = sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []
    failed = 0
    for corner in corners:
        record = runs / corner / "model.npz"
        if not record.exists():
            lines.append(f"- {corner}: no model record; see {runs / corner}/command.log")
            failed += 1
            continue
        names = plot_corner(record, corner, out)
        lines.append(f"- {corner}: " + ", ".join(names))
    if not corners:
        lines.append("- no corner ran")
        failed += 1
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print((out / "summary.md").read_text(), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
