"""Datasheet plots from the figures a sign-off run saved, copied into doc/data by `make datasheet-data`."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DATA = Path(__file__).resolve().parent / "data"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(RuntimeError):
    pass


def read(name):
    """Rows of a data file as dicts, and the run named on its first line."""
    path = DATA / name
    if not path.exists():
        raise PlotError(f"no {path}; run make datasheet-data first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise PlotError(f"{path} does not name its run on its first line")
    rows = list(csv.DictReader(line for line in lines[1:] if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows, lines[0][2:]


def column(rows, key, kind=float):
    try:
        return [kind(row[key]) for row in rows if row[key] != ""]
    except (KeyError, ValueError) as error:
        raise PlotError(f"column {key}: {error}") from None


def figure(title, source):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    axes.grid(True, color="0.9")
    return fig, axes


def save(fig, out, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / name)
    plt.close(fig)


# PLOTS

def tuning(out):
    sources = []
    fig, axes = figure("Free-running frequency over the trim code", "")
    for corner in CORNERS:
        rows, source = read(f"tuning_{corner}.csv")
        sources.append(source)
        codes = column(rows, "code", int)
        axes.plot(codes, column(rows, "f_ac_ghz"), color=COLOURS[corner], label=f"{corner}, .ac")
        measured = [row for row in rows if row["f_tran_ghz"]]
        axes.plot(column(measured, "code", int), column(measured, "f_tran_ghz"), "o", color=COLOURS[corner],
                  markersize=4, label=f"{corner}, transient")
    axes.axhspan(2.36, 2.484, color="0.85", label="LO band")
    axes.set_xlabel("code")
    axes.set_ylabel("GHz")
    axes.legend(fontsize=6, ncol=2)
    fig.texts[0].set_text(sources[0])
    save(fig, out, "tuning.png")


def lock_transient(out):
    rows, source = read("lock_trace_tt.csv")
    time = column(rows, "time_ns")
    phase = column(rows, "phase_deg")
    final = phase[-1]
    fig, axes = figure("Lock at 2.42 GHz, tt: I output per reference period", source)
    axes.plot(time, [value - final for value in phase], color="tab:blue")
    axes.set_xlabel("time from start (ns), enable at 5 ns")
    axes.set_ylabel("phase from its final value (deg)", color="tab:blue")
    amplitude = axes.twinx()
    amplitude.plot(time, column(rows, "amplitude_v"), color="tab:orange")
    amplitude.set_ylabel("cycle peak (V)", color="tab:orange")
    save(fig, out, "lock_transient.png")


def spectrum(out):
    rows, source = read("lo_spectrum_tt.csv")
    offsets = column(rows, "offset_mhz")
    levels = column(rows, "level_dbc")
    fig, axes = figure("I output spectrum at 2.42 GHz, tt (32 reference periods)", source)
    axes.vlines(offsets, -120, levels, color="tab:blue", linewidth=1)
    axes.axhline(-26, color="tab:red", linestyle="--", linewidth=0.8, label="spur_ref limit, -26 dBc")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("dBc")
    axes.legend(fontsize=7)
    save(fig, out, "lo_spectrum.png")


def phase_noise(out):
    rows, source = read("phase_noise_tt.csv")
    offsets = column(rows, "offset_hz")
    fig, axes = figure("Locked phase noise at 2.42 GHz, tt (model, .noise estimate)", source)
    for key, label in (("reference_x7_dbc", "reference + 20 log 7"), ("free_dbc", "free-running"),
                       ("locked_dbc", "locked")):
        axes.semilogx(offsets, column(rows, key), label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("dBc/Hz")
    axes.legend(fontsize=7)
    save(fig, out, "phase_noise.png")


def quadrature(out):
    rows, source = read("quad_samples.csv")
    fig, axes = figure("Quadrature error over 30 mismatch samples at each corner", source)
    for corner in CORNERS:
        values = column([row for row in rows if row["corner"] == corner], "error_deg")
        if not values:
            raise PlotError(f"quad_samples.csv has no samples at {corner}")
        axes.hist(values, bins=12, alpha=0.5, color=COLOURS[corner], label=corner)
    axes.set_xlabel("error (deg)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    save(fig, out, "quad_error.png")


def spur_residual(out):
    rows, source = read("lockrange.csv")
    fig, axes = figure("Reference spur against detuning of the harmonic", source)
    for corner in CORNERS:
        locked = [row for row in rows if row["corner"] == corner and row["locked"] == "1" and row["spur_dbc"]]
        sign = [1 if row["side"] == "above" else -1 for row in locked]
        offsets = [s * float(row["offset_mhz"]) for s, row in zip(sign, locked)]
        axes.plot(offsets, column(locked, "spur_dbc"), "o", color=COLOURS[corner], markersize=4, label=corner)
    axes.axhline(-26, color="tab:red", linestyle="--", linewidth=0.8, label="spur_ref limit, -26 dBc")
    axes.set_xlabel("seventh harmonic less free-running frequency (MHz)")
    axes.set_ylabel("worse spur (dBc)")
    axes.legend(fontsize=7)
    save(fig, out, "spur_residual.png")


PLOTS = [tuning, lock_transient, spectrum, phase_noise, quadrature, spur_residual]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args(argv)
    failed = 0
    for plot in PLOTS:
        try:
            plot(arguments.out)
        except PlotError as error:
            print(f"plots: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
