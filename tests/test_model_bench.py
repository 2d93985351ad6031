import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402

SUB_DAC = (Path(__file__).resolve().parents[1] / "cells" / "sub_dac.spice").read_text()


def test_legs_on_q_follow_the_trim_weights():
    assert model_bench.unit_legs_on_q(0b1000000) == 32
    assert model_bench.unit_legs_on_q(0b1100000) == 48
    assert model_bench.unit_legs_on_q(0b0111111) == 31.5
    assert model_bench.unit_legs_on_q(0b0111111, quarter=1) == 31.75


def test_trim_step_sign_and_size():
    # 32 unit legs apart; legs on q lower the threshold, which is a positive step
    thresholds = {64: 0.0, 96: -0.016, 32: 0.016}
    assert model_bench.trim_step(thresholds) == pytest.approx(1e-3)
    thresholds = {64: 0.0, 96: 0.016, 32: -0.016}
    assert model_bench.trim_step(thresholds) == pytest.approx(-1e-3)


def test_value_reads_one_number():
    output = "noise line\nctop = 1.25e-14\nother = 3\n"
    assert model_bench.value(output, "ctop") == pytest.approx(1.25e-14)


@pytest.mark.parametrize("output", ["", "ctop = x\n", "ctop = 1\nctop = 2\n", "ctop = nan\n", "ctopx = 1\n"])
def test_value_fails_on_missing_or_garbled(output):
    with pytest.raises(model_bench.BenchError):
        model_bench.value(output, "ctop")


def test_units_in_group_order():
    circuit = model_bench.units_circuit(SUB_DAC)
    sources = [line for line in circuit.splitlines() if line.startswith("vunit")]
    assert len(sources) == 16
    assert "xunit15 0 plate15 cap_cmim" in circuit


def test_units_fail_when_one_is_missing():
    broken = SUB_DAC.replace("XC1_1 X P1 cap_cmim", "* XC1_1 X P1 cap_cmim")
    with pytest.raises(model_bench.BenchError):
        model_bench.units_circuit(broken)


def test_bench_text_drops_control_and_cells_and_reads_includes():
    text = model_bench.bench_text("adc.sp")
    assert ".control" not in text and ".endc" not in text
    assert "../cells/" not in text
    assert "acontroller" in text
    control = model_bench.bench_control("adc.sp")
    assert "adc_calibration" in control and ".include" not in control


def test_deck_fills_in_the_project_root(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = model_bench.deck("title", model_bench.bench_text("adc.sp"), "")
    assert "$ROOT" not in text
    assert f'sim_args=["{model_bench.ROOT}/build/rtl/sar_cosim.vvp"]' in text


def test_code_difference_is_the_worst_of_the_five_codes():
    model = [12, 69, 128, 186, 243]
    assert model_bench.code_difference(model, list(model)) == 0
    assert model_bench.code_difference(model, [12, 67, 128, 186, 244]) == 2
    assert model_bench.code_difference(model, [13, 69, 128, 186, 241]) == 2


def test_code_difference_needs_every_conversion():
    model = [12, 69, 128, 186, 243]
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference(model, model[:4])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference(model[:4], model)


def test_whole_adc_run_is_shortened_to_the_five_rising_conversions():
    assert model_bench.ADC_STOP in model_bench.bench_text("adc.sp")
    assert model_bench.ADC_CONVERSIONS in model_bench.bench_control("adc.sp")


def test_threshold_runs_start_every_count_that_a_comparison_keeps():
    kept = set(re.findall(r"const\.(\w+)", model_bench.COMPARISON))
    control = model_bench.threshold_control((model_bench.RESET_CODE,))
    assert kept
    for name in kept:
        assert re.search(rf"^let {name} = ", control, re.M), name


def test_droop_run_finds_the_core_clock_of_the_offset_bench():
    circuit = model_bench.bench_text("offset.sp")
    assert len(re.findall(r"^vclock clockdrive 0 ", circuit, re.M)) == 1


def adc_runs(tmp_path, log=None, age=0.0):
    """A signoff run folder with the model bench's folder and, beside it, the adc bench's run."""
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    adc = tmp_path / "spec" / "adc" / "tt"
    adc.mkdir(parents=True)
    (adc / "run.sp").write_text("whole adc\n")
    if log is not None:
        (adc / "run.log").write_text(log)
    started = (adc / "run.sp").stat().st_mtime + age
    return model, started


def test_adc_log_of_another_run_is_not_taken(tmp_path):
    model, started = adc_runs(tmp_path, "total_power_nw = 90\n", age=model_bench.SAME_RUN_S + 1)
    assert model_bench.adc_bench_log(model, "tt", started, started + 60) is None


def test_no_adc_run_beside(tmp_path):
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    assert model_bench.adc_bench_log(model, "tt", 0.0, 60.0) is None


def test_adc_log_waited_for_until_it_ends(tmp_path):
    model, started = adc_runs(tmp_path, "adc_conversion 1 ...\n")
    log = model.parents[1] / "adc" / "tt" / "run.log"
    waits = []

    def sleep(seconds):
        waits.append(seconds)
        log.write_text(log.read_text() + "total_power_nw = 92.9\n")

    text = model_bench.adc_bench_log(model, "tt", started, started + 3600, clock=lambda: started, sleep=sleep)
    assert waits == [model_bench.POLL_S]
    assert "total_power_nw" in text


@pytest.mark.parametrize("log, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 0.008\n", "failed"),
    ("adc_conversion 1 ...\n", "deadline"),
])
def test_adc_run_that_stopped_or_never_ends_fails(tmp_path, log, message):
    model, started = adc_runs(tmp_path, log)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.adc_bench_log(model, "tt", started, started - 1, sleep=lambda seconds: None)
