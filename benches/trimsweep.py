#!/usr/bin/env python3
# ==============================================================================
# trimsweep.py  The trim search under other clocks and time steps
# ==============================================================================
#
# Searches one mismatch sample with the chosen tester clock and largest time
# step, with half that clock, with a 100 ns step, and with the former 100 kHz
# clock, then reads the static offset at 27 C and 0.9 V for the found code
# and its neighbours and the held offset for the former code. No row uses it:
# make trim-sweep runs it over the offset row's samples and records it.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import offset  # noqa: E402
import session  # noqa: E402

CHOSEN = session.TrimTiming()
VARIANTS = (
    ("trim", CHOSEN),
    ("trim_fine", session.TrimTiming(clock=CHOSEN.clock, max_step=100e-9)),
    ("trim_half", session.TrimTiming(clock=2 * CHOSEN.clock, max_step=CHOSEN.max_step)),
    ("trim_100k", session.TrimTiming(clock=10e-6, max_step=100e-9)),
)


def main():
    env = session.environment()
    found = {}
    for name, timing in VARIANTS:
        found[name] = session.trim(env, timing, name)
        for number in (1, 2):
            print(f"{name}_code{number} = {found[name][f'code{number}']}")
    chosen = found["trim"]

    # Codes that moved with the clock or the step, against the chosen one
    moved = 0
    for name, _ in VARIANTS[1:3]:
        for number in (1, 2):
            if found[name][f"code{number}"] != chosen[f"code{number}"]:
                moved += 1
                print(f"moved: {name} code{number} {found[name][f'code{number}']} "
                      f"for {chosen[f'code{number}']}")
    print(f"codes_moved = {moved}")

    # Static offset at 27 C and 0.9 V for the found code and its neighbours
    scan = offset.code_scan(env, chosen)
    for number in (1, 2):
        code = chosen[f"code{number}"]
        best = min(scan[number], key=lambda item: abs(scan[number][item]))
        for trial in sorted(scan[number]):
            print(f"scan{number}_code{trial:02d}_mv = {scan[number][trial]:.6g}")
        print(f"scan{number}_best_is_found = {int(best == code)}")

    # Held offset over supply and temperature with the chosen and the former codes
    for name in ("trim", "trim_100k"):
        held = offset.held(env, found[name], f"held_{name}", chosen)
        print(f"{name}_trimmed_mv = {max(abs(value) for value in held.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except session.SimulationError as error:
        print(f"trimsweep: error: {error}", file=sys.stderr)
        sys.exit(1)
