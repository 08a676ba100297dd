"""Datasheet plots from the recorded tables in doc/data."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONVERSION_RATE = 4e6 / 2104
SIZE = (6.4, 3.4)


def table(path):
    """A recorded CSV table; its leading comment line says which run made it."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return np.genfromtxt(lines, delimiter=",", names=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def transfer(data, out):
    figure, axis = plt.subplots(figsize=SIZE)
    model = table(data / "transfer_tt.csv")
    axis.step(model["iin_a"] * 1e9, model["code"], where="post", label="model, tt")
    points = table(data / "transistor_codes.csv")
    axis.plot(points["iin_na"], points["code"], "o", label="extracted core, tt")
    axis.set_xlabel("input current (nA)")
    axis.set_ylabel("code")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "transfer.png")


def linearity(data, out):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        record = table(data / f"linearity_{corner}.csv")
        dnl_axis.plot(record["transition"], record["dnl_lsb"], lw=0.8, label=corner)
        inl_axis.plot(record["transition"], record["inl_lsb"], lw=0.8, label=corner)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    for axis in (dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    dnl_axis.legend(ncol=3, fontsize=8)
    save(figure, out / "linearity.png")


def spectrum(data, out):
    figure, axis = plt.subplots(figsize=SIZE)
    record = table(data / "spectrum_tt.csv")
    length = 2 * (len(record) - 1)
    axis.plot(record["bin"] * CONVERSION_RATE / length, record["dbc"], lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-120, 5)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png")


def trim(data, out):
    record = table(data / "trim_search.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    samples = record["sample"]
    axis.plot(samples, record["mid_code_na"], "o", label="mid code (8)")
    axis.plot(samples, record["best_code_na"], "s", label="best trim code")
    axis.axhline(0, color="k", lw=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("Iup - Idn (nA)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out / "trim.png")


def trial_timing(data, out):
    record = table(data / "trial_trace.csv")
    signals = ["rst_int", "buf_en", "cmp_en", "az", "up", "dn", "latch"]
    figure, axes = plt.subplots(len(signals), 1, figsize=(6.4, 3.8), sharex=True)
    for axis, name in zip(axes, signals):
        axis.step(record["clock"], record[name], where="post", lw=0.9)
        axis.set_ylim(-0.2, 1.3)
        axis.set_yticks([])
        axis.set_ylabel(name.upper(), rotation=0, ha="right", va="center", fontsize=8)
        for side in ("top", "right"):
            axis.spines[side].set_visible(False)
    axes[-1].set_xlabel("clock in trial")
    save(figure, out / "trial_timing.png")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: plots DATA_FOLDER IMAGE_FOLDER", file=sys.stderr)
        return 2
    data, out = Path(arguments[0]), Path(arguments[1])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (transfer, linearity, spectrum, trim, trial_timing):
        plot(data, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
