# Trim logic bench parsing

import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sar  # noqa: E402
from trim_search import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

MIXED = sar.Run("mixed_errors", 250.0, sar.MIXED_ERRORS, sar.MIXED_HIGH_ERRORS, sar.MIXED_LOW_ERRORS, 7)
NOMINAL = sar.Run("nominal", 250.0, sar.NO_ERRORS, sar.NO_RAIL_ERRORS, sar.NO_RAIL_ERRORS, 7)


def case(name):
    return (CASES / name).read_text()


# Self-checking bench

def test_bench_known_answer():
    print("passing run with mixed bit errors")
    assert sar.parse_bench(case("sar_bench_ok.log"), 0, MIXED) == (0, 2368)


def test_bench_failures_known_answer():
    print("run on the logic that keeps a bit on a high cmp")
    assert sar.parse_bench(case("sar_bench_failing.log"), 0, NOMINAL) == (4666, 2368)


def test_bench_exit_code_fails():
    with pytest.raises(BenchError, match="exited with 1"):
        sar.parse_bench(case("sar_bench_ok.log"), 1, MIXED)


def test_bench_fatal_line_fails():
    text = "FATAL: benches/nanrail_trim_sar_tb.sv:240: step_uv is not a number: abc\n" + case("sar_bench_ok.log")
    with pytest.raises(BenchError, match="error"):
        sar.parse_bench(text, 0, MIXED)


@pytest.mark.parametrize("name", ["bench_failures", "cases"])
def test_bench_missing_line_fails(name):
    lines = [line for line in case("sar_bench_ok.log").splitlines() if not line.startswith(f"{name} =")]
    with pytest.raises(BenchError, match=f"0 lines of {name}"):
        sar.parse_bench("\n".join(lines), 0, MIXED)


def test_bench_repeated_line_fails():
    with pytest.raises(BenchError, match="2 lines of bench_failures"):
        sar.parse_bench(case("sar_bench_ok.log") + "bench_failures = 0\n", 0, MIXED)


@pytest.mark.parametrize("bad", ["-1", "2.5", "1e3", "x", "", "0 0", "nan"])
def test_bench_garbled_count_fails(bad):
    text = case("sar_bench_failing.log").replace("bench_failures = 4666", f"bench_failures = {bad}")
    with pytest.raises(BenchError):
        sar.parse_bench(text, 0, NOMINAL)


def test_bench_without_cases_fails():
    text = case("sar_bench_ok.log").replace("cases = 2368", "cases = 0")
    with pytest.raises(BenchError, match="no case"):
        sar.parse_bench(text, 0, MIXED)


def test_empty_bench_log_fails():
    with pytest.raises(BenchError):
        sar.parse_bench("", 0, NOMINAL)


def test_settings_other_than_given_fail():
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_ok.log"), 0, NOMINAL)
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_failing.log"), 0, MIXED)
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_ok.log"), 0, replace(MIXED, response_cycles=3))


def test_bit_errors_in_pin_order():
    swapped = replace(MIXED, bit_errors=tuple(reversed(sar.MIXED_ERRORS)))
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_ok.log"), 0, swapped)


def test_rail_bit_errors_in_pin_order():
    swapped = replace(MIXED, high_bit_errors=tuple(reversed(sar.MIXED_HIGH_ERRORS)))
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_ok.log"), 0, swapped)


def test_rail_bit_errors_not_swapped():
    swapped = replace(MIXED, high_bit_errors=sar.MIXED_LOW_ERRORS, low_bit_errors=sar.MIXED_HIGH_ERRORS)
    with pytest.raises(BenchError, match="not the"):
        sar.parse_bench(case("sar_bench_ok.log"), 0, swapped)


def test_settings_without_rail_errors_fail():
    lines = case("sar_bench_ok.log").splitlines()
    lines[0] = lines[0][:lines[0].index(" high_bit_errors")] + " response_cycles 7"
    with pytest.raises(BenchError, match="0 settings lines"):
        sar.parse_bench("\n".join(lines), 0, MIXED)


def test_missing_settings_line_fails():
    lines = [line for line in case("sar_bench_ok.log").splitlines() if not line.startswith("settings")]
    with pytest.raises(BenchError, match="0 settings lines"):
        sar.parse_bench("\n".join(lines), 0, MIXED)


def test_garbled_settings_line_fails():
    text = case("sar_bench_ok.log").replace("step_uv 250.000000", "step_uv 250.0.0")
    with pytest.raises(BenchError, match="garbled"):
        sar.parse_bench(text, 0, MIXED)


def test_plusargs_known_answer():
    assert MIXED.plusargs() == ["+step_uv=250", "+bit_errors=-0.03,0.02,-0.02,0.03,-0.04,0.05",
                                "+high_bit_errors=0.04,-0.03,0.02,-0.05,0.03",
                                "+low_bit_errors=-0.02,0.04,-0.04,0.02,-0.03", "+response_cycles=7"]


def test_longest_response_follows_settle_cycles():
    assert sar.LONGEST_RESPONSE == sar.SETTLE_CYCLES - 3
    assert max(run.response_cycles for run in sar.RUNS) == sar.LONGEST_RESPONSE


# Reset test

def test_reset_known_answer():
    assert sar.parse_reset(case("sar_reset_ok.log"), 0) == (0, 4050)


def test_reset_unknowns_known_answer():
    print("reset test on logic that leaves done out of reset")
    assert sar.parse_reset(case("sar_reset_unknowns.log"), 0) == (21, 4050)


def test_reset_exit_code_fails():
    with pytest.raises(BenchError, match="exited with 2"):
        sar.parse_reset(case("sar_reset_ok.log"), 2)


@pytest.mark.parametrize("name", ["reset_unknowns", "reset_checks"])
def test_reset_missing_line_fails(name):
    lines = [line for line in case("sar_reset_ok.log").splitlines() if not line.startswith(f"{name} =")]
    with pytest.raises(BenchError, match=f"0 lines of {name}"):
        sar.parse_reset("\n".join(lines), 0)


@pytest.mark.parametrize("bad", ["-21", "21.0", "twenty", ""])
def test_reset_garbled_count_fails(bad):
    text = case("sar_reset_unknowns.log").replace("reset_unknowns = 21", f"reset_unknowns = {bad}")
    with pytest.raises(BenchError):
        sar.parse_reset(text, 0)


def test_reset_swapped_counts_fail():
    text = case("sar_reset_unknowns.log").replace("reset_unknowns = 21", "reset_unknowns = 4050")
    text = text.replace("reset_checks = 4050", "reset_checks = 21")
    with pytest.raises(BenchError, match="4050 unknown bits in 21 checks"):
        sar.parse_reset(text, 0)


def test_reset_without_checks_fails():
    text = case("sar_reset_ok.log").replace("reset_checks = 4050", "reset_checks = 0")
    with pytest.raises(BenchError, match="checked no output"):
        sar.parse_reset(text, 0)


# Build and run folder

def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        sar.compile_bench(tmp_path, sar.BENCH_TOP, "benches/no_such_bench.sv")


def test_run_folder_needs_signoff():
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        sar.run_folder({})
