#!/usr/bin/env python3
# ==============================================================================
# offset.py  Trim, then comparator offset over supply and temperature
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import session  # noqa: E402

MID_CODE      = 16
SUPPLIES      = (0.6, 0.9, 1.2)       # held code checked at each (V)
TEMPERATURES  = (0.0, 27.0, 70.0)     # one process each (C)
RAW_SUPPLY    = 0.9
RAW_TEMP      = 27.0

# Sense ramp: fast to the edge of the fine span, then 5 mV/ms through it,
# the slope of the real turn-off. The coarse ramps (190 mV/ms) and the holds
# were 0.5 and 0.3 ms; at 0.1 ms each the crossings moved by less than 1 uV
# (doc/design_notes.md, section 19).
SPAN_COARSE   = 25e-3
SPAN_FINE     = 6e-3
T_COARSE      = 0.1e-3
T_FINE        = 2.4e-3
T_HOLD        = 0.1e-3
T_SWING       = 50e-6
T_SETTLE      = 0.5e-3

# Largest time step: 20 us is 0.1 mV of the fine ramp. The gate's edge at
# the crossing is resolved by the solver's own error control, and the
# crossings read within 2 uV of those with 10 us steps.
MAX_STEP      = 20e-6


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Timeline:
    """Piecewise-linear supply and sense waveforms, with the measure windows."""

    def __init__(self):
        self.time = 0.0
        self.supply = [(0.0, SUPPLIES[0])]
        self.sense = {1: [(0.0, SUPPLIES[0])], 2: [(0.0, SUPPLIES[0])]}
        self.windows = []

    def _step(self, duration, supply, sense1, sense2):
        self.time += duration
        self.supply.append((self.time, supply))
        self.sense[1].append((self.time, sense1))
        self.sense[2].append((self.time, sense2))

    def level(self, supply):
        """Move the supply and both sense pins to a new level and settle."""
        self._step(T_SWING, supply, supply, supply)
        self._step(T_SETTLE, supply, supply, supply)

    def sweep(self, comparator, supply, label):
        """Rising then falling ramp on one sense pin, the other at the supply."""
        def move(duration, value):
            if comparator == 1:
                self._step(duration, supply, value, supply)
            else:
                self._step(duration, supply, supply, value)

        move(T_SWING, -SPAN_COARSE)
        move(T_HOLD, -SPAN_COARSE)
        start = self.time
        move(T_COARSE, -SPAN_FINE)
        move(T_FINE, SPAN_FINE)
        move(T_COARSE, SPAN_COARSE)
        self.windows.append((f"{label}_off", comparator, "fall", start, self.time, supply))
        move(T_HOLD, SPAN_COARSE)
        start = self.time
        move(T_COARSE, SPAN_FINE)
        move(T_FINE, -SPAN_FINE)
        move(T_COARSE, -SPAN_COARSE)
        self.windows.append((f"{label}_on", comparator, "rise", start, self.time, supply))
        move(T_HOLD, -SPAN_COARSE)
        move(T_SWING, supply)
        move(T_HOLD, supply)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def build(supplies, prefix):
    timeline = Timeline()
    for supply in supplies:
        tag = f"{prefix}v{round(supply * 100):03d}"
        timeline.level(supply)
        timeline.sweep(1, supply, f"c1{tag}")
        timeline.sweep(2, supply, f"c2{tag}")
    return timeline


def bench(timeline):
    return f"""
* ------------------------------------------------------------------------------
* Forced supply and sense ramps, each through 1 Ohm
* ------------------------------------------------------------------------------

Vsupply sup 0 {pwl(timeline.supply)}
Rsupply sup vout 1
Vsense1 sense1_src 0 {pwl(timeline.sense[1])}
Rsense1 sense1_src vp 1
Vsense2 sense2_src 0 {pwl(timeline.sense[2])}
Rsense2 sense2_src vn 1
Cout    vout 0 100n
"""


def analysis(timeline):
    lines = ["save v(vp) v(vn) v(vout) v(xdut.xcore.gn1) v(xdut.xcore.gn2)",
             f"tran 1u {timeline.time:.9g} 0 {MAX_STEP:g}"]
    for name, comparator, edge, start, end, supply in timeline.windows:
        pin = "vp" if comparator == 1 else "vn"
        gate = f"v(xdut.xcore.gn{comparator})"
        threshold = f"{supply / 2:.6g}"
        lines.append(f"meas tran t_{name} when {gate}={threshold} {edge}=1 td={start:.9g}")
        lines.append(f"meas tran v_{name} find v({pin}) when {gate}={threshold} {edge}=1 td={start:.9g}")
    return "\n".join(lines)


def offsets(values, timeline):
    """Offset of each (comparator, condition) in mV, mean of both ramps."""
    crossing = {}
    for name, _, _, start, end, _ in timeline.windows:
        time = values[f"t_{name}"]
        if not start <= time <= end:
            raise session.SimulationError(f"{name}: the gate crossed at {time:.6g} s, "
                                          f"outside its ramp ({start:.6g} to {end:.6g} s)")
        crossing[name] = values[f"v_{name}"]
    found = {}
    for name in crossing:
        if name.endswith("_off"):
            base = name[:-4]
            found[base] = 500.0 * (crossing[name] + crossing[base + "_on"])
    return found


def expect(timeline):
    return [f"{kind}_{name}" for name, *_ in timeline.windows for kind in ("t", "v")]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    env = session.environment()
    trimmed = session.trim(env)

    # Untrimmed at mid code, and the held code over supply and temperature.
    # Each is its own ngspice process on the trim's header and seed, so they
    # run side by side.
    raw_code = dict(trimmed, code1=MID_CODE, code2=MID_CODE)
    runs = [("offset_raw", raw_code, build((RAW_SUPPLY,), "raw"), RAW_TEMP)]
    runs += [(f"offset_t{round(temp):03d}", trimmed, build(SUPPLIES, f"t{round(temp):03d}"), temp)
             for temp in TEMPERATURES]

    def run(item):
        name, codes, timeline, temp = item
        values = session.measure(env, codes, name, bench(timeline), analysis(timeline),
                                 expect(timeline), temp=temp)
        return offsets(values, timeline)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(run, runs))
    raw = results[0]
    held = {}
    for result in results[1:]:
        held.update(result)

    worst = max(held.values(), key=abs)
    for name in ("code1", "code2"):
        print(f"{name} = {trimmed[name]}")
    print(f"itrim_ua = {trimmed['itrim_ua']:.6g}")
    print(f"raw1_mv = {raw['c1rawv090']:.6g}")
    print(f"raw2_mv = {raw['c2rawv090']:.6g}")
    print(f"held_min_mv = {min(held.values()):.6g}")
    print(f"held_max_mv = {max(held.values()):.6g}")
    print(f"trimmed_mv = {abs(worst):.6g}")


if __name__ == "__main__":
    try:
        main()
    except session.SimulationError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(1)
