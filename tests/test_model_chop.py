# Chopped offset of the real-number model in Icarus

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("model_chop")
    print("compiling the model with its chopper bench")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "chop.vvp"),
                    str(ROOT / "tests/cases/model_chop_tb.sv"), str(ROOT / "model/tfb_buffer_model.sv")],
                   check=True)
    print("running the chopper bench")
    run = subprocess.run(["vvp", "-n", "chop.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
    assert set(found) == {"held_a_mv", "held_b_mv", "chopped_mv", "ripple_mv"}, run.stdout
    return found


def test_held_state_a_after_power_down(figures):
    assert figures["held_a_mv"] == pytest.approx(1.0, abs=0.02)


def test_held_state_b_after_one_edge(figures):
    assert figures["held_b_mv"] == pytest.approx(-0.5, abs=0.02)


def test_chopped_mean_over_whole_periods(figures):
    assert figures["chopped_mv"] == pytest.approx(0.1, abs=0.02)


def test_chopped_ripple_spans_both_states(figures):
    assert 1.4 < figures["ripple_mv"] < 2.2
