import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fastpole import measure, post  # noqa: E402


def protocol_plot(folder, picture):
    vdig = post.parameter(post.deck_parameters(folder), "vdig")
    run = post.protocol_figures(folder, vdig)
    t, vout = run["table"]["time"], run["table"]["v(out)"]
    start, end, baseline = run["start"], run["end"], run["baseline"]
    horizon = post.parameter(run["params"], "horizon")
    tolerance = post.parameter(run["params"], "tolerance")

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    axes[0].plot((t - end) * 1e6, vout, linewidth=0.5, color="tab:gray")
    axes[0].axvspan((start - end) * 1e6, 0, color="tab:red", alpha=0.15, label="pulse")
    axes[0].set_ylabel("out (V)")
    axes[0].legend(loc="upper right")
    axes[1].plot((run["ends"] - end) * 1e6, (run["means"] - baseline) * 1e3, color="tab:blue")
    axes[1].axhspan(-tolerance * 1e3, tolerance * 1e3, color="tab:green", alpha=0.15,
                    label=f"{tolerance * 1e3:g} mV of baseline")
    axes[1].axvline(450, color="tab:red", linestyle="--", linewidth=0.8, label="450 us")
    axes[1].axvline((run["close"] - end) * 1e6, color="tab:gray", linestyle=":", linewidth=0.8,
                    label="window closes")
    axes[1].set_ylim(-3 * tolerance * 1e3, 3 * tolerance * 1e3)
    axes[1].set_xlim((run["open"] - end) * 1e6 - 50, horizon * 1e6)
    axes[1].set_xlabel("time after the pulse (us)")
    axes[1].set_ylabel("period mean - baseline (mV)")
    axes[1].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m fastpole.plot RUN_FOLDER PICTURE", file=sys.stderr)
        return 2
    try:
        protocol_plot(Path(argv[1]), Path(argv[2]))
    except measure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
