#!/usr/bin/env python3
import argparse
import math
import sys

CODES = 256
SHORTEST = 64


class RecordError(ValueError):
    pass


def parse(text):
    frequency = None
    declared = None
    anomalies = None
    times = []
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("sine_hz", "sample", "samples", "anomalies"):
            continue
        try:
            if words[0] == "sample":
                if len(words) != 4:
                    raise RecordError(f"bad sample line: {line}")
                index, time, code = int(words[1]), float(words[2]), int(words[3])
                if index != len(codes) + 1:
                    raise RecordError(f"sample {index} out of order")
                if not 0 <= code < CODES:
                    raise RecordError(f"code {code} out of range")
                if times and not time > times[-1]:
                    raise RecordError("time does not increase")
                times.append(time)
                codes.append(code)
                continue
            if len(words) != 3 or words[1] != "=":
                raise RecordError(f"bad {words[0]} line: {line}")
            if words[0] == "sine_hz" and frequency is None:
                frequency = float(words[2])
            elif words[0] == "samples" and declared is None:
                declared = int(words[2])
            elif words[0] == "anomalies" and anomalies is None:
                anomalies = int(words[2])
            else:
                raise RecordError(f"{words[0]} given twice")
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from error

    if frequency is None or not math.isfinite(frequency) or frequency <= 0.0:
        raise RecordError("no valid sine_hz line")
    if declared is None:
        raise RecordError("no samples line, the record is cut short")
    if declared != len(codes):
        raise RecordError(f"{len(codes)} samples, the record declares {declared}")
    if anomalies != 0:
        raise RecordError(f"the model reports {anomalies} anomalies" if anomalies else "no anomalies line")
    if len(codes) < SHORTEST:
        raise RecordError(f"{len(codes)} samples, at least {SHORTEST} are needed")
    return frequency, times, codes


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(rows[row][pivot]))
        if rows[best][pivot] == 0.0:
            raise RecordError("the sine fit is singular")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(pivot + 1, size):
            factor = rows[row][pivot] / rows[pivot][pivot]
            for column in range(pivot, size + 1):
                rows[row][column] -= factor * rows[pivot][column]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def sinad_db(times, codes, frequency):
    # least squares of a cos + b sin + c at the known frequency
    basis = [(math.cos(2.0 * math.pi * frequency * time), math.sin(2.0 * math.pi * frequency * time), 1.0)
             for time in times]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    projection = [sum(row[i] * code for row, code in zip(basis, codes)) for i in range(3)]
    a, b, c = solve(normal, projection)
    residual = [code - (a * row[0] + b * row[1] + c) for row, code in zip(basis, codes)]
    signal = math.hypot(a, b) / math.sqrt(2.0)
    error = math.sqrt(sum(value * value for value in residual) / len(residual))
    if signal < 1.0:
        raise RecordError(f"fitted amplitude {signal * math.sqrt(2.0):.3g} LSB, no sine in the record")
    if error == 0.0:
        raise RecordError("the record fits the sine exactly, so it is not quantized")
    return 20.0 * math.log10(signal / error)


def enob(times, codes, frequency):
    return (sinad_db(times, codes, frequency) - 1.76) / 6.02


def main(arguments=None):
    parser = argparse.ArgumentParser(description="ENOB of a sine record of tb_model_enob, by a sine fit")
    parser.add_argument("record", help="output of tb_model_enob, or - for standard input")
    options = parser.parse_args(arguments)
    try:
        text = sys.stdin.read() if options.record == "-" else open(options.record).read()
        frequency, times, codes = parse(text)
        sinad = sinad_db(times, codes, frequency)
    except (OSError, ValueError) as error:
        print(f"enob: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(codes)}")
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob = {(sinad - 1.76) / 6.02:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
