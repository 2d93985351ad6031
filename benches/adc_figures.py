"""Conversion error, calibration length and tap settling of the adc bench, from the lines that its deck echoes."""

import argparse
import math
import os
import sys
from pathlib import Path

CONVERSIONS = 10
BITS = 8
LOW, HIGH = 0.3, 0.7


class BadRecord(Exception):
    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = found or {}


def numbers(line, count):
    words = line.split()[1:]
    if len(words) != count:
        raise BadRecord(f"expected {count} numbers: {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BadRecord(f"not a number in {line!r}") from None
    if not all(map(math.isfinite, values)):
        raise BadRecord(f"not a finite number in {line!r}")
    return values


def logic_level(volts, supply):
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    raise BadRecord(f"output at {volts:.3g} V is neither 0 nor 1 on a {supply:g} V supply")


# ngspice's note when its operating point came only from a transient from zero
FALLBACK = "Transient op finished"


def read(text):
    """(conversions, calibration, taps): conversions as (vin, vref, code), calibration as
    (release, done, period) or None, taps as the worst tap's distance from the operating point
    at reset release in LSB, or None."""
    conversions, calibration, taps = [], None, None
    for line in text.splitlines():
        if line.startswith("adc_conversion"):
            index, _, vin, vref, supply, *bits = numbers(line, 5 + BITS)
            if int(index) != len(conversions) + 1:
                raise BadRecord(f"conversion {int(index)} out of order")
            code = sum(logic_level(volts, supply) << (BITS - 1 - place) for place, volts in enumerate(bits))
            conversions.append((vin, vref, code))
        elif line.startswith("adc_calibration"):
            if calibration:
                raise BadRecord("two calibration records")
            calibration = tuple(numbers(line, 3))
        elif line.startswith("adc_taps"):
            if taps is not None:
                raise BadRecord("two tap records")
            taps = numbers(line, 1)[0]
    return conversions, calibration, taps


def error_lsb(vin, vref, code):
    return code + 0.5 - 2 ** BITS * vin / vref


def figures(text, expected=CONVERSIONS):
    """Every figure that the record holds; BadRecord, carrying those figures, when it is incomplete."""
    conversions, calibration, taps = read(text)
    found = {}
    if calibration:
        release, done, period = calibration
        if not (period > 0 and done > release):
            raise BadRecord(f"calibration ends at {done:g} s, before its release at {release:g} s, or the period is {period:g} s")
        found["cal_cycles"] = (done - release) / period
    errors = [error_lsb(*conversion) for conversion in conversions]
    found |= {f"code_{index}": code for index, (_, _, code) in enumerate(conversions, 1)}
    found |= {f"error_{index}_lsb": error for index, error in enumerate(errors, 1)}
    if not calibration:
        raise BadRecord("no calibration record", found)
    # The taps are judged against the run's first point, which is their operating point
    # only when ngspice solved one; after its fallback they start wherever the ramp left them.
    if FALLBACK in text:
        raise BadRecord("the operating point came from ngspice's transient fallback, so the taps have no settled value", found)
    if taps is None:
        raise BadRecord("no tap record", found)
    found["tap_error_lsb"] = taps
    if len(conversions) != expected:
        raise BadRecord(f"{len(conversions)} conversions recorded, {expected} expected", found)
    found["max_error_lsb"] = max(map(abs, errors))
    return found


def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    options = parser.parse_args(argv[1:])
    if not options.folder:
        print("adc_figures: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        report(figures((Path(options.folder) / "run.log").read_text(errors="replace"), options.conversions))
    except OSError as error:
        print(f"adc_figures: {error}", file=sys.stderr)
        return 1
    except BadRecord as error:
        report(error.found)
        print(f"adc_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
