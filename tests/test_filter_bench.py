# filter bench netlist copies

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("filter_tb", Path("bench/filter/filter_tb.py"))
filter_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(filter_tb)

LOGIC = """\
.subckt cal_sar clk rst_n cmp
xbin_clk clk_b clk vdd vss sg13g2_buf_1
xbin_rst rst_n_b rst_n vdd vss sg13g2_buf_1
ain [clk_b rst_n_b cmp_b] [clk_d rst_n_d cmp_d] cal_sar_in
.ends cal_sar
"""


def test_digital_clock_keeps_the_pin_buffer_and_merges_both_clocks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(LOGIC)
    lines = filter_tb.digital_clock_netlist(cells).splitlines()
    assert "xbin_clk clk_b clk vdd vss sg13g2_buf_1" in lines
    assert "ain [clk_b rst_n_b cmp_b] [clk_pin_d rst_n_d cmp_d] cal_sar_in" in lines
    assert "amerge [clk_pin_d clk_bench_d] clk_d clock_merge" in lines
    assert lines.index("xbin_clk clk_b clk vdd vss sg13g2_buf_1") < lines.index("amerge [clk_pin_d clk_bench_d] clk_d clock_merge")


def test_digital_clock_needs_exactly_one_clock_bridge(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(LOGIC.replace("[clk_b rst_n_b cmp_b] [clk_d rst_n_d cmp_d]", "[rst_n_b cmp_b] [rst_n_d cmp_d]"))
    with pytest.raises(SystemExit):
        filter_tb.digital_clock_netlist(cells)


def test_clock_edges_rise_on_whole_periods_after_the_pin_cycles(tmp_path):
    path = tmp_path / "clock.txt"
    filter_tb.clock_edges(path, 10 * filter_tb.PERIOD)
    events = [line.split() for line in path.read_text().splitlines()[2:]]
    rises = [float(time) for time, state in events if state == "1s"]
    falls = [float(time) for time, state in events if state == "0s"]
    assert rises[0] == pytest.approx(filter_tb.PIN_CYCLES * filter_tb.PERIOD)
    assert rises[1] - rises[0] == pytest.approx(filter_tb.PERIOD)
    assert falls[0] - rises[0] == pytest.approx(filter_tb.PERIOD / 2)
    assert rises[-1] >= 10 * filter_tb.PERIOD


def settle_record(path, names):
    """Write a two-point ascii record with the latch nodes at the metastable point."""
    lines = ["Title: settle", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 2", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, moment in enumerate((0.0, 3e-3)):
        lines.append(f" {index}\t{moment}")
        lines += ["\t0.27" if name == "vcm" else "\t0.5" for name in names]
    path.write_text("\n".join(lines) + "\n")


def test_nodesets_start_the_latch_decided_and_keep_other_nodes(tmp_path):
    path = tmp_path / "settle.raw"
    settle_record(path, ["xdut.xcomparator.q", "xdut.xcomparator.qb", "vcm"])
    lines = filter_tb.nodesets(path, 1.32).splitlines()
    assert ".nodeset v(xdut.xcomparator.q)=0" in lines
    assert ".nodeset v(xdut.xcomparator.qb)=1.32" in lines
    assert ".nodeset v(vcm)=0.27" in lines


def test_nodesets_need_the_latch_nodes(tmp_path):
    path = tmp_path / "settle.raw"
    settle_record(path, ["vcm"])
    with pytest.raises(SystemExit):
        filter_tb.nodesets(path, 1.32)


def test_model_paths_are_relative_and_lowercase_under_a_capital_root(tmp_path):
    root = tmp_path / "CiRoot" / "main"
    folder = root / "build" / "signoff" / "arum_gyre" / "spec" / "filter" / "ss_0C"
    folder.mkdir(parents=True)
    logic = root / "build" / "rtl" / "cal_sar.vvp"
    assert filter_tb.model_path(logic, folder) == "../../../../../rtl/cal_sar.vvp"
    assert filter_tb.model_path(folder / "clock.txt", folder) == "clock.txt"


def test_model_path_with_a_capital_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(SystemExit):
        filter_tb.model_path(folder / "Clock.txt", folder)


def test_mismatch_sample_is_read_from_the_header_title(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt_27C sample 3\n.lib models.lib mos_tt_mismatch\n")
    assert filter_tb.mismatch_sample(header)
    header.write_text("* tt_27C\n.lib models.lib mos_tt\n")
    assert not filter_tb.mismatch_sample(header)


def test_input_source_moves_the_common_mode_and_adds_dc():
    deck = filter_tb.circuit("header.spice", "cells.spice", 1.2, 0.6, cm_offset=-0.01, dc_input=0.02)
    assert "vcmoff cm_src cm_ref dc -0.01" in deck
    assert "vsig sig 0 dc 0.02 ac 1 sin(0.02 0.02 25.0 0.0)" in deck
