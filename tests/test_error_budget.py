import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import error_budget as eb  # noqa: E402

SCRIPT = ROOT / "model" / "error_budget.py"
F_IF = 4.092e6
HALF_BANDWIDTH = 1.25e6


def butterworth(offset):
    """Third-order Butterworth lowpass at a frequency offset from the centre, as a complex filter's H_S."""
    s = 1j * offset / HALF_BANDWIDTH
    return 1 / (1 + 2 * s + 2 * s ** 2 + s ** 3)


def phi_db(gain_pct, phase_deg):
    """Equation (29): the front end's own image rejection."""
    eps, theta = gain_pct / 200, math.radians(phase_deg) / 2
    return 10 * math.log10((1 + (eps * math.tan(theta)) ** 2) / (eps ** 2 + math.tan(theta) ** 2))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# KNOWN ANSWERS

def test_no_filter_known_answer():
    result = run_script("--gain-pct", "0.5", "--phase-deg", "0.5", "--no-filter")
    assert result.returncode == 0, result.stderr
    assert "irr_db = 45.97" in result.stdout
    irr_db, _ = eb.budget(eb.NO_FILTER, 0.5, 0.5)
    assert irr_db == pytest.approx(45.97, abs=0.02)


def test_no_filter_passes_the_image_at_full_strength():
    # Equation (30) counts the image at -w0, which no filter leaves at full strength
    _, sir_db = eb.budget(eb.NO_FILTER, 0.5, 0.5)
    assert sir_db == pytest.approx(0.0, abs=0.01)


def test_full_imbalance_halves_the_rejection():
    # twice the imbalance is a quarter of the leakage power: 6 dB less
    assert eb.budget(eb.NO_FILTER, 1.0, 1.0)[0] == pytest.approx(45.97 - 6.02, abs=0.02)


def test_ideal_filter_gives_its_own_rejection():
    ideal = eb.Response(hs_pos=butterworth(0), hm_pos=0, hs_neg=butterworth(-2 * F_IF), hm_neg=0)
    own = 10 * math.log10(1 + (2 * F_IF / HALF_BANDWIDTH) ** 6)
    irr_db, sir_db = eb.budget(ideal, 0, 0)
    assert own == pytest.approx(48.97, abs=0.01)
    assert sir_db == pytest.approx(own, abs=0.01)
    assert irr_db == math.inf


def test_ideal_filter_with_front_end_takes_the_lower_rejection():
    ideal = eb.Response(hs_pos=butterworth(0), hm_pos=0, hs_neg=butterworth(-2 * F_IF), hm_neg=0)
    irr_db, sir_db = eb.budget(ideal, 0.5, 0.5)
    assert irr_db == pytest.approx(45.97, abs=0.02)
    # the in-band leak at -46 dB and the image through the filter at -49 dB add; the mirror of the image is -95 dB
    assert sir_db == pytest.approx(-10 * math.log10(10 ** -4.597 + 10 ** -4.897), abs=0.02)


@pytest.mark.parametrize("gain_pct, phase_deg", [(1.0, 0.2), (0.2, 1.0), (2.0, 0.0), (0.0, 2.0), (-0.5, 0.5)])
def test_unequal_imbalances_in_both_orders(gain_pct, phase_deg):
    assert eb.budget(eb.NO_FILTER, gain_pct, phase_deg)[0] == pytest.approx(phi_db(gain_pct, phase_deg), abs=0.01)


def test_gain_and_phase_imbalance_are_not_interchangeable():
    # 1 % of gain is 0.01 against 1 degree's 0.01745 rad, so by the small-angle form of (29) the ratio is
    # (0.002^2 + 0.01745^2) / (0.01^2 + 0.00349^2), 4.39 dB
    assert eb.budget(eb.NO_FILTER, 1.0, 0.2)[0] - eb.budget(eb.NO_FILTER, 0.2, 1.0)[0] == pytest.approx(4.39, abs=0.05)


# MAPPING FROM THE TWO AC RUNS

def outputs(positive, negative):
    """O_I and O_Q of a run whose complex output V_oC has the line positive at +w and negative at -w."""
    positive, negative = complex(positive), complex(negative)
    return positive + negative.conjugate(), -1j * (positive - negative.conjugate())


def test_mapping_recovers_each_response():
    truth = eb.Response(hs_pos=0.48 - 0.11j, hm_pos=0.003 + 0.002j, hs_neg=0.0011 - 0.0009j, hm_neg=-0.0004 + 0.0017j)
    lagging = outputs(truth.hs_pos, truth.hm_neg)
    leading = outputs(truth.hm_pos, truth.hs_neg)
    mapped = eb.from_runs(lagging, leading)
    for key in ("hs_pos", "hm_pos", "hs_neg", "hm_neg"):
        assert getattr(mapped, key) == pytest.approx(getattr(truth, key), abs=1e-12), key


def test_mapping_of_an_ideal_filter_has_no_mirror():
    # a perfect complex filter answers Q = -j with O_Q = -j O_I, and Q = +j with O_Q = +j O_I
    mapped = eb.from_runs((0.5, -0.5j), (0.001j, -0.001))
    assert mapped.hs_pos == pytest.approx(0.5)
    assert mapped.hm_neg == pytest.approx(0)
    assert abs(mapped.hs_neg) == pytest.approx(0.001)
    assert mapped.hm_pos == pytest.approx(0)


def test_mapping_with_runs_exchanged_is_wrong():
    truth = eb.Response(hs_pos=0.5, hm_pos=0.001, hs_neg=0.002, hm_neg=0.0005)
    lagging = outputs(truth.hs_pos, truth.hm_neg)
    leading = outputs(truth.hm_pos, truth.hs_neg)
    exchanged = eb.from_runs(leading, lagging)
    assert abs(exchanged.hs_pos) == pytest.approx(0.001)
    assert eb.budget(exchanged, 0, 0)[1] < 0


# BAD INPUT

@pytest.mark.parametrize("arguments", [
    ["--gain-pct", "0.5", "--no-filter"],
    ["--phase-deg", "0.5", "--no-filter"],
    ["--gain-pct", "0.5", "--phase-deg", "0.5"],
    ["--gain-pct", "half", "--phase-deg", "0.5", "--no-filter"],
    ["--gain-pct", "nan", "--phase-deg", "0.5", "--no-filter"],
    ["--gain-pct", "0.5", "--phase-deg", "95", "--no-filter"],
    ["--gain-pct", "0.5", "--phase-deg", "0.5", "--no-filter", "--response", "x.json"],
])
def test_bad_arguments_fail(arguments):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "irr_db" not in result.stdout


def test_missing_response_file_fails(tmp_path):
    result = run_script("--gain-pct", "0.5", "--phase-deg", "0.5", "--response", str(tmp_path / "none.json"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("content", [
    "not json",
    "[1, 2]",
    json.dumps({"hs_pos": [1, 0], "hm_pos": [0, 0], "hs_neg": [0.001, 0]}),
    json.dumps({"hs_pos": [1, 0], "hm_pos": [0, 0], "hs_neg": [0.001, 0], "hm_neg": ["a", 0]}),
    json.dumps({"hs_pos": [1], "hm_pos": [0, 0], "hs_neg": [0.001, 0], "hm_neg": [0, 0]}),
])
def test_garbled_response_file_fails(tmp_path, content):
    path = tmp_path / "response.json"
    path.write_text(content)
    result = run_script("--gain-pct", "0.5", "--phase-deg", "0.5", "--response", str(path))
    assert result.returncode != 0
    assert result.stderr.startswith("error_budget:")


def test_response_file_round_trip(tmp_path):
    response = eb.Response(hs_pos=0.5 - 0.1j, hm_pos=0.001j, hs_neg=0.002, hm_neg=-0.0003)
    path = tmp_path / "response.json"
    eb.write_response(response, path)
    assert eb.read_response(path) == response
    result = run_script("--gain-pct", "0.5", "--phase-deg", "0.5", "--response", str(path))
    assert result.returncode == 0, result.stderr
    irr_db, sir_db = eb.budget(response, 0.5, 0.5)
    assert f"irr_db = {irr_db:.2f}" in result.stdout
    assert f"sir_db = {sir_db:.2f}" in result.stdout


def test_a_filter_that_passes_nothing_fails():
    with pytest.raises(eb.BudgetError):
        eb.budget(eb.Response(0, 0, 0, 0), 0.5, 0.5)
