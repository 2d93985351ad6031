import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import figures  # noqa: E402

CASES = ROOT / "tests/cases/figures"
MODEL = CASES / "model"
OFFSET = CASES / "offset"
GARBLED = CASES / "garbled"


def model_run(sample):
    return MODEL / f"spec/model_linearity/tt_sample_{sample}"


@pytest.mark.parametrize("sample, code", [(1, 100), (2, 200)])
def test_one_wide_code(sample, code):
    # code is two LSB wide and the next two half an LSB each, so the endpoints stay ideal.
    # Sample 2's log lists its transitions from the top code down.
    vref, levels = figures.read_transitions(model_run(sample) / "tb_model_linearity.log")
    dnl, inl = figures.dnl_inl(levels)
    assert vref == 1.0
    assert dnl[code] == pytest.approx(1.0)
    assert dnl[code + 1] == pytest.approx(-0.5)
    assert dnl[code + 2] == pytest.approx(-0.5)
    assert max(abs(value) for key, value in dnl.items() if key not in (code, code + 1, code + 2)) < 1e-9
    assert inl[code + 1] == pytest.approx(1.0)
    assert inl[code + 2] == pytest.approx(0.5)
    assert max(abs(value) for key, value in inl.items() if key not in (code + 1, code + 2)) < 1e-9


def test_transfer_steps():
    vref, levels = figures.read_transitions(model_run(1) / "tb_model_linearity.log")
    voltages, codes = figures.transfer_steps(vref, levels)
    assert len(voltages) == len(codes) == 257
    assert voltages[0] == 0.0 and voltages[-1] == vref
    assert codes[:2] == [0, 1] and codes[-2:] == [255, 255]
    assert voltages[101] - voltages[100] == pytest.approx(2 / 256)


@pytest.mark.parametrize("sample, expected", [(1, {3: 2.0, 12: -1.0}), (2, {7: 0.5})])
def test_tap_errors(sample, expected):
    errors = figures.tap_errors(figures.read_parameters(model_run(sample) / "model.params"))
    assert sorted(errors) == list(range(1, 16))
    for tap, error in errors.items():
        assert error == pytest.approx(expected.get(tap, 0.0), abs=1e-9)


def test_model_samples():
    samples = figures.model_samples(MODEL, 2)
    assert [sample["sample"] for sample in samples] == [1, 2]
    with pytest.raises(figures.InputError, match="2 samples"):
        figures.model_samples(MODEL, 30)


def test_offsets_by_corner():
    corners, dropped = figures.offset_samples([OFFSET], 2)
    assert not dropped
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert [run["trim_code"] for run in corners["tt"]] == [73, 61]
    assert [run["residual_mv"] for run in corners["ss_cold"]] == [0.09375, 0.21875]
    assert [run["at_edge"] for run in corners["ff_hot"]] == [False, True]


def test_offsets_from_a_folder_a_corner(tmp_path):
    for corner in figures.CORNERS:
        for run in (OFFSET / "spec/offset").glob(f"{corner}_sample_*"):
            shutil.copytree(run, tmp_path / corner / "spec/offset" / run.name)
    corners, _ = figures.offset_samples([tmp_path / corner for corner in figures.CORNERS], 2)
    together, _ = figures.offset_samples([OFFSET], 2)
    for corner in figures.CORNERS:
        assert [run["trim_code"] for run in corners[corner]] == \
            [run["trim_code"] for run in together[corner]]


def test_failed_run(tmp_path):
    shutil.copytree(OFFSET, tmp_path, dirs_exist_ok=True)
    log = tmp_path / "spec/offset/tt_sample_2/run.log"
    log.write_text(log.read_text() + "doAnalyses: TRAN:  Timestep too small; time = 6.79e-06\n")
    with pytest.raises(figures.FailedRun, match="tt_sample_2"):
        figures.offset_samples([tmp_path], 2)
    corners, dropped = figures.offset_samples([tmp_path], 2, drop_failed=True)
    assert dropped == ["tt sample 2"]
    assert [run["sample"] for run in corners["tt"]] == [1]
    assert len(corners["ss_cold"]) == 2


def test_sample_in_two_folders():
    with pytest.raises(figures.InputError, match="in both"):
        figures.offset_samples([OFFSET, OFFSET], 2)


def test_missing_corner(tmp_path):
    shutil.copytree(OFFSET / "spec/offset/tt_sample_1", tmp_path / "spec/offset/tt_sample_1")
    with pytest.raises(figures.InputError, match="no offset runs at ss_cold"):
        figures.offset_samples([tmp_path], 1)


def test_missing_folder(tmp_path):
    with pytest.raises(figures.InputError, match="no model_linearity runs"):
        figures.model_samples(tmp_path / "absent", 30)


@pytest.mark.parametrize("sample, message", [(1, "0 residual_mv lines"), (2, "trim_code = nan"),
                                             (3, "ngspice error")])
def test_garbled_offset(sample, message):
    with pytest.raises(figures.InputError, match=message):
        figures.read_offset(GARBLED / f"spec/offset/tt_sample_{sample}/run.log")


def test_garbled_model():
    run = GARBLED / "spec/model_linearity/tt_sample_1"
    with pytest.raises(figures.InputError, match="2 transitions"):
        figures.read_transitions(run / "tb_model_linearity.log")
    with pytest.raises(figures.InputError, match="line 3"):
        figures.read_parameters(run / "model.params")


def test_limits():
    assert figures.spec_limit(ROOT / "signoff/jurel_gauge.limits.toml", "offset") > 0.0
    assert figures.spec_limit(ROOT / "signoff/outside_ci/long_runs.toml", "model_linearity") > 0.0
    with pytest.raises(figures.InputError, match="no absent row"):
        figures.spec_limit(ROOT / "signoff/jurel_gauge.limits.toml", "absent")


@pytest.mark.parametrize("arguments", [
    ["--only", "dnl_inl", "--model", str(GARBLED), "--samples", "1"],
    ["--only", "offset_histogram", "--offset", str(GARBLED), "--samples", "3"],
    ["--only", "offset_histogram", "--offset", str(OFFSET), "absent", "--samples", "2"],
    ["--only", "tap_mismatch", "--model", str(MODEL), "--samples", "3"],
    ["--only", "layout", "--gds", "absent.gds"],
])
def test_bad_input_draws_nothing(tmp_path, capsys, arguments):
    assert figures.main([*arguments, "--out", str(tmp_path)]) == 1
    assert "figures: " in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("note, at_edge", [
    ("note: the residual reached the 2 mV edge of its window", True),
    ("note: the residual reached the 8 mV edge of its window", True),
    ("note: the offset before trim reached the 32 mV edge of its window", False),
])
def test_residual_edge_of_either_window(tmp_path, note, at_edge):
    log = tmp_path / "run.log"
    log.write_text(f"{note}\ntrim_code = 60\nresidual_mv = 2\n")
    assert figures.read_offset(log)["at_edge"] == at_edge
