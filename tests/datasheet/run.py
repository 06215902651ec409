"""Known-answer tests of the datasheet script's readers and spectrum."""

import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "doc"))
import datasheet  # noqa: E402

cases = root / "tests" / "cases" / "datasheet"
passed = failed = 0


def check(name, condition):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {name}")


def fails(call):
    try:
        call()
    except datasheet.DataError:
        return True
    return False


# SPECTRUM
# 0.3 V at 41 GHz, 3 mV at 40 GHz (-40 dBc) and 30 mV at 39.9 GHz (-20 dBc), 10 ns at 0.5 ps
times = np.arange(20001) * 0.5e-12
volts = (0.3 * np.cos(2 * np.pi * 41e9 * times) + 3e-3 * np.sin(2 * np.pi * 40e9 * times)
         + 30e-3 * np.cos(2 * np.pi * 39.9e9 * times + 1.0) + 1.5)
frequency, level = datasheet.spectrum_dbc(times, volts, 41e9)


def level_at(hz):
    return level[int(np.argmin(np.abs(frequency - hz)))]


check("spectrum: reference at 0 dBc", abs(level_at(41e9)) < 0.01)
check("spectrum: 40 GHz at -40 dBc", abs(level_at(40e9) + 40) < 0.05)
check("spectrum: 39.9 GHz at -20 dBc", abs(level_at(39.9e9) + 20) < 0.05)
check("spectrum: empty bin", level_at(38e9) < -150)
check("spectrum: too short", fails(lambda: datasheet.spectrum_dbc(times[:10], volts[:10], 41e9)))
uneven = times.copy()
uneven[100] += 0.2e-12
check("spectrum: uneven steps", fails(lambda: datasheet.spectrum_dbc(uneven, volts, 41e9)))
check("spectrum: reference outside", fails(lambda: datasheet.spectrum_dbc(times, volts, 5e12)))

# TRIM LOG
l0, slope, usb, lo = datasheet.leakage_line((cases / "trim_run.log").read_text(), "trim_run.log")
check("trim log: l0", l0 == complex(0.0004, -0.0001))
check("trim log: slope, signs kept", slope == complex(-0.0002, 0.00005))
check("trim log: sideband and leakage in order", usb == 0.06 and lo == 0.00014)
check("trim log: no window", fails(lambda: datasheet.leakage_line(
    (cases / "trim_no_window.log").read_text(), "trim_no_window.log")))

# SELFCAL LOG
codes = datasheet.codes_by_cycle((cases / "selfcal_run.log").read_text(), "selfcal_run.log")
check("selfcal log: codes", codes == [6, 6, 2, 6, 10, -4])
check("selfcal log: a missing cycle", fails(lambda: datasheet.codes_by_cycle(
    (cases / "selfcal_gap.log").read_text(), "selfcal_gap.log")))
check("selfcal log: no codes", fails(lambda: datasheet.codes_by_cycle("cycles = 11\n", "empty")))

# TABLE
sources = datasheet.sources_of_rows((cases / "limits.toml").read_text())
check("sources: transistors", sources["conversion_gain"] == "extracted core, other blocks schematic")
check("sources: model", sources["output_compression"] == "model")
check("sources: schematic", sources["detector_step"] == "schematic")
check("sources: logic", sources["logic_bench"] == "logic")
table = datasheet.rows_table(cases / "values.csv", sources)
check("table: value with unit", "     - -3.91 dB" in table)
check("table: one entry a record", table.count("   * - ") == 5)
check("table: startup conditions after the corner",
      "     - typical, no mismatch, 10 kohm offset on one side\n" in table)
check("table: function conditions after the corner", "     - slow_hot, no mismatch\n" in table)
check("table: other rows without conditions", "     - slow_hot\n     - -3.91 dB" in table)
check("table: missing column", fails(lambda: datasheet.rows_table(cases / "values_no_unit.csv", sources)))
check("table: missing file", fails(lambda: datasheet.rows_table(cases / "absent.csv", sources)))

# POWER
figures = datasheet.power_figures((cases / "bias_run.log").read_text(), "bias_run.log")
check("power: converting and calibrating in order",
      figures["power_convert_mw"] == 38.9 and figures["power_busy_mw"] == 75.9)
check("power: vdig", figures["power_vdig_convert_mw"] == 1.3 and figures["power_vdig_busy_mw"] == 1.1)
check("power: a figure twice", fails(lambda: datasheet.power_figures(
    (cases / "bias_run.log").read_text() * 2, "twice")))
check("power: a figure missing", fails(lambda: datasheet.power_figures("power_busy_mw = 75.9\n", "missing")))

# TRIM FIGURES
figures = datasheet.trim_figures((cases / "trim_figures.log").read_text(), "trim_figures.log")
check("trim figures: code and both suppressions in order",
      figures["best_code"] == -2 and figures["untrimmed_db"] == 43.5 and figures["lo_suppression_db"] == 52.6)
check("trim figures: a figure missing", fails(lambda: datasheet.trim_figures("best_code = 1\n", "missing")))
check("trim figures: garbled", fails(lambda: datasheet.trim_figures(
    (cases / "trim_figures.log").read_text().replace("52.6", "fifty"), "garbled")))

# YIELD FIGURES
yield_log = (cases / "yield_run.log").read_text()
figures = datasheet.yield_figures(yield_log, "yield_run.log")
check("yield figures: code, floor and worst",
      figures["best_code"] == -4 and figures["quad_floor_uv"] == 251.5 and figures["lo_suppression_db"] == 38.4228)
check("yield figures: each code with its own figure, in order",
      figures["codes"] == [(-4, 39.8626), (-5, 41.6238), (-3, 38.4228)])
check("yield figures: one code only", fails(lambda: datasheet.yield_figures(
    "\n".join(line for line in yield_log.splitlines() if "code -5" not in line and "code -3" not in line),
    "one code")))
check("yield figures: worst missing", fails(lambda: datasheet.yield_figures(
    yield_log.replace("lo_suppression_db", "lo_supp"), "missing")))
check("yield figures: garbled code figure", fails(lambda: datasheet.yield_figures(
    yield_log.replace("39.8626 dB", "forty dB"), "garbled")))

# TRIM RUNS IN THE ORDER OF THEIR SAMPLES
import tempfile  # noqa: E402
with tempfile.TemporaryDirectory() as folder:
    spec = Path(folder)
    for sample in (10, 2, 1, 9):
        (spec / "trim" / f"slow_cold_sample_{sample}").mkdir(parents=True)
    order = [run.name for run in datasheet.sample_runs(spec, "slow_cold")]
    check("trim runs: samples in number order, 10 after 9",
          order == [f"slow_cold_sample_{sample}" for sample in (1, 2, 9, 10)])
    check("trim runs: none at a corner", fails(lambda: datasheet.sample_runs(spec, "typical")))

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
