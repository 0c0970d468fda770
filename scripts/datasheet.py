#!/usr/bin/env python3
"""Datasheet of balfilt"""

import argparse
import csv
import json
import math
import os
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "scripts/datasheet.py"
CONFIG = Path("signoff/balfilt.toml")
VALUES = Path("build/signoff/balfilt/spec/values.csv")
MODELS = [Path("build/model/tt.json"), Path("build/model/ss.json"), Path("build/model/ff.json")]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COMMAND = "python3 -m balfilt.model"

# source of a row, from its bench: a block bench's cell, else the whole filter
MODEL_PREFIX = "model_"
MODEL_SOURCE = "model"
EXTRACTED_SOURCE = "extracted op-amp"
BLOCK_SOURCES = {"opamp": EXTRACTED_SOURCE, "biasgen": "extracted bias generator and op-amps",
                 "phasegen": "extracted phase generator, S/H, arrays and op-amps"}
FILTER_SOURCE = "transistors, extracted analog core"
# command benches, by what their command runs
COMMAND_SOURCES = (("balfilt.model", MODEL_SOURCE), ("benches/logic/", "sequencer in Icarus"),
                   ("flow/", "routed sequencer, OpenROAD"))

# rows and figures placed outside the results table
NOISE_ROW = "noise"
SUPPLY_ROW = "psrr"
WAKE_ROW = "wake_settling"
ATTEN_QUANTITY = "atten_db"
ERROR_QUANTITY = "gain_error_db"

BUDGET_FIGURES = {"gain_1m_db": "Gain at 1 MHz", "atten_4m_db": "Attenuation at 4 MHz"}
BUDGET_TERMS = {
    "finite_gain": "finite op-amp gain",
    "settling": "settling",
    "feedthrough": "switch feedthrough",
    "vcm_charge": "reset charge on VCM",
    "mismatch": "capacitor mismatch (1 sigma)",
    "total": "all terms",
}
NOISE_TOTALS = {"ktc_uvrms": "kT/C, all", "opamp_uvrms": "op-amps, all", "out_uvrms": "output"}
UNIT_TEXT = {"deg": "°", "us": " µs", "uV": " µV", "%": "%", "": ""}
CORNER_COLOURS = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange"]
NOT_HELD = "–"


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    reason: str = ""
    samples: int = 0
    cell: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[-1]

    def margin(self, value):
        bars = [value - self.minimum] if self.minimum is not None else []
        bars += [self.maximum - value] if self.maximum is not None else []
        return min(bars, default=0.0)


@dataclass
class Config:
    path: Path
    corners: dict
    rows: dict
    benches: dict

    @property
    def typical(self):
        found = [name for name, corner in self.corners.items() if corner.get("process") == "tt"]
        return found[:1] or list(self.corners)[:1]

    def held_at(self, row):
        if row.corners:
            return [corner for corner in self.corners if corner in row.corners]
        return self.typical if row.samples else list(self.corners)

    def source(self, row):
        bench = self.benches.get(row.bench)
        if row.bench.startswith(MODEL_PREFIX):
            return MODEL_SOURCE
        if bench is None:
            return "no bench in the configuration"
        cell = row.cell or bench.get("cell")
        if isinstance(cell, str) and cell in BLOCK_SOURCES:
            return BLOCK_SOURCES[cell]
        if "deck" not in bench:
            command = bench.get("command", "")
            for part, source in COMMAND_SOURCES:
                if part in command:
                    return source
            return f"command {command.split(' ')[0]}".strip()
        return FILTER_SOURCE

    def frequency(self, row):
        words = shlex.split(self.benches.get(row.bench, {}).get("post", ""))
        if "--freq" not in words or words.index("--freq") + 1 == len(words):
            raise DatasheetError(f"{self.path}: bench {row.bench} of row {row.name} has no --freq in its post line")
        text = words[words.index("--freq") + 1]
        try:
            return float(text)
        except ValueError:
            raise DatasheetError(f"{self.path}: bench {row.bench} has --freq {text}, not a number") from None


@dataclass
class Value:
    row: str
    corner: str
    where: str
    value: float
    run: Path


@dataclass
class Model:
    path: Path
    corner: str
    parameters: list
    frequency_hz: list
    model_db: list
    ideal_db: list
    figures: dict
    budget: dict
    sources: list
    totals: dict
    band_hz: float
    time_ns: list
    error_mv: list
    step_mv: float


@dataclass
class Result:
    row: Row
    source: str
    held: list
    values: dict

    def worst(self, corner):
        found = self.values.get(corner, [])
        return min(found, key=lambda one: self.row.margin(one.value)) if found else None

    @property
    def runs(self):
        return sorted({str(one.run) for found in self.values.values() for one in found})

    @property
    def status(self):
        missing = [corner for corner in self.held if not self.values.get(corner)]
        limited = self.row.minimum is not None or self.row.maximum is not None
        if any(self.row.margin(self.worst(corner).value) < 0 for corner in self.held if corner not in missing):
            word = "not met"
        elif missing == self.held:
            word = "not run"
        elif missing:
            word = f"not run at {', '.join(missing)}"
        else:
            word = "met" if limited else "measured"
        return "stretch " + word if self.row.stretch else word


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def merge(into, more, path):
    for key, value in more.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, path)
        else:
            raise DatasheetError(f"{path} sets {key}, which an included file sets too")


def load_tables(path, root, chain=()):
    if path.resolve() in chain:
        raise DatasheetError(f"{path} includes itself")
    tables = read_toml(path)
    included = tables.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        merge(merged, load_tables(root / name, root, chain + (path.resolve(),)), root / name)
    merge(merged, tables, path)
    return merged


def load_config(path, root=ROOT):
    tables = load_tables(path, root)
    corners = {corner["name"]: corner for corner in tables.get("corner", []) if "name" in corner}
    if not corners:
        raise DatasheetError(f"{path} and its includes have no [[corner]]")
    rows = {}
    for entry in tables.get("spec", []):
        if "name" not in entry or "." not in entry.get("figure", ""):
            raise DatasheetError(f"{path}: a [[spec]] needs a name and a figure BENCH.NAME ({entry})")
        if entry["name"] in rows:
            raise DatasheetError(f"{path}: row {entry['name']} is written twice")
        rows[entry["name"]] = Row(
            name=entry["name"], figure=entry["figure"], minimum=entry.get("min"), maximum=entry.get("max"),
            unit=entry.get("unit", ""), about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
            corners=list(entry.get("corners", [])), reason=entry.get("reason", ""), samples=int(entry.get("samples", 0)),
            cell=entry.get("cell", ""))
    benches = {entry["name"]: entry for entry in tables.get("bench", []) if "name" in entry}
    return Config(path, corners, rows, benches)


# figures of the transistor runs

def run_folder(path):
    return path.parent.parent if path.parent.name == "spec" else path.parent


def read_values(path, config):
    if not path.is_file():
        raise DatasheetError(f"no values file {path}; run signoff run {config.path} (or signoff sim) first")
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUE_COLUMNS)}")

    values = []
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(line)} columns where {len(VALUE_COLUMNS)} are needed")
        name, where, text, unit, _ = line
        row = config.rows.get(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: row {name} is not in {config.path}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: row {name} has the value {text}")
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if corner not in config.corners:
            raise DatasheetError(f"{path}:{number}: row {name} is at {where!r}, which is no corner of {config.path}")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: row {name} is in {unit!r}, but {config.path} gives {row.unit!r}")
        values.append(Value(name, corner, where, value, run_folder(path)))
    return values


def gather(config, value_files):
    taken = {}
    results = {name: Result(row, config.source(row), config.held_at(row), {}) for name, row in config.rows.items()}
    for path in value_files:
        for value in read_values(path, config):
            if taken.setdefault(value.row, path) != path:
                raise DatasheetError(f"row {value.row} is in both {taken[value.row]} and {path}")
            results[value.row].values.setdefault(value.corner, []).append(value)
    return results


# model files

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a finite number")
    return float(value)


def entry(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise DatasheetError(f"{where} has no {key}")
    if kind is float:
        return number(table[key], f"{where}.{key}")
    if not isinstance(table[key], kind):
        raise DatasheetError(f"{where}.{key} is not a {kind.__name__}")
    return table[key]


def numbers(table, key, where):
    found = entry(table, key, list, where)
    if not found:
        raise DatasheetError(f"{where}.{key} is empty")
    return [number(value, f"{where}.{key}[{index}]") for index, value in enumerate(found)]


def exact_keys(table, keys, where):
    if set(table) != set(keys):
        missing = sorted(set(keys) - set(table))
        unknown = sorted(set(table) - set(keys))
        raise DatasheetError(f"{where} must hold exactly {', '.join(keys)}"
                             + f"; missing {', '.join(missing)}" * bool(missing) + f"; unknown {', '.join(unknown)}" * bool(unknown))


def read_model(path):
    if not path.is_file():
        raise DatasheetError(f"no model file {path}; run {MODEL_COMMAND} --corner C --json {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    where = str(path)
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no JSON object")

    # read parameters and response
    parameters = []
    for index, parameter in enumerate(entry(data, "parameters", list, where)):
        place = f"{where}.parameters[{index}]"
        parameters.append({"name": entry(parameter, "name", str, place), "value": entry(parameter, "value", float, place),
                           "unit": entry(parameter, "unit", str, place), "bench": entry(parameter, "bench", str, place)})
    response = entry(data, "response", dict, where)
    curves = [numbers(response, key, f"{where}.response") for key in ("frequency_hz", "model_db", "ideal_db")]
    if len({len(curve) for curve in curves}) != 1:
        raise DatasheetError(f"{where}.response: frequency_hz, model_db and ideal_db differ in length")

    # read figures and budget
    figures = entry(data, "figures", dict, where)
    figures = {key: number(value, f"{where}.figures.{key}") for key, value in figures.items()}
    budget = entry(data, "budget", dict, where)
    exact_keys(budget, BUDGET_FIGURES, f"{where}.budget")
    for key, terms in budget.items():
        place = f"{where}.budget.{key}"
        exact_keys(entry(budget, key, dict, f"{where}.budget"), BUDGET_TERMS, place)
        budget[key] = {term: entry(terms, term, float, place) for term in BUDGET_TERMS}

    # read noise and wake
    noise = entry(data, "noise", dict, where)
    sources = []
    for index, source in enumerate(entry(noise, "sources", list, f"{where}.noise")):
        place = f"{where}.noise.sources[{index}]"
        sources.append((entry(source, "name", str, place), entry(source, "uvrms", float, place)))
    totals = {key: entry(noise, key, float, f"{where}.noise") for key in NOISE_TOTALS}
    wake = entry(data, "wake", dict, where)
    time_ns, error_mv = (numbers(wake, key, f"{where}.wake") for key in ("time_ns", "error_mv"))
    if len(time_ns) != len(error_mv):
        raise DatasheetError(f"{where}.wake: time_ns and error_mv differ in length")

    entry(data, "generated_by", str, where)
    return Model(path, entry(data, "corner", str, where), parameters, *curves, figures, budget, sources, totals,
                 entry(noise, "band_hz", float, f"{where}.noise"), time_ns, error_mv, entry(wake, "step_mv", float, f"{where}.wake"))


def read_models(paths, config):
    models = {}
    for path in paths:
        model = read_model(path)
        if model.corner not in config.corners:
            raise DatasheetError(f"{path} is at corner {model.corner}, which is no corner of {config.path}")
        if model.corner in models:
            raise DatasheetError(f"{path} and {models[model.corner].path} are both at corner {model.corner}")
        models[model.corner] = model
    if missing := [corner for corner in config.corners if corner not in models]:
        raise DatasheetError(f"no model file for corner {', '.join(missing)}; run {MODEL_COMMAND} --corner {missing[0]} --json FILE")
    return {corner: models[corner] for corner in config.corners}


# duty sweep table

def read_duty(path):
    if not path.is_file():
        raise DatasheetError(f"no duty sweep table {path}; run make duty-sweep")
    lines = path.read_text().splitlines()
    note = [line for line in lines if line.startswith("Generated by ") and " from run " in line]
    table = [line for line in lines if line.startswith("|")]
    if not note or len(table) < 3:
        raise DatasheetError(f"{path} has no 'Generated by ... from run' line or no table")
    run = note[0].split(" from run ", 1)[1].split()[0]
    return run, table


# text

def show(value, unit):
    return f"{value:.4g}{UNIT_TEXT.get(unit, ' ' + unit)}"


def limit_text(row):
    low, high, unit = row.minimum, row.maximum, UNIT_TEXT.get(row.unit, " " + row.unit)
    if low is not None and high is not None:
        return f"±{high:g}{unit}" if low == -high else f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    if high is not None:
        return f"≤ {high:g}{unit}"
    return "none"


def row_label(row):
    return f"{row.about or row.name} (`{row.name}`)".replace("|", "/")


def cell_text(result, corner):
    if corner not in result.held:
        return NOT_HELD
    worst = result.worst(corner)
    if worst is None:
        return "not run"
    count = len(result.values[corner])
    return show(worst.value, result.row.unit) + f" (worst of {count})" * (count > 1)


def result_table(results, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status | Source | Run |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for result in results:
        cells = [row_label(result.row), limit_text(result.row), *(cell_text(result, corner) for corner in corners),
                 result.status, result.source, ", ".join(result.runs) or NOT_HELD]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def held_notes(results, config):
    lines = []
    for result in results:
        row = result.row
        if row.samples:
            lines.append(f"- `{row.name}` is held over {row.samples} mismatch samples at {', '.join(result.held)}.")
        elif result.held != list(config.corners):
            reason = f": {row.reason}" if row.reason else ""
            lines.append(f"- `{row.name}` is held at {', '.join(result.held)} alone{reason}.")
    return lines


def corner_table(config):
    lines = ["| Corner | Process | VDD | Temperature | Passives | Parameters |", "|---|---|---|---|---|---|"]
    for name, corner in config.corners.items():
        passives = ", ".join(f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner) or "typical"
        parameters = ", ".join(f"{key} = {value:g}" for key, value in corner.get("params", {}).items()) or NOT_HELD
        lines.append(f"| {name} | {corner.get('process', NOT_HELD)} | {corner.get('vdd', 0):.1f} V | {corner.get('temp', 0):g} C "
                     f"| {passives} | {parameters} |")
    return lines


def budget_tables(models):
    corners = list(models)
    lines = []
    for key, title in BUDGET_FIGURES.items():
        lines += [f"### {title}", "", "| Term | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for term, label in BUDGET_TERMS.items():
            lines.append(f"| {label} | " + " | ".join(f"{models[corner].budget[key][term]:+.3f} dB" for corner in corners) + " |")
        lines.append("")
    return lines


def keyed_table(models, head, items, text):
    corners = list(models)
    lines = [f"| {head} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label in items:
        lines.append(f"| {label} | " + " | ".join(text(models[corner], key) for corner in corners) + " |")
    return lines


def model_tables(models):
    figures = list(dict.fromkeys(key for model in models.values() for key in model.figures))
    parameters = list(dict.fromkeys((one["name"], one["unit"], one["bench"]) for model in models.values() for one in model.parameters))

    def parameter(model, key):
        found = [one["value"] for one in model.parameters if (one["name"], one["unit"], one["bench"]) == key]
        return show(found[0], key[1]) if found else NOT_HELD

    lines = keyed_table(models, "Model figure", [(key, f"`{key}`") for key in figures],
                        lambda model, key: f"{model.figures[key]:.4g}" if key in model.figures else NOT_HELD)
    lines += ["", "The model takes these parameters from the benches named."]
    lines += ["", *keyed_table(models, "Parameter (bench)", [(key, f"`{key[0]}` ({key[2]})") for key in parameters], parameter)]
    return lines


def noise_table(models):
    names = list(dict.fromkeys(name for model in models.values() for name, _ in model.sources))

    def source(model, name):
        found = [value for one, value in model.sources if one == name]
        return f"{found[0]:.4g} µV" if found else NOT_HELD

    lines = keyed_table(models, "Source", [(name, name.replace("|", "/")) for name in names], source)
    return lines + keyed_table(models, "Total", NOISE_TOTALS.items(), lambda model, key: f"{model.totals[key]:.4g} µV")[2:]


def relative(path, folder):
    return Path(os.path.relpath(path, folder)).as_posix()


def model_label(models):
    return ", ".join(model.path.as_posix() for model in models.values())


def model_folder(models):
    folders = sorted({model.path.parent.as_posix() for model in models.values()})
    return folders[0] if len(folders) == 1 else "several folders"


# plots

def pyplot_module():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def plot_response(models, tones, runs, label, path):
    pyplot = pyplot_module()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    first = next(iter(models.values()))
    axes.plot([hertz / 1e6 for hertz in first.frequency_hz], first.ideal_db, color="black", linestyle="--", linewidth=1, label="ideal H(z)")

    # draw each corner's model curve and tone points
    for index, (corner, model) in enumerate(models.items()):
        colour = CORNER_COLOURS[index % len(CORNER_COLOURS)]
        axes.plot([hertz / 1e6 for hertz in model.frequency_hz], model.model_db, color=colour, linewidth=1.2, label=f"model, {corner}")
        points = [(hertz, gain) for hertz, where, gain in tones if where == corner]
        if points:
            axes.plot([hertz / 1e6 for hertz, _ in points], [gain for _, gain in points], "o", color=colour,
                      markerfacecolor="none", markersize=7, label=f"transistors, {corner}")

    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain relative to DC (dB)")
    axes.set_ylim(max(-90.0, min(min(model.model_db) for model in models.values()) - 5.0), 5.0)
    axes.set_title(f"Generated by {SCRIPT} from run {runs} and the model in {label}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_wake(models, limit_mv, check_ns, label, path):
    pyplot = pyplot_module()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)

    # drop zero errors, which a log axis can't show
    for index, (corner, model) in enumerate(models.items()):
        points = [(time, abs(error)) for time, error in zip(model.time_ns, model.error_mv) if error != 0.0]
        axes.plot([time for time, _ in points], [error for _, error in points], color=CORNER_COLOURS[index % len(CORNER_COLOURS)],
                  linewidth=1.2, label=f"wake bench, extracted op-amp, {corner}")

    axes.axhline(limit_mv, color="tab:red", linestyle="--", linewidth=1, label=f"{limit_mv:g} mV limit")
    axes.axvline(check_ns, color="gray", linestyle=":", linewidth=1, label=f"{check_ns:g} ns after the bias edge")
    axes.plot([check_ns], [limit_mv], "s", color="tab:red", markersize=6)
    axes.set_yscale("log")
    axes.set_xlabel("Time after the bias edge (ns)")
    axes.set_ylabel("Output error (mV)")
    axes.set_title(f"Generated by {SCRIPT} from the model's block runs in {label}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def wake_check_ns(row):
    words = row.about.replace(",", " ").split()
    for index, word in enumerate(words[:-2]):
        if words[index + 1] == "ns" and words[index + 2] == "after":
            try:
                return float(word)
            except ValueError:
                break
    raise DatasheetError(f"the about text of row {row.name} gives no 'N ns after' for the check time")


# document

def write_datasheet(options):
    config = load_config(options.config, options.root)
    for name in (NOISE_ROW, SUPPLY_ROW, WAKE_ROW):
        if name not in config.rows:
            raise DatasheetError(f"{config.path} has no row {name}")
    results = gather(config, options.values)
    print(f"datasheet: {len(results)} rows from {options.config}, values from {', '.join(map(str, options.values))}")
    models = read_models(options.model, config)
    print(f"datasheet: model at {', '.join(models)} from {model_label(models)}")
    duty_run, duty_lines = read_duty(options.duty_table)
    for image in (options.duty_plot, options.layout_plot):
        if not image.is_file():
            raise DatasheetError(f"no picture {image}")
    intro = options.intro.read_text().strip() if options.intro.is_file() else None
    if not intro:
        raise DatasheetError(f"no text in {options.intro}")

    corners = list(config.corners)
    runs = ", ".join(sorted({str(run_folder(path)) for path in options.values}))
    if options.run_commit:
        runs += f" of commit {options.run_commit}"
    folder = options.output.parent
    response_path = options.output.with_name(options.output.stem + "_response.png")
    wake_path = options.output.with_name(options.output.stem + "_wake.png")

    # plot the tone points as minus their attenuation
    tones = []
    tone_rows = [result for result in results.values() if result.row.quantity == ATTEN_QUANTITY]
    left_out = [result.row for result in results.values() if result.row.quantity == ERROR_QUANTITY]
    for result in tone_rows:
        hertz = config.frequency(result.row)
        tones += [(hertz, corner, -result.worst(corner).value) for corner in result.held if result.worst(corner)]
    plot_response(models, tones, runs, model_folder(models), response_path)
    print(f"datasheet: response plot written to {response_path}")

    # plot the wake transient
    wake = config.rows[WAKE_ROW]
    if wake.maximum is None:
        raise DatasheetError(f"row {WAKE_ROW} has no max")
    check_ns = wake_check_ns(wake)
    plot_wake(models, wake.maximum, check_ns, model_folder(models), wake_path)
    print(f"datasheet: wake plot written to {wake_path}")

    # write the document
    listed = list(results.values())
    lines = [
        f"Generated by {SCRIPT} from run {runs} and the model files {model_label(models)}. Do not edit this file by hand.",
        "",
        intro,
        "",
        "## Corners",
        "",
        *corner_table(config),
        "",
        "## Results",
        "",
        f"Every row of the specification in {config.path.as_posix()} is listed at each corner, from the values of run {runs}. "
        f"A row that has no figure at a corner where it is held reads \"not run\", and {NOT_HELD} marks a corner at which it is not held. "
        "Where a corner has several figures (mismatch samples or swept conditions), the worst is given. Stretch rows gate nothing.",
        "",
        f"The source is \"{EXTRACTED_SOURCE}\" for the benches of the drawn op-amp alone, \"{BLOCK_SOURCES['biasgen']}\" for the "
        f"start-up bench, \"{FILTER_SOURCE}\" for the whole filter, whose analog blocks and the wires between them are one "
        f"extracted netlist, and \"{MODEL_SOURCE}\" for the rows of the error and noise model, which takes each block's own "
        "extraction and the routes between the blocks from the core's. The sequencer's rows come from its "
        "RTL and synthesised netlist in Icarus and from its layout routed by the stock OpenROAD flow.",
        "",
        *result_table(listed, corners),
        "",
        *held_notes(listed, config),
        "",
        "## Error budget",
        "",
        f"The error model ({MODEL_COMMAND}) gives the change of each figure, in dB of the gain relative to DC, caused by each term "
        "alone, and the change with all terms together, which need not be their sum.",
        "",
        *budget_tables(models),
        *model_tables(models),
        "",
        "## Noise and supply rejection",
        "",
        f"The noise budget is an estimate from .noise plus kT/C, not a periodic noise analysis. Each line is the rms output noise "
        f"from 0 to {next(iter(models.values())).band_hz / 1e6:g} MHz of one source or group, from the model files.",
        "",
        *noise_table(models),
        "",
        "The noise row, which is this estimate, and the supply rejection row of the results table are these.",
        "",
        *result_table([results[NOISE_ROW], results[SUPPLY_ROW]], corners),
        "",
        "## Magnitude response",
        "",
        f"![Magnitude response]({relative(response_path, folder)})",
        "",
        f"The plot (generated by {SCRIPT}) gives the model's gain relative to DC at each corner, the ideal H(z), and the "
        "transistor tone points of run " + runs + " at "
        + " and ".join(f"{config.frequency(result.row) / 1e6:.3f} MHz (`{result.row.name}`)" for result in tone_rows) + ". "
        + " ".join(f"The {config.frequency(row) / 1e6:.3f} MHz row `{row.name}` is an absolute difference against H(z), whose sign "
                   "is not known, so it is left out of the plot and given in the results table." for row in left_out),
        "",
        "## Power against bias duty",
        "",
        f"![Power against bias duty]({relative(options.duty_plot, folder)})",
        "",
        f"The plot and the table come from run {duty_run} of make duty-sweep (scripts/duty_sweep.py).",
        "",
        *duty_lines,
        "",
        "## Op-amp wake",
        "",
        f"![Op-amp wake]({relative(wake_path, folder)})",
        "",
        f"The plot (generated by {SCRIPT} from {model_label(models)}) gives the output error of the wake bench after the bias edge "
        f"for a {next(iter(models.values())).step_mv:g} mV step, as its magnitude on a log scale, with the extracted op-amp at each "
        f"corner. It is the curve that the model's settling is fitted to. The square marks the {wake.maximum:g} mV "
        f"limit of `{wake.name}` at {check_ns:g} ns.",
        "",
        "## Layout",
        "",
        f"![Analog core layout]({relative(options.layout_plot, folder)})",
        "",
        "The drawn analog core, as written by make layout-plot: the S/H, both sections with their op-amps, and "
        "the phase and bias generators below the channel that joins them.",
    ]
    options.output.write_text("\n".join(lines) + "\n")
    print(f"datasheet: written to {options.output}")
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the balfilt datasheet from sign-off values and the model files.")
    parser.add_argument("values", type=Path, nargs="*", default=[VALUES], help=f"values.csv of a signoff run (default {VALUES})")
    parser.add_argument("--model", type=Path, nargs="+", default=MODELS, help="model JSON files, one a corner")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, from which includes are read")
    parser.add_argument("--intro", type=Path, default=Path("doc/datasheet_intro.md"))
    parser.add_argument("--duty-table", type=Path, default=Path("doc/duty_sweep.md"))
    parser.add_argument("--duty-plot", type=Path, default=Path("doc/power_duty.png"))
    parser.add_argument("--layout-plot", type=Path, default=Path("doc/core_layout.png"))
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--run-commit", default="", help="commit of the tree that made the sign-off run, named in the text")
    options = parser.parse_args(arguments)

    try:
        results = write_datasheet(options)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    # count the statuses
    counts = {}
    for result in results.values():
        counts[result.status] = counts.get(result.status, 0) + 1
    print("datasheet: " + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
