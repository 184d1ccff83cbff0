# ==============================================================================
# test_trimseq_rtl.py  Sequencer RTL cases in Icarus
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(top, sources, folder):
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert "cases" in figures and "failures" in figures, done.stdout
    return int(figures["cases"]), int(figures["failures"])


def test_trim_low_follows_straps_from_any_state(tmp_path):
    cases, failures = run_bench("tb_trim_low",
                                [ROOT / "rtl/hv_trimseq.sv", ROOT / "tests/rtl/tb_trim_low.sv"],
                                tmp_path)
    assert cases == 4000
    assert failures == 0


def test_comparator_model_table_and_vote_flip(tmp_path):
    cases, failures = run_bench("tb_cmp_model",
                                [ROOT / "tests/rtl/hv_cmp_model.sv", ROOT / "tests/rtl/tb_cmp_model.sv"],
                                tmp_path)
    assert cases == 614
    assert failures == 0
