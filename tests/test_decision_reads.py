import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/decision_reads.sp"
CONTROL = ROOT / "benches/decision_reads.control"
FIGURES = ["reads", "unsettled_reads", "core_unsettled", "latch_unsettled", "read_margin", "read_delay_ns", "read_resolution_ns"]


def run(folder, **parameters):
    """Figures of the case deck with some of its parameters set, and ngspice's output."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, name
    text, count = re.subn(r"(?m)^\.include \S*decision_reads\.control$", f".include {CONTROL}", text)
    assert count == 1
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    missing = [name for name in FIGURES if name not in found]
    assert not missing, output
    assert found["reads"] == 2
    return found, output


def test_settled_reads(tmp_path):
    found, _ = run(tmp_path)
    assert found["unsettled_reads"] == found["core_unsettled"] == found["latch_unsettled"] == 0
    assert found["read_delay_ns"] == pytest.approx(20)
    assert found["read_resolution_ns"] == pytest.approx(18)
    assert found["read_margin"] == pytest.approx(20 / 18)


@pytest.mark.parametrize("resolution, unsettled", [("22n", 1), ("18n", 0)])
def test_latch_judged_at_the_exact_clkd_edge(tmp_path, resolution, unsettled):
    # $& would have read the second clkd edge about 30 ns late, after dp had settled either way
    found, _ = run(tmp_path, resolution=resolution)
    assert found["latch_unsettled"] == unsettled
    assert found["unsettled_reads"] == unsettled
    assert found["core_unsettled"] == 0
    assert (found["read_margin"] < 1) == bool(unsettled)


@pytest.mark.parametrize("separation, unsettled", [(0.64, 1), (0.70, 0)])
def test_core_judged_at_the_strobe(tmp_path, separation, unsettled):
    found, _ = run(tmp_path, separation=separation)
    assert found["core_unsettled"] == unsettled
    assert found["unsettled_reads"] == unsettled
    assert found["latch_unsettled"] == 0


def test_missing_clkd_edge_is_never_settled(tmp_path):
    found, output = run(tmp_path, clkd_high=0)
    assert found["latch_unsettled"] == 1
    assert found["unsettled_reads"] == 1
    assert found["read_margin"] == 0
    # signoff voids a run in which a measure used again found nothing
    assert re.search(r"(?m)^\s*meas tran delay .* failed!", output)


def test_least_margin_is_kept_in_either_order(tmp_path):
    # the first read has 20 ns over 10 ns; a faster second read must not replace it
    found, _ = run(tmp_path, resolution="5n")
    assert found["unsettled_reads"] == 0
    assert found["read_margin"] == pytest.approx(2)
    assert found["read_resolution_ns"] == pytest.approx(10)
    assert found["read_delay_ns"] == pytest.approx(20)
