#!/usr/bin/env python3
# ==============================================================================
# seqreset.py  Sequencer reset test in Icarus on the working tree's RTL
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import seqtb  # noqa: E402


def main():
    return seqtb.run_bench("tb_trimseq_reset",
                           [seqtb.SEQUENCER, "tests/rtl/tb_trimseq_reset.sv"],
                           ["cases", "listed_misses", "unknown_outputs"])


if __name__ == "__main__":
    sys.exit(main())
