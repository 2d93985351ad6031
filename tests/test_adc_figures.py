import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import adc_figures  # noqa: E402

SUPPLY = 1.2


def bits(code):
    return " ".join(f"{SUPPLY if code >> place & 1 else 0.0:g}" for place in range(7, -1, -1))


def record(pairs, release=1.25e-4, done=3.875e-3, period=6.25e-5, taps=0.02):
    lines = [f"adc_conversion {index} {index * 1e-3:g} {vin!r} 1.0 {SUPPLY} {bits(code)}" for index, (vin, code) in enumerate(pairs, 1)]
    return "\n".join(["noise line", f"adc_calibration {release:g} {done:g} {period:g}", f"adc_taps {taps:g}", *lines]) + "\n"


RISING = [(0.05, 12), (0.27, 69), (0.5, 128), (0.73, 186), (0.95, 243)]
IDEAL = RISING + RISING[::-1]


def test_ideal_codes_give_known_error():
    found = adc_figures.figures(record(IDEAL))
    assert found["code_2"] == 69
    assert found["code_7"] == 186
    assert found["code_10"] == 12
    assert found["error_1_lsb"] == pytest.approx(12.5 - 12.8)
    assert found["error_10_lsb"] == pytest.approx(12.5 - 12.8)
    assert found["max_error_lsb"] == pytest.approx(0.5)
    assert found["cal_cycles"] == pytest.approx(60.0)
    assert found["tap_error_lsb"] == pytest.approx(0.02)


def test_bit_order_and_sign():
    # 0x45 read LSB first would be 0xA2; an error of the wrong sign would be -1.5
    pairs = [(0.26953125, 0x45 + 1)] + IDEAL[1:]
    found = adc_figures.figures(record(pairs))
    assert found["code_1"] == 0x46
    assert found["error_1_lsb"] == pytest.approx(1.5)


def test_worst_is_taken_in_either_order():
    high = [(0.27, 71)] + IDEAL[1:]
    low = IDEAL[:-1] + [(0.05, 10)]
    assert adc_figures.figures(record(high))["max_error_lsb"] == pytest.approx(71.5 - 69.12)
    assert adc_figures.figures(record(low))["max_error_lsb"] == pytest.approx(abs(10.5 - 12.8))
    both = [(0.27, 71)] + IDEAL[1:-1] + [(0.05, 9)]
    assert adc_figures.figures(record(both))["max_error_lsb"] == pytest.approx(abs(9.5 - 12.8))
    both = [(0.27, 72)] + IDEAL[1:-1] + [(0.05, 11)]
    assert adc_figures.figures(record(both))["max_error_lsb"] == pytest.approx(72.5 - 69.12)


def test_falling_half_is_judged():
    # the same input read one code apart rising and falling
    pairs = IDEAL[:6] + [(0.73, 188)] + IDEAL[7:]
    found = adc_figures.figures(record(pairs))
    assert found["code_4"] == 186
    assert found["code_7"] == 188
    assert found["max_error_lsb"] == pytest.approx(188.5 - 186.88)


def test_tap_figure_is_the_record():
    assert adc_figures.figures(record(IDEAL, taps=0.35))["tap_error_lsb"] == pytest.approx(0.35)
    assert adc_figures.figures(record(IDEAL, taps=0.0))["tap_error_lsb"] == 0.0


def test_fallback_withholds_every_figure_that_needs_the_operating_point():
    text = "Transient op finished successfully\n" + record(IDEAL)
    with pytest.raises(adc_figures.BadRecord) as failure:
        adc_figures.figures(text)
    assert "tap_error_lsb" not in failure.value.found
    assert "max_error_lsb" not in failure.value.found


def test_command_fails_after_fallback(tmp_path):
    (tmp_path / "run.log").write_text("Transient op finished successfully\n" + record(IDEAL))
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "tap_error_lsb" not in done.stdout


def test_calibration_length_scales_with_period():
    found = adc_figures.figures(record(IDEAL, release=0.0, done=40 * 1.25e-4, period=1.25e-4))
    assert found["cal_cycles"] == pytest.approx(40.0)


@pytest.mark.parametrize("text", [
    record(IDEAL[:9]),
    record(IDEAL[:5]),
    record(IDEAL).replace("adc_taps", "adc_tap_missing"),
    record(IDEAL).replace("adc_taps 0.02", "adc_taps nan"),
    record(IDEAL).replace("adc_taps 0.02", "adc_taps 0.02 0.03"),
    record(IDEAL).replace("adc_taps 0.02", "adc_taps 0.02\nadc_taps 0.02"),
    record(IDEAL).replace("adc_calibration", "adc_calib_missing"),
    record(IDEAL).replace(" 1.2 ", " 1.2 0.6 ", 1),
    record(IDEAL).replace("0.27", "nan", 1),
    record(IDEAL).replace("0.27", "x", 1),
    record(IDEAL).replace(f" {SUPPLY:g} 0 ", f" {SUPPLY:g} 0.6 ", 1),
    record(IDEAL, release=2e-3, done=1e-3),
    record(IDEAL) + record(IDEAL),
])
def test_missing_or_garbled_record_fails(text):
    with pytest.raises(adc_figures.BadRecord):
        adc_figures.figures(text)


def test_command_fails_without_log(tmp_path):
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(record(IDEAL))
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "max_error_lsb = 0.5\n" in done.stdout


def test_incomplete_record_keeps_what_it_has():
    with pytest.raises(adc_figures.BadRecord) as failure:
        adc_figures.figures(record(IDEAL[:3]))
    assert failure.value.found["cal_cycles"] == pytest.approx(60.0)
    assert failure.value.found["code_3"] == 128
    assert "max_error_lsb" not in failure.value.found


def test_command_prints_partial_figures_and_fails(tmp_path):
    (tmp_path / "run.log").write_text(record(IDEAL[:2]))
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cal_cycles = 60\n" in done.stdout
    assert "max_error_lsb" not in done.stdout


def test_record_needs_its_count(tmp_path):
    longer = IDEAL + RISING[:2]
    with pytest.raises(adc_figures.BadRecord):
        adc_figures.figures(record(longer))
    assert adc_figures.figures(record(longer), expected=12)["max_error_lsb"] == pytest.approx(0.5)
    (tmp_path / "run.log").write_text(record(longer))
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path), "--conversions", "12"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "code_12 = 69\n" in done.stdout
    done = subprocess.run([sys.executable, adc_figures.__file__, str(tmp_path), "--conversions", "10"],
                          capture_output=True, text=True)
    assert done.returncode != 0
