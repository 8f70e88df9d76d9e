# Test-mode measures on known waveforms

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "testmodes_measure.inc"

# Known pass of 160 us: normal, power-down 20 to 40 us, normal, iqmon 70 to 100 us, vgmon 100 to 160 us.
# out leaves in at power-down, the vddo current drops to zero, and both come back at the given times.
DECK = """* known test-mode waveforms
.param vdd=1.8
.csparam vhalf=0.9

* mode pins of both passes
Vpd mode_pd 0 PWL(0 0 20u 0 20.005u 1.8 40u 1.8 40.005u 0 180u 0 180.005u 1.8 200u 1.8 200.005u 0)
Viq mode_iqmon 0 PWL(0 0 70u 0 70.005u 1.8 100u 1.8 100.005u 0 230u 0 230.005u 1.8 260u 1.8 260.005u 0)
Vvg mode_vgmon 0 PWL(0 0 100u 0 100.005u 1.8 160u 1.8 160.005u 0 260u 0 260.005u 1.8)

* input and output
Vin in 0 1.0
Vout out 0 PWL(0 {{vo}} 20u {{vo}} 20.1u 0 {out_back}u 0 {out_back_end}u {{vo}} 180u {{vo}} 180.1u 0
+ {out_back_vss}u 0 {out_back_vss_end}u {{vo}})
.param vo={offset}

* supply currents
Vmdd dd 0 0
Rdd dd 0 1
Idd 0 dd 100u
Vmddo ddo 0 0
Rddo ddo 0 1
Iddo 0 ddo PWL(0 125u 20u 125u 20.1u 0 {current_back}u 0 {current_back_end}u 125u 180u 125u 180.1u 0
+ {current_back_vss}u 0 {current_back_vss_end}u 125u)

* replica current into atest
Vatest atest 0 0
Ratest atest 0 1
Iatest atest 0 PWL(0 0 70u 0 70.5u 6.25u 100u 6.25u 100.5u 0 230u 0 230.5u 6.25u 260u 6.25u 260.5u 0)

* gates and bus
.subckt gates
Vgp gp 0 1.2
Vgn gn 0 0.4
.ends gates
.subckt amp
xamp gates
.ends amp
xdut amp
Vbp tbus_p 0 PWL(0 0 100u 0 101u 1.203 160u 1.203 161u 0 260u 0 261u 1.204)
Vbn tbus_n 0 PWL(0 0 100u 0 101u 0.4 160u 0.4 161u 0 260u 0 261u 0.4)

.control
save all
tran 10n 320u 0 20n
.include {measure}
.endc
.end
"""


def write_deck(path, offset, out_back, current_back, out_node="out"):
    deck = DECK.format(
        offset=offset,
        out_back=out_back,
        out_back_end=out_back + 0.01,
        out_back_vss=out_back + 160,
        out_back_vss_end=out_back + 160.01,
        current_back=current_back,
        current_back_end=current_back + 0.01,
        current_back_vss=current_back + 160,
        current_back_vss_end=current_back + 160.01,
        measure=MEASURE,
    )
    path.write_text(deck.replace("Vout out 0", f"Vout {out_node} 0"))


def run_measure(tmp_path, offset=1.0, out_back=43, current_back=41, out_node="out"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "known.sp"
    write_deck(path, offset, out_back, current_back, out_node)
    print(f"running ngspice on {path}")
    result = subprocess.run(
        ["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_recovery_time_of_out(tmp_path):
    _, figures = run_measure(tmp_path, out_back=43, current_back=41)
    assert figures["recover_us"] == pytest.approx(3.0, abs=0.1)
    assert figures["recover_vss_us"] == pytest.approx(3.0, abs=0.1)


def test_recovery_takes_the_later_band(tmp_path):
    _, figures = run_measure(tmp_path, out_back=41, current_back=46)
    assert figures["recover_us"] == pytest.approx(6.0, abs=0.1)
    assert figures["recover_vss_us"] == pytest.approx(6.0, abs=0.1)


def test_offset_outside_band_reads_whole_window(tmp_path):
    _, figures = run_measure(tmp_path, offset=1.007, out_back=43, current_back=41)
    assert figures["recover_us"] == pytest.approx(30.0, abs=0.1)
    assert figures["atest_pct"] == pytest.approx(100.0, abs=1.0)


def test_readback_error(tmp_path):
    _, figures = run_measure(tmp_path, offset=1.0)
    assert figures["readback_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["readback_vss_mv"] == pytest.approx(4.0, abs=0.05)


def test_missing_node_gives_no_recovery(tmp_path):
    _, figures = run_measure(tmp_path, out_node="outx")
    assert "recover_us" not in figures
