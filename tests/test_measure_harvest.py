# ==============================================================================
# test_measure_harvest.py  Known-answer tests of the harvest measurement
# ==============================================================================

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure_harvest.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure_harvest", SCRIPT)
measure_harvest = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_harvest)

FREQ = 200.0
OMEGA = 2.0 * math.pi * FREQ
CYCLES = 6
START, END = 2, 5
ILOAD = 20e-6
COUT = 1e-6
VOUT = 0.9
ICMP = 1.2e-6
AMPLITUDE = 0.95
IPEAK = 40e-6


# ------------------------------------------------------------------------------
# Case writer
# ------------------------------------------------------------------------------

def uneven_time(points_per_cycle=500, seed=7):
    """Time grid like ngspice's: steps of 0.3 to 1.7 times the mean."""
    rng = np.random.default_rng(seed)
    mean = 1.0 / FREQ / points_per_cycle
    steps = mean * rng.uniform(0.3, 1.7, size=int(1.1 * CYCLES * points_per_cycle))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= CYCLES / FREQ + 2 * mean]


def gate(theta, sign, vout):
    """One smooth pulse per cycle, high while sign * sin(theta) > 0.2."""
    return vout * np.clip((sign * np.sin(theta) - 0.2) * 20.0, 0.0, 1.0)


def base_signals(time, vdiff=None, current=None, vout=None):
    theta = OMEGA * time
    vdiff = AMPLITUDE * np.sin(theta) if vdiff is None else vdiff
    current = IPEAK * np.sin(theta) if current is None else current
    vout = np.full_like(time, VOUT) if vout is None else vout
    return {
        "vp": 0.5 * vdiff + 0.3,
        "vn": -0.5 * vdiff + 0.3,
        "vout": vout,
        "i_in": current,
        "i_vddc": np.full_like(time, ICMP),
        "gn1": gate(theta, -1.0, vout),
        "gn2": gate(theta, 1.0, vout),
    }


def write_case(name, time, signals, header=True):
    CASES.mkdir(exist_ok=True)
    path = CASES / f"harvest_{name}.txt"
    columns = [time] + [signals[key] for key in measure_harvest.COLUMNS[1:]]
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(measure_harvest.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run_main(path, capsys, start=START, end=END):
    code = measure_harvest.main([str(path), "--iload", str(ILOAD), "--start", str(start),
                                 "--end", str(end), "--cout", str(COUT)])
    out = capsys.readouterr().out
    assert code == 0
    figures = {}
    for line in out.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def run_failing(path, start=START, end=END):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--iload", str(ILOAD), "--start", str(start),
         "--end", str(end), "--cout", str(COUT)],
        capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
    return result.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_sine(capsys):
    time = uneven_time()
    figures = run_main(write_case("sine", time, base_signals(time)), capsys)

    # In-phase sine: forward power A * I / 2, no returned charge
    p_in = AMPLITUDE * IPEAK / 2.0
    assert figures["eta_pct"] == pytest.approx(100.0 * ILOAD * VOUT / p_in, rel=1e-3)
    assert figures["eta_pct"] == pytest.approx(94.737, rel=1e-3)
    assert figures["veff_pct"] == pytest.approx(100.0 * VOUT / AMPLITUDE, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(VOUT, rel=1e-9)
    assert figures["icmp_ua"] == pytest.approx(1e6 * ICMP, rel=1e-9)
    assert figures["extra_edges"] == 0
    assert figures["qrev_nc"] == pytest.approx(0.0, abs=1e-6)
    assert figures["de_out_nj"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pin_uw"] == pytest.approx(1e6 * p_in, rel=1e-3)
    assert figures["ifwd_ua"] == pytest.approx(1e6 * 2.0 * IPEAK / math.pi, rel=1e-3)


def reverse_case():
    """Current I sin(theta) - I0: returns charge near the positive half's ends."""
    i0 = 0.8 * IPEAK
    beta = math.asin(i0 / IPEAK)
    scale = AMPLITUDE / (2.0 * math.pi)
    forward = scale * (IPEAK * ((math.pi - 2 * beta) / 2 + math.sin(2 * beta) / 2)
                       - 2 * i0 * math.cos(beta) + IPEAK * math.pi / 2 + 2 * i0)
    net = AMPLITUDE * IPEAK / 2.0
    q_back = 2.0 * (i0 * beta - IPEAK * (1.0 - math.cos(beta))) / OMEGA
    q_ahead = ((2 * IPEAK * math.cos(beta) - i0 * (math.pi - 2 * beta))
               + (i0 * math.pi + 2 * IPEAK)) / OMEGA
    return i0, forward, net, q_back, q_ahead


def test_reverse_current_counts_forward_power_only(capsys):
    i0, forward, net, q_back, q_ahead = reverse_case()
    time = uneven_time()
    current = IPEAK * np.sin(OMEGA * time) - i0
    figures = run_main(write_case("reverse", time, base_signals(time, current=current)), capsys)

    eta_forward = 100.0 * ILOAD * VOUT / forward
    eta_net = 100.0 * ILOAD * VOUT / net
    assert eta_net - eta_forward > 5.0
    assert figures["eta_pct"] == pytest.approx(eta_forward, rel=1e-3)
    assert figures["qrev_nc"] == pytest.approx(1e9 * q_back, rel=1e-3)
    assert figures["qrev_nc"] == pytest.approx(21.762, rel=1e-3)
    assert figures["pin_uw"] == pytest.approx(1e6 * forward, rel=1e-3)
    assert figures["ifwd_ua"] == pytest.approx(1e6 * FREQ * q_ahead, rel=1e-3)


def test_forward_and_reverse_swapped(capsys):
    i0, forward, net, _, q_ahead = reverse_case()
    time = uneven_time()
    current = -(IPEAK * np.sin(OMEGA * time) - i0)
    figures = run_main(write_case("swapped", time, base_signals(time, current=current)), capsys)

    # Negated current: what was returned is now forward, and the reverse
    # charge is the former forward charge
    returned = forward - net
    assert figures["eta_pct"] == pytest.approx(100.0 * ILOAD * VOUT / returned, rel=1e-3)
    assert figures["qrev_nc"] == pytest.approx(1e9 * q_ahead, rel=1e-3)


def test_leak_from_charge_balance(capsys):
    # In-phase sine sized so that the bridge delivers exactly load, comparators
    # and a 0.8 uA leak at a constant VOUT
    leak = 0.8e-6
    ipeak = 0.5 * math.pi * (ILOAD + ICMP + leak)
    time = uneven_time()
    current = ipeak * np.sin(OMEGA * time)
    figures = run_main(write_case("leak", time, base_signals(time, current=current)), capsys)
    assert figures["leak_ua"] == pytest.approx(0.8, abs=2e-3)


def test_leak_counts_reverse_and_stored_charge(capsys):
    # Reverse current returns charge near the ends of each half, and a 2 V/s
    # ramp stores C * 2 V/s = 2 uA in the output capacitor. The net charge is
    # that of the plain sine, 2 I / pi per second.
    i0, *_ = reverse_case()
    slope = 2.0
    time = uneven_time()
    current = IPEAK * np.sin(OMEGA * time) - i0
    vout = 0.8 + slope * time
    signals = base_signals(time, current=current, vout=vout)
    figures = run_main(write_case("leak_reverse_ramp", time, signals), capsys)
    expected = 2.0 * IPEAK / math.pi - ILOAD - ICMP - COUT * slope
    assert 1e6 * expected == pytest.approx(2.265, abs=1e-3)
    assert figures["leak_ua"] == pytest.approx(1e6 * expected, abs=5e-3)


def test_leak_negative_when_bridge_falls_short(capsys):
    # Half the current of the known sine: 12.7 uA against 21.2 uA of load and
    # comparators at a constant VOUT, which the balance shows as a negative leak
    time = uneven_time()
    current = 0.5 * IPEAK * np.sin(OMEGA * time)
    figures = run_main(write_case("leak_short", time, base_signals(time, current=current)), capsys)
    expected = IPEAK / math.pi - ILOAD - ICMP
    assert figures["leak_ua"] == pytest.approx(1e6 * expected, abs=5e-3)
    assert figures["leak_ua"] < -8.0


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_peak_taken_from_larger_side(capsys, offset):
    time = uneven_time()
    vdiff = AMPLITUDE * np.sin(OMEGA * time) + offset
    name = "peak_positive" if offset > 0 else "peak_negative"
    figures = run_main(write_case(name, time, base_signals(time, vdiff=vdiff)), capsys)
    assert figures["veff_pct"] == pytest.approx(100.0 * VOUT / (AMPLITUDE + 0.05), rel=1e-3)


def test_peak_outside_window_ignored(capsys):
    time = uneven_time()
    vdiff = AMPLITUDE * np.sin(OMEGA * time)
    vdiff[time < 1.0 / FREQ] *= 2.0
    figures = run_main(write_case("early_peak", time, base_signals(time, vdiff=vdiff)), capsys)
    assert figures["veff_pct"] == pytest.approx(100.0 * VOUT / AMPLITUDE, rel=1e-3)


def test_ramp_interpolated_at_window_edges(capsys):
    time = uneven_time(points_per_cycle=40)
    slope = 20.0
    vout = 0.8 + slope * time
    figures = run_main(write_case("ramp", time, base_signals(time, vout=vout)), capsys)
    t_start, t_end = START / FREQ, END / FREQ
    v_start, v_end = 0.8 + slope * t_start, 0.8 + slope * t_end
    assert figures["vout_v"] == pytest.approx(0.5 * (v_start + v_end), rel=1e-6)
    assert figures["de_out_nj"] == pytest.approx(1e9 * 0.5 * COUT * (v_end**2 - v_start**2),
                                                 rel=1e-5)


@pytest.mark.parametrize("column", ["gn1", "gn2"])
def test_chatter_counted_on_either_gate(capsys, column):
    time = uneven_time()
    signals = base_signals(time)
    sign = -1.0 if column == "gn1" else 1.0
    period = 1.0 / FREQ

    # Two dips below VOUT / 2 inside cycle 3's pulse: two extra edges
    centre = 3 * period + (0.25 if sign > 0 else 0.75) * period
    for shift, level in ((-0.04 * period, 0.1), (0.04 * period, 0.4)):
        dip = np.abs(time - (centre + shift)) < 0.01 * period
        signals[column][dip] = level * VOUT

    # A dip that stays above VOUT / 2 and one outside the window: no edge
    shallow = np.abs(time - (centre + period)) < 0.01 * period
    signals[column][shallow] = 0.55 * VOUT
    early = np.abs(time - (centre - 2 * period)) < 0.01 * period
    signals[column][early] = 0.0

    figures = run_main(write_case(f"chatter_{column}", time, signals), capsys)
    assert figures["extra_edges"] == 2


def test_forward_power_split_at_sign_change(capsys):
    # Current swings between -I and 3 I on a coarse grid with points exactly on
    # the extremes. Each segment is linear, so its forward part is the triangle
    # above zero: 3/4 of the segment at a mean of 1.5 I.
    period = 1.0 / FREQ
    time = np.arange(0, 8 * CYCLES + 1) * period / 8
    current = np.where(np.arange(time.size) % 2 == 0, -IPEAK, 3 * IPEAK)
    vdiff = np.ones_like(time)
    figures = run_main(write_case("sawtooth", time,
                                  base_signals(time, vdiff=vdiff, current=current)), capsys)
    forward = 1.125 * IPEAK
    assert figures["eta_pct"] == pytest.approx(100.0 * ILOAD * VOUT / forward, rel=1e-9)
    assert figures["qrev_nc"] == pytest.approx(1e9 * 0.125 * period * IPEAK, rel=1e-9)


def test_rising_edges_only_and_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vout = np.full(5, 1.0)
    gate_level = np.array([0.0, 0.25, 1.0, 1.0, 0.0])
    edges = measure_harvest.rising_edges(time, gate_level, vout)
    assert edges == pytest.approx([1.0 + 0.25 / 0.75])


def test_header_is_optional(capsys):
    time = uneven_time()
    figures = run_main(write_case("no_header", time, base_signals(time), header=False), capsys)
    assert figures["veff_pct"] == pytest.approx(100.0 * VOUT / AMPLITUDE, rel=1e-3)


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def good_lines():
    time = uneven_time()
    path = write_case("good", time, base_signals(time))
    return path.read_text().splitlines(keepends=True)


def test_missing_file_fails():
    assert "no such file" in run_failing(CASES / "harvest_absent.txt")


def test_truncated_line_fails():
    lines = good_lines()
    path = CASES / "harvest_truncated_line.txt"
    path.write_text("".join(lines[:-1]) + lines[-1][: len(lines[-1]) // 2])
    assert "columns" in run_failing(path)


def test_truncated_before_window_end_fails():
    lines = good_lines()
    path = CASES / "harvest_truncated_short.txt"
    path.write_text("".join(lines[: len(lines) // 2]))
    assert "not covered" in run_failing(path)


def test_garbled_number_fails():
    lines = good_lines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "x", 1)
    path = CASES / "harvest_garbled.txt"
    path.write_text("".join(lines))
    assert "not a number" in run_failing(path)


def test_nan_fails():
    lines = good_lines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[3] = "nan"
    lines[middle] = " ".join(fields) + "\n"
    path = CASES / "harvest_nan.txt"
    path.write_text("".join(lines))
    assert "NaN" in run_failing(path)


def test_garbled_comparator_current_fails():
    lines = good_lines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[measure_harvest.I_VDDC] = fields[measure_harvest.I_VDDC].replace(".", ",")
    lines[middle] = " ".join(fields) + "\n"
    path = CASES / "harvest_garbled_ivddc.txt"
    path.write_text("".join(lines))
    assert "not a number" in run_failing(path)


def test_wrong_column_count_fails():
    lines = good_lines()
    path = CASES / "harvest_seven_columns.txt"
    path.write_text("".join(" ".join(line.split()[:7]) + "\n" for line in lines[1:]))
    assert "columns" in run_failing(path)


def test_wrong_header_fails():
    lines = good_lines()
    lines[0] = lines[0].replace("gn1 gn2", "gn2 gn1")
    path = CASES / "harvest_wrong_header.txt"
    path.write_text("".join(lines))
    assert "header" in run_failing(path)


def test_time_going_back_fails():
    lines = good_lines()
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path = CASES / "harvest_time_back.txt"
    path.write_text("".join(lines))
    assert "does not increase" in run_failing(path)
