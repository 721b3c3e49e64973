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
