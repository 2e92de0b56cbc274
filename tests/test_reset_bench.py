"""Tests of the reset bench's log parsing."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset_bench)

PORTS = ["rdata", "locked", "cp_code"]
CLEAN = """reset_tb: check in_reset at 62000
reset_tb: checked rdata 8
reset_tb: checked locked 1
reset_tb: checked cp_code 4
reset_tb: check after_3_cycles at 146000
reset_tb: done checks 2 unknown 0
tb/reset_tb.sv:89: $finish called at 346000 (1ps)
"""


def with_unknowns(lines, checks=2):
    body = CLEAN.replace("reset_tb: done checks 2 unknown 0", "\n".join(lines)
                         + f"\nreset_tb: done checks {checks} unknown {len(lines)}")
    return body


def test_clean_log():
    print("parsing a log with every output known")
    assert reset_bench.parse_log(CLEAN, PORTS) == (0, 3)


def test_unknown_bits_counted_once_each():
    print("parsing a log with the same bit unknown in two checks and a second bit")
    text = with_unknowns(["reset_tb: unknown rdata[3] = x in_reset at 62000",
                          "reset_tb: unknown rdata[3] = x after_3_cycles at 146000",
                          "reset_tb: unknown cp_code[0] = z after_3_cycles at 146000"])
    assert reset_bench.parse_log(text, PORTS) == (2, 3)


def test_missing_finish_raises():
    print("parsing a log cut before the testbench finished")
    text = CLEAN.replace("reset_tb: done checks 2 unknown 0\n", "")
    with pytest.raises(reset_bench.ResetTestError, match="did not finish"):
        reset_bench.parse_log(text, PORTS)


def test_garbled_line_raises():
    print("parsing a log with a garbled unknown line")
    text = with_unknowns(["reset_tb: unknown rdata[three] = x in_reset at 62000"])
    with pytest.raises(reset_bench.ResetTestError, match="unparsed"):
        reset_bench.parse_log(text, PORTS)


def test_unchecked_output_raises():
    print("parsing a log that never checked one output")
    with pytest.raises(reset_bench.ResetTestError, match="never checked: lol"):
        reset_bench.parse_log(CLEAN, PORTS + ["lol"])


def test_check_count_mismatch_raises():
    print("parsing a log whose summary disagrees with its checks")
    text = CLEAN.replace("done checks 2", "done checks 3")
    with pytest.raises(reset_bench.ResetTestError, match="reports 3 checks"):
        reset_bench.parse_log(text, PORTS)


def test_unknown_count_mismatch_raises():
    print("parsing a log whose summary counts an unknown bit it did not list")
    text = CLEAN.replace("unknown 0", "unknown 1")
    with pytest.raises(reset_bench.ResetTestError, match="reports 1 unknown"):
        reset_bench.parse_log(text, PORTS)


def test_empty_log_raises():
    print("parsing an empty log")
    with pytest.raises(reset_bench.ResetTestError):
        reset_bench.parse_log("", PORTS)


def test_ports_of_pll_ctrl():
    print("reading the output ports of rtl/pll_ctrl.sv")
    ports = reset_bench.output_ports((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    assert len(ports) == 12
    assert ports[0] == "rdata" and ports[-1] == "no_mode"
    assert "cp_code" in ports and "clk" not in ports


def test_ports_missing_raises():
    print("reading ports from a file with none")
    with pytest.raises(reset_bench.ResetTestError, match="no output port"):
        reset_bench.output_ports("module empty;\nendmodule\n")
