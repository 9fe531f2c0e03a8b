import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_data as data  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_point_reads_conditions_and_sample():
    assert data.point("ff cload=1.5p temp=-20 vdd=1.62 sample 11") == ("ff", {"cload": "1.5p", "temp": "-20", "vdd": "1.62"}, 11)
    assert data.point("tt") == ("tt", {}, None)


@pytest.mark.parametrize("where", ["", "tt sample", "tt sample x", "tt nonsense"])
def test_point_refuses_garbled_fields(where):
    with pytest.raises((data.DataError, ValueError, StopIteration)):
        data.point(where)


def test_typical_is_tt_at_27_c_1_8_v_1_pf():
    assert data.typical("tt temp=27 vdd=1.8")
    assert data.typical("tt sample 3")
    assert not data.typical("tt temp=-20 vdd=1.8")
    assert not data.typical("tt cload=1.5p temp=27 vdd=1.8")
    assert not data.typical("ss")


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def row(text, name):
    return next(line.strip() for line in text.splitlines() if line.strip().startswith(name + ","))


# a lone minimum takes the lowest value, a window the value farther outside it
WORST_CASES = [
    (["irr,tt sample 1,44.1,dB,x", "irr,ss sample 2,39.5,dB,x", "irr,ff sample 1,47.0,dB,x"],
     'irr, at least 30, 39.5, "ss sample 2", 44.1, dB, met'),
    (["f0,tt temp=27 vdd=1.8,4.05,MHz,x", "f0,ss temp=85 vdd=1.62,3.90,MHz,x", "f0,ff temp=-20 vdd=1.98,4.31,MHz,x"],
     'f0, 3.8874 to 4.2966, 4.31, "ff temp=-20 vdd=1.98", 4.05, MHz, unmet'),
]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("lines, expected", WORST_CASES)
def test_worst_in_both_orders(tmp_path, order, lines, expected):
    output = tmp_path / "table.rst"
    data.characteristics(table(tmp_path, lines[::order]), "test run", output)
    assert row(output.read_text(), expected.split(",")[0]).startswith(expected)


def test_a_row_with_no_values_is_open(tmp_path):
    output = tmp_path / "table.rst"
    data.characteristics(table(tmp_path, []), "test run", output)
    assert ", not measured, , , %, open," in row(output.read_text(), "model_f0")


def test_a_missing_values_table_fails(tmp_path):
    with pytest.raises(data.DataError):
        data.characteristics(tmp_path / "none.csv", "test run", tmp_path / "table.rst")


def test_the_netlist_label_reaches_the_transistor_rows_only(tmp_path):
    output = tmp_path / "table.rst"
    data.characteristics(table(tmp_path, ["irr,tt sample 1,44.1,dB,x", "model_f0,tt,0.03,%,x"]), "test run", output,
                         netlist="schematic")
    assert row(output.read_text(), "irr").endswith('"schematic"')
    assert row(output.read_text(), "model_f0").endswith('"model against the transistors"')


# COMPARISON OF RUNS

def characteristics_file(path, lines):
    body = [f'   {line}' for line in lines]
    path.write_text(".. csv-table::\n   :header: Row, Limit, Worst, Where, Typical, Unit, Status, Source\n\n" + "\n".join(body) + "\n")
    return path


def test_comparison_puts_each_run_beside_the_other(tmp_path):
    first = characteristics_file(tmp_path / "a.rst", ['f0, 3.8874 to 4.2966, 4.2013, "ff temp=85", 4.07, MHz, met, "x"',
                                                      'irr, at least 30, 43.6, "ss sample 5", 46.5, dB, met, "x"'])
    second = characteristics_file(tmp_path / "b.rst", ['irr, at least 30, 44.1, "tt sample 2", 46.0, dB, met, "y"'])
    output = tmp_path / "compare.rst"
    data.comparison([("first", str(first)), ("second", str(second))], output)
    text = output.read_text()
    assert '   irr, at least 30, dB, "43.6 (ss sample 5)", "44.1 (tt sample 2)"' in text
    assert '   f0, 3.8874 to 4.2966, MHz, "4.2013 (ff temp=85)", not run' in text
    data.comparison([("second", str(second)), ("first", str(first))], output)
    assert '   irr, at least 30, dB, "44.1 (tt sample 2)", "43.6 (ss sample 5)"' in output.read_text()


def test_comparison_refuses_a_garbled_or_missing_table(tmp_path):
    garbled = characteristics_file(tmp_path / "a.rst", ["f0, 3.8874 to 4.2966, 4.2013"])
    with pytest.raises(data.DataError):
        data.comparison([("a", str(garbled))], tmp_path / "out.rst")
    with pytest.raises(data.DataError):
        data.comparison([("a", str(tmp_path / "none.rst"))], tmp_path / "out.rst")
