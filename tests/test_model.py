import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402
import record  # noqa: E402
import spread  # noqa: E402
from filter import BenchError  # noqa: E402
from ngspice import Ngspice, SimulationError  # noqa: E402

F_IF = model.F_IF


# UNIT FIT

@pytest.mark.parametrize("u, fp", [(12.5e-6, 1.3e9), (14.2e-6, 0.4e9), (11.0e-6, 5e9)])
def test_unit_fit_recovers_a_pole(u, fp):
    y21 = u / (1 + 1j * F_IF / fp)
    fitted = model.unit_parameters(y21, 150e-9 + 1e-8j)
    assert fitted["u"] == pytest.approx(u, rel=1e-9)
    assert fitted["fp"] == pytest.approx(fp, rel=1e-9)
    assert fitted["gout"] == pytest.approx(150e-9)


@pytest.mark.parametrize("phase_deg", [0.0, +0.05, -1e-6])
def test_unit_fit_takes_no_pole_for_a_lead_or_none(phase_deg):
    y21 = cmath.rect(12.5e-6, math.radians(phase_deg))
    fitted = model.unit_parameters(y21, 150e-9)
    assert fitted["fp"] == model.NO_POLE
    assert fitted["u"] == pytest.approx(12.5e-6)


def test_unit_fit_at_a_lag_of_0_3_degrees():
    fitted = model.unit_parameters(cmath.rect(12.5e-6, math.radians(-0.3)), 150e-9)
    assert fitted["fp"] == pytest.approx(F_IF / math.tan(math.radians(0.3)), rel=1e-9)


@pytest.mark.parametrize("y21", [-12.5e-6, 0, complex("nan"), complex(0, 12.5e-6)])
def test_unit_fit_refuses_a_wrong_unit(y21):
    with pytest.raises(BenchError):
        model.unit_parameters(y21, 150e-9)


# NODE FIT

def test_node_fit_takes_off_the_self_loop():
    omega = 2 * math.pi * F_IF
    y21 = model.unit_parameters(12.5e-6 / (1 + 1j * F_IF / 1.3e9), 0)["u"] / (1 + 1j * F_IF / 1.3e9)
    capacitance, conductance = 6.4e-12, 4.7e-6
    admittance = conductance + 1j * omega * capacitance + 4 * y21
    assert model.node_parameters(admittance, 4, y21) == pytest.approx((capacitance, conductance), rel=1e-9)
    # left in, the loop would read as 50 uS of loss and the pole's 0.16 fF
    wrong = model.node_parameters(admittance, 0, y21)
    assert wrong[1] > 10 * conductance


@pytest.mark.parametrize("admittance", [complex("nan"), 4.7e-6 - 1e-4j, -1e-6 + 1e-4j])
def test_node_fit_refuses_a_wrong_admittance(admittance):
    with pytest.raises(BenchError):
        model.node_parameters(admittance, 0, 12.5e-6)


# MODEL DECK

def test_model_deck_sets_the_side():
    wanted, image = model.model_deck({"u": 1e-5}, +1), model.model_deck({"u": 1e-5}, -1)
    assert "vac_qin_p qin_p vcm dc 0 ac 0.5 -90" in wanted
    assert "vac_qin_p qin_p vcm dc 0 ac 0.5 90" in image
    assert ".model bakshift bakshift_model u=1e-05" in wanted


# SPREAD PAIRS

def test_relative_difference_in_both_orders():
    assert spread.relative_difference(10.1, 9.9) == pytest.approx(0.02)
    assert spread.relative_difference(9.9, 10.1) == pytest.approx(-0.02)
    with pytest.raises(BenchError):
        spread.relative_difference(0, 1)


def spread_record(unit_a, unit_b, array_a, array_b):
    return {"unit_s": [unit_a, unit_b], "array_f": [array_a, array_b], "array_squares": [22, 11]}


def test_spread_sigmas_known_answer():
    rng = np.random.default_rng(7)
    unit, square = 0.005, 0.6e-15
    weight = record.differential_weight(22, 11)
    records = []
    for _ in range(20000):
        a, b = 12.5e-6 * (1 + rng.normal(0, unit, 2))
        c = 5.7e-12 + rng.normal(0, square * math.sqrt(weight), 2)
        records.append(spread_record(a, b, *c))
    measured_unit, measured_square = record.spread_sigmas(records)
    assert measured_unit == pytest.approx(unit, rel=0.03)
    assert measured_square == pytest.approx(square, rel=0.03)


def test_spread_ignores_what_the_pair_shares():
    # a bias shift common to both units is not unit mismatch
    records = [spread_record(12.5e-6 * shift, 12.5e-6 * shift * 1.001, 5.7e-12, 5.7e-12 + 1e-16) for shift in (0.9, 1.0, 1.1, 1.2)]
    unit, _ = record.spread_sigmas(records)
    assert unit < 1e-4


def test_differential_weight_of_grounded_halves():
    # 8 grounded squares a side in series make one square's worth of variance
    assert record.differential_weight(0, 8) == 1
    assert record.differential_weight(22, 11) == pytest.approx(23.375)


@pytest.mark.parametrize("records", [[], [spread_record(1, 1, 1, 1)], [spread_record(1, -1, 1, 1), spread_record(1, 1, 1, 1)]])
def test_spread_refuses_too_few_or_wrong_pairs(records):
    with pytest.raises(record.RecordError):
        record.spread_sigmas(records)


def test_draw_scales_by_units_and_squares():
    parameters = {"c1": 6.4e-12, "c2": 12.9e-12, "c3": 6.5e-12, "u": 12.5e-6}
    samples = record.draw(np.random.default_rng(3), parameters, 0.01, 1e-15, 4000)
    assert np.std([sample["dgx2_i"] for sample in samples]) == pytest.approx(0.01 / math.sqrt(26), rel=0.05)
    assert np.std([sample["dgin_q"] for sample in samples]) == pytest.approx(0.01 / 2, rel=0.05)
    expected = 1e-15 * math.sqrt(record.differential_weight(53, 15)) / 12.9e-12
    assert np.std([sample["dc2_q"] for sample in samples]) == pytest.approx(expected, rel=0.05)


# STATISTICS

def test_statistics_of_a_known_distribution():
    values = np.random.default_rng(11).normal(40, 2, 200000)
    figures = record.statistics(values)
    assert figures["point_0135"] == pytest.approx(34.0, abs=0.1)
    assert figures["worst"] == pytest.approx(values.min())
    assert figures["group_p10"] < figures["group_p50"] < figures["group_p90"]


def test_statistics_worst_in_both_orders():
    values = list(np.linspace(30, 50, 32))
    assert record.statistics(values)["worst"] == 30
    assert record.statistics(values[::-1])["worst"] == 30
    # two groups of 16: worst of each is 30 and 40.3 in the ascending order
    assert record.statistics(values)["groups"] == 2


@pytest.mark.parametrize("values", [[], [40.0] * 15, [40.0] * 15 + [float("nan")]])
def test_statistics_refuses_short_or_bad_input(values):
    with pytest.raises(record.RecordError):
        record.statistics(values)


def test_transistor_worst_reads_one_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nirr,tt sample 1,41.5,dB,x\nirr,tt sample 2,39.2,dB,x\n"
                     "irr,ss sample 1,35.0,dB,x\nf0,tt,4.1,MHz,x\n")
    assert record.transistor_worst(table, "tt") == (39.2, 2)
    assert record.transistor_worst(table, "ss") == (35.0, 1)
    with pytest.raises(record.RecordError):
        record.transistor_worst(table, "ff")


# ONE LIBRARY A PROCESS

def test_a_second_ngspice_is_refused():
    first = Ngspice()
    try:
        with pytest.raises(SimulationError):
            Ngspice()
    finally:
        first.close()
    Ngspice().close()
