# ==============================================================================
# test_top.py  Known-answer tests of the macro bench's measurements
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import top  # noqa: E402

PERIOD = 10e-6
VOUT = 0.9
T_TRIM = 400e-6
FIRST = 405e-6
DELAY = 50e-9           # clock edge to DONE


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def fine_time(stop, step=20e-9):
    return np.arange(0.0, stop, step)


def sampled(points, time):
    """A PWL source's points sampled on a time grid."""
    t, v = zip(*points)
    return np.interp(time, t, v)


def trim_table(done_edge=25, on_falling=False, edges=26, period=PERIOD, done_stays=True,
               done_before=False):
    """Trim waveforms: DONE rises DELAY after a given clock edge after the start edge."""
    stop = FIRST + (edges + 1) * period
    time = fine_time(stop)
    clock = sampled(top.clock_points(VOUT, FIRST, edges, period), time)
    trim = sampled(top.step(0.0, VOUT, T_TRIM), time)
    t_done = FIRST + done_edge * period + (period / 2 if on_falling else 0.0) + DELAY
    done = np.where(time >= t_done, VOUT, 0.0)
    if not done_stays:
        done = np.where(time >= t_done + 3 * period, 0.0, done)
    if done_before:
        done = np.where(time < T_TRIM + 2e-6, VOUT, done)
    columns = {"clk": clock, "trim": trim, "done": done, "vout": np.full_like(time, VOUT)}
    names = ("time",) + tuple(columns)
    return top.Table(names, np.column_stack([time] + list(columns.values())))


def code_table(code1, code2, middle=None):
    time = np.array([0.0, 1e-6, 2e-6])
    columns = {"vout": np.full(3, VOUT)}
    for number, code in ((1, code1), (2, code2)):
        for bit in range(4, -1, -1):
            level = VOUT * ((code >> bit) & 1)
            columns[f"code{number}_{bit}"] = np.full(3, level)
    if middle:
        columns[middle] = np.full(3, 0.5 * VOUT)
    names = ("time",) + tuple(columns)
    return top.Table(names, np.column_stack([time] + list(columns.values())))


def bus_table(time, patterns, switch, delay, stuck=None):
    """Trim inputs following two strap patterns, moving a delay after the switch."""
    columns = {"vout": np.full_like(time, VOUT)}
    (first1, first2), (second1, second2) = patterns
    for number, first, second in ((1, first1, second1), (2, first2, second2)):
        for bit in range(4, -1, -1):
            a, b = (first >> bit) & 1, (second >> bit) & 1
            share = np.interp(time, [switch + delay - 1e-6, switch + delay + 1e-6], [a, b])
            columns[f"t{number}_{bit}"] = VOUT * share
    columns["tm"] = np.zeros_like(time)
    if stuck:
        columns[stuck] = np.zeros_like(time)
    names = ("time",) + tuple(columns)
    return top.Table(names, np.column_stack([time] + list(columns.values())))


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + tuple(names)) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_clock_has_its_rising_edges_where_the_search_needs_them():
    table = trim_table()
    edges = top.rising_edges(table, "clk")
    assert edges.size == 26
    assert edges[0] == pytest.approx(FIRST + 50e-9, abs=1e-9)
    assert np.diff(edges) == pytest.approx(np.full(25, PERIOD), abs=1e-9)


def test_edge_is_100_ns_with_time_points_through_it():
    points = top.edge(1e-6, 0.0, 0.9)
    inside = [t for t, _ in points if 1e-6 <= t <= 1e-6 + top.EDGE]
    assert len(inside) == top.EDGE_POINTS + 1
    assert points[top.EDGE_POINTS] == pytest.approx((1e-6 + top.EDGE, 0.9))
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_pwl_continues_over_lines_and_keeps_every_point():
    points = [(k * 1e-6, k % 2) for k in range(20)]
    text = top.pwl(points, per_line=8)
    assert text.startswith("pwl(") and text.endswith(")")
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])
    values = text.replace("pwl(", "").replace(")", "").replace("+", " ").split()
    assert len(values) == 40


# ------------------------------------------------------------------------------
# Search clocks
# ------------------------------------------------------------------------------

def test_search_of_25_clocks_is_counted_as_25():
    clocks, start, done = top.search_clocks(trim_table(), PERIOD)
    assert clocks == 25
    assert start == pytest.approx(FIRST + 50e-9, abs=1e-9)
    assert done == pytest.approx(FIRST + 25 * PERIOD + DELAY, abs=30e-9)


def test_short_search_is_counted_short():
    clocks, _, _ = top.search_clocks(trim_table(done_edge=12), PERIOD)
    assert clocks == 12


def test_done_on_a_falling_edge_fails():
    with pytest.raises(top.MeasureError, match="after the last rising clock edge"):
        top.search_clocks(trim_table(done_edge=24, on_falling=True), PERIOD)


def test_done_that_never_rises_fails():
    with pytest.raises(top.MeasureError, match="DONE never rises"):
        top.search_clocks(trim_table(done_edge=40), PERIOD)


def test_done_that_falls_again_fails():
    table = trim_table(done_edge=20, done_stays=False)
    with pytest.raises(top.MeasureError, match="falls again"):
        top.search_clocks(table, PERIOD)


def test_done_high_before_the_search_fails():
    with pytest.raises(top.MeasureError, match="before the search"):
        top.search_clocks(trim_table(done_before=True), PERIOD)


def test_no_trim_edge_fails():
    table = trim_table()
    table.data[:, table.names.index("trim")] = 0.0
    with pytest.raises(top.MeasureError, match="TRIM never rises"):
        top.search_clocks(table, PERIOD)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_codes_are_read_most_significant_bit_first():
    table = code_table(0b10110, 0b00011)
    assert top.read_code(table, "code1", 1e-6) == 22
    assert top.read_code(table, "code2", 1e-6) == 3


def test_code_bit_at_mid_supply_fails():
    with pytest.raises(top.MeasureError, match=r"code2\[1\] sits at 0.50"):
        top.read_code(code_table(1, 2, middle="code2_1"), "code2", 1e-6)


def test_code_read_outside_the_run_fails():
    with pytest.raises(top.MeasureError, match="outside the run"):
        top.read_code(code_table(1, 2), "code1", 5e-6)


# ------------------------------------------------------------------------------
# Means and bus levels
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp_and_a_sine():
    time = np.linspace(0.0, 1e-3, 2001)
    ramp = 1e-6 * time / 1e-3
    sine = 2e-6 + 1e-6 * np.sin(2 * math.pi * 5e3 * time)
    table = top.Table(("time", "ramp", "sine"), np.column_stack([time, ramp, sine]))
    assert top.window_mean(table, "ramp", 0.2e-3, 0.6e-3) == pytest.approx(0.4e-6, rel=1e-6)
    assert top.window_mean(table, "sine", 0.0, 1e-3) == pytest.approx(2e-6, rel=1e-4)


def test_window_mean_outside_the_run_fails():
    time = np.linspace(0.0, 1e-3, 11)
    table = top.Table(("time", "x"), np.column_stack([time, time]))
    with pytest.raises(top.MeasureError, match="not covered"):
        top.window_mean(table, "x", 0.5e-3, 2e-3)
    with pytest.raises(top.MeasureError, match="empty"):
        top.window_mean(table, "x", 0.5e-3, 0.5e-3)


def test_bus_at_its_straps_passes_and_a_stuck_bit_fails():
    time = np.linspace(0.0, 5e-3, 5001)
    patterns = ((0b10101, 0b01010), (0b01010, 0b10101))
    good = bus_table(time, patterns, 2.5e-3, 0.3e-3)
    assert top.bus_faults(good, top.bus_expected(0b10101, 0b01010), 2.4e-3, 2.5e-3) == []
    assert top.bus_faults(good, top.bus_expected(0b01010, 0b10101), 4.9e-3, 5e-3) == []
    stuck = bus_table(time, patterns, 2.5e-3, 0.3e-3, stuck="t2_3")
    assert top.bus_faults(stuck, top.bus_expected(0b10101, 0b01010), 2.4e-3, 2.5e-3) == ["t2_3"]


def test_bus_that_settles_inside_the_window_fails():
    time = np.linspace(0.0, 5e-3, 5001)
    patterns = ((0b10101, 0b01010), (0b01010, 0b10101))
    slow = bus_table(time, patterns, 2.5e-3, 2.45e-3)
    faults = top.bus_faults(slow, top.bus_expected(0b01010, 0b10101), 4.9e-3, 5e-3)
    assert len(faults) == 10


def test_strap_checks_and_delay():
    time = np.linspace(0.0, top.T_STRAP_STOP, 5001)
    good = bus_table(time, top.STRAP_PATTERNS, top.T_STRAP_SWITCH, 0.3e-3)
    assert top.strap_checks(good) == (22, [])
    assert top.strap_delay(good, top.T_STRAP_SWITCH) == pytest.approx(0.3e-3, abs=2e-6)
    stuck = bus_table(time, top.STRAP_PATTERNS, top.T_STRAP_SWITCH, 0.3e-3, stuck="t1_4")
    passed, failed = top.strap_checks(stuck)
    assert (passed, failed) == (21, ["t1_4@10101/01010"])


def test_strap_delay_without_a_move_fails():
    time = np.linspace(0.0, top.T_STRAP_STOP, 101)
    still = bus_table(time, ((1, 2), (1, 2)), top.T_STRAP_SWITCH, 0.3e-3)
    with pytest.raises(top.MeasureError, match="no trim input moves"):
        top.strap_delay(still, top.T_STRAP_SWITCH)


def test_bus_expected_rejects_a_code_out_of_range():
    with pytest.raises(top.MeasureError):
        top.bus_expected(32, 0)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_startup_time_and_trim_level():
    time = np.linspace(0.0, 20e-3, 2001)
    vout = np.minimum(time / 16e-3, 1.0)
    trim = 0.01 * vout
    columns = [time, vout, trim, np.zeros_like(time), vout]
    table = top.Table(("time", "vout", "trim", "tm", "rst_n"), np.column_stack(columns))
    figures = top.startup_figures(table)
    assert figures["t08_ms"] == pytest.approx(12.8, abs=1e-6)
    assert figures["trim_v"] == pytest.approx(0.008, abs=1e-9)
    assert figures["trim_max_v"] == pytest.approx(0.01)
    assert figures["tm_max_v"] == 0.0


def test_startup_that_never_reaches_the_level_fails():
    time = np.linspace(0.0, 20e-3, 201)
    vout = np.full_like(time, 0.7)
    table = top.Table(("time", "vout", "trim", "tm", "rst_n"),
                      np.column_stack([time, vout, vout * 0, vout * 0, vout]))
    with pytest.raises(top.MeasureError, match="never reaches"):
        top.startup_figures(table)


# ------------------------------------------------------------------------------
# Harvest figures
# ------------------------------------------------------------------------------

IPEAK = 40e-6
ILOAD = 20e-6


def harvest_files(tmp_path, vout_of_time=None, code1=17, code2=9, wrong_bit=None):
    """Harvest waveforms with a known bridge current, and the trim bus at the codes."""
    start, end = top.HARVEST_WINDOW
    time = np.linspace(0.0, (end + 0.5) / top.harvest.FREQUENCY, 40001)
    theta = 2 * math.pi * top.harvest.FREQUENCY * time
    vout = np.full_like(time, VOUT) if vout_of_time is None else vout_of_time(time)
    vdiff = 0.95 * np.sin(theta)
    current = IPEAK * np.sin(theta)
    gate1 = VOUT * np.clip((-np.sin(theta) - 0.2) * 20.0, 0.0, 1.0)
    gate2 = VOUT * np.clip((np.sin(theta) - 0.2) * 20.0, 0.0, 1.0)
    wave = write_table(tmp_path / "harvest.txt", ("vp", "vn", "vout", "i_in", "gn1", "gn2"),
                       [time, 0.5 * vdiff + 0.3, -0.5 * vdiff + 0.3, vout, current, gate1, gate2])
    bus_columns = [time, vout]
    for number, code in ((1, code1), (2, code2)):
        for bit in range(4, -1, -1):
            level = (code >> bit) & 1
            if wrong_bit == f"t{number}_{bit}":
                level = 1 - level
            bus_columns.append(vout * level)
    bus_columns.append(np.zeros_like(time))
    bus = write_table(tmp_path / "harvest_bus.txt", ("vout",) + top.TRIM_BUS, bus_columns)
    return wave, bus, {"code1": code1, "code2": code2}


def test_harvest_figures_mean_vout_and_macro_current(tmp_path):
    wave, bus, trimmed = harvest_files(tmp_path)
    figures = top.harvest_figures(wave, bus, trimmed, ILOAD)
    assert figures["vout_v"] == pytest.approx(VOUT, rel=1e-9)
    # Forward charge 2 IPEAK / pi per second; whatever the load leaves is the macro's
    assert figures["imacro_ua"] == pytest.approx(1e6 * (2 * IPEAK / math.pi - ILOAD), rel=1e-3)
    assert figures["extra_edges"] == 0
    assert "icmp_ua" not in figures and "leak_ua" not in figures


def test_harvest_figures_mean_of_a_rippling_output(tmp_path):
    frequency = top.harvest.FREQUENCY

    def ripple(time):
        return 0.8 + 0.05 * np.sin(4 * math.pi * frequency * time)

    wave, bus, trimmed = harvest_files(tmp_path, ripple)
    figures = top.harvest_figures(wave, bus, trimmed, ILOAD)
    assert figures["vout_v"] == pytest.approx(0.8, abs=1e-5)


def test_harvest_still_settling_fails(tmp_path):
    start, _ = top.HARVEST_WINDOW
    t0 = start / top.harvest.FREQUENCY

    def rising(time):
        return 0.8 + 2.0 * (time - t0)

    wave, bus, trimmed = harvest_files(tmp_path, rising)
    with pytest.raises(top.MeasureError, match="still settling"):
        top.harvest_figures(wave, bus, trimmed, ILOAD)


def test_harvest_with_a_trim_input_off_its_strap_fails(tmp_path):
    wave, bus, trimmed = harvest_files(tmp_path, wrong_bit="t2_0")
    with pytest.raises(top.MeasureError, match="t2_0"):
        top.harvest_figures(wave, bus, trimmed, ILOAD)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_reads_its_columns(tmp_path):
    path = write_table(tmp_path / "t.txt", ("a", "b"), [[0.0, 1.0], [2.0, 3.0], [4.0, 5.0]])
    table = top.load_table(path, ("a", "b"))
    assert list(table["b"]) == [4.0, 5.0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time a c\n0 1 2\n1 2 3\n", "header"),
    ("time a b\n0 1 2\n1 2\n", "columns"),
    ("time a b\n0 1 2\n1 x 3\n", "not a number"),
    ("time a b\n0 1 2\n1 nan 3\n", "NaN"),
    ("time a b\n0 1 2\n", "fewer than two"),
    ("time a b\n0 1 2\n0 2 3\n", "does not increase"),
    ("0 1 2\n1 2 3\n", "header"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(top.MeasureError, match=message):
        top.load_table(path, ("a", "b"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(top.MeasureError, match="no such file"):
        top.load_table(tmp_path / "absent.txt", ("a",))


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

NETLIST = """* test
.subckt hosvane A B VOUT VSS
Xcore A B VOUT VSS hv_core
Xb1 A VSS VSS VOUT VOUT
+ B sky130_fd_sc_hd__buf_1
Xm A VOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
.ends
.subckt hv_core A B VOUT VSS
.ends
"""
KIT = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
"""


def test_kit_cells_are_added_only_when_called_and_undefined():
    assert top.kit_cells_needed(NETLIST, KIT) is True
    assert top.kit_cells_needed(NETLIST + KIT, KIT) is False


def test_kit_cell_defined_nowhere_fails():
    with pytest.raises(top.MeasureError, match="sky130_fd_sc_hd__buf_1"):
        top.kit_cells_needed(NETLIST, ".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")


def test_netlist_without_the_macro_fails():
    with pytest.raises(top.MeasureError, match="hosvane"):
        top.kit_cells_needed(NETLIST.replace("hosvane", "other"))


def test_core_probe_follows_the_netlist():
    assert top.core_net(NETLIST, "gn1") == "xdut.xcore.gn1"
    flat = NETLIST.replace(".subckt hv_core A B VOUT VSS\n.ends\n", "")
    assert top.core_net(flat, "gn1") == "xdut.xcore_gn1"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_bench_without_its_environment_exits_non_zero():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "top.py")], env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "missing environment" in result.stderr
