#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402

CODES = 256
TAPS = 16
TAP_LSB = 1.0 / CODES
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("transfer", "dnl_inl", "offset_histogram", "tap_mismatch", "layout")
RUN_NAME = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")

WIDTH, HEIGHT, DPI = 6.0, 4.0, 100
LAYOUT_WIDTH = 900
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class InputError(Exception):
    pass


class FailedRun(InputError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# run folders

def corner_runs(folder, bench):
    """Folders of a bench's mismatch runs, by corner and sample."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise InputError(f"{shown(folder)}: no {bench} runs (no folder spec/{bench})")
    found = {}
    for run in runs.iterdir():
        match = RUN_NAME.match(run.name)
        if run.is_dir() and match:
            found.setdefault(match["corner"], {})[int(match["sample"])] = run
    if not found:
        raise InputError(f"{shown(runs)}: no CORNER_sample_N runs")
    return found


def sample_runs(folder, bench, corner):
    found = corner_runs(folder, bench).get(corner)
    if not found:
        raise InputError(f"{shown(folder)}: no {bench} runs at {corner}")
    return [(sample, found[sample]) for sample in sorted(found)]


def expect_samples(runs, count, where):
    if len(runs) != count:
        numbers = ", ".join(str(sample) for sample, _ in runs)
        raise InputError(f"{where}: {len(runs)} samples ({numbers}), expected {count}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"{shown(path)}: {error.strerror or error}") from None


# model linearity

def read_transitions(path):
    try:
        vref, _, levels = linearity.parse(read_text(path))
    except linearity.RecordError as error:
        raise InputError(f"{shown(path)}: {error}") from None
    return vref, levels


def dnl_inl(levels):
    _, dnl, inl = linearity.linearity(levels)
    return dnl, inl


def transfer_steps(vref, levels):
    """Corners of the staircase from 0 V to vref, for a post-step plot."""
    voltages = [0.0, *levels, vref]
    codes = list(range(CODES)) + [CODES - 1]
    return voltages, codes


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError(line)
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise InputError(f"{shown(path)}: line {number} is not 'name value': {line}") from None
    missing = [name for name in ["vref", *(f"tap{k}" for k in range(TAPS + 1))] if name not in parameters]
    if missing:
        raise InputError(f"{shown(path)}: no {', '.join(missing)}")
    if not parameters["vref"] > 0.0:
        raise InputError(f"{shown(path)}: vref {parameters['vref']} is not positive")
    return parameters


def tap_errors(parameters):
    """Error of taps 1 to 15 from k/16 of vref, in LSB of 1.0 V/256."""
    vref = parameters["vref"]
    return {k: (parameters[f"tap{k}"] - k * vref / TAPS) / TAP_LSB for k in range(1, TAPS)}


def model_samples(folder, count):
    runs = sample_runs(folder, "model_linearity", "tt")
    expect_samples(runs, count, f"{shown(folder)} at tt")
    samples = []
    for sample, run in runs:
        vref, levels = read_transitions(run / "tb_model_linearity.log")
        parameters = read_parameters(run / "model.params")
        samples.append({"sample": sample, "run": run, "vref": vref, "levels": levels,
                        "taps": tap_errors(parameters)})
    return samples


# transistor offsets

def read_offset(path):
    text = read_text(path)
    if re.search(r"^error|timestep too small", text, re.I | re.M):
        raise FailedRun(f"{shown(path)}: the run reports an ngspice error")
    figures = {}
    for name in ("trim_code", "residual_mv"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise InputError(f"{shown(path)}: {len(found)} {name} lines, expected one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise InputError(f"{shown(path)}: {name} is not a number: {found[0]}") from None
        if not math.isfinite(figures[name]):
            raise InputError(f"{shown(path)}: {name} = {found[0]}")
    if figures["residual_mv"] < 0.0:
        raise InputError(f"{shown(path)}: negative residual_mv {figures['residual_mv']}")
    figures["at_edge"] = re.search(r"the residual reached the [0-9.]+ mV edge", text) is not None
    return figures


def offset_samples(folders, count, drop_failed=False):
    """Offsets of every sample at each corner, from one or more run folders, and the runs left out."""
    folder_runs = [corner_runs(folder, "offset") for folder in folders]
    corners, dropped = {}, []
    for corner in CORNERS:
        runs = {}
        for found in folder_runs:
            for sample, run in found.get(corner, {}).items():
                if sample in runs:
                    raise InputError(f"{corner} sample {sample} is in both {shown(runs[sample])} and {shown(run)}")
                runs[sample] = run
        if not runs:
            raise InputError(f"no offset runs at {corner} in {', '.join(shown(folder) for folder in folders)}")
        ordered = [(sample, runs[sample]) for sample in sorted(runs)]
        expect_samples(ordered, count, f"offset at {corner}")
        corners[corner] = []
        for sample, run in ordered:
            try:
                corners[corner].append(dict(read_offset(run / "run.log"), sample=sample, run=run))
            except FailedRun:
                if not drop_failed:
                    raise
                dropped.append(f"{corner} sample {sample}")
        if not corners[corner]:
            raise InputError(f"every offset run at {corner} failed")
    return corners, dropped


def spec_limit(config, name):
    try:
        rows = tomllib.loads(read_text(config)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{shown(config)}: {error}") from None
    for row in rows:
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise InputError(f"{shown(config)}: no {name} row with a max")


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": DPI})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_transfer(plt, sample, path):
    vref, levels = sample["vref"], sample["levels"]
    ideal = vref / CODES
    dnl, _ = dnl_inl(levels)
    worst = max(dnl, key=lambda code: abs(dnl[code]))

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    voltages, codes = transfer_steps(vref, levels)
    axes.step(voltages, codes, where="post", linewidth=0.8, label="model")
    axes.plot([0.5 * ideal, vref - 0.5 * ideal], [0.0, CODES - 1.0], "k--", linewidth=0.6,
              label=f"ideal, 1 LSB = {1e3 * ideal:.2f} mV")
    axes.set_xlim(0.0, vref)
    axes.set_ylim(0, CODES - 1)
    axes.set_xlabel("Input voltage (V)")
    axes.set_ylabel("Output code")
    axes.set_title(f"Model transfer function, tt, sample {sample['sample']}")
    axes.legend(loc="upper left")

    # zoom on the step of largest DNL magnitude
    inset = axes.inset_axes([0.56, 0.08, 0.4, 0.4])
    low, high = max(worst - 3, 0), min(worst + 4, CODES - 1)
    ideal_voltages = [0.0, *(code * ideal for code in range(1, CODES)), vref]
    inset.step(voltages, codes, where="post", linewidth=1.0)
    inset.step(ideal_voltages, codes, where="post", color="k", linestyle="--", linewidth=0.6)
    inset.set_xlim((low - 0.5) * ideal, (high + 0.5) * ideal)
    inset.set_ylim(low - 0.5, high + 0.5)
    inset.set_title(f"code {worst}, DNL {dnl[worst]:+.2f} LSB", fontsize=8)
    inset.tick_params(labelsize=7)
    inset.xaxis.set_major_formatter(lambda value, _: f"{1e3 * value:.0f} mV")
    save(plt, figure, path)


def draw_dnl_inl(plt, samples, limit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    for sample in samples:
        dnl, inl = dnl_inl(sample["levels"])
        top.plot(list(dnl), list(dnl.values()), linewidth=0.4, alpha=0.5, color="tab:blue")
        bottom.plot(list(inl), list(inl.values()), linewidth=0.4, alpha=0.5, color="tab:orange")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, CODES - 1)
    top.set_title(f"Model DNL and INL, tt, {len(samples)} mismatch samples (DNL limit {limit:g} LSB)")
    save(plt, figure, path)


def draw_offset_histogram(plt, corners, limit, path):
    from matplotlib.ticker import MaxNLocator

    figure, (before, after) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT))
    names = list(corners)
    labels = [f"{corner} ({len(corners[corner])})" for corner in names]

    # trim codes found by the search from the reset code 64; the residual is bisected to 125 uV,
    # so its bins follow that step
    codes = [[run["trim_code"] for run in corners[corner]] for corner in names]
    low = math.floor(min(map(min, codes)))
    high = math.ceil(max(map(max, codes)))
    before.hist(codes, bins=range(low, high + 2), histtype="barstacked", label=labels)
    before.axvline(64, color="k", linestyle=":", linewidth=0.8)
    before.set_xlabel("Trim code found (reset code 64)")
    before.set_ylabel("Samples")
    before.set_title("Trim")
    before.legend(loc="upper left", fontsize=8)
    before.yaxis.set_major_locator(MaxNLocator(integer=True))

    residuals = [[run["residual_mv"] for run in corners[corner]] for corner in names]
    step = 0.125
    edges = [step * index for index in range(int(max(map(max, residuals)) / step) + 2)]
    after.hist(residuals, bins=edges, histtype="barstacked", label=labels)
    after.axvline(limit, color="r", linestyle="--", linewidth=0.8, label=f"limit {limit:g} mV")
    after.set_xlim(0.0, max(limit, edges[-1]) * 1.05)
    after.set_xlabel("Residual after trim (mV)")
    after.set_title("After trim")
    after.legend(fontsize=8)
    after.yaxis.set_major_locator(MaxNLocator(integer=True))

    counts = sorted({len(runs) for runs in corners.values()})
    samples = f"{counts[0]} to {counts[-1]}" if len(counts) > 1 else str(counts[0])
    figure.suptitle(f"Comparator offset, transistor level, {samples} mismatch samples a corner", fontsize=10)
    save(plt, figure, path)


def draw_tap_mismatch(plt, samples, path):
    taps = list(range(1, TAPS))
    errors = [[sample["taps"][k] for sample in samples] for k in taps]
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.boxplot(errors, positions=taps, widths=0.5, showfliers=False)
    for k, values in zip(taps, errors):
        # spread the points sideways a little so that equal values stay visible
        offsets = [0.18 * ((index * 0.618) % 1.0 - 0.5) for index in range(len(values))]
        axes.plot([k + offset for offset in offsets], values, ".", markersize=3, alpha=0.6, color="tab:blue")
    axes.axhline(0.0, color="k", linewidth=0.5)
    axes.set_xticks(taps)
    axes.set_xlabel("Tap")
    axes.set_ylabel(f"Tap error (LSB, 1 LSB = {1e3 * TAP_LSB:.2f} mV)")
    axes.set_title(f"Tap voltage error from k/16 of VREF, tt, {len(samples)} mismatch samples")
    save(plt, figure, path)


# the kit's klayout python module renders offscreen, so no display is needed
RENDER = """
import sys
import klayout.db as db
import klayout.lay as lay

gds, properties, png, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("bitmap-oversampling", "2")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"{gds}: the top cell is empty")

scale = 10.0 ** round(__import__("math").log10(box.width() / 10.0))
bar = lay.Annotation()
bar.style = lay.Annotation.StyleRuler
bar.p1 = db.DPoint(box.left, box.bottom - 0.06 * box.height())
bar.p2 = db.DPoint(box.left + 2 * scale, box.bottom - 0.06 * box.height())
bar.fmt = f"{2 * scale:g} \\u00b5m"
view.insert_annotation(bar)

margin = 0.02 * box.width()
frame = db.DBox(box.left - margin, box.bottom - 0.25 * box.height(), box.right + margin, box.top + margin)
view.zoom_box(frame)
view.save_image(png, width, round(width * frame.height() / frame.width()))
print(view.active_cellview().cell.name)
"""


def draw_layout(gds, properties, path):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise InputError("PYTHON_EXE is not set, so the klayout python module can't be found")
    result = subprocess.run([python, "-c", RENDER, str(gds), str(properties), str(path), str(LAYOUT_WIDTH)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(path).is_file():
        raise InputError(f"layout rendering failed: {(result.stderr or result.stdout).strip()[-1000:]}")
    return result.stdout.strip()


# checks and sources

def outliers(label, values):
    """Samples further than four robust sigmas from the median, from ten samples on."""
    if len(values) < 10:
        return []
    ordered = sorted(value for _, value in values)
    median = ordered[len(ordered) // 2]
    spread = sorted(abs(value - median) for value in ordered)[len(ordered) // 2] * 1.4826
    if spread == 0.0:
        return []
    return [f"{label} sample {sample} at {value:+.3g}" for sample, value in values
            if abs(value - median) > 4.0 * spread]


def model_notes(samples):
    notes = []
    worst = []
    for sample in samples:
        dnl, inl = dnl_inl(sample["levels"])
        worst.append((sample["sample"], max(map(abs, dnl.values())), max(map(abs, inl.values()))))
    sample, dnl, _ = max(worst, key=lambda entry: entry[1])
    notes.append(f"worst DNL {dnl:.3f} LSB in sample {sample}")
    sample, _, inl = max(worst, key=lambda entry: entry[2])
    notes.append(f"worst INL {inl:.3f} LSB in sample {sample}")
    notes += outliers("DNL", [(sample, dnl) for sample, dnl, _ in worst])
    for k in range(1, TAPS):
        notes += outliers(f"tap {k} error (LSB)", [(sample["sample"], sample["taps"][k]) for sample in samples])
    return notes


def offset_notes(corners):
    notes = []
    for corner, runs in corners.items():
        notes += outliers(f"{corner} trim code", [(run["sample"], run["trim_code"]) for run in runs])
        notes += outliers(f"{corner} residual (mV)", [(run["sample"], run["residual_mv"]) for run in runs])
        notes += [f"{corner} sample {run['sample']}: residual at its window's edge" for run in runs
                  if run["at_edge"]]
        worst = max(runs, key=lambda run: run["residual_mv"])
        notes.append(f"{corner} largest residual {worst['residual_mv']:g} mV in sample {worst['sample']}")
    return notes


def source(folders, count):
    return f"{', '.join(shown(folder) for folder in folders)} ({count} samples)"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from the model and transistor runs")
    parser.add_argument("--model", default=ROOT / "build/outside_ci/model_linearity/tt", type=Path,
                        help="output folder of the model_linearity runs at tt")
    parser.add_argument("--offset", nargs="+", default=[ROOT / "build/signoff/jurel_gauge"], type=Path,
                        help="output folders holding the offset runs at tt, ss_cold and ff_hot")
    parser.add_argument("--gds", default=ROOT / "build/gds/comparator_core.gds", type=Path)
    parser.add_argument("--layer-properties", type=Path,
                        help="klayout .lyp file, by default the kit's under $PDK_ROOT")
    parser.add_argument("--drop-failed", action="store_true",
                        help="leave out offset runs whose log reports an ngspice error, and list them")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples expected in every set")
    parser.add_argument("--sample", type=int, default=1, help="model sample of the transfer function")
    parser.add_argument("--only", action="append", choices=FIGURES, help="draw only this figure (repeatable)")
    parser.add_argument("--out", default=ROOT / "doc/figures", type=Path)
    options = parser.parse_args(arguments)
    wanted = options.only or list(FIGURES)

    # every input is read before anything is drawn
    sources, notes = {}, []
    try:
        if {"transfer", "dnl_inl", "tap_mismatch"} & set(wanted):
            samples = model_samples(options.model, options.samples)
            chosen = [sample for sample in samples if sample["sample"] == options.sample]
            if not chosen and "transfer" in wanted:
                raise InputError(f"{shown(options.model)}: no sample {options.sample} at tt")
            dnl_limit = spec_limit(ROOT / "signoff/outside_ci/long_runs.toml", "model_linearity")
            sources["transfer"] = f"{shown(chosen[0]['run'])} (1 sample)" if chosen else ""
            sources["dnl_inl"] = sources["tap_mismatch"] = source([options.model], len(samples))
            notes += model_notes(samples)
        if "offset_histogram" in wanted:
            corners, dropped = offset_samples(options.offset, options.samples, options.drop_failed)
            offset_limit = spec_limit(ROOT / "signoff/jurel_gauge.limits.toml", "offset")
            folders = sorted({shown(run["run"].parents[2]) for runs in corners.values() for run in runs})
            counts = ", ".join(f"{len(runs)} at {corner}" for corner, runs in corners.items())
            left_out = f", failed runs left out: {', '.join(dropped)}" if dropped else ""
            sources["offset_histogram"] = f"{', '.join(folders)} (samples: {counts}{left_out})"
            notes += offset_notes(corners)
        if "layout" in wanted:
            if options.layer_properties is None:
                if "PDK_ROOT" not in os.environ:
                    raise InputError("PDK_ROOT is not set, so the kit's layer properties can't be found")
                options.layer_properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
            for path in (options.gds, options.layer_properties):
                if not path.is_file():
                    raise InputError(f"no file {shown(path)}")
            sources["layout"] = f"{shown(options.gds)}, layer properties {shown(options.layer_properties)}"
    except InputError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    plt = pyplot() if set(wanted) - {"layout"} else None
    try:
        for name in wanted:
            path = options.out / f"{name}.png"
            if name == "transfer":
                draw_transfer(plt, chosen[0], path)
            elif name == "dnl_inl":
                draw_dnl_inl(plt, samples, dnl_limit, path)
            elif name == "offset_histogram":
                draw_offset_histogram(plt, corners, offset_limit, path)
            elif name == "tap_mismatch":
                draw_tap_mismatch(plt, samples, path)
            else:
                draw_layout(options.gds, options.layer_properties, path)
            print(f"{shown(path)}: {sources[name]}")
    except InputError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
