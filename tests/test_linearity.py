import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402

LSB = 1.0 / 256


def record(levels, vref=1.0, resolution=1e-3, declared=255):
    lines = ["param vref = 1", f"vref = {vref!r}", f"resolution_lsb = {resolution!r}"]
    lines += [f"transition {code} = {level!r}" for code, level in enumerate(levels, 1)]
    lines.append(f"transitions = {declared}")
    lines.append("anomalies = 0")
    return "\n".join(lines) + "\n"


def ideal(shift=0.0):
    return [(code + shift) * LSB for code in range(1, 256)]


def figures(levels):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in linearity.report(record(levels))}


def widen(levels, code, lsb):
    # code reads over lsb more, every later transition moves up
    return [level + (lsb * LSB if index + 1 > code else 0.0) for index, level in enumerate(levels)]


def test_ideal_transitions():
    found = figures(ideal(0.2))
    assert found["dnl_lsb"] == 0.0
    assert found["inl_lsb"] == 0.0
    assert found["missing_codes"] == 0
    assert found["offset_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert found["lsb_v"] == pytest.approx(LSB)


def test_one_wide_code():
    found = figures(widen(ideal(), 100, 0.5))
    lsb = 254.5 / 254
    assert found["dnl_code"] == 100
    assert found["dnl_max"] == pytest.approx(1.5 / lsb - 1, abs=1e-4)
    assert found["dnl_min"] == pytest.approx(1 / lsb - 1, abs=1e-4)
    assert found["inl_code"] == 101
    assert found["inl_lsb"] == pytest.approx(100.5 / lsb - 100, abs=1e-4)


@pytest.mark.parametrize("first, second, code", [(0.3, -0.6, 200), (0.6, -0.3, 50)])
def test_worst_in_either_order(first, second, code):
    levels = widen(widen(ideal(), 50, first), 200, second)
    found = figures(levels)
    assert found["dnl_code"] == code
    assert found["dnl_lsb"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("first, second, code", [(0.3, -0.5, 190), (-0.5, 0.3, 60)])
def test_worst_inl_in_either_order(first, second, code):
    levels = ideal()
    levels[59] += first * LSB
    levels[189] += second * LSB
    found = figures(levels)
    assert found["inl_code"] == code
    assert found["inl_lsb"] == pytest.approx(0.5, abs=1e-4)


def test_missing_code():
    levels = ideal()
    levels[99] = levels[100]
    found = figures(levels)
    assert found["missing_codes"] == 1
    assert found["dnl_min"] == pytest.approx(-1.0, abs=1e-3)
    assert found["dnl_max"] == pytest.approx(1.0, abs=1e-3)


def test_bow_gives_inl_at_mid_scale():
    levels = [level + 0.4 * LSB * (1 - ((code - 128) / 127) ** 2) for code, level in enumerate(ideal(), 1)]
    found = figures(levels)
    assert found["inl_code"] == 128
    assert found["inl_lsb"] == pytest.approx(0.4, abs=0.01)


GOOD = record(ideal())


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("transitions = 255\n", ""),
    GOOD.replace("anomalies = 0", "anomalies = 1"),
    GOOD.replace("anomalies = 0\n", ""),
    GOOD.replace("transition 37 = ", "transition 38 = "),
    GOOD.replace(f"transition 37 = {ideal()[36]!r}\n", ""),
    GOOD.replace(f"transition 37 = {ideal()[36]!r}", f"transition 37 = {ideal()[40]!r}"),
    GOOD.replace(f"transition 37 = {ideal()[36]!r}", "transition 37 = 0.14x"),
    GOOD.replace("vref = 1.0", "vref = 0"),
    GOOD.replace("resolution_lsb", "resolution"),
    record(ideal(), declared=254),
])
def test_garbled_record_fails(text):
    with pytest.raises(linearity.RecordError):
        linearity.report(text)


def test_script_fails_without_a_record(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(GOOD.replace("transition 200 =", "transition 200"))
    for arguments in (["--record", str(garbled)], ["--record", str(tmp_path / "none.log")], []):
        result = subprocess.run([sys.executable, str(ROOT / "model/linearity.py"),
                                 str(tmp_path / "none.params"), *arguments], capture_output=True, text=True)
        assert result.returncode != 0
        assert "dnl_lsb" not in result.stdout


def test_model_with_ideal_parameters():
    result = subprocess.run([sys.executable, str(ROOT / "model/linearity.py"),
                             str(ROOT / "tests/cases/model_ideal.params")],
                            capture_output=True, text=True, check=True)
    found = {line.split(" = ")[0]: line.split(" = ")[1] for line in result.stdout.splitlines()}
    assert float(found["dnl_lsb"]) <= 2e-3
    assert float(found["inl_lsb"]) <= 2e-3
    assert found["missing_codes"] == "0"
