import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/comparison.sp"
CONTROL = ROOT / "benches/comparison.control"
FIGURES = ["margin", "decision_time", "const.unsettled_reads", "const.core_unsettled", "const.latch_unsettled", "const.decided"]


def run(folder, **parameters):
    """Figures of one synthetic comparison read by the comparator benches' control file."""
    text = DECK.read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, name
    text, count = re.subn(r"(?m)^\.include \S*comparison\.control$", f".include {CONTROL}", text)
    assert count == 1
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    found = {name: float(value) for name, value in re.findall(r"(?m)^([\w.]+) = (\S+)$", done.stdout)}
    missing = [name for name in FIGURES if name not in found]
    assert not missing, output
    return found


def test_settled_comparison(tmp_path):
    found = run(tmp_path)
    assert found["const.unsettled_reads"] == found["const.core_unsettled"] == found["const.latch_unsettled"] == 0
    assert found["const.decided"] == 1
    assert found["margin"] == pytest.approx(20 / 5, rel=1e-3)
    assert found["decision_time"] == pytest.approx(10e-6, rel=1e-3)


@pytest.mark.parametrize("delay, resolution", [("20n", "10n"), ("40n", "10n"), ("20n", "5n")])
def test_margin_is_the_delay_over_the_resolution(tmp_path, delay, resolution):
    found = run(tmp_path, delay=delay, resolution=resolution)
    expected = float(delay[:-1]) / float(resolution[:-1])
    assert found["margin"] == pytest.approx(expected, rel=1e-3)


def test_decision_time_follows_the_core(tmp_path):
    found = run(tmp_path, apart="5u")
    assert found["decision_time"] == pytest.approx(5e-6, rel=1e-3)


def test_core_short_of_half_the_supply_at_the_strobe(tmp_path):
    # outp reaches only 0.58 V of 1.2 V when clkb rises, 31.2 us after ck
    found = run(tmp_path, apart="32.28u")
    assert found["const.core_unsettled"] == 1
    assert found["const.latch_unsettled"] == 0
    assert found["const.unsettled_reads"] == 1
    assert found["decision_time"] > 31.2e-6


def test_latch_slower_than_the_delay(tmp_path):
    found = run(tmp_path, resolution="25n")
    assert found["const.latch_unsettled"] == 1
    assert found["const.core_unsettled"] == 0
    assert found["const.unsettled_reads"] == 1
    assert found["margin"] == pytest.approx(0.8, rel=1e-3)


def test_missing_read_edge_is_never_settled(tmp_path):
    found = run(tmp_path, clkd_high=0)
    assert found["const.latch_unsettled"] == 1
    assert found["const.unsettled_reads"] == 1
    assert found["margin"] == 0
