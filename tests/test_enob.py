import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import enob  # noqa: E402

FREQUENCY = 1023 / 2.048
AMPLITUDE = 0.49


def sample_times(count, gap_after=None):
    return [0.004 + index * 1e-3 + (3.75e-3 if gap_after is not None and index >= gap_after else 0.0)
            for index in range(count)]


def quantized_sine(bits, times, noise_lsb=0.0, seed=1):
    generator = random.Random(seed)
    step = 256 // 2 ** bits
    codes = []
    for time in times:
        level = (0.5 + AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * time + 0.3)) * 256
        level += noise_lsb * generator.gauss(0.0, 1.0)
        codes.append(min(max(math.floor(level / step), 0), 2 ** bits - 1) * step)
    return codes


def record(times, codes, frequency=FREQUENCY, declared=None):
    lines = ["param vref = 1", f"sine_hz = {frequency!r}", "sine_amplitude_v = 0.49"]
    lines += [f"sample {index} {time!r} {code}" for index, (time, code) in enumerate(zip(times, codes), 1)]
    lines.append(f"samples = {len(codes) if declared is None else declared}")
    lines.append("anomalies = 0")
    return "\n".join(lines) + "\n"


def enob_of(text):
    frequency, times, codes = enob.parse(text)
    return enob.enob(times, codes, frequency)


def test_ideal_eight_bits():
    times = sample_times(2048)
    assert 7.9 <= enob_of(record(times, quantized_sine(8, times))) <= 8.0


def test_seven_bits_lose_one():
    times = sample_times(2048)
    eight = enob_of(record(times, quantized_sine(8, times)))
    seven = enob_of(record(times, quantized_sine(7, times)))
    assert 6.9 <= seven <= 7.05
    assert eight - seven == pytest.approx(1.0, abs=0.1)


def test_known_noise():
    # 1 LSB rms of noise ahead of the quantizer adds to its 1/12 LSB^2
    times = sample_times(2048)
    signal = AMPLITUDE * 256 / math.sqrt(2)
    expected = (20 * math.log10(signal / math.sqrt(1 / 12 + 1.0)) - 1.76) / 6.02
    found = enob_of(record(times, quantized_sine(8, times, noise_lsb=1.0)))
    assert found == pytest.approx(expected, abs=0.05)


def test_recalibration_gap():
    times = sample_times(2048, gap_after=1024)
    assert 7.9 <= enob_of(record(times, quantized_sine(8, times))) <= 8.0


def test_wrong_frequency_is_not_a_fit():
    times = sample_times(2048)
    assert enob_of(record(times, quantized_sine(8, times), frequency=FREQUENCY * 1.01)) < 3.0


TIMES = sample_times(256)
CODES = quantized_sine(8, TIMES)
GOOD = record(TIMES, CODES)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("samples = 256\n", ""),
    GOOD.replace("anomalies = 0", "anomalies = 3"),
    GOOD.replace("anomalies = 0\n", ""),
    record(TIMES, CODES, declared=255),
    GOOD.replace("sine_hz", "sine_frequency"),
    GOOD.replace(f"sine_hz = {FREQUENCY!r}", "sine_hz = fast"),
    GOOD.replace("samples = 256", "samples = 256\nsamples = 256"),
    GOOD.replace(f"sample 7 {TIMES[6]!r} {CODES[6]}", f"sample 7 {TIMES[6]!r} 300"),
    GOOD.replace(f"sample 7 {TIMES[6]!r} {CODES[6]}", f"sample 7 {TIMES[6]!r} {CODES[6]}a"),
    GOOD.replace(f"sample 7 {TIMES[6]!r}", f"sample 7 {TIMES[4]!r}"),
    GOOD.replace("sample 7 ", "sample 8 "),
    GOOD.replace(f"sample 7 {TIMES[6]!r} {CODES[6]}", "sample 7"),
    record(TIMES[:40], CODES[:40]),
    record(TIMES, [128] * 256),
])
def test_garbled_record_fails(text):
    with pytest.raises(enob.RecordError):
        enob_of(text)


def test_script_fails_on_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(GOOD.replace("samples = 256", "samples = many"))
    for path in (garbled, tmp_path / "missing.log"):
        result = subprocess.run([sys.executable, str(ROOT / "model/enob.py"), str(path)],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "enob =" not in result.stdout


def test_model_without_noise(tmp_path):
    binary = tmp_path / "enob.vvp"
    sources = ["rtl/sar_controller.sv", "model/jurel_gauge_model.sv", "model/tb_model_enob.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / name) for name in sources]],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={ROOT / 'tests/cases/model_ideal.params'}",
                          "+noiseless", "+conversions=1024"], capture_output=True, text=True, check=True)
    assert 7.9 <= enob_of(run.stdout) <= 8.0
