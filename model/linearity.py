#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_controller.sv", "model/jurel_gauge_model.sv", "model/tb_model_linearity.sv"]
CODES = 256


class RecordError(ValueError):
    pass


def parse(text):
    vref = None
    resolution = None
    declared = None
    anomalies = None
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("vref", "resolution_lsb", "transition", "transitions", "anomalies"):
            continue
        try:
            if words[0] == "transition":
                if len(words) != 4 or words[2] != "=":
                    raise RecordError(f"line {number}: bad transition line: {line}")
                code, level = int(words[1]), float(words[3])
                if not 0 < code < CODES or code in levels:
                    raise RecordError(f"line {number}: code {code} out of range or repeated")
                levels[code] = level
                continue
            if len(words) != 3 or words[1] != "=":
                raise RecordError(f"line {number}: bad {words[0]} line: {line}")
            if words[0] == "vref":
                vref = float(words[2])
            elif words[0] == "resolution_lsb":
                resolution = float(words[2])
            elif words[0] == "anomalies":
                anomalies = int(words[2])
            else:
                declared = int(words[2])
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from error

    if anomalies != 0:
        raise RecordError(f"the model reports {anomalies} anomalies" if anomalies else "no anomalies line")
    if vref is None or not vref > 0.0:
        raise RecordError("no valid vref line")
    if resolution is None or not resolution > 0.0:
        raise RecordError("no valid resolution_lsb line")
    if declared != CODES - 1 or sorted(levels) != list(range(1, CODES)):
        raise RecordError(f"{len(levels)} transitions, expected {CODES - 1} and a transitions line")
    ordered = [levels[code] for code in range(1, CODES)]
    if any(high < low - resolution * vref / CODES for low, high in zip(ordered, ordered[1:])):
        raise RecordError("transitions out of order")
    return vref, resolution, ordered


# endpoint DNL of codes 1 to 254 and INL of transitions 1 to 255, in LSB
def linearity(levels):
    if len(levels) != CODES - 1:
        raise RecordError(f"{len(levels)} transitions, expected {CODES - 1}")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0.0:
        raise RecordError("first and last transitions do not span a range")
    dnl = {code: (levels[code] - levels[code - 1]) / lsb - 1.0 for code in range(1, CODES - 1)}
    inl = {code: (levels[code - 1] - levels[0]) / lsb - (code - 1) for code in range(1, CODES)}
    return lsb, dnl, inl


def fixed(value):
    # keeps -0.0000 out of the report
    return f"{round(value, 4) + 0.0:.4f}"


def worst(values):
    code = max(values, key=lambda key: abs(values[key]))
    return code, values[code]


def run_model(params, vvp):
    with tempfile.TemporaryDirectory() as scratch:
        if vvp is None:
            vvp = Path(scratch) / "linearity.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *[str(ROOT / name) for name in SOURCES]],
                           check=True)
        result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}"],
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"model run failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def report(text):
    vref, resolution, levels = parse(text)
    lsb, dnl, inl = linearity(levels)
    dnl_code, dnl_worst = worst(dnl)
    inl_code, inl_worst = worst(inl)
    missing = sum(1 for value in dnl.values() if value <= -1.0 + 2.0 * resolution)
    ideal = vref / CODES
    return [
        f"lsb_v = {lsb:.6g}",
        f"offset_lsb = {fixed(levels[0] / ideal - 1.0)}",
        f"gain_error_lsb = {fixed((levels[-1] - levels[0]) / ideal - (CODES - 2))}",
        f"dnl_min = {fixed(min(dnl.values()))}",
        f"dnl_max = {fixed(max(dnl.values()))}",
        f"inl_min = {fixed(min(inl.values()))}",
        f"inl_max = {fixed(max(inl.values()))}",
        f"missing_codes = {missing}",
        f"dnl_code = {dnl_code}",
        f"inl_code = {inl_code}",
        f"dnl_lsb = {fixed(abs(dnl_worst))}",
        f"inl_lsb = {fixed(abs(inl_worst))}",
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DNL and INL of the noiseless model, from its transitions")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--vvp", help="compiled tb_model_linearity, else built in a scratch directory")
    parser.add_argument("--record", help="output of tb_model_linearity to read in place of a model run")
    options = parser.parse_args(arguments)
    try:
        if options.record:
            text = Path(options.record).read_text()
        else:
            if not Path(options.params).is_file():
                raise RecordError(f"no parameter file {options.params}")
            text = run_model(options.params, options.vvp)
        lines = report(text)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"params = {options.params}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
