#!/usr/bin/env python3
# ==============================================================================
# seqtb.py  Sequencer testbench in Icarus on the working tree's RTL
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

SEQUENCER = "rtl/hv_trimseq.sv"
FIGURE    = re.compile(r"(?m)^(\w+) = (\d+)$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    return 1


def run_bench(top, sources, figures):
    """Compile the sources as found now in the project's root and run top.

    A planted fault patches rtl/ in a copy and starts this script there, so
    nothing is taken from build/.
    """
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ:
        return fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for source in sources:
        if not (root / source).is_file():
            return fail(f"{source} not found under {root}")

    # Compile
    binary = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *sources],
                           cwd=root, capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.stderr.write(build.stderr)
        return fail(f"iverilog exited {build.returncode}")

    # Simulate
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        return fail(f"vvp exited {done.returncode}")

    found = dict(FIGURE.findall(done.stdout))
    missing = [name for name in figures if name not in found]
    if missing:
        return fail(f"{top} printed no {', '.join(missing)}")
    return 0


def main():
    return run_bench("tb_trimseq",
                     [SEQUENCER, "tests/rtl/hv_cmp_model.sv", "tests/rtl/tb_trimseq.sv"],
                     ["cases", "failures"])


if __name__ == "__main__":
    sys.exit(main())
