#!/usr/bin/env python3
"""Datasheet tables of the offset bench's mismatch runs and the whole-ADC runs' reads.

Reads the run folders that signoff leaves (spec/offset/CORNER_sample_N/run.log and
spec/adc/CORNER/run.log) and prints two Markdown tables: the trim code and the residual offset
of every sample, and the decision timing of each corner. The datasheet's
tables of those names are this script's output, pasted with the run that made them.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_wcs")
OFFSET_FIGURES = ("trim_code", "residual_mv", "unsettled_reads", "read_margin", "decision_time_us")
ADC_FIGURES = ("read_margin", "read_delay_ns", "read_resolution_ns", "unsettled_reads")


def numbers(path, names):
    """Each name's one 'name = number' line of a run's log; a missing or doubled line fails."""
    text = figures.read_text(path)
    if re.search(r"^error|timestep too small", text, re.I | re.M):
        raise figures.FailedRun(f"{figures.shown(path)}: the run reports an ngspice error")
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise figures.InputError(f"{figures.shown(path)}: {len(values)} {name} lines, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise figures.InputError(f"{figures.shown(path)}: {name} is not a number: {values[0]}") from None
    found["at_edge"] = re.search(r"the residual reached the [0-9.]+ mV edge", text) is not None
    return found


def offset_runs(folder, count):
    runs = figures.corner_runs(folder, "offset")
    table = {}
    for corner in CORNERS:
        samples = sorted(runs.get(corner, {}).items())
        figures.expect_samples(samples, count, f"offset at {corner}")
        table[corner] = [dict(numbers(run / "run.log", OFFSET_FIGURES), sample=sample) for sample, run in samples]
    return table


def adc_runs(folder):
    table = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "adc" / corner / "run.log"
        table[corner] = numbers(log, ADC_FIGURES)
    return table


def cell(run):
    after = "at the window's edge" if run["at_edge"] else f"{run['residual_mv']:g}"
    star = " *" if run["unsettled_reads"] else ""
    return [f"{run['trim_code']:.0f}", after + star]


def offset_table(table):
    header = ["Sample"] + [f"{corner} {part}" for corner in CORNERS for part in ("trim", "after")]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for index, run in enumerate(table[CORNERS[0]]):
        row = [str(run["sample"])]
        for corner in CORNERS:
            row += cell(table[corner][index])
        lines.append("| " + " | ".join(row) + " |")
    return lines


def timing_table(offsets, adc):
    lines = ["| Corner | Clock delay, whole-ADC run | Latch resolution at that read | Least read margin, whole-ADC run | Least read margin, offset search, 30 samples | Slowest core decision at 1 mV after trim, 30 samples |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        least = min(offsets[corner], key=lambda run: run["read_margin"])
        slowest = max(offsets[corner], key=lambda run: run["decision_time_us"])
        lines.append(f"| {corner} | {adc[corner]['read_delay_ns']:.1f} ns | {adc[corner]['read_resolution_ns']:.2f} ns "
                     f"| {adc[corner]['read_margin']:.1f} | {least['read_margin']:.1f} (sample {least['sample']}) "
                     f"| {slowest['decision_time_us']:.2f} us (sample {slowest['sample']}) |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=figures.ROOT / "build/signoff/jurel_gauge", type=Path,
                        help="signoff's run folder of the main configuration")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples expected at every corner")
    options = parser.parse_args(arguments)
    try:
        offsets = offset_runs(options.folder, options.samples)
        adc = adc_runs(options.folder)
    except figures.InputError as error:
        print(f"offset_tables: {error}", file=sys.stderr)
        return 1
    print("\n".join(offset_table(offsets)))
    print()
    print("\n".join(timing_table(offsets, adc)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
