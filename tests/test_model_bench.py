# Model bench arithmetic tests

import re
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


FIGURES = {
    "loop": {"ugf_mhz": 10.0, "iq_ua": 100.0},
    "loop_iq_low": {"iq_ua": 85.0},
    "loop_iq_high": {"iq_ua": 120.0},
    "model_slew": {"slew_rise_v_per_us": 4.0, "slew_fall_v_per_us": 5.0},
    "offset": {"offset_a_mv": 0.5, "offset_b_mv": -0.25, "chop_offset_uv": 40.0},
    "model_swing": {"out_low_v": 0.1, "out_high_v": 1.7},
    "drive": {"source_ma": 6.0, "sink_ma": 12.0},
    "model_modes": {"idd_normal_ua": 190.0, "idd_iqmon_ua": 200.0, "idd_vgmon_ua": 189.0,
                    "atest_ua": 6.0, "tbus_p_v": 1.3, "tbus_n_v": 0.5},
    "powerdown": {"idd_na": 8.0},
}


def loop_reading(scale):
    return {"gbw_hz": 10e6 * scale, "zero_hz": 15e6 * scale, "pair_hz": 22e6 * scale, "damping": 0.66 * scale,
            "delay_s": 4e-9, "rms": 0.001}


READINGS = {
    "loop": loop_reading(1.0),
    "loop_iq_low": loop_reading(0.9),
    "loop_iq_high": loop_reading(1.1),
    "iq_mode": {"beta_per_v": 5.0, "tau_s": 100e-9, "static_a_per_v": 0.0, "rms": 0.01},
    "in_cap_f": 5e-12,
}


def test_parameters_scale_units():
    found = {name: value for name, (_, value) in model_bench.parameters(FIGURES, READINGS, 1.8).items()}
    assert found["GBW_HZ"] == pytest.approx(10e6)
    assert found["PAIR_DAMPING"] == pytest.approx(0.66)
    assert found["DELAY_NS"] == pytest.approx(4.0)
    assert found["ZERO_IQ_LOW_HZ"] == pytest.approx(13.5e6)
    assert found["PAIR_IQ_HIGH_HZ"] == pytest.approx(24.2e6)
    assert found["IQ_LOW_RATIO"] == pytest.approx(0.85)
    assert found["IQ_HIGH_RATIO"] == pytest.approx(1.2)
    assert found["IQ_MODE_TAU_NS"] == pytest.approx(100.0)
    assert found["IN_CAP_F"] == pytest.approx(5e-12)
    assert found["OFFSET_A_V"] == pytest.approx(0.5e-3)
    assert found["OFFSET_B_V"] == pytest.approx(-0.25e-3)
    assert found["CHOP_MEAN_V"] == pytest.approx(40e-6)
    assert found["OUT_HIGH_DROP_V"] == pytest.approx(0.1)
    assert found["SOURCE_MAX_A"] == pytest.approx(6e-3)
    assert found["SINK_MAX_A"] == pytest.approx(12e-3)
    assert found["IDD_NORMAL_A"] == pytest.approx(190e-6)
    assert found["IDD_POWERDOWN_A"] == pytest.approx(8e-9)
    assert found["IATEST_A"] == pytest.approx(6e-6)


def test_parameters_name_every_model_parameter():
    # Every parameter that the model step bench passes is written
    found = model_bench.parameters(FIGURES, READINGS, 1.8)
    bench = (Path(model_bench.BENCHES) / "model_step_tb.sv").read_text()
    passed = set(re.findall(r"\.([A-Z][A-Z0-9_]*)\(\1\)", bench)) | {"VDD_V"}
    assert passed == set(found)


def test_parameters_refuse_missing_figure():
    with pytest.raises(SystemExit):
        model_bench.parameters({"loop": {"ugf_mhz": 10.0}}, READINGS, 1.8)


def test_parameter_set_on_param_line():
    body = ".param tramp=1u cload=20p ifloat=0\nIfloat a b DC {ifloat}\n"
    assert model_bench.set_parameter(body, "loop", "ifloat", "1u").splitlines()[0] == ".param tramp=1u cload=20p ifloat=1u"


def test_parameter_missing_from_deck():
    with pytest.raises(SystemExit):
        model_bench.set_parameter(".param tramp=1u\n", "loop", "ifloat", "1u")
