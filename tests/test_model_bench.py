# Model bench arithmetic tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench  # noqa: E402


def test_error_against_transistors():
    assert model_bench.settle_error_pct(110e-9, 100e-9) == pytest.approx(10.0)


def test_error_takes_transistors_as_reference():
    assert model_bench.settle_error_pct(100e-9, 110e-9) == pytest.approx(100 / 11)


def test_error_refuses_zero_settling():
    with pytest.raises(SystemExit):
        model_bench.settle_error_pct(50e-9, 0.0)


def test_parameters_scale_units():
    figures = {
        "loop": {"ugf_mhz": 10.0, "pole2_mhz": 20.0},
        "model_slew": {"slew_rise_v_per_us": 4.0, "slew_fall_v_per_us": 5.0},
        "offset": {"offset_a_mv": 0.5, "offset_b_mv": -0.25, "chop_offset_uv": 40.0},
        "model_swing": {"out_low_v": 0.1, "out_high_v": 1.7},
        "drive": {"source_ma": 6.0, "sink_ma": 12.0},
        "model_modes": {"idd_normal_ua": 190.0, "idd_iqmon_ua": 200.0, "idd_vgmon_ua": 189.0,
                        "atest_ua": 6.0, "tbus_p_v": 1.3, "tbus_n_v": 0.5},
        "powerdown": {"idd_na": 8.0},
    }
    found = {name: value for name, (_, value) in model_bench.parameters(figures, 1.8).items()}
    assert found["UGF_HZ"] == pytest.approx(10e6)
    assert found["POLE2_HZ"] == pytest.approx(20e6)
    assert found["OFFSET_A_V"] == pytest.approx(0.5e-3)
    assert found["OFFSET_B_V"] == pytest.approx(-0.25e-3)
    assert found["CHOP_MEAN_V"] == pytest.approx(40e-6)
    assert found["OUT_HIGH_DROP_V"] == pytest.approx(0.1)
    assert found["SOURCE_MAX_A"] == pytest.approx(6e-3)
    assert found["SINK_MAX_A"] == pytest.approx(12e-3)
    assert found["IDD_NORMAL_A"] == pytest.approx(190e-6)
    assert found["IDD_POWERDOWN_A"] == pytest.approx(8e-9)
    assert found["IATEST_A"] == pytest.approx(6e-6)


def test_parameters_refuse_missing_figure():
    with pytest.raises(SystemExit):
        model_bench.parameters({"loop": {"ugf_mhz": 10.0}}, 1.8)
