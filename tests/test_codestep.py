import math
import subprocess
import sys
from pathlib import Path

import pytest

from kokvane import codestep

ROOT = Path(__file__).resolve().parent.parent
F0 = 5.2e9


def write_log(path, detune, errors=None, codes=range(64), extra=""):
    """A bench log whose tank I and Q resonances give the detune ln(f_q/f_i) asked for at each code.

    Unless given, the output phase errors at codes 24 and 40 fall by 500 degrees per unit of detune,
    which is half a degree for each 1e-3 step of even_detune."""
    if errors is None:
        errors = (-500.0 * (detune[24] - detune[31]), -500.0 * (detune[40] - detune[31]))
    lines = ["Circuit: kokvane", "codestep_tran 24 {:.6f}".format(errors[0]), "codestep_tran 40 {:.6f}".format(errors[1])]
    for code in codes:
        f_i = F0 * math.exp(-detune[code] / 2)
        f_q = F0 * math.exp(detune[code] / 2)
        lines.append(f"codestep_ac {code} {f_i:.9E} {f_q:.9E}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def even_detune(unit=1e-3, wide_code=None, wide=1.0):
    detune, value = [], 0.0
    for code in range(64):
        detune.append(value)
        value += unit * (wide if code == wide_code else 1.0)
    return detune


# KNOWN STEPS

def test_even_steps(tmp_path):
    figures = codestep.steps(*codestep.read_log(write_log(tmp_path / "run.log", even_detune())))
    assert figures["step_min_deg"] == pytest.approx(0.5, rel=1e-4)
    assert figures["step_max_deg"] == pytest.approx(0.5, rel=1e-4)
    assert figures["span_deg"] == pytest.approx(31.5, rel=1e-4)
    assert figures["step_slope_deg"] == pytest.approx(0.5)


@pytest.mark.parametrize("wide_code", [31, 5])
def test_wide_step_found_wherever_it_sits(tmp_path, wide_code):
    # one step three times the others, near the middle or near the bottom
    detune = even_detune(wide_code=wide_code, wide=3.0)
    figures = codestep.steps(*codestep.read_log(write_log(tmp_path / "run.log", detune)))
    assert figures["worst_code"] == wide_code
    assert figures["step_max_deg"] == pytest.approx(1.5, rel=1e-3)
    assert figures["step_min_deg"] == pytest.approx(0.5, rel=1e-3)


def test_backward_step_gives_negative_minimum(tmp_path):
    detune = even_detune(wide_code=47, wide=-2.0)
    figures = codestep.steps(*codestep.read_log(write_log(tmp_path / "run.log", detune)))
    assert figures["step_min_deg"] == pytest.approx(-1.0, rel=1e-3)


def test_wrong_sign_of_slope_makes_every_step_negative(tmp_path):
    # a higher code raising the error is the wrong sense for the search
    figures = codestep.steps(*codestep.read_log(write_log(tmp_path / "run.log", even_detune(), errors=(-4.0, 4.0))))
    assert figures["step_max_deg"] == pytest.approx(-0.5, rel=1e-4)


# FAILURES

def test_missing_code_fails(tmp_path):
    with pytest.raises(codestep.CodestepError, match="missing"):
        codestep.read_log(write_log(tmp_path / "run.log", even_detune(), codes=[code for code in range(64) if code != 17]))


def test_repeated_code_fails(tmp_path):
    path = write_log(tmp_path / "run.log", even_detune(), extra="codestep_ac 3 5.2E+09 5.2E+09\n")
    with pytest.raises(codestep.CodestepError, match="twice"):
        codestep.read_log(path)


def test_garbled_line_fails(tmp_path):
    path = write_log(tmp_path / "run.log", even_detune(), extra="codestep_ac 64 nan\n")
    with pytest.raises(codestep.CodestepError, match="unreadable"):
        codestep.read_log(path)


def test_missing_phase_fails(tmp_path):
    path = write_log(tmp_path / "run.log", even_detune())
    path.write_text(path.read_text().replace("codestep_tran 40", "codestep_tran 41"))
    with pytest.raises(codestep.CodestepError, match="expected"):
        codestep.read_log(path)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kokvane.codestep", str(tmp_path / "absent.log")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
