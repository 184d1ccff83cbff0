# ==============================================================================
# test_hv_rect_model.py  Known answers of the real-number rectifier model
# ==============================================================================

import math
import re
import subprocess

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/hv_rect_model.sv", ROOT / "rtl/hv_rect_model_run.sv"]
CASES = ROOT / "tests" / "cases"

IP = 150e-6
ILOAD = 20e-6
CP = 100e-9
FREQ = 200.0
OMEGA = 2 * math.pi * FREQ


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "hv_rect_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "hv_rect_model_run", "-o", str(binary),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    return binary


def write_params(name, qrev=0.0, icmp=0.0, ron=0.0, pdrop=0.0, cout=1.0, extra=""):
    """Flat tables on two VOUT and two current points."""
    CASES.mkdir(exist_ok=True)
    lines = [f"cp 0 0 {CP}", f"cout 0 0 {cout}", f"freq 0 0 {FREQ}", "vos 0 0 0",
             "current 0 0 0", "current 0 1 200e-6"]
    for index, vout in enumerate((0.5, 1.2)):
        lines += [f"vout {index} 0 {vout}", f"icmp {index} 0 {icmp}", f"qrev {index} 0 {qrev}",
                  f"ileak {index} 0 0"]
        for point, current in enumerate((0.0, 200e-6)):
            lines += [f"ron {index} {point} {ron}", f"pdrop {index} {point} {pdrop * current / 200e-6}"]
    path = CASES / f"model_{name}.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(binary, params, iload=ILOAD):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+ip={IP}",
                           f"+iload={iload}"], capture_output=True, text=True)
    return done, dict((name, float(value)) for name, value in
                      re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def test_lossless_bridge_reproduces_equations_2_and_3(model):
    # No drops, no comparator, a large output capacitor: VOUT is equation
    # (2)'s VPE, conduction starts at equation (3)'s t0, and eta is 100 %
    done, figures = run(model, write_params("lossless"))
    assert done.returncode == 0, done.stdout + done.stderr
    vpe = (2 * IP / math.pi - ILOAD) / (4 * CP * FREQ)
    t0 = math.acos(1 - 2 * CP * vpe * OMEGA / IP) / OMEGA
    assert figures["vout_v"] == pytest.approx(vpe, rel=1e-4)
    assert figures["t_conduct_ms"] == pytest.approx(1e3 * (0.5 / FREQ - t0), rel=1e-3)
    assert figures["eta_pct"] == pytest.approx(100.0, abs=0.02)
    assert figures["ifwd_ua"] == pytest.approx(1e6 * ILOAD, rel=1e-3)


def test_returned_charge_counts_four_in_balance_and_two_in_input(model):
    q = 2e-9
    done, figures = run(model, write_params("returned", qrev=q))
    assert done.returncode == 0, done.stdout + done.stderr
    vpe = (2 * IP / math.pi - ILOAD - 4 * FREQ * q) / (4 * CP * FREQ)
    assert figures["vout_v"] == pytest.approx(vpe, rel=1e-4)
    assert figures["ifwd_ua"] == pytest.approx(1e6 * (ILOAD + 2 * FREQ * q), rel=1e-3)
    assert figures["eta_pct"] == pytest.approx(100 * ILOAD / (ILOAD + 2 * FREQ * q), rel=1e-4)


def test_drops_and_comparator_current_cost_efficiency(model):
    # Comparator current is a load that earns nothing; Ron and the PMOS drop
    # lift the bridge above VOUT during conduction
    _, ideal = run(model, write_params("lossless"))
    _, with_icmp = run(model, write_params("icmp", icmp=2e-6))
    _, with_drops = run(model, write_params("drops", ron=100.0, pdrop=5e-3))
    assert with_icmp["eta_pct"] == pytest.approx(100 * ILOAD / (ILOAD + 2e-6), rel=1e-3)
    assert with_drops["vpe_v"] - with_drops["vout_v"] > 0.015
    assert with_drops["eta_pct"] < ideal["eta_pct"] - 1.0
    assert with_drops["vds_peak_mv"] == pytest.approx(100.0 * with_drops["i_peak_ua"] * 1e-3, rel=1e-3)


def test_ripple_lowers_the_start_of_conduction(model):
    _, figures = run(model, write_params("ripple", cout=1e-6))
    assert figures["vout_max_v"] - figures["vout_min_v"] == pytest.approx(
        ILOAD * (0.5 / FREQ - 1e-3 * figures["t_conduct_ms"]) / 1e-6, rel=0.02)


def test_overload_has_no_steady_state(model):
    done, _ = run(model, write_params("overload"), iload=2 * IP)
    assert done.returncode != 0


def test_unknown_parameter_fails(model):
    done, _ = run(model, write_params("unknown", extra="gain 0 0 3\n"))
    assert done.returncode != 0
    assert "unknown name" in done.stdout + done.stderr


def test_garbled_line_fails(model):
    done, _ = run(model, write_params("garbled", extra="ron 0 x 5\n"))
    assert done.returncode != 0


def test_missing_file_fails(model):
    done, _ = run(model, CASES / "model_none.txt")
    assert done.returncode != 0
