import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import filter as bench  # noqa: E402
import headroom  # noqa: E402
import replica  # noqa: E402
import section_pole  # noqa: E402

F_IF = bench.F_IF


class FakeFilter(bench.Filter):
    """The trim search of Filter on an f0 law instead of a simulation."""

    def __init__(self, law):
        self.law, self.code, self.vdd, self.f0_by_code, self.simulated = law, None, 1.8, {}, []

    def set_condition(self, temp, vdd):
        self.f0_by_code = {}

    def set_code(self, code):
        if not 0 <= code < 32:
            raise bench.BenchError(f"code {code} is out of range")
        self.code = code

    def f0_bw(self, output="iout"):
        self.simulated.append(self.code)
        return self.law(self.code), 2.5e6


def power_law(scale, slope=0.45, lsb=0.087):
    return lambda code: F_IF * scale * ((1 + lsb * code) / (1 + lsb * 13)) ** slope


# TRIM SEARCH

@pytest.mark.parametrize("scale", [0.70, 0.78, 0.9, 0.97, 1.0, 1.03, 1.1, 1.3, 1.6])
def test_trim_finds_nearest_code(scale):
    law = power_law(scale)
    fake = FakeFilter(law)
    code, untrimmed = fake.trim()
    assert code == min(range(32), key=lambda c: abs(law(c) - F_IF))
    assert untrimmed == law(13)
    assert fake.simulated[0] == 13
    assert len(set(fake.simulated)) <= 8


def test_trim_stops_at_the_ends():
    assert FakeFilter(power_law(0.5)).trim()[0] == 31
    assert FakeFilter(power_law(2.0)).trim()[0] == 0


def test_trim_picks_the_smaller_error_either_side():
    # f0 of 4.00 and 4.15 MHz either side of the target: 4.15 is nearer
    law = lambda code: 4.00e6 if code <= 16 else 4.15e6 + (code - 17) * 1e5
    assert FakeFilter(law).trim()[0] == 17
    law = lambda code: 4.05e6 if code <= 16 else 4.20e6 + (code - 17) * 1e5
    assert FakeFilter(law).trim()[0] == 16


# BENCH INPUTS

def test_condition_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.condition()


def test_condition_needs_the_header_file(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(tmp_path / "missing.spice"), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError):
        bench.condition()


def test_spice_value():
    assert bench.spice_value("1.5p") == pytest.approx(1.5e-12)
    assert bench.spice_value("500f") == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        bench.spice_value("one pF")


def test_report_refuses_nan(capsys):
    with pytest.raises(bench.BenchError):
        bench.report("f0_mhz", float("nan"))
    bench.report("f0_mhz", 4.092)
    assert capsys.readouterr().out == "f0_mhz = 4.092\n"


# HEADROOM NETLIST WALK

def test_headroom_finds_every_mos(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                     "xm2 a b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1\nxr a b 0 sky130_fd_pr__res_high_po w=1 l=1\n.ends leaf\n"
                     ".subckt top a b\nxl_1 a b leaf\nxl_2 a\n+ b leaf\n"
                     "xbase12 a b 0 0 sky130_fd_pr__pfet_01v8 w=4 l=8\n"
                     "X17 a b 0 0 sky130_fd_pr__nfet_01v8_lvt ad=1 w=2 l=0.5\n.ends top\n")
    found = list(headroom.devices(headroom.subcircuits([cells]), "top", "xdut"))
    assert found == [("n", "m.xdut.xl_1.xm1.msky130_fd_pr__nfet_01v8", "leaf.xm1", ("a", "b", "0", "0")),
                     ("p", "m.xdut.xl_1.xm2.msky130_fd_pr__pfet_01v8", "leaf.xm2", ("a", "b", "0", "0")),
                     ("n", "m.xdut.xl_2.xm1.msky130_fd_pr__nfet_01v8", "leaf.xm1", ("a", "b", "0", "0")),
                     ("p", "m.xdut.xl_2.xm2.msky130_fd_pr__pfet_01v8", "leaf.xm2", ("a", "b", "0", "0")),
                     ("p", "m.xdut.xbase12.msky130_fd_pr__pfet_01v8", "top.xbase", ("a", "b", "0", "0")),
                     ("n", "m.xdut.x17.msky130_fd_pr__nfet_01v8_lvt", "top nfet_01v8_lvt W=2 L=0.5 gate b",
                      ("a", "b", "0", "0"))]


def test_headroom_takes_the_last_definition(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends leaf\n"
                     ".subckt leaf a b\nxm2 a b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends leaf\n"
                     ".subckt top a b\nxl a b leaf\n.ends top\n")
    found = list(headroom.devices(headroom.subcircuits([cells]), "top", "xdut"))
    assert found == [("p", "m.xdut.xl.xm2.msky130_fd_pr__pfet_01v8", "leaf.xm2", ("a", "b", "0", "0"))]


def test_spice_lines_drop_end_comments_before_joining():
    text = ("* a cell\nxm1 d g s b sky130_fd_pr__pfet_01v8 w=4 $ why the width\n+ l=8 ; why the length\n"
            "+ ad=1\n\nxr1 a b sky130_fd_pr__res_high_po w=0.35 l=40\n")
    assert bench.spice_lines(text) == ["xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1",
                                       "xr1 a b sky130_fd_pr__res_high_po w=0.35 l=40"]


def test_headroom_reads_the_cell_before_an_end_comment(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt top a b\nxrb0 a b 0 0 sky130_fd_pr__pfet_01v8_lvt w=40 l=8 $ ten units; lvt for room\n"
                     "xrbc b a 0 0 sky130_fd_pr__pfet_01v8_lvt w=40 $ the cascode\n+ l=1\n.ends top\n")
    found = list(headroom.devices(headroom.subcircuits([cells]), "top", "xdut"))
    assert found == [("p", "m.xdut.xrb0.msky130_fd_pr__pfet_01v8_lvt", "top.xrb0", ("a", "b", "0", "0")),
                     ("p", "m.xdut.xrbc.msky130_fd_pr__pfet_01v8_lvt", "top.xrbc", ("b", "a", "0", "0"))]
    assert headroom.subcircuits([cells])["top"][1][2] == "W=40 L=1"


def test_condition_refuses_a_garbled_load(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CLOAD": "one pF"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.condition()


# TOP CELL IN THE BENCH

def test_top_lines_opens_only_the_named_loop():
    lines = bench.top_lines(open_loops=("2i",))
    opened = [line for line in lines if "cm2i_load" in line.split()]
    assert len(opened) == 2                        # the section2 instance and the probe source
    assert any(line.startswith("xs2 ") and " cm2i cm2i_load cm2q cm2q " in f" {line} " for line in opened)
    assert any(line.startswith("xs1 ") and " cm1i cm1i " in f" {line} " for line in lines)
    assert not any("vss" in line.split() for line in lines)


def test_top_lines_opens_the_q_loop_apart_from_the_i_loop():
    lines = bench.top_lines(open_loops=("1q", "3i"))
    assert any(line.startswith("xs1 ") and " cm1i cm1i cm1q cm1q_load " in f" {line} " for line in lines)
    assert any(line.startswith("xs3 ") and " cm3i cm3i_load cm3q cm3q " in f" {line} " for line in lines)
    assert "vprobe1q cm1q cm1q_load dc 0 ac 0" in lines
    assert "iprobe3i 0 cm3i dc 0 ac 0" in lines


def test_top_lines_refuses_a_loop_that_is_not_there():
    with pytest.raises(bench.BenchError):
        bench.top_lines(open_loops=("4q",))


def test_top_lines_puts_the_ammeter_between_reference_and_trim():
    lines = bench.top_lines(iref_meter=True)
    assert "xbias iref_bias iref_code vcm vdd 0 bias" in lines
    assert "vsense iref_bias iref_base dc 0" in lines
    assert any(line.startswith("xtrim iref_base iref_code ") for line in lines)


# SECTION BENCH

def test_section_bench_adds_the_unit_only_to_a_flat_netlist(tmp_path):
    flat, schematic = tmp_path / "flat.spice", tmp_path / "schematic.spice"
    flat.write_text(".subckt section1 a b\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    schematic.write_text(".subckt section1 a b\nx1 a b gm_unit\n.ends\n.SUBCKT gm_unit inp inn\n.ends\n")
    names = [path.name for path in section_pole.bench_cells(flat)]
    assert names == ["bias.spice", "trim.spice", "gm_unit.spice"]
    assert [path.name for path in section_pole.bench_cells(schematic)] == ["bias.spice", "trim.spice"]


def test_section_bench_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        section_pole.bench_cells(tmp_path / "none.spice")


def test_section1_fixture_loads_node1_with_the_next_stage_of_each_path():
    lines = section_pole.fixture(1)
    loads = [line for line in lines if line.startswith("xnext_")]
    assert len(loads) == 8
    assert sum(line.split()[1:3] == ["n1i_p", "n1i_n"] for line in loads) == 4
    assert sum(line.split()[1:3] == ["n1q_p", "n1q_n"] for line in loads) == 4
    assert all(line.split()[-1] == "gm_unit" for line in loads)
    assert {"rhold_n2i_p n2i_p vcm 1000", "rhold_n2q_n n2q_n vcm 1000"} <= set(lines)
    assert not any(line.startswith("cload_") for line in lines)


def test_section2_fixture_drives_node1_holds_node3_and_loads_node2_with_both_neighbours():
    lines = section_pole.fixture(2)
    assert lines[lines.index("* SECTION") + 1].split()[1:5] == ["iin_p", "iin_n", "qin_p", "qin_n"]
    assert {f"rhold_{net} {net} vcm 1000" for net in ("iout_p", "iout_n", "qout_p", "qout_n")} <= set(lines)
    loads = [line.split()[1:3] for line in lines if line.startswith("xnext_")]
    assert loads.count(["n2i_p", "n2i_n"]) == 8 and loads.count(["n2q_p", "n2q_n"]) == 8
    assert not any(line.startswith("cload_") for line in lines)


def test_section3_fixture_loads_the_outputs_and_holds_nothing():
    lines = section_pole.fixture(3, "1.5p")
    assert not any(line.startswith("rhold_") for line in lines)
    assert "cload_qout_n qout_n 0 1.5p" in lines
    loads = [line.split()[1:3] for line in lines if line.startswith("xnext_")]
    assert loads.count(["iout_p", "iout_n"]) == 4 and loads.count(["qout_p", "qout_n"]) == 4
    assert lines[lines.index("* SECTION") + 1].endswith("iout_p iout_n qout_p qout_n")


def test_next_units_follow_the_ladder_table():
    table = section_pole.read_table("units 1 g1 1 - 4\nunits 1 g2 2 - 3\nunits 1 x 1 + 13\n"
                                    "units 2 g1 1 + 5\nunits 2 g3 3 - 2\nunits 2 x 2 + 26\n"
                                    "units 3 g2 2 + 6\nunits 3 x 3 + 13\n"
                                    "squares 1 22 10\nsquares 2 49 15\nsquares 3 22 6\n")
    # a section's own loss units (section1's g1 from node 1) are not the next stage's
    assert [section_pole.next_units(table, index) for index in (1, 2, 3)] == [5, 9, 2]
    loads = [line.split()[1:3] for line in section_pole.fixture(2, table=table) if line.startswith("xnext_")]
    assert loads.count(["n2i_p", "n2i_n"]) == 9 and loads.count(["n2q_p", "n2q_n"]) == 9


def test_section_number_takes_one_of_the_three():
    assert section_pole.section_number(["2"]) == 2
    for arguments in ([], ["4"], ["1", "2"], ["two"]):
        with pytest.raises(bench.BenchError):
            section_pole.section_number(arguments)


# NGSPICE COMMAND BUFFER

def test_command_lines_fill_each_line_up_to_the_limit():
    words = [f"v(node{index:03d})" for index in range(10)]
    lines = bench.command_lines("save", words, limit=40)
    assert all(len(line) <= 40 for line in lines)
    assert len(lines) == 4
    assert [word for line in lines for word in line.split()[1:]] == words
    assert all(line.startswith("save ") for line in lines)


def test_command_lines_keep_the_real_limit():
    words = ["@m.xdut.xbias.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"] * 60
    lines = bench.command_lines("save", words)
    assert len(lines) == 4 and max(map(len, lines)) <= 1023


def test_command_lines_refuse_a_word_that_cannot_fit():
    with pytest.raises(bench.BenchError):
        bench.command_lines("save", ["x" * 40], limit=40)


def test_command_lines_of_nothing_is_nothing():
    assert bench.command_lines("save", []) == []


# HEADROOM PROBES

def test_probes_find_the_pair_by_name_or_by_extracted_group():
    schematic = [("n", "m.xdut.xs2.xig1_0.xm3.msky130_fd_pr__nfet_01v8", "gm_unit.xm3", ("tail", "vbn", "vss", "vss")),
                 ("n", "m.xdut.xs2.xcmi.xm1.msky130_fd_pr__nfet_01v8", "cmfb.xm1", ("mirror", "sense", "tail", "vss")),
                 ("n", "m.xdut.xs2.xcmi.xm2.msky130_fd_pr__nfet_01v8", "cmfb.xm2", ("vcmfb", "vcm", "tail", "vss"))]
    assert headroom.probes(schematic, headroom.PAIR, 2) == [name for _, name, _, _ in schematic[1:]]
    assert headroom.probes(schematic, headroom.TAIL, 1) == [schematic[0][1]]
    # extracted: the Q pair, the CMFB bias device of the same size and gate as a unit tail, and a section1 pair
    # come first and must be passed over
    extracted = [("n", "m.xdut.xs2.x5.msky130_fd_pr__nfet_01v8", "section2 nfet_01v8 W=10 L=4 gate vbn",
                  ("xcmi_biasp", "vbn", "vss", "vss")),
                 ("n", "m.xdut.xs2.x7.msky130_fd_pr__nfet_01v8", "section2 nfet_01v8 W=10 L=4 gate vbn",
                  ("net_54_025_134_46", "vbn", "vss", "vss")),
                 ("n", "m.xdut.xs2.x8.msky130_fd_pr__nfet_01v8", "section2 nfet_01v8 W=1 L=0.5 gate vcm",
                  ("xcmq_tail", "vcm", "cmfbq_amp", "vss")),
                 ("n", "m.xdut.xs1.x9.msky130_fd_pr__nfet_01v8", "section1 nfet_01v8 W=1 L=0.5 gate vcm",
                  ("cmfbi_amp", "vcm", "xcmi_tail", "vss")),
                 ("n", "m.xdut.xs2.x9.msky130_fd_pr__nfet_01v8", "section2 nfet_01v8 W=1 L=0.5 gate vcm",
                  ("cmfbi_amp", "vcm", "xcmi_tail", "vss")),
                 ("n", "m.xdut.xs2.x3.msky130_fd_pr__nfet_01v8", "section2 nfet_01v8 W=1 L=0.5 gate xcmi_sense",
                  ("xcmi_tail", "xcmi_sense", "xcmi_mirror", "vss"))]
    assert headroom.probes(extracted, headroom.PAIR, 2) == ["m.xdut.xs2.x9.msky130_fd_pr__nfet_01v8",
                                                            "m.xdut.xs2.x3.msky130_fd_pr__nfet_01v8"]
    assert headroom.probes(extracted, headroom.TAIL, 1) == ["m.xdut.xs2.x7.msky130_fd_pr__nfet_01v8"]


def test_probes_refuse_too_few_devices():
    with pytest.raises(bench.BenchError):
        headroom.probes([("n", "m.xdut.xs2.x9.m", "section2 nfet_01v8 W=1 L=0.5 gate vcm",
                          ("cmfbi_amp", "vcm", "xcmi_tail", "vss"))], headroom.PAIR, 2)


def test_trim_search_needs_fewer_sweeps_than_bisection():
    simulated, bisected = 0, 0
    for scale in (0.8, 0.9, 0.95, 1.02, 1.1, 1.2):
        law = power_law(scale)
        fake = FakeFilter(law)
        fake.trim()
        simulated += len(fake.simulated)
        low, high, codes = (13, 32, {13}) if law(13) < F_IF else (-1, 13, {13})
        while high - low > 1:
            middle = (low + high) // 2
            codes.add(middle)
            low, high = (low, middle) if law(middle) >= F_IF else (middle, high)
        bisected += len(codes)
    assert simulated < 0.8 * bisected


def test_trim_search_survives_a_flat_stretch():
    law = lambda code: 4.00e6 if code <= 20 else 4.20e6
    fake = FakeFilter(law)
    assert fake.trim()[0] == 20
    assert len(fake.simulated) <= 10


# REPLICA

def test_design_k_reads_the_one_definition(tmp_path):
    path = tmp_path / "k.svh"
    path.write_text("// note\n`define REPLICA_K 1.17250\n")
    assert replica.design_k(path) == 1.1725


def test_design_k_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        replica.design_k(tmp_path / "none.svh")


def test_design_k_refuses_two_definitions_or_none(tmp_path):
    path = tmp_path / "k.svh"
    path.write_text("`define REPLICA_K 1.1\n`define REPLICA_K 1.2\n")
    with pytest.raises(bench.BenchError):
        replica.design_k(path)
    path.write_text("`define REPLICA_K one\n")
    with pytest.raises(bench.BenchError):
        replica.design_k(path)


def test_project_defines_k_once():
    assert 0.8 < replica.design_k() < 1.5


def test_replica_injection_selects_the_positive_resonance():
    # Q lags I by 90 degrees, the sequence of the filter's wanted input
    phases = dict(replica.INJECTION)
    assert phases["i_p"] - phases["q_p"] == 90 and phases["i_n"] - phases["q_n"] == 90


def test_replica_pole_window_is_k_times_the_f0_window():
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "replica.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "pole")
    k = replica.design_k()
    assert row["min"] == pytest.approx(k * 3.8874, abs=1e-4)
    assert row["max"] == pytest.approx(k * 4.2966, abs=1e-4)
