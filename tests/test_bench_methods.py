# ==============================================================================
# test_bench_methods.py  Tests of the trim timing, the static offset IP and the
#                        harvest's start
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import harvest  # noqa: E402
import offset  # noqa: E402
import session  # noqa: E402


# ------------------------------------------------------------------------------
# Trim timing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clock", [10e-6, 50e-6, 100e-6])
def test_trim_timing_follows_the_clock(clock):
    timing = session.TrimTiming(clock=clock)
    # The first rising edge after TRIM is a clock edge, 5 us after it here
    assert timing.first_edge > session.T_TRIM
    assert (timing.first_edge - session.T_CLOCK_START) / clock == pytest.approx(
        round((timing.first_edge - session.T_CLOCK_START) / clock))
    done = timing.first_edge + session.SEARCH_CLOCKS * clock
    assert timing.search[0] > session.T_TRIM and timing.search[1] < done
    assert done < timing.read < timing.stop


def test_trim_deck_takes_the_clock_and_step():
    timing = session.TrimTiming(clock=100e-6, max_step=100e-9)
    text = session.tester(timing) + session.trim_control(timing)
    assert re.search(r"pulse\(0 \{vtrim\} 0\.000355 100n 100n 4\.99e-05 0\.0001\)", text)
    assert f"tran 100n {timing.stop:g} 0 1e-07" in text
    assert f"at={timing.read:g}" in text


# ------------------------------------------------------------------------------
# Static offset: the IP with its logic held as with TRIM low
# ------------------------------------------------------------------------------

def instances(text):
    """Instance lines (X, M, R, C) of a netlist's text, in order, without continuations."""
    return [line.split()[0] for line in text.splitlines()
            if line[:1] and line[:1].lower() in "xmrc"]


def test_static_ip_keeps_every_device_in_order(tmp_path):
    original = (ROOT / "spice" / "hosvane.spice").read_text()
    static = offset.static_ip(tmp_path).read_text()
    assert instances(static) == instances(original)
    assert ".subckt hosvane_static" in static.lower()
    assert not [line for line in static.splitlines() if line[:1].lower() == "a"]
    code = [line for line in static.splitlines() if not line.startswith("*")]
    assert not [line for line in code if "cosim" in line or "hv_logic" in line]


def test_static_ip_drives_the_trim_bus_from_the_straps(tmp_path):
    static = offset.static_ip(tmp_path).read_text()
    for number in (1, 2):
        for bit in range(5):
            assert f"Elt{number}_{bit} l_t{number}_{bit} VSS STRAP{number}_{bit} VSS 1" in static
    assert "Vltm l_tm VSS 0" in static


def test_static_ip_keeps_a_patched_trim_bus(tmp_path):
    """The trim-bus fault's copy of the project must reach the static IP."""
    copy = tmp_path / "copy"
    (copy / "spice").mkdir(parents=True)
    (copy / "spice" / "hosvane.spice").write_text((ROOT / "spice" / "hosvane.spice").read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/trim_bus_inverted.patch")],
                   cwd=copy, check=True)
    root = session.ROOT
    try:
        session.ROOT = copy
        static = offset.static_ip(tmp_path).read_text()
    finally:
        session.ROOT = root
    assert static.count("sky130_fd_sc_hd__inv_1") == 5


def test_static_deck_reads_each_point(tmp_path):
    env = session.Env(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 0.0, 0.6, 0.9, 1)
    points = [(1, 0.6, 0.0, (3, 30), "a"), (2, 1.2, 70.0, (3, 30), "b"),
              (1, 0.9, 70.0, (16, 16), "c")]
    deck, expect = offset.static_deck(env, points)
    assert expect == ["static_a", "gate_a", "static_b", "gate_b", "static_c", "gate_c"]
    assert deck.count("\nop\n") == 3
    # One temperature change and one code change between the points
    assert deck.count("option temp=") == 2 and "option temp=70" in deck
    assert deck.count("alter vbit1_4 dc = ") == 2
    # Code 3 on comparator 1 and 30 on comparator 2, bit by bit
    for bit in range(5):
        assert f"alter vbit1_{bit} dc = {(3 >> bit) & 1}" in deck
        assert f"alter vbit2_{bit} dc = {(30 >> bit) & 1}" in deck
    assert "alter vservo1 dc = 1" in deck and "alter vservo2 dc = 1" in deck
    assert " done hosvane_static\n" in deck


def test_held_points_cover_every_supply_and_temperature():
    points = offset.held_points({"code1": 7, "code2": 9})
    assert len(points) == 2 * len(offset.SUPPLIES) * len(offset.TEMPERATURES)
    assert {point[3] for point in points} == {(7, 9)}
    assert len({point[4] for point in points}) == len(points)


# ------------------------------------------------------------------------------
# Harvest start
# ------------------------------------------------------------------------------

def test_start_level_is_the_charge_balance():
    ip, iload = 150e-6, 20e-6
    level = harvest.start_level(ip, iload, 27.0)
    per_volt = 0.24e-6 + 27.0 / 70.0 * 0.70e-6
    # At the end of a conduction: 2 IP / pi = 4 CP f V + ILOAD + ICMP
    peak = (2 * ip / math.pi - iload) / (4 * harvest.CP * harvest.FREQUENCY + per_volt)
    assert 2 * ip / math.pi == pytest.approx(
        4 * harvest.CP * harvest.FREQUENCY * peak + iload + per_volt * peak)
    # then 0.5 ms of load and comparators
    assert peak - level == pytest.approx((iload + per_volt * peak) * harvest.T_RELEASE / harvest.COUT)


def test_start_level_stays_in_range():
    assert harvest.start_level(1e-6, 20e-6) == 0.5
    assert harvest.start_level(1e-3, 0.0) == 1.2


def test_bench_starts_the_transducer_charged_to_minus_vout():
    text = harvest.bench(150e-6, 20e-6, 27.0)
    level = harvest.start_level(150e-6, 20e-6, 27.0)
    assert f".ic v(vn)={level:.4g} v(vp)=0" in text
    assert f"Vforce  force 0 {level:.4g}" in text
    former = harvest.bench(150e-6, 20e-6, 27.0, former=True)
    assert ".ic" not in former
    assert f"Vforce  force 0 {harvest.former_level(150e-6, 20e-6):.4g}" in former


def test_restart_level_extrapolates_the_approach():
    """A pure exponential approach is extrapolated to its end."""
    import numpy as np
    tau = harvest.COUT / (4 * harvest.CP * harvest.FREQUENCY)
    time = np.linspace(0.0, harvest.T_STOP, 3501)
    data = np.zeros((time.size, 8))
    data[:, 0] = time
    data[:, 3] = 0.70 + 0.02 * np.exp(-time / tau)
    assert harvest.restart_level(data) == pytest.approx(0.70, abs=1e-6)


def test_restart_level_needs_two_cycles():
    import numpy as np
    data = np.zeros((11, 8))
    data[:, 0] = np.linspace(0.0, 6e-3, 11)
    with pytest.raises(session.SimulationError):
        harvest.restart_level(data)
