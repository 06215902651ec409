"""Datasheet plots and the table of rows, from the folders of one `signoff run`."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:red", "fast_cold": "tab:purple"}


class DataError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text(errors="replace")


# SPECTRUM

def spectrum_dbc(times, volts, reference_hz):
    """Amplitude spectrum of a uniformly sampled record, in dB against the tone at reference_hz.

    The record must hold whole periods of every tone, so no window is applied. The last sample
    repeats the first period's start and is left out.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.size < 64 or times.size != volts.size:
        raise DataError("spectrum: fewer than 64 samples, or times and values differ in length")
    step = np.diff(times)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise DataError("spectrum: the record is not uniformly sampled")
    values = volts[:-1]
    count = values.size
    amplitude = np.abs(np.fft.rfft(values)) * 2 / count
    frequency = np.fft.rfftfreq(count, step.mean())
    index = int(round(reference_hz / (frequency[1] - frequency[0])))
    if index <= 0 or index >= frequency.size or amplitude[index] <= 0:
        raise DataError("spectrum: the reference tone is outside the record")
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-30) / amplitude[index])


def read_wrdata(path):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected time and value")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
    if not rows:
        raise DataError(f"{path} holds no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# RUN LOGS

LINE = re.compile(r"^leakage line, volts: l0 (\S+) (\S+) s (\S+) (\S+)$", re.M)
WINDOW = re.compile(r"^trimmed window, volts: usb (\S+) lo (\S+)$", re.M)
CYCLE = re.compile(r"^code in cycle (\d+): (-?\d+)$", re.M)


def leakage_line(log_text, source):
    line = LINE.search(log_text)
    window = WINDOW.search(log_text)
    if not line or not window:
        raise DataError(f"{source}: no leakage line or trimmed window")
    l0 = complex(float(line.group(1)), float(line.group(2)))
    slope = complex(float(line.group(3)), float(line.group(4)))
    usb, lo = float(window.group(1)), float(window.group(2))
    if usb <= 0 or lo <= 0 or slope == 0:
        raise DataError(f"{source}: zero sideband, leakage or slope")
    return l0, slope, usb, lo


def codes_by_cycle(log_text, source):
    pairs = [(int(k), int(code)) for k, code in CYCLE.findall(log_text)]
    if not pairs:
        raise DataError(f"{source}: no code in any cycle")
    cycles = [k for k, _ in pairs]
    if cycles != list(range(len(cycles))):
        raise DataError(f"{source}: cycles out of order or missing")
    return [code for _, code in pairs]


# TABLE

# Whole-circuit rows whose benches run without mismatch, which the corner alone does not say
CONDITIONS = {
    "function": "no mismatch",
    "function_from_power_up": "no mismatch, 10 kohm offset on one side",
}


def rows_table(values_csv, rows_about):
    """reStructuredText list-table of every row at every corner and sample."""
    text = read_text(values_csv)
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit"}
    if not reader.fieldnames or not needed <= set(reader.fieldnames):
        raise DataError(f"{values_csv}: columns {sorted(needed)} are needed")
    lines = table_head(["Row", "Where", "Value", "Source"])
    for record in reader:
        source = rows_about.get(record["row"], "")
        where = record["where"]
        if record["row"] in CONDITIONS:
            where += f", {CONDITIONS[record['row']]}"
        lines += [
            f"   * - {record['row']}",
            f"     - {where}",
            f"     - {record['value']} {record['unit']}",
            f"     - {source}",
        ]
    return "\n".join(lines) + "\n"


def sources_of_rows(limits_text):
    """Each row's netlist: model, transistors with the drawn core extracted, or logic."""
    sources = {}
    for block in limits_text.split("[[spec]]")[1:]:
        name = re.search(r'^name = "([^"]+)"', block, re.M)
        about = re.search(r'^about = "([^"]*)"', block, re.M)
        if not name:
            continue
        about_text = about.group(1) if about else ""
        if "(model)" in about_text or name.group(1).startswith("model_"):
            sources[name.group(1)] = "model"
        elif name.group(1).startswith("logic_"):
            sources[name.group(1)] = "logic"
        elif "(schematic)" in about_text:
            sources[name.group(1)] = "schematic"
        else:
            sources[name.group(1)] = "extracted core, other blocks schematic"
    return sources


def named_figures(log_text, source, names):
    """Each of names printed exactly once as "name = number" in a run log."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log_text, re.M)
        if len(found) != 1:
            raise DataError(f"{source}: {name} found {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DataError(f"{source}: {name} is not a number") from None
    return figures


def table_head(headers):
    lines = [
        ".. Generated by doc/datasheet.py from one signoff run; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        f"   * - {headers[0]}",
    ]
    return lines + [f"     - {header}" for header in headers[1:]]


POWER_NAMES = ["power_convert_mw", "power_busy_mw", "power_vdig_convert_mw", "power_vdig_busy_mw"]


def power_figures(log_text, source):
    return named_figures(log_text, source, POWER_NAMES)


def power_table(spec):
    # vcc alone: the bias bench runs the LO path without the comparator, and nothing of the
    # LO path draws from vdig
    lines = table_head(["Corner", "vcc, converting", "vcc, calibrating"])
    for corner in CORNERS:
        run = spec / "bias" / corner
        figures = power_figures(read_text(run / "run.log"), run)
        lines.append(f"   * - {corner}")
        lines += [f"     - {figures[name]:.1f} mW" for name in POWER_NAMES[:2]]
    return "\n".join(lines) + "\n"


TRIM_NAMES = ["best_code", "untrimmed_db", "lo_suppression_db", "quad_floor_db"]


def trim_figures(log_text, source):
    return named_figures(log_text, source, TRIM_NAMES)


def sample_runs(spec, corner):
    """The trim bench's runs at one corner, in the order of their samples."""
    runs = sorted(spec.glob(f"trim/{corner}_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"no trim runs at {corner}")
    return runs


def trim_table(spec):
    lines = table_head(["Corner, sample", "Best code", "Before trim", "After trim",
                        "Quadrature floor"])
    for corner in CORNERS:
        for run in sample_runs(spec, corner):
            figures = trim_figures(read_text(run / "run.log"), run)
            sample = run.name.rsplit("_", 1)[1]
            lines += [
                f"   * - {corner}, {sample}",
                f"     - {figures['best_code']:.0f}",
                f"     - {figures['untrimmed_db']:.1f} dB",
                f"     - {figures['lo_suppression_db']:.1f} dB",
                f"     - {figures['quad_floor_db']:.1f} dB",
            ]
    return "\n".join(lines) + "\n"


YIELD_NAMES = ["best_code", "quad_floor_uv", "lo_suppression_db"]


def yield_figures(log_text, source):
    """The trim bench's figures and its sideband over LO at each code it measured."""
    figures = named_figures(log_text, source, YIELD_NAMES)
    codes = re.findall(r"^sideband over LO at code (-?\d+): (\S+) dB", log_text, re.M)
    if len(codes) < 2:
        raise DataError(f"{source}: {len(codes)} codes measured where two or three are needed")
    try:
        figures["codes"] = [(int(code), float(value)) for code, value in codes]
    except ValueError:
        raise DataError(f"{source}: a code's sideband over LO is not a number") from None
    return figures


def yield_table(spec):
    lines = table_head(["Sample", "Search code", "Sideband over LO at each end code",
                        "Worst", "Quadrature floor"])
    runs = sample_runs(spec, "slow_cold")
    for run in runs:
        figures = yield_figures(read_text(run / "run.log"), run)
        each = ", ".join(f"{value:.1f} ({code})" for code, value in figures["codes"])
        lines += [
            f"   * - {run.name.rsplit('_', 1)[1]}",
            f"     - {figures['best_code']:.0f}",
            f"     - {each} dB",
            f"     - {figures['lo_suppression_db']:.1f} dB",
            f"     - {figures['quad_floor_uv']:.0f} uV",
        ]
    return "\n".join(lines) + "\n"


# PLOTS

def plot_leakage(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    codes = np.arange(-32, 32)
    for corner in CORNERS:
        for number, run in enumerate(sample_runs(spec, corner)):
            l0, slope, usb, lo = leakage_line(read_text(run / "run.log"), run)
            leak = 20 * np.log10(np.abs(l0 + codes * slope) / usb)
            axes.plot(codes, leak, color=COLOURS[corner], lw=0.8,
                      label=corner if number == 0 else None)
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO leakage / USB (dB)")
    axes.set_title("LO leakage against code, mismatch samples at each corner")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_codes(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        run = spec / "selfcal" / corner
        codes = codes_by_cycle(read_text(run / "run.log"), run)
        axes.step(range(len(codes)), codes, where="post", color=COLOURS[corner], label=corner)
    axes.set_xlabel("clock cycle from start")
    axes.set_ylabel("trim code")
    axes.set_title("Bracket search from code 6")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_spectrum(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in ["typical", "slow_hot"]:
        times, volts = read_wrdata(spec / "ripple" / corner / "ripple_rf_out.txt")
        frequency, level = spectrum_dbc(times, volts, 41e9)
        band = (frequency > 38.5e9) & (frequency < 41.5e9)
        axes.plot(frequency[band] / 1e9, level[band], color=COLOURS[corner], lw=0.8, label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dBc against 41 GHz")
    axes.set_ylim(-100, 5)
    axes.set_title("RF output, -20 dBm IF, 20 mV of 100 MHz supply ripple")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_compression(model_run, out):
    rows = []
    for number, line in enumerate(read_text(model_run / "compression.txt").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise DataError(f"{model_run}/compression.txt:{number}: expected two numbers") from None
    if len(rows) < 3:
        raise DataError(f"{model_run}/compression.txt holds fewer than three points")
    data = np.array(rows)
    gain = data[:, 1] - data[:, 0]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(data[:, 0], gain, marker=".")
    point = named_figures(read_text(model_run / "command.log"), model_run, ["op1db_dbm"])["op1db_dbm"]
    axes.axhline(gain[0] - 1, color="gray", lw=0.6, ls="--")
    axes.set_title(f"Conversion gain against IF power, model at typical (OP1dB {point:.1f} dBm)")
    axes.set_xlabel("IF power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/gimsal of one signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    try:
        sources = sources_of_rows(read_text(Path("signoff/gimsal.limits.toml"))
                                  + read_text(Path("signoff/gimsal.toml")))
        (args.out / "datasheet_rows.rst").write_text(rows_table(spec / "values.csv", sources))
        (args.out / "datasheet_power.rst").write_text(power_table(spec))
        (args.out / "datasheet_trim.rst").write_text(trim_table(spec))
        (args.out / "datasheet_yield.rst").write_text(yield_table(spec))
        plot_leakage(spec, args.out / "datasheet_leakage.png")
        plot_codes(spec, args.out / "datasheet_search.png")
        plot_spectrum(spec, args.out / "datasheet_spectrum.png")
        plot_compression(spec / "model" / "typical", args.out / "datasheet_compression.png")
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
