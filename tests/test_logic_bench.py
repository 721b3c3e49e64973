import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

EXPECTED = [("test_a", "first"), ("test_a", "second"), ("test_b", "third")]


def results(path, cases):
    body = "".join(f'<testcase name="{name}" classname="{module}">{inner}</testcase>' for module, name, inner in cases)
    path.write_text(f'<testsuites name="results"><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_failed_cases_are_listed(tmp_path):
    path = results(tmp_path / "results.xml", [("test_a", "first", ""),
                                              ("test_a", "second", '<failure message="lock time 6 us"/>'),
                                              ("test_b", "third", "<error>Traceback\nValueError: bad</error>")])
    assert logic.read_results(path, EXPECTED) == [("test_a.second", "lock time 6 us"), ("test_b.third", "ValueError: bad")]


def test_a_case_that_did_not_run_stops_the_bench(tmp_path):
    path = results(tmp_path / "results.xml", [("test_a", "first", ""), ("test_a", "second", "")])
    with pytest.raises(logic.BenchError, match="test_b.third"):
        logic.read_results(path, EXPECTED)
    path = results(tmp_path / "results.xml", [("test_a", "first", ""), ("test_a", "second", ""),
                                              ("test_b", "third", "<skipped/>")])
    with pytest.raises(logic.BenchError, match="did not run"):
        logic.read_results(path, EXPECTED)


def test_missing_or_garbled_results_stop_the_bench(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "none.xml", EXPECTED)
    (tmp_path / "bad.xml").write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "bad.xml", EXPECTED)


def test_failure_reasons_come_from_the_cocotb_log():
    log = ("0.00ns INFO cocotb.regression running first (1/3)\n"
           "  AssertionError: lock fell\n"
           "0.00ns INFO cocotb.regression running second (2/3)\n"
           "0.00ns INFO cocotb.regression running third (3/3)\n"
           "      ValueError: 12 reference edges, at least 32 needed\n")
    assert logic.failure_reasons(log) == {"first": "AssertionError: lock fell",
                                          "third": "ValueError: 12 reference edges, at least 32 needed"}


def test_reset_count_must_be_printed_once():
    assert logic.reset_unknowns("unknown after reset at 5 ps: trk\nreset_unknowns = 3\n") == 3
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("no count\n")
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("reset_unknowns = 1\nreset_unknowns = 0\n")


def test_cases_are_found_by_their_decorator(tmp_path):
    (tmp_path / "test_x.py").write_text("import cocotb\n\n@cocotb.test()\nasync def one(dut):\n    pass\n\n"
                                        "async def helper(dut):\n    pass\n")
    assert logic.case_names(tmp_path) == [("test_x", "one")]
    with pytest.raises(logic.BenchError):
        logic.case_names(tmp_path / "empty")


def test_the_logic_sources_must_hold_the_top(tmp_path):
    (tmp_path / "adpll_cosim.sv").write_text("")
    (tmp_path / "other.sv").write_text("")
    with pytest.raises(logic.BenchError):
        logic.sources(tmp_path)
    (tmp_path / "adpll_ctrl.sv").write_text("")
    assert [path.name for path in logic.sources(tmp_path)] == ["adpll_ctrl.sv", "other.sv"]


# a stand-in top whose lock is never driven and whose trk and codes read z, so two outputs stay unknown
UNDRIVEN = """
`timescale 1ns/1ps
module adpll_ctrl (
  input  logic rst_n, ref_b, ckr, ckv8, input logic [2:0] vpa_q, input logic [29:0] tdc_q,
  input  logic [2:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we,
  output logic [15:0] reg_rdata, output logic [4:0] pvt, acq, output wire [5:0] trk,
  output logic dco_en, output logic [1:0] cs, va, output logic gate, output logic [1:0] post_sel,
  output logic div_rst, lock
);
  assign reg_rdata = 16'd0;
  assign {pvt, acq, dco_en, cs, va, gate, post_sel, div_rst} = '0;
  assign trk = 6'bzzz000;
endmodule
"""


def test_reset_test_counts_unknown_outputs(tmp_path):
    top = tmp_path / "adpll_ctrl.sv"
    top.write_text(UNDRIVEN)
    assert logic.run_reset([top], tmp_path) == 2


def test_reset_test_of_the_logic_finds_none(tmp_path):
    assert logic.run_reset(logic.sources(), tmp_path) == 0


def test_listed_misses_are_read_by_case(tmp_path):
    path = tmp_path / "listed.txt"
    path.write_text("# known\ntest_a.case_one: a reason\n\ntest_b.case_two: another\n")
    expected = [("test_a", "case_one"), ("test_b", "case_two"), ("test_b", "case_three")]
    listed = logic.listed_misses(path, expected)
    assert listed == {"test_a.case_one": "a reason", "test_b.case_two": "another"}
    unlisted, known = logic.split_failures([("test_b.case_three", "x"), ("test_a.case_one", "y")], listed)
    assert unlisted == [("test_b.case_three", "x")]
    assert known == [("test_a.case_one", "y")]


@pytest.mark.parametrize("text", ["test_a.case_one a reason\n", "test_a.nothing: gone\n",
                                  "test_a.case_one: one\ntest_a.case_one: twice\n"])
def test_garbled_or_unknown_listed_misses_stop_the_bench(tmp_path, text):
    path = tmp_path / "listed.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.listed_misses(path, [("test_a", "case_one")])


def test_a_missing_list_of_misses_stops_the_bench(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.listed_misses(tmp_path / "none.txt", [("test_a", "case_one")])
