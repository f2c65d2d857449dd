# ------------------------------------------------------------------------------
# plots.py  datasheet plots of access time and PUF
# ------------------------------------------------------------------------------
"""Datasheet plots from the spec folders of signoff runs.

    python3 -m bitline.plots --out DIR --label TEXT
        [--access SPEC [--access-schematic SPEC]]
        [--puf SPEC [--puf-schematic SPEC]]
        [--ber-model SPEC [--ber-reference SPEC --ber-conditions SPEC]]

Each plot is written when its inputs are given. LABEL names the run that
made the data and goes into the caption and the PNG metadata.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from bitline.bitflips import runs, tally
from bitline.convergence import THRESHOLD_MV
from bitline.spiceout import figure_lines, parse_value, read_values

ACCESS_LIMIT_NS = 5.0
ACCESS_VDD      = 1.62
BER_LIMIT       = 0.10
EVALUATIONS     = 4            # column_puf evaluations of one die
CORNERS         = ("tt", "ss", "ff", "sf", "fs")

# Supply and temperature of each BER condition, against 1.8 V, 27 C
CONDITIONS = {
    "v162_t0":  (1.62, 0.0),
    "v198_t0":  (1.98, 0.0),
    "v162_t85": (1.62, 85.0),
    "v198_t85": (1.98, 85.0),
}

COLORS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green", "sf": "tab:purple", "fs": "tab:brown"}

_TEMPERATURE_RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)$")
_SAMPLE_RUN = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<sample>\d+)$")
_SPLIT = re.compile(r"^dv_mv_(\d+)$")


# ---- Log readers ---------------------------------------------------------------

def read_splits(path, count=EVALUATIONS):
    """BL - BLB at sae in mV of every evaluation of one column_puf run."""
    indices = set()
    for name, _ in figure_lines(path):
        split = _SPLIT.match(name)
        if split:
            indices.add(int(split.group(1)))
    if indices - set(range(count)):
        raise ValueError(f"{path}: dv_mv_{max(indices)} beyond the {count} evaluations")
    values = read_values(path, [f"dv_mv_{k}" for k in range(count)])
    return [values[f"dv_mv_{k}"] for k in range(count)]


# ---- Run folders ---------------------------------------------------------------

def _run_folders(spec, bench):
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such folder")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def read_access(spec, corner="ss", vdd=ACCESS_VDD):
    """Access time in ns of every column_read run of a corner, by temperature."""
    found = {}
    for run in _run_folders(spec, "column_read"):
        match = _TEMPERATURE_RUN.match(run.name)
        if not match:
            raise ValueError(f"{run}: not a temperature run")
        if match["corner"] != corner:
            continue
        temperature = float(match["temp"])
        if temperature in found:
            raise ValueError(f"{run}: second run at {temperature:g} C")
        values = read_values(run / "run.log", ["t_access_ns", "vsup"])
        if abs(values["vsup"] - vdd) > 0.005:
            raise ValueError(f"{run}: vsup = {values['vsup']:g} V, expected {vdd:g} V")
        found[temperature] = values["t_access_ns"]
    if not found:
        raise FileNotFoundError(f"{spec}: no column_read runs at {corner}")
    return sorted(found.items())


def _sample_runs(spec, bench):
    """Folders CORNER_sample_K of one bench by (corner, sample)."""
    found = {}
    for run in _run_folders(spec, bench):
        match = _SAMPLE_RUN.match(run.name)
        if not match:
            raise ValueError(f"{run}: not a sample run")
        found[(match["corner"], int(match["sample"]))] = run
    if not found:
        raise FileNotFoundError(f"{spec}: no {bench} runs")
    return found


def read_puf(spec, corners=CORNERS):
    """BL - BLB at sae in mV of every column_puf evaluation, by corner."""
    found = {}
    for (corner, sample), run in sorted(_sample_runs(spec, "column_puf").items()):
        if corner not in CORNERS:
            raise ValueError(f"{run}: unknown corner {corner}")
        if corner in corners:
            found.setdefault(corner, []).extend(read_splits(run / "run.log"))
    if not found:
        raise FileNotFoundError(f"{spec}: no column_puf runs at {', '.join(corners)}")
    return {corner: found[corner] for corner in CORNERS if corner in found}


def read_model_ber(spec):
    """Model BER of every condition, by (corner, sample) of the model runs."""
    found = {}
    for key, run in sorted(_sample_runs(spec, "model").items()):
        if key[0] not in CORNERS:
            raise ValueError(f"{run}: unknown corner {key[0]}")
        values = read_values(run / "command.log", [f"ber_{name}" for name in CONDITIONS])
        for name, value in values.items():
            if not 0 <= value <= 1:
                raise ValueError(f"{run}: {name} = {value:g} is not a rate")
        found[key] = {name: values[f"ber_{name}"] for name in CONDITIONS}
    return found


def condition_name(text):
    """Name in CONDITIONS of a run condition such as temp_0.0_vdd_1.62."""
    parts = text.replace("=", "_").split("_")
    settings = dict(zip(parts[0::2], parts[1::2]))
    if len(parts) != 4 or set(settings) != {"vdd", "temp"}:
        raise ValueError(f"{text}: not a supply and temperature condition")
    vdd = parse_value(settings["vdd"], "vdd", text)
    temperature = parse_value(settings["temp"], "temp", text)
    for name, (condition_vdd, condition_temperature) in CONDITIONS.items():
        if math.isclose(vdd, condition_vdd) and math.isclose(temperature, condition_temperature):
            return name
    raise ValueError(f"{text}: {vdd:g} V, {temperature:g} C is no BER condition")


def transistor_ber(reference_spec, conditions_spec, corner="tt"):
    """Transistor BER of every condition against the reference run of the same dies.

    Returns condition name to (BER, dies, judged responses).
    """
    reference = runs(reference_spec, corner)
    others = runs(conditions_spec, corner)

    # Every log is read strictly first, because read_decisions drops a garbled
    # dv_mv line without a word.
    for spec, found in ((reference_spec, reference), (conditions_spec, others)):
        for folder in _run_folders(spec, "column_puf"):
            if folder.name.startswith(f"{corner}_") and not (folder / "run.log").is_file():
                raise FileNotFoundError(f"{folder}: no run.log")
        for log in found.values():
            read_splits(log)

    # Same dies at every condition
    dies = {sample for condition, sample in reference if condition == ""}
    if not dies:
        raise FileNotFoundError(f"{reference_spec}: no reference runs at {corner}")
    names = {}
    for condition, sample in others:
        names.setdefault(condition, set()).add(sample)
    keys = {}
    for condition, samples in sorted(names.items()):
        key = condition_name(condition)
        if key in keys.values():
            raise ValueError(f"{conditions_spec}: two runs of condition {key}")
        if dies - samples:
            raise FileNotFoundError(f"{conditions_spec}: {condition} has no run of "
                                    f"sample {min(dies - samples)}")
        if samples - dies:
            raise FileNotFoundError(f"{reference_spec}: no reference run of sample {min(samples - dies)}")
        keys[condition] = key
    absent = [name for name in CONDITIONS if name not in keys.values()]
    if absent:
        raise FileNotFoundError(f"{conditions_spec}: no runs of condition {absent[0]}")

    result = {}
    for condition, entry in tally(reference, others).items():
        result[keys[condition]] = (entry.ber, len(dies), entry.judged)
    return {name: result[name] for name in CONDITIONS}


# ---- Drawing ---------------------------------------------------------------------

def _figure(title, label):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    axes = figure.subplots()
    axes.set_title(title, fontsize=11)
    axes.tick_params(labelsize=9)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.set_axisbelow(True)
    figure.text(0.01, 0.015, f"{label}. Generated by bitline/plots.py.", fontsize=8, color="0.35")
    return figure, axes


def _save(figure, path, title, label):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    description = f"{title}. Data of the {label}. Generated by bitline/plots.py."
    figure.savefig(path, dpi=100,
                   metadata={"Title": title, "Description": description, "Software": "bitline/plots.py"})


def plot_access(path, label, extracted, schematic=None):
    title = "Read access time, ss corner, 1.62 V"
    figure, axes = _figure(title, label)
    series = [("extracted column", extracted, "o", "tab:blue")]
    if schematic:
        series.append(("schematic column", schematic, "s", "tab:gray"))
    for name, points, marker, color in series:
        temperatures, times = zip(*points)
        axes.plot(temperatures, times, marker=marker, markersize=5, color=color, label=name)
    axes.axhline(ACCESS_LIMIT_NS, color="tab:red", linestyle="--", linewidth=1.2,
                 label=f"limit {ACCESS_LIMIT_NS:g} ns")
    axes.set_ylim(0, ACCESS_LIMIT_NS * 1.2)
    axes.set_xlabel("temperature (C)", fontsize=10)
    axes.set_ylabel("wordline 50% to sense output 50% (ns)", fontsize=10)
    axes.legend(fontsize=9, loc="lower right")
    _save(figure, path, title, label)
    return sum(len(points) for _, points, _, _ in series)


def plot_puf(path, label, splits, schematic=None):
    title = "BL - BLB at sense enable, column_puf, extracted column"
    figure, axes = _figure(title, label)

    # Bins of twice the threshold put the unresolved evaluations in the middle bin
    width = 2 * THRESHOLD_MV
    values = [v for corner in splits.values() for v in corner] + list(schematic or [])
    reach = math.ceil((max(abs(v) for v in values) - THRESHOLD_MV) / width) * width + THRESHOLD_MV
    count = round(2 * reach / width)
    edges = [-reach + width * k for k in range(count + 1)]

    series = [(corner, dv, COLORS[corner], "-") for corner, dv in splits.items()]
    if schematic:
        series.append(("tt schematic", schematic, "black", "--"))
    for name, dv, color, style in series:
        under = sum(abs(v) < THRESHOLD_MV for v in dv)
        axes.hist(dv, bins=edges, histtype="step", color=color, linestyle=style, linewidth=1.4,
                  label=f"{name}: {len(dv)}, {under} under {THRESHOLD_MV:g} mV")
    axes.axvspan(-THRESHOLD_MV, THRESHOLD_MV, color="tab:red", alpha=0.12, linewidth=0,
                 label=f"under {THRESHOLD_MV:g} mV, unresolved")
    for sign in (-1, 1):
        axes.axvline(sign * THRESHOLD_MV, color="tab:red", linestyle=":", linewidth=1.0)
    axes.set_xlabel("BL - BLB at sense enable (mV)", fontsize=10)
    axes.set_ylabel("evaluations", fontsize=10)
    axes.set_ylim(0, axes.get_ylim()[1] * 1.45)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    _save(figure, path, title, label)
    return len(values)


def plot_ber(path, label, model, transistors=None):
    title = "Response bit error rate against 1.8 V, 27 C"
    figure, axes = _figure(title, label)
    names = list(CONDITIONS)

    # Model runs are spread by corner and the transistors set beside them, so that
    # equal rates stay visible.
    shown = set()
    for corner, sample in sorted(model, key=lambda key: (CORNERS.index(key[0]), key[1])):
        rates = model[(corner, sample)]
        offset = (CORNERS.index(corner) - 2) * 0.07 - 0.06
        axes.plot([k + offset for k in range(len(names))], [rates[name] for name in names],
                  linestyle="none", marker="o", markersize=5, markerfacecolor="none",
                  color=COLORS[corner], label=None if corner in shown else f"model {corner}")
        shown.add(corner)
    count = len(model) * len(names)

    if transistors:
        dies = transistors[names[0]][1]
        axes.plot([k + 0.2 for k in range(len(names))], [transistors[name][0] for name in names],
                  linestyle="none", marker="D", markersize=7, color="black",
                  label=f"transistors tt, {dies} dies")
        count += len(names)

    axes.axhline(BER_LIMIT, color="tab:red", linestyle="--", linewidth=1.2,
                 label=f"model limit {BER_LIMIT:g}")
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels([f"{vdd:g} V, {temperature:g} C" for vdd, temperature in CONDITIONS.values()])
    axes.set_xlim(-0.5, len(names) - 0.5)
    axes.set_ylim(0, BER_LIMIT * 1.6)
    axes.set_ylabel("bit error rate", fontsize=10)
    axes.legend(fontsize=8, loc="upper center", ncol=4)
    _save(figure, path, title, label)
    return count


# ---- Command line ----------------------------------------------------------------

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bitline.plots", description="Datasheet plots.")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--label", required=True)
    parser.add_argument("--access", type=Path)
    parser.add_argument("--access-schematic", type=Path)
    parser.add_argument("--puf", type=Path)
    parser.add_argument("--puf-schematic", type=Path)
    parser.add_argument("--ber-model", type=Path)
    parser.add_argument("--ber-reference", type=Path)
    parser.add_argument("--ber-conditions", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.access_schematic and not arguments.access:
        parser.error("--access-schematic needs --access")
    if arguments.puf_schematic and not arguments.puf:
        parser.error("--puf-schematic needs --puf")
    if (arguments.ber_reference is None) != (arguments.ber_conditions is None):
        parser.error("--ber-reference and --ber-conditions go together")
    if arguments.ber_reference and not arguments.ber_model:
        parser.error("--ber-reference and --ber-conditions need --ber-model")
    if not (arguments.access or arguments.puf or arguments.ber_model):
        parser.error("no plot asked for")
    return arguments


def main(argv):
    arguments = _arguments(argv)
    label = arguments.label.strip()
    if not label:
        print("plots: empty --label", file=sys.stderr)
        return 2
    try:
        # Every input is read before the first file is written
        jobs = []
        if arguments.access:
            extracted = read_access(arguments.access)
            schematic = read_access(arguments.access_schematic) if arguments.access_schematic else None
            jobs.append(("access_temperature.png", plot_access, extracted, schematic))
        if arguments.puf:
            splits = read_puf(arguments.puf)
            schematic = read_puf(arguments.puf_schematic, ("tt",))["tt"] if arguments.puf_schematic else None
            jobs.append(("puf_differential.png", plot_puf, splits, schematic))
        if arguments.ber_model:
            model = read_model_ber(arguments.ber_model)
            transistors = None
            if arguments.ber_reference:
                transistors = transistor_ber(arguments.ber_reference, arguments.ber_conditions)
            jobs.append(("puf_ber.png", plot_ber, model, transistors))

        arguments.out.mkdir(parents=True, exist_ok=True)
        for name, plot, data, extra in jobs:
            path = arguments.out / name
            count = plot(path, label, data, extra)
            print(f"{path}  {count} values")
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
