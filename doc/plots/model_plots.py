"""Model DNL, INL and spectrum plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PLOTS = Path(__file__).resolve().parent
sys.path.insert(0, str(PLOTS.parent.parent))

from urbis import model  # noqa: E402


def plot_dnl_inl(run, label, path):
    """DNL and INL of the 95th-percentile instances."""
    worst_dnl = model.worst(run.dnl)
    worst_inl = model.worst(run.inl)
    dnl_row = model.percentile_instance(worst_dnl, model.DNL_PERCENT)
    inl_row = model.percentile_instance(worst_inl, model.DNL_PERCENT)
    codes = np.arange(1, model.CODES - 1)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.bar(codes, run.dnl[dnl_row], width=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{label}: instance {dnl_row}, worst DNL {worst_dnl[dnl_row]:.3f} LSB",
                    fontsize=9)
    lower.plot(codes, run.inl[inl_row], marker=".")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_title(f"instance {inl_row}, worst INL {worst_inl[inl_row]:.3f} LSB "
                    "(end points at transitions 1 and 63)", fontsize=9)
    for axis in (upper, lower):
        axis.axhline(0, color="k", linewidth=0.5)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model, {model.DNL_PERCENT}th-percentile instances of {run.dnl.shape[0]}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_spectrum(run, label, path):
    """Spectrum of the 5th-percentile SNDR instance."""
    row = model.percentile_instance(run.sndr_db, model.SNDR_PERCENT)
    spectrum = model.spectrum_dbfs(run.sine_codes[row])
    frequency = np.arange(spectrum.size) / model.SINE_SAMPLES * model.SAMPLE_RATE / 1e6

    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency[1:], spectrum[1:], linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{label}: instance {row}, SNDR {run.sndr_db[row]:.2f} dB "
                   f"({model.SNDR_PERCENT}th percentile)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the model's DNL, INL and spectrum.")
    parser.add_argument("parameters", help="parameter JSON of one corner")
    parser.add_argument("label", help="run label for the titles")
    parser.add_argument("--out", default=str(PLOTS), help="folder for the PNGs")
    arguments = parser.parse_args()

    # run the Monte Carlo
    parameters = model.load_parameters(arguments.parameters)
    print(f"running the model on {arguments.parameters}")
    run = model.monte_carlo(parameters, report=lambda text: print(text, flush=True))
    for name, value in run.figures().items():
        print(f"{name} = {value:.3f}")

    # draw both plots
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_dnl_inl(run, arguments.label, out / "model_dnl_inl.png")
    print(f"wrote {out / 'model_dnl_inl.png'}")
    plot_spectrum(run, arguments.label, out / "model_spectrum.png")
    print(f"wrote {out / 'model_spectrum.png'}")


if __name__ == "__main__":
    main()
