import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cosim  # noqa: E402

LOCKED = dict(release_ns=35.0, pvt=17, acq=15, trk=34.375, tv_steps=14.9583, fcw_start=11.9375,
              fcw_final=12.0, fcw_cycle=6, regt=250.0, dco_en=1, cs=1, va=1, gate=1, post_sel=0,
              realign=1)

HEADER = "# ckr time_ns r_v delta_t_r t_v phe trk fcw\n"

# drives the wrapper's inputs as the loop would: ref_b, then ckr 8 ns later every 20 ns, a rising
# edge 5 taps into the line
BENCH = """
`timescale 1ns/1fs
module bench;
  logic [5:0]  count_in = '0;
  logic [29:0] tdc_in;
  logic [24:0] codes_out;
  adpll_cosim wrapper (.count_in, .tdc_in, .codes_out);
  initial #10 $display("trim before release %0d", codes_out[7:4]);
  initial #41 $display("integral %.6f tv %0d", wrapper.dut.u_sequencer.u_filter.integral / 2.0 ** 24,
                       wrapper.dut.u_sequencer.tv_swept);
  initial begin
    for (int k = 0; k < 30; k++)
      tdc_in[k] = ((k + 2) % 15 < 7) ^ (k % 2 == 0);
    repeat (12) begin
      #4  count_in[5] = 1'b1;
      #8  count_in[4] = 1'b1;
      #2  count_in[5] = 1'b0;
      #6  count_in[4] = 1'b0;
    end
    $display("pvt %0d div_rst %0d", codes_out[24:20], codes_out[0]);
    $finish;
  end
endmodule
"""


def run_wrapper(folder):
    bench = folder / "bench.sv"
    bench.write_text(BENCH)
    sources = sorted(str(path) for path in (cosim.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(folder / "bench.vvp"), str(bench)]
                   + sources, check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)


def test_preset_round_trip(tmp_path):
    path = cosim.write_preset(tmp_path, **LOCKED)
    values = dict(line.split() for line in path.read_text().splitlines())
    assert float(values["fcw_start"]) == 11.9375
    assert float(values["regt"]) == 250.0
    assert len(values) == len(cosim.PRESET_FIELDS)


@pytest.mark.parametrize("change", [
    {"regt": 250.01},          # not a multiple of 1/64
    {"fcw_start": 11.9},       # not a multiple of 1/256
    {"pvt": 32},
    {"trk": 64.5},
    {"tv_steps": 0.5},
    {"release_ns": 0.0},
    {"gate": float("nan")},
    {"unknown": 1},
])
def test_preset_refuses_bad_values(tmp_path, change):
    with pytest.raises(cosim.CosimError):
        cosim.write_preset(tmp_path, **dict(LOCKED, **change))


def test_preset_needs_every_field(tmp_path):
    values = dict(LOCKED)
    del values["realign"]
    with pytest.raises(cosim.CosimError):
        cosim.write_preset(tmp_path, **values)


def test_trace_records(tmp_path):
    (tmp_path / cosim.TRACE).write_text(
        HEADER + "1 48.742438 7 15 14.9375 0.000000 34 11.93750000\n"
                 "2 68.863678 19 -1 14.9375 -0.039062 35 12.00000000\n")
    records = cosim.read_trace(tmp_path)
    assert [record.ckr for record in records] == [1, 2]
    assert records[0].r_v == 7 and records[0].delta_t_r == 15
    assert records[1].phe == pytest.approx(-0.039062)
    assert records[1].trk == 35 and records[1].fcw == 12.0


@pytest.mark.parametrize("body", [
    "",                                                     # no cycle
    "1 48.7 7 15 14.9375 0.0 34\n",                         # short line
    "1 48.7 7 15.5 14.9375 0.0 34 11.9375\n",               # fraction in an integer column
    "1 48.7 7 15 14.9375 nonsense 34 11.9375\n",
    "1 48.7 7 15 14.9375 0.0 34 11.9375\n3 88.7 31 13 14.9375 0.0 34 11.9375\n",  # skipped cycle
])
def test_trace_refuses_garbled(tmp_path, body):
    (tmp_path / cosim.TRACE).write_text(HEADER + body)
    with pytest.raises(cosim.CosimError):
        cosim.read_trace(tmp_path)


def test_trace_needs_file_and_header(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_trace(tmp_path)
    (tmp_path / cosim.TRACE).write_text("1 48.7 7 15 14.9375 0.0 34 11.9375\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_trace(tmp_path)


def test_wrapper_reads_preset_and_writes_trace(tmp_path):
    cosim.compile(tmp_path)
    assert (tmp_path / cosim.VVP).exists()
    cosim.write_preset(tmp_path, **LOCKED)
    result = run_wrapper(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    cosim.check_log(result.stdout)
    assert "pvt 17 div_rst 0" in result.stdout
    # the line sees the preset trim (cs 1, va 1) before the release, not the reset code (2, 2)
    assert "trim before release 5" in result.stdout
    assert "integral 34.375000 tv 3829" in result.stdout
    records = cosim.read_trace(tmp_path)
    assert records[0].trk == 34
    assert records[0].time_ns == pytest.approx(52.0)
    # the trace gives t_v as the phase detector uses it, 2^16 over the 14-bit reciprocal
    # round(2^24 / 3829) = 4382
    assert all(record.t_v == pytest.approx(2 ** 16 / 4382, abs=1e-4) for record in records)
    # the rising edge lies between taps 4 and 5, so it is 5 steps before the freeze
    assert all(record.delta_t_r == 5 for record in records)
    assert [record.fcw for record in records[3:7]] == [11.9375, 11.9375, 12.0, 12.0]


@pytest.mark.parametrize("text", [None, "release_ns 35\n", "release_ns 35 ns\n" + "pvt 16\n",
                                  "release_ns abc\n"])
def test_wrapper_stops_on_bad_preset(tmp_path, text):
    cosim.write_preset(tmp_path, **LOCKED)
    path = tmp_path / cosim.PRESET
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    result = run_wrapper(tmp_path)
    assert result.returncode != 0
    with pytest.raises(cosim.CosimError):
        cosim.check_log(result.stdout)


def test_dco_model(tmp_path):
    rows = [f"{code} {590e6 + 0.2e6 * code:.6e}" for code in range(64)]
    (tmp_path / cosim.DCO_TABLE).write_text("\n".join(rows[::-1]) + "\n")
    table = cosim.write_dco_model(tmp_path)
    assert table[34] == pytest.approx(596.8e6)
    text = (tmp_path / cosim.DCO_MODEL).read_text()
    assert text.startswith(".model dco_table d_osc cntl_array=[0 1 2 ")
    frequencies = text.split("freq_array=[")[1].split("]")[0].split()
    assert len(frequencies) == 64 and float(frequencies[34]) == pytest.approx(596.8e6)


@pytest.mark.parametrize("rows", [
    [f"{code} 6e8" for code in range(63)],
    [f"{code} 6e8" for code in range(63)] + ["62 6e8"],
    [f"{code} 6e8" for code in range(63)] + ["63 fast"],
    [f"{code} 6e8" for code in range(63)] + ["63 -6e8"],
])
def test_dco_model_refuses_bad_table(tmp_path, rows):
    (tmp_path / cosim.DCO_TABLE).write_text("\n".join(rows) + "\n")
    with pytest.raises(cosim.CosimError):
        cosim.write_dco_model(tmp_path)


VCD = """$timescale 1 fs $end
$var wire 1 ! ckv $end
$var wire 1 " ref_b $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#837801
1!
#1675603
0!
1"
#2513404
1!
#3351206
0!
0"
"""


def test_vcd_edges(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(VCD)
    edges = cosim.vcd_edges(path, ["ckv", "ref_b"])
    assert edges["ckv"]["rise"] == pytest.approx([837.801e-12, 2513.404e-12])
    assert edges["ckv"]["fall"] == pytest.approx([1675.603e-12, 3351.206e-12])
    assert edges["ref_b"]["rise"] == pytest.approx([1675.603e-12])
    assert edges["ref_b"]["fall"] == pytest.approx([3351.206e-12])


def test_vcd_edges_refuses_missing(tmp_path):
    path = tmp_path / "edges.vcd"
    with pytest.raises(cosim.CosimError):
        cosim.vcd_edges(path, ["ckv"])
    path.write_text(VCD)
    with pytest.raises(cosim.CosimError):
        cosim.vcd_edges(path, ["ckv", "ckr"])
    path.write_text(VCD.replace("$timescale 1 fs $end\n", ""))
    with pytest.raises(cosim.CosimError):
        cosim.vcd_edges(path, ["ckv"])


def record(ckr, phe, t_v=15.0):
    return cosim.TraceRecord(ckr, 20.0 * ckr, 0, 0, t_v, phe, 32, 12.0)


def test_settling():
    # one step is 1/15 period: 0.07 is outside, 0.06 inside
    phe = [0.0, 0.0, 0.2, 0.07, -0.07, 0.06, 0.01, -0.06, 0.0]
    records = [record(ckr, value) for ckr, value in enumerate(phe, start=1)]
    assert cosim.settling(records, 3) == 3
    assert cosim.settling(records, 6) == 0


def test_settling_refuses_unsettled():
    records = [record(ckr, 0.1) for ckr in range(1, 5)]
    with pytest.raises(cosim.CosimError):
        cosim.settling(records, 1)
    with pytest.raises(cosim.CosimError):
        cosim.settling(records, 9)


def test_edge_delays():
    reference = [20e-9 * k for k in range(1, 6)]
    clock = [1e-9 + 1.25e-9 * k for k in range(100)]
    delays = cosim.edge_delays(reference, clock, 3)
    assert delays == pytest.approx([1e-9, 1e-9, 1e-9])
    with pytest.raises(cosim.CosimError):
        cosim.edge_delays(reference, clock[:40], 3)


def test_edges_between():
    reference = [20e-9 * k for k in range(1, 4)]
    clock = [1e-9 + 20e-9 / 12 * k for k in range(60)]
    assert cosim.edges_between(reference, clock) == [12, 12]
    assert cosim.edges_between(reference, clock[::2]) == [6, 6]
    with pytest.raises(cosim.CosimError):
        cosim.edges_between(reference[:1], clock)


def test_check_log():
    cosim.check_log("ckr 1\nall fine\n")
    with pytest.raises(cosim.CosimError):
        cosim.check_log("FATAL: rtl/adpll_cosim.sv:93: cosim_preset.txt is missing\n")
