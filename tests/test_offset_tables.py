import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import figures  # noqa: E402
import offset_tables  # noqa: E402

CORNERS = offset_tables.CORNERS


def write_offset(folder, corner, sample, margin, decision, unsettled=0, extra=""):
    run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(
        f"{extra}trim_code = 69\nresidual_mv = 0.15625\n"
        f"unsettled_reads = {unsettled}\nread_margin = {margin}\ndecision_time_us = {decision}\n")


def write_adc(folder, corner):
    run = folder / "spec" / "adc" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text("read_margin = 40.5\nread_delay_ns = 16.0\nread_resolution_ns = 0.395\n"
                                 "unsettled_reads = 0\n")


def folder_of_runs(tmp_path, changes=None):
    changes = changes or {}
    for corner in CORNERS:
        write_adc(tmp_path, corner)
        for sample in (1, 2):
            write_offset(tmp_path, corner, sample, margin=60 + sample, decision=7 + sample,
                         **changes.get((corner, sample), {}))
    return tmp_path


def test_least_margin_and_slowest_decision(tmp_path):
    folder = folder_of_runs(tmp_path)
    lines = offset_tables.timing_table(offset_tables.offset_runs(folder, 2), offset_tables.adc_runs(folder))
    assert len(lines) == 2 + len(CORNERS)
    assert "| tt | 16.0 ns | 0.40 ns | 40.5 | 61.0 (sample 1) | 9.00 us (sample 2) |" in lines


def test_unsettled_run_and_window_edge_are_marked(tmp_path):
    folder = folder_of_runs(tmp_path, {
        ("ss_cold", 2): {"unsettled": 3},
        ("ff_hot", 1): {"extra": "note: the residual reached the 2 mV edge of its window\n"},
    })
    lines = offset_tables.offset_table(offset_tables.offset_runs(folder, 2))
    sample1, sample2 = lines[2].split(" | "), lines[3].split(" | ")
    assert sample2[4] == "0.15625 *"
    assert sample1[5:7] == ["69", "at the window's edge"]


def test_missing_sample_fails(tmp_path):
    folder = folder_of_runs(tmp_path)
    with pytest.raises(figures.InputError, match="expected 3"):
        offset_tables.offset_runs(folder, 3)


def test_stopped_run_fails(tmp_path):
    folder = folder_of_runs(tmp_path, {("tt", 1): {"extra": "doAnalyses: TRAN:  Timestep too small\n"}})
    with pytest.raises(figures.FailedRun):
        offset_tables.offset_runs(folder, 2)
    assert offset_tables.main([str(folder), "--samples", "2"]) == 1
