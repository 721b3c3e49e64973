import csv
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import fcw_sweep  # noqa: E402
from fcw_sweep import Result, SweepError  # noqa: E402

CODES = range(0x910, 0x914)
FIELDS = ("corner", "code", "fcw", "lock_time_s", "state", "cal_fail", "lock_output")


def locked(code, time=3e-6, corner="tt"):
    return Result(corner, code, time, "TRK", 0, 1)


def row(code, lock_time="3.000000e-06", state="TRK", cal_fail="0", lock_output="1", corner="tt"):
    return {"corner": corner, "code": f"{code:03x}", "fcw": f"{code / 256:.8f}", "lock_time_s": lock_time,
            "state": state, "cal_fail": cal_fail, "lock_output": lock_output}


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


# class windows

def test_class_windows_cover_the_rule_changes_inside_the_range():
    windows = {name: (low, high) for name, low, high in fcw_sweep.class_windows()}
    assert windows["9 + 1/16"] == (0x90C, 0x914)
    assert windows["11 - 1/16"] == (0xAEC, 0xAF4)
    assert windows["10 + 3/32"] == (0xA14, 0xA1C)
    assert windows["12 - 3/32"] == (0xBE4, 0xBEC)
    assert windows["9"] == (0x900, 0x904)
    assert windows["12"] == (0xBFC, 0xC00)
    assert "9 - 1/16" not in windows and "12 + 1/16" not in windows and "9 - 3/32" not in windows
    assert len(windows) == 16


def test_classes_of_a_code():
    assert fcw_sweep.fcw_classes(0x910) == ["9 + 1/16"]
    assert fcw_sweep.fcw_classes(0x914) == ["9 + 1/16", "9 + 3/32"]
    assert fcw_sweep.fcw_classes(0x915) == ["9 + 3/32"]
    assert fcw_sweep.fcw_classes(0xA80) == []


# results of one code

def test_a_row_reads_back_with_its_misses():
    result = fcw_sweep.parse_row(row(0x910, lock_time="", state="FAIL", cal_fail="1", lock_output="0"))
    assert result == Result("tt", 0x910, None, "FAIL", 1, 0)
    assert result.misses() == ["no lock", "cal_fail", "lock output low"]
    assert fcw_sweep.parse_row(row(0x911)).misses() == []


def test_lock_time_limit_is_5_us():
    assert locked(0x910, 4.99e-6).misses() == []
    assert locked(0x910, 5.0e-6).misses() == ["lock after 5.00 us"]
    assert Result("tt", 0x910, 3e-6, "TRK", 0, None).misses() == ["lock output unknown"]


@pytest.mark.parametrize("damage", [{"code": "x10"}, {"fcw": "9.5"}, {"lock_time": "nan"}, {"lock_time": "-1e-6"},
                                    {"cal_fail": "2"}, {"lock_output": "z"}, {"state": ""}])
def test_garbled_rows_fail(damage):
    values = row(0x910)
    if "code" in damage:
        values["code"] = damage["code"]
    elif "fcw" in damage:
        values["fcw"] = damage["fcw"]
    else:
        values = row(0x910, **damage)
    with pytest.raises(SweepError):
        fcw_sweep.parse_row(values)


def test_a_truncated_csv_fails(tmp_path):
    path = tmp_path / "codes.csv"
    write_rows(path, [row(0x910)])
    path.write_text(path.read_text() + "tt,911,9.06640625,3.0\n")
    with pytest.raises(SweepError):
        fcw_sweep.read_results(path)
    with pytest.raises(SweepError):
        fcw_sweep.read_results(tmp_path / "absent.csv")


# reduction of one corner

def test_known_answer(tmp_path):
    write_rows(tmp_path / "codes.csv", [
        row(0x910, lock_time="", state="FAIL", cal_fail="1", lock_output="0"),
        row(0x911, lock_time="2.500000e-06"),
        row(0x912, lock_time="5.200000e-06", lock_output="0"),
        row(0x913, lock_time="4.100000e-06"),
    ])
    summary = fcw_sweep.summarise("tt", fcw_sweep.read_results(tmp_path / "codes.csv"), CODES)
    assert summary.count == 4
    assert [(r.code, r.misses()) for r in summary.failures] == [
        (0x910, ["no lock", "cal_fail", "lock output low"]), (0x912, ["lock after 5.20 us", "lock output low"])]
    assert summary.worst == (pytest.approx(5.2e-6), 0x912)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    times = {0x910: 2.9e-6, 0x911: 3.4e-6, 0x912: 3.1e-6, 0x913: 2.7e-6}
    results = [locked(code, time) for code, time in times.items()][::order]
    assert fcw_sweep.summarise("tt", results, CODES).worst == (3.4e-6, 0x911)
    times[0x913] = 3.5e-6
    results = [locked(code, time) for code, time in times.items()][::order]
    assert fcw_sweep.summarise("tt", results, CODES).worst == (3.5e-6, 0x913)


def test_a_code_without_lock_is_no_worst_but_a_failure():
    results = [locked(0x910, 3e-6), Result("tt", 0x911, None, "FAIL", 1, 0), locked(0x912, 3.2e-6),
               locked(0x913, 2e-6)]
    summary = fcw_sweep.summarise("tt", results, CODES)
    assert summary.worst == (3.2e-6, 0x912)
    assert [r.code for r in summary.failures] == [0x911]


def test_a_missing_code_fails():
    with pytest.raises(SweepError, match="912"):
        fcw_sweep.summarise("tt", [locked(code) for code in (0x910, 0x911, 0x913)], CODES)


@pytest.mark.parametrize("results", [
    [locked(code) for code in CODES] + [locked(0x911)],
    [locked(code) for code in CODES] + [locked(0x914)],
    [locked(code) for code in CODES[:-1]] + [locked(0x913, corner="ss_1v14_125c")],
])
def test_a_repeated_stray_or_foreign_result_fails(results):
    with pytest.raises(SweepError):
        fcw_sweep.summarise("tt", results, CODES)


def test_the_report_names_its_generator_and_lists_each_failure():
    summary = fcw_sweep.summarise("tt", [locked(0x910, 2e-6), Result("tt", 0x911, None, "FAIL", 1, 0),
                                         locked(0x912, 4e-6), locked(0x913, 3e-6)], CODES)
    summary.cpu_s = 600.0
    text = fcw_sweep.report([summary], "benches/fcw_sweep.py", "0123456789ab")
    assert text.splitlines()[0].startswith("Generated by benches/fcw_sweep.py at revision 0123456789ab")
    assert "| tt | 4 | 1 | 4.00 µs | 0x912 | 10.0 min |" in text
    assert "| 0x911 | 9.06641 | 9 + 1/16 | none | FAIL | 1 | 0 | no lock, cal_fail, lock output low |" in text


def test_the_merged_csv_keeps_every_column_of_the_workers(tmp_path):
    write_rows(tmp_path / "codes.csv", [row(0x911), row(0x910, lock_time="", state="FAIL", cal_fail="1",
                                                        lock_output="0")])
    results = {"tt": fcw_sweep.read_results(tmp_path / "codes.csv")}
    fcw_sweep.write_csv(tmp_path / "results.csv", results)
    with open(tmp_path / "results.csv", newline="") as handle:
        merged = list(csv.DictReader(handle))
    assert list(merged[0]) == [*FIELDS, "miss"]
    assert [(r["code"], r["miss"]) for r in merged] == [("910", "no lock; cal_fail; lock output low"), ("911", "")]


def test_a_long_list_of_missing_codes_keeps_its_count():
    with pytest.raises(SweepError, match="769 codes have no result: 900 901 .* 917 and 745 more"):
        fcw_sweep.summarise("tt", [])
