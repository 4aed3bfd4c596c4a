#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.phase_noise import OFFSET_HZ, RING_NODES  # noqa: E402
from jerboa_iq.model import (  # noqa: E402
    CODES,
    FrequencyModel,
    ModelError,
    fm_phase_noise_dbc_hz,
    total_dbc_hz,
    white_phase_noise_dbc_hz,
    with_flicker_dbc_hz,
)

CONFIGURATIONS = ("jerboa_iq", "vco_core")
TARGET_GHZ = 2.44
CENTRE_ALLOWANCE = 0.04
TUNE_V = 0.4
TYPICAL = "tt"
PHASE_NOISE_LIMIT_DBC_HZ = -84
PHASE_NOISE_STRETCH_DBC_HZ = -90
PHASE_NOISE_TOLERANCE_DB = 0.05
OFFSETS_HZ = np.logspace(3, 8, 101)

ROWS_FILE = "datasheet_rows.rst"
FIGURES_FILE = "datasheet_figures.rst"
FREQUENCY_PICTURE = "datasheet_frequency.png"
TUNE_PICTURE = "datasheet_tune.png"
PHASE_NOISE_PICTURE = "datasheet_phase_noise.png"
PICTURE_INCHES = (5, 3.5)
PICTURE_DPI = 100

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUSES = ("met", "missed", "not measured")

# Conditions of a row's figure beyond its corner, printed beside the corner
ROW_CONDITIONS = {"supply_spur": "code 8", "supply_spur_stretch": "code 8", "startup_count": "one start-up"}

# Benches that simulate no circuit, by what they run instead
LOGIC_SOURCES = {"logic": "RTL", "flow": "ORFS on sky130hd"}
MODEL_SOURCE = "model of transistor runs"
EXTRACTED_WORDS = {"vco_core": "core"}

BAND_FIGURES = ("f0_ghz", "f8_ghz", "f15_ghz", "up_pct", "down_pct")
# Order of band's runs: code 0 at tune 0, +0.4 and -0.4 V, then code 15 likewise, then code 8
BAND_RUNS = ((0, 0.0), (0, TUNE_V), (0, -TUNE_V), (15, 0.0), (15, TUNE_V), (15, -TUNE_V), (8, 0.0))
BAND_TOLERANCE = 1e-4

MODEL_LAW = ("f0_ghz", "unit_ratio", "alpha", "bit_deficit", "tune_gain_per_v")
MODEL_BAND = tuple(f"f_code{code}_ghz" for code in range(CODES))
MODEL_TUNE = ("f_code8_up_ghz", "f_code8_down_ghz")
CALIBRATION = ("final_us", "cal_code", "cal_fail", "centre_freq_ghz", "centre_error_pct")

PHASE_NOISE_FIGURES = ("pn_1mhz_dbc_hz", "pn_ring_dbc_hz", "pn_bias_dbc_hz", "pn_vctrl_dbc_hz",
                       "flicker_corner_khz", "isf_rms_rad_fc", "ring_noise_pa_rthz", "k_nbias_ghz_v",
                       "k_vctrl_ghz_v", "nbias_noise_nv_rthz", "tail_noise_nv_rthz", "vctrl_noise_nv_rthz")

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
CELL_LINE = re.compile(r"^\* ([A-Za-z_][A-Za-z0-9_]*)(, extracted by \w+)?$")
NO_LAYOUT_NOTE = re.compile(r"^decks with kit devices that are in no layout: (.*)$")


class DatasheetError(Exception):
    pass


# READING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_figures(path, names, strict=True):
    """The named figures of a log, each printed once as `name = number`.

    A command's log holds only its own figures, so there any `name = value` line must read as a number. A
    deck's log also holds ngspice's measures (`name = value at= time`), which are left alone unless named.
    """
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match or (not strict and match.group(1) not in names):
            continue
        name, text = match.groups()
        value = number(text, f"{path}:{index}: {name}")
        if name in found:
            raise DatasheetError(f"{path}:{index}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_measures(path, name):
    """Every value of one ngspice measure, in the order of the runs."""
    values = []
    for index, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == name:
            values.append(number(match.group(2), f"{path}:{index}: {name}"))
    return values


def read_configuration(signoff_folder, name):
    """Corners, rows and benches of signoff/NAME.toml with the file it includes."""
    path = Path(signoff_folder) / f"{name}.toml"
    try:
        configuration = tomllib.loads(read_text(path))
        included = configuration.get("include")
        limits = tomllib.loads(read_text(Path(signoff_folder).parent / included)) if included else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", []) + configuration.get("corner", [])]
    rows = limits.get("spec", []) + configuration.get("spec", [])
    benches = {bench["name"]: bench for bench in limits.get("bench", []) + configuration.get("bench", [])}
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corner or no spec row")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: a spec row has no {key}")
        if ("min" in row) == ("max" in row):
            raise DatasheetError(f"{path}: row {row['name']} needs exactly one of min and max")
    return {"corners": corners, "rows": rows, "benches": benches}


def read_values(path, rows):
    """Values of each row as (where, value), in the file's order."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {name: [] for name in units}
    reader = csv.reader(io.StringIO(read_text(path)))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
    for index, record in enumerate(reader, 2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(record)} fields")
        name, where, text, unit, _ = (field.strip() for field in record)
        if name not in units:
            raise DatasheetError(f"{path}:{index}: row {name!r} is not in the configuration")
        if not where:
            raise DatasheetError(f"{path}:{index}: row {name} has no corner")
        if unit != units[name]:
            raise DatasheetError(f"{path}:{index}: row {name} in {unit!r}, not {units[name]!r}")
        values[name].append((where, number(text, f"{path}:{index}: {name}")))
    return values


def read_table(path, rows):
    """Words and status of each row from signoff's table, whose rows are named by their words."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    by_words = {}
    for row in rows:
        words = row.get("about", row["name"])
        if words in by_words:
            raise DatasheetError(f"{path}: rows {by_words[words]} and {row['name']} share their words")
        by_words[words] = row["name"]

    table = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(found)} cells in {line!r}")
        fields = dict(zip(TABLE_HEADER, found))
        name = by_words.get(fields["Row"])
        if name is None:
            raise DatasheetError(f"{path}: no row of the configuration reads {fields['Row']!r}")
        if name in table:
            raise DatasheetError(f"{path}: row {name} appears twice")
        status = next((word for word in STATUSES if fields["Status"].startswith(word)), None)
        if status is None:
            raise DatasheetError(f"{path}: status {fields['Status']!r} of row {name}")
        table[name] = {"words": fields["Row"], "limit": fields["Limit"], "status": status}
    missing = [row["name"] for row in rows if row["name"] not in table]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return table


def read_report(path, rows):
    try:
        report = json.loads(read_text(path))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"]["notes"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error})") from None
    missing = [row["name"] for row in rows if not row.get("stretch") and row["name"] not in items]
    if missing:
        raise DatasheetError(f"{path}: no result for {', '.join(missing)}")

    # Benches whose decks hold kit devices outside every layout, such as schematic drivers beside a drawn cell
    no_layout = set()
    for note in notes:
        match = NO_LAYOUT_NOTE.match(note)
        if match:
            no_layout |= {entry.split(" (")[0].strip() for entry in match.group(1).split(", ")}
    return {"verdict": verdict, "items": items, "no_layout": no_layout}


def read_cells(path):
    """The cells a bench simulated, each with whether it was extracted from its layout."""
    lines = read_text(path).splitlines()
    bench = Path(path).parent.parent.name
    if not lines or lines[0].strip() != f"* The cells of bench {bench}":
        raise DatasheetError(f"{path}: does not begin with the cells of bench {bench}")
    cells = {}
    for line, following in zip(lines[1:], lines[2:] + [""]):
        match = CELL_LINE.match(line.strip())
        if match and following.lstrip().lower().startswith(".subckt"):
            cells[match.group(1)] = match.group(2) is not None
    return cells


# ROWS

def corner_folder(where):
    return where.replace(" ", "_")


def worst(row, values):
    """The highest value of a row with an upper limit or the lowest of one with a lower limit, with its corner.

    Of equal values the first in the file wins.
    """
    pick = max if "max" in row else min
    return pick(values, key=lambda entry: entry[1])


def row_source(run, report, row, words, where):
    """Where a row's figure comes from: the logic's own tools, the model, or the netlist its bench simulated."""
    bench = row["figure"].split(".")[0]
    folder = run / "spec" / bench
    if where is not None:
        cells = read_cells(folder / corner_folder(where) / "cells.spice")
    else:
        candidates = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
        cells = read_cells(candidates[0]) if candidates else None
    if cells == {}:
        if bench not in LOGIC_SOURCES:
            raise DatasheetError(f"{folder}: bench {bench} simulated no cell, and no other source is known")
        return LOGIC_SOURCES[bench]
    if "model" in words.lower():
        return MODEL_SOURCE
    if cells is None:
        return "no run"
    return netlist(cells, bench in report["no_layout"])


def netlist(cells, beside_layout):
    """What a bench simulated: "schematic", "extracted core" or "schematic with the extracted core"."""
    extracted = [EXTRACTED_WORDS.get(cell, cell) for cell, drawn in cells.items() if drawn]
    if not extracted:
        return "schematic"
    if len(extracted) < len(cells) or beside_layout:
        return "schematic with the extracted " + ", ".join(extracted)
    return "extracted " + ", ".join(extracted)


def format_number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}".strip()


def configuration_rows(run, signoff_folder, name):
    configuration = read_configuration(signoff_folder, name)
    rows = configuration["rows"]
    report = read_report(run / "report.json", rows)
    values = read_values(run / "spec/values.csv", rows)
    table = read_table(run / "spec/table.md", rows)
    figure_words = {row["figure"]: table[row["name"]]["words"] for row in rows if not row.get("stretch")}

    lines = []
    for row in rows:
        entry = table[row["name"]]
        words = entry["words"]
        if row.get("stretch"):
            if row["figure"] not in figure_words:
                raise DatasheetError(f"{name}: stretch row {row['name']} has no main row on {row['figure']}")
            words = figure_words[row["figure"]]
        measured = values[row["name"]]
        if bool(measured) != (entry["status"] != "not measured"):
            raise DatasheetError(f"{run}: row {row['name']} is {entry['status']} in the table, "
                                 f"with {len(measured)} values")
        unit = row.get("unit", "")
        bench = configuration["benches"].get(row["figure"].split(".")[0], {})
        if measured:
            where, value = worst(row, measured)
            figure = with_unit(format_number(value), unit)
            corner = "one run, no analog corner" if "no_corners" in bench else where
            if name == CONFIGURATIONS[0] and row["name"] in ROW_CONDITIONS:
                corner = f"{corner}, {ROW_CONDITIONS[row['name']]}"
            source = row_source(run, report, row, words, where)
        else:
            figure, corner = "not measured", ""
            source = row_source(run, report, row, words, None)
        status = entry["status"]
        if row.get("stretch"):
            status = f"{status} (stretch goal)"
        label = row["name"] if name == CONFIGURATIONS[0] else f"{row['name']} ({name} alone)"
        lines.append([label, words, with_unit(entry["limit"], unit), figure, corner, source, status])
    return lines, report


def rows_text(run_name, rows):
    header = ["Row", "What it is", "Limit", "Worst", "Corner", "From", "Status"]
    text = [f".. Generated by scripts/datasheet.py from the {run_name}. Do not edit: run the script again.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 14 34 11 11 10 12 8", ""]
    for fields in [header] + rows:
        text.append(f"   * - {fields[0]}")
        text += [f"     - {field}" if field else "     -" for field in fields[1:]]
    return "\n".join(text) + "\n"


# CURVES

def model_figures(run, corners):
    figures = {}
    for corner in corners:
        log = run / "spec/model" / corner / "command.log"
        figures[corner] = read_figures(log, MODEL_LAW + MODEL_BAND + MODEL_TUNE + CALIBRATION)
    return figures


def frequency_model(figures):
    try:
        return FrequencyModel(figures["f0_ghz"] * 1e9, figures["unit_ratio"], figures["alpha"],
                              figures["bit_deficit"], figures["tune_gain_per_v"])
    except ModelError as error:
        raise DatasheetError(f"model law: {error}") from None


def band_points(run):
    """Transistor frequencies of band at tt, one for each run of BAND_RUNS, from the ring's crossing times."""
    log = run / "spec/band" / TYPICAL / "run.log"
    figures = read_figures(log, BAND_FIGURES, strict=False)
    first, last = read_measures(log, "rise_a"), read_measures(log, "rise_b")
    if len(first) != len(last) or len(first) < len(BAND_RUNS):
        raise DatasheetError(f"{log}: {len(first)} and {len(last)} crossing times for {len(BAND_RUNS)} runs")
    points = {}
    for (code, tune), start, stop in zip(BAND_RUNS, first, last):
        if stop <= start:
            raise DatasheetError(f"{log}: crossing times out of order at code {code}, tune {tune:+} V")
        points[(code, tune)] = 10 / (stop - start) / 1e9

    # The crossings must give back the bench's own figures, or the runs are not in the order assumed.
    rebuilt = {
        "f0_ghz": points[(0, 0.0)],
        "f8_ghz": points[(8, 0.0)],
        "f15_ghz": points[(15, 0.0)],
        "up_pct": 100 * min(points[(0, TUNE_V)] / points[(0, 0.0)], points[(15, TUNE_V)] / points[(15, 0.0)]) - 100,
        "down_pct": 100 - 100 * max(points[(0, -TUNE_V)] / points[(0, 0.0)],
                                    points[(15, -TUNE_V)] / points[(15, 0.0)]),
    }
    for key, value in rebuilt.items():
        scale = 100 if key.endswith("_pct") else figures[key]
        if abs(value - figures[key]) > BAND_TOLERANCE * scale:
            raise DatasheetError(f"{log}: the crossing times give {key} = {value:.6g}, "
                                 f"the bench printed {figures[key]:.6g}")
    return points


def phase_noise_terms(figures, offsets_hz):
    """Ring, bias and control terms of the estimate, and their total, in dBc/Hz at each offset.

    Each FM term keeps its node's noise density at 1 MHz, because the bench prints no other.
    """
    gamma_rms = figures["isf_rms_rad_fc"]
    ring_density = (figures["ring_noise_pa_rthz"] * 1e-12) ** 2
    corner = figures["flicker_corner_khz"] * 1e3
    bias_density = (figures["nbias_noise_nv_rthz"] ** 2 + figures["tail_noise_nv_rthz"] ** 2) * 1e-18
    vctrl_density = (figures["vctrl_noise_nv_rthz"] * 1e-9) ** 2
    terms = {"ring": [], "bias": [], "vctrl": [], "total": []}

    # The bench prints the ISF per fC of injected charge, so q_max is 1 fC.
    try:
        for offset in offsets_hz:
            white = white_phase_noise_dbc_hz(offset, gamma_rms, ring_density, 1e-15) + 10 * math.log10(RING_NODES)
            ring = with_flicker_dbc_hz(white, offset, corner)
            bias = fm_phase_noise_dbc_hz(figures["k_nbias_ghz_v"] * 1e9, bias_density, offset)
            vctrl = fm_phase_noise_dbc_hz(figures["k_vctrl_ghz_v"] * 1e9, vctrl_density, offset)
            for key, value in zip(terms, (ring, bias, vctrl, total_dbc_hz([ring, bias, vctrl]))):
                terms[key].append(value)
    except ModelError as error:
        raise DatasheetError(f"phase noise: {error}") from None
    return {key: np.array(values) for key, values in terms.items()}


def phase_noise_curve(run):
    log = run / "spec/phase_noise" / TYPICAL / "command.log"
    figures = read_figures(log, PHASE_NOISE_FIGURES)
    at_offset = {key: float(value[0]) for key, value in phase_noise_terms(figures, [OFFSET_HZ]).items()}
    printed = {"ring": "pn_ring_dbc_hz", "bias": "pn_bias_dbc_hz", "vctrl": "pn_vctrl_dbc_hz",
               "total": "pn_1mhz_dbc_hz"}
    for key, name in printed.items():
        if abs(at_offset[key] - figures[name]) > PHASE_NOISE_TOLERANCE_DB:
            raise DatasheetError(f"{log}: the {key} term rebuilt at 1 MHz is {at_offset[key]:.2f} dBc/Hz, "
                                 f"the bench printed {name} = {figures[name]}")
    return phase_noise_terms(figures, OFFSETS_HZ)


def legend_keys(axes):
    axes.plot([], [], "o", markersize=3, color="black", label="transistor runs")
    axes.plot([], [], linewidth=1, color="black", label="model")


def save(figure, path, run_name):
    """PNG without the writer's version, so that the same run gives the same bytes."""
    figure.tight_layout()
    figure.savefig(path, dpi=PICTURE_DPI, metadata={
        "Software": None, "Description": f"Generated by scripts/datasheet.py from the {run_name}"})
    plt.close(figure)


def draw_frequency(path, corners, models, run_name):
    figure, axes = plt.subplots(figsize=PICTURE_INCHES)
    codes = np.arange(CODES)
    axes.axhspan(TARGET_GHZ * (1 - CENTRE_ALLOWANCE), TARGET_GHZ * (1 + CENTRE_ALLOWANCE), color="0.9",
                 label="2.44 GHz ± 4%")
    axes.axhline(TARGET_GHZ, color="0.5", linewidth=0.8)
    for corner in corners:
        figures = models[corner]
        line, = axes.plot(codes, frequency_model(figures).band() / 1e9, linewidth=1, label=corner)
        axes.plot(codes, [figures[f"f_code{code}_ghz"] for code in codes], "o", markersize=3,
                  color=line.get_color())
    legend_keys(axes)
    axes.set_xlabel("code")
    axes.set_ylabel("frequency at zero tune (GHz)")
    axes.set_xticks(codes[::3])
    axes.legend(fontsize=7, ncol=2)
    axes.grid(linewidth=0.3)
    save(figure, path, run_name)


def draw_tune(path, model, band, tune_points, run_name):
    figure, axes = plt.subplots(figsize=PICTURE_INCHES)
    tunes = np.linspace(-TUNE_V, TUNE_V, 41)
    for code in (0, 8, 15):
        line, = axes.plot(tunes, model.frequency(code, tunes) / 1e9, linewidth=1, label=f"code {code}")
        points = tune_points if code == 8 else {tune: band[(code, tune)] for tune in (-TUNE_V, 0.0, TUNE_V)}
        axes.plot(list(points), list(points.values()), "o", markersize=3, color=line.get_color())
    axes.axhline(TARGET_GHZ, color="0.5", linewidth=0.8)
    legend_keys(axes)
    axes.set_xlabel("differential tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(linewidth=0.3)
    save(figure, path, run_name)


def draw_phase_noise(path, terms, run_name):
    figure, axes = plt.subplots(figsize=PICTURE_INCHES)
    labels = {"total": "estimate", "ring": "ring devices", "bias": "bias (nbias and tails)",
              "vctrl": "tuning control"}
    for key, label in labels.items():
        axes.semilogx(OFFSETS_HZ, terms[key], linewidth=1.5 if key == "total" else 0.8,
                      linestyle="-" if key == "total" else "--", label=label)
    axes.plot([OFFSET_HZ], [PHASE_NOISE_LIMIT_DBC_HZ], "v", color="black", label="limit at 1 MHz")
    axes.plot([OFFSET_HZ], [PHASE_NOISE_STRETCH_DBC_HZ], "v", color="0.6", label="stretch goal")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3, which="both")
    save(figure, path, run_name)


# FIGURES OF THE PROSE

def netlist_words(run, report, bench, corner):
    cells = read_cells(run / "spec" / bench / corner / "cells.spice")
    if not cells:
        raise DatasheetError(f"{run}/spec/{bench}/{corner}: the bench simulated no cell")
    return "the " + netlist(cells, bench in report["no_layout"])


def listed(names, none):
    if not names:
        return none
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def figures_text(run_name, verdicts, corners, models, netlists, rows):
    stretch = {status: [fields[0] for fields in rows if fields[6] == f"{status} (stretch goal)"]
               for status in ("met", "missed")}
    unmeasured = [fields[0] for fields in rows if fields[3] == "not measured"]
    text = [f".. Generated by scripts/datasheet.py from the {run_name}. Do not edit: run the script again.", "",
            f".. |run| replace:: {run_name}",
            f".. |stretch_missed| replace:: {listed(stretch['missed'], 'none')}",
            f".. |stretch_met| replace:: {listed(stretch['met'], 'none')}",
            f".. |not_measured| replace:: {listed(unmeasured, 'none')}"]
    text += [f".. |verdict_{name}| replace:: {verdict}" for name, verdict in verdicts.items()]
    text += [f".. |netlist_{bench}| replace:: {words}" for bench, words in netlists.items()]
    text += ["", ".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Code final (us)", "Final code", "cal_fail", "Frequency at that code (GHz)",
              "From 2.44 GHz (%)"]
    records = [header] + [[corner, f"{models[corner]['final_us']:.3f}", f"{models[corner]['cal_code']:.0f}",
                           f"{models[corner]['cal_fail']:.0f}", f"{models[corner]['centre_freq_ghz']:.3f}",
                           f"{models[corner]['centre_error_pct']:.2f}"] for corner in corners]
    for fields in records:
        text.append(f"   * - {fields[0]}")
        text += [f"     - {field}" for field in fields[1:]]
    return "\n".join(text) + "\n"


# DATASHEET

def write_datasheet(run_folder, run_name, signoff_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    if not run_name.strip():
        raise DatasheetError("the run needs a name")
    rows, reports = [], {}
    for name in CONFIGURATIONS:
        lines, reports[name] = configuration_rows(run_folder / name, signoff_folder, name)
        rows += lines
    verdicts = {name: report["verdict"] for name, report in reports.items()}

    run = run_folder / CONFIGURATIONS[0]
    corners = read_configuration(signoff_folder, CONFIGURATIONS[0])["corners"]
    if TYPICAL not in corners:
        raise DatasheetError(f"no corner {TYPICAL} in the configuration")
    models = model_figures(run, corners)
    band = band_points(run)
    typical = models[TYPICAL]
    tune_points = {-TUNE_V: typical["f_code8_down_ghz"], 0.0: typical["f_code8_ghz"],
                   TUNE_V: typical["f_code8_up_ghz"]}
    terms = phase_noise_curve(run)
    netlists = {bench: netlist_words(run, reports[CONFIGURATIONS[0]], bench, TYPICAL) for bench in ("model", "band", "phase_noise")}

    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / ROWS_FILE).write_text(rows_text(run_name, rows))
    (out_folder / FIGURES_FILE).write_text(figures_text(run_name, verdicts, corners, models, netlists, rows))
    draw_frequency(out_folder / FREQUENCY_PICTURE, corners, models, run_name)
    draw_tune(out_folder / TUNE_PICTURE, frequency_model(typical), band, tune_points, run_name)
    draw_phase_noise(out_folder / PHASE_NOISE_PICTURE, terms, run_name)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table and curves from a signoff run.")
    parser.add_argument("run_folder", type=Path, help="folder holding jerboa_iq/ and vco_core/ of one run")
    parser.add_argument("--name", required=True, help="words that name the run")
    parser.add_argument("--signoff", type=Path, default=ROOT / "signoff", help="folder of the configurations")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)
    try:
        write_datasheet(options.run_folder, options.name, options.signoff, options.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
