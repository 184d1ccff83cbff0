#!/usr/bin/env python3
# ==============================================================================
# offset.py  Trim, then comparator offset over supply and temperature
# ==============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import session  # noqa: E402

MID_CODE      = 16
SUPPLIES      = (0.6, 0.9, 1.2)       # held code checked at each (V)
TEMPERATURES  = (0.0, 27.0, 70.0)     # held code checked at each (C)
RAW_SUPPLY    = 0.9
RAW_TEMP      = 27.0

# ------------------------------------------------------------------------------
# Static method (the sign-off's)
# ------------------------------------------------------------------------------

# The offset is a static threshold: the sense voltage at which the switch
# gate crosses half of VOUT, the other sense pin at VOUT. An operating point
# finds it with the sense pin driven by a servo on the gate, V = A (VG - VOUT/2):
# the gate then sits at VOUT/2 + V/A, which lies off the threshold by V/A
# over the comparator's gain of about 1000, under 2 uV for 25 mV of offset.
# A DC sweep found the same crossing within 0.2 uV but took 0.1 s a point,
# each point needing gmin steps; the servo's point takes 0.3 s in all.
# The sequencer cannot run in a DC analysis, so the IP is taken with its
# logic replaced by the multiplexer's state with TRIM low: T1 and T2 follow
# the straps, TM is low. Its devices and their order are those of the IP,
# so the mismatch draws are the trim's.
SERVO_GAIN    = 10.0

# ------------------------------------------------------------------------------
# Ramp method (the former one, kept for the comparison)
# ------------------------------------------------------------------------------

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
# Ramp stimulus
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
# Static method
# ------------------------------------------------------------------------------

def static_ip(run_dir):
    """hosvane_static, written into the run folder from spice/hosvane.spice.

    The A devices (logic bridges and the sequencer) and their models are
    left out, and the logic's outputs are driven as with TRIM low: T1 and
    T2 from the strap pins, TM, CODE and DONE low. Every other line is the
    IP's own, in its order.
    """
    source = (session.ROOT / "spice" / "hosvane.spice").read_text()
    lines = []
    skipping = False
    for line in source.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        skipping = word.startswith("a") or (word == ".model" and "hv_logic" in line)
        if skipping:
            continue
        if word == ".subckt" and line.split()[1].lower() == "hosvane":
            line = line.replace("hosvane", "hosvane_static", 1)
        if word == ".ends":
            drives = ["* Logic with TRIM low: the trim bus follows the straps"]
            for number in (1, 2):
                for bit in range(4, -1, -1):
                    drives.append(f"Elt{number}_{bit} l_t{number}_{bit} VSS "
                                  f"STRAP{number}_{bit} VSS 1")
            drives.append("Vltm l_tm VSS 0")
            for number in (1, 2):
                for bit in range(4, -1, -1):
                    drives.append(f"Vlcode{number}_{bit} l_code{number}_{bit} VSS 0")
            drives.append("Vldone l_done VSS 0")
            lines += drives
            line = ".ends hosvane_static"
        lines.append(line)
    if not any(line.lower().startswith(".subckt hosvane_static") for line in lines):
        raise session.SimulationError("spice/hosvane.spice holds no subcircuit hosvane")
    path = run_dir / "hosvane_static.spice"
    path.write_text("* hosvane_static.spice  written by benches/offset.py from spice/hosvane.spice\n"
                    + "\n".join(lines) + "\n")
    return path


def static_deck(env, points):
    """One process: the threshold at each point (comparator, supply, temp, codes, label).

    The strap pins are driven at VOUT or VSS from sources that each point
    sets, so that one process reads both codes' and every temperature's
    thresholds; the points come sorted by temperature.
    """
    dut = session.dut().replace(" done hosvane\n", " done hosvane_static\n")
    straps = ["", "* Straps at VOUT or VSS, each bit set by its source"]
    for number in (1, 2):
        for bit in range(4, -1, -1):
            straps.append(f"Vbit{number}_{bit} bit{number}_{bit} 0 0")
            straps.append(f"Bstrap{number}_{bit} strap{number}_{bit} 0 V = v(bit{number}_{bit}) * v(vout)")
    bench = f"""
* ------------------------------------------------------------------------------
* Forced supply, and each sense pin at the supply or on the servo, through 1 Ohm
* ------------------------------------------------------------------------------

Vsupply sup 0 {RAW_SUPPLY:g}
Rsupply sup vout 1
Vservo1 servo1 0 0
Vservo2 servo2 0 0
Bsense1 sense1_src 0 V = v(servo1) * {SERVO_GAIN:g} * (v(xdut.xcore.gn1) - v(vout) / 2)
+ + (1 - v(servo1)) * v(sup)
Rsense1 sense1_src vp 1
Bsense2 sense2_src 0 V = v(servo2) * {SERVO_GAIN:g} * (v(xdut.xcore.gn2) - v(vout) / 2)
+ + (1 - v(servo2)) * v(sup)
Rsense2 sense2_src vn 1
"""
    lines = [".control", "set num_threads=1"]
    expect = []
    temp, codes = None, None
    for comparator, supply, point_temp, point_codes, label in points:
        pin = "vp" if comparator == 1 else "vn"
        lines.append(f"* {label}: comparator {comparator} at {supply:g} V, {point_temp:g} C, "
                     f"codes {point_codes[0]} and {point_codes[1]}")
        if point_temp != temp:
            lines.append(f"option temp={point_temp:g}")
            temp = point_temp
        if point_codes != codes:
            for number, code in zip((1, 2), point_codes):
                lines += [f"alter vbit{number}_{bit} dc = {(code >> bit) & 1}" for bit in range(5)]
            codes = point_codes
        lines += [
            f"alter vsupply dc = {supply:g}",
            f"alter vservo1 dc = {int(comparator == 1)}",
            f"alter vservo2 dc = {int(comparator == 2)}",
            "op",
            f"let x = 1e3 * v({pin})",
            f"let gate = v(xdut.xcore.gn{comparator}) / v(vout)",
            f"echo static_{label} = $&x",
            f"echo gate_{label} = $&gate",
        ]
        expect += [f"static_{label}", f"gate_{label}"]
    lines += ["show m : delvto", ".endc", ".end"]
    deck = (session.deck_head(env, "Hosvane static offset")
            + f".include {static_ip(env.run_dir)}\n" + dut + "\n".join(straps) + "\n"
            + bench + "\n".join(lines) + "\n")
    return deck, expect


def static(env, trimmed, name, points):
    """Static thresholds in mV keyed by label, with the trim's mismatch draws."""
    points = sorted(points, key=lambda point: point[2])
    deck, expect = static_deck(env, points)
    values = session.run(env, name, deck, expect)
    log = (env.run_dir / f"{name}.log").read_text(errors="replace")
    seen = session.temperatures(log)
    wanted = [point[2] for point in points]
    if seen != wanted:
        raise session.SimulationError(f"{name}: analyses at {seen} C, not at {wanted} C")
    if not session.same_draws(trimmed["fingerprint"], session.fingerprint(log)):
        raise session.SimulationError(f"{name}: mismatch draws differ from the trim run")
    # The servo holds the gate within a few mV of half of VOUT; anywhere else
    # it did not find the threshold
    for *_, label in points:
        if abs(values[f"gate_{label}"] - 0.5) > 0.01:
            raise session.SimulationError(f"{name}: {label}: the gate sits at "
                                          f"{values[f'gate_{label}']:.3f} of VOUT, not at half")
    return {label: values[f"static_{label}"] for *_, label in points}


def held_points(codes, prefix=""):
    """Both comparators over supply and temperature at the held codes."""
    pair = (codes["code1"], codes["code2"])
    return [(comparator, supply, temp, pair,
             f"{prefix}c{comparator}t{round(temp):03d}v{round(supply * 100):03d}")
            for temp in TEMPERATURES for supply in SUPPLIES for comparator in (1, 2)]


def raw_points():
    """Both comparators at mid code, 27 C and 0.9 V."""
    return [(comparator, RAW_SUPPLY, RAW_TEMP, (MID_CODE, MID_CODE), f"c{comparator}rawv090")
            for comparator in (1, 2)]


def offsets_static(env, trimmed, name="offset"):
    """Untrimmed and held offsets in mV, one static process."""
    found = static(env, trimmed, name, raw_points() + held_points(trimmed))
    raw = {label: found.pop(label) for _, _, _, _, label in raw_points()}
    return raw, found


def held(env, codes, name, trimmed):
    """Held offsets in mV at other codes than the trimmed ones, same draws."""
    return static(env, trimmed, name, held_points(codes))


def code_scan(env, trimmed):
    """Offset at 27 C and 0.9 V for the found codes and their neighbours."""
    points = []
    for shift in (-1, 0, 1):
        pair = tuple(min(max(trimmed[f"code{number}"] + shift, 0), 31) for number in (1, 2))
        points += [(comparator, RAW_SUPPLY, RAW_TEMP, pair, f"c{comparator}s{shift + 1}")
                   for comparator in (1, 2)]
    values = static(env, trimmed, "scan", points)
    scan = {1: {}, 2: {}}
    for comparator, _, _, pair, label in points:
        scan[comparator][pair[comparator - 1]] = values[label]
    return scan


# ------------------------------------------------------------------------------
# Ramp decks side by side
# ------------------------------------------------------------------------------

def ramps(env, trimmed):
    """Raw and held offsets from the four ramp decks, side by side."""
    raw_code = dict(trimmed, code1=MID_CODE, code2=MID_CODE)
    runs = [("ramp_raw", raw_code, build((RAW_SUPPLY,), "raw"), RAW_TEMP)]
    runs += [(f"ramp_t{round(temp):03d}", trimmed, build(SUPPLIES, f"t{round(temp):03d}"), temp)
             for temp in TEMPERATURES]

    def run(item):
        name, codes, timeline, temp = item
        values = session.measure(env, codes, name, bench(timeline), analysis(timeline),
                                 expect(timeline), temp=temp)
        return offsets(values, timeline)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(run, runs))
    found = {}
    for result in results[1:]:
        found.update(result)
    return results[0], found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Trim, then the comparators' offsets")
    parser.add_argument("--compare", action="store_true",
                        help="also read the offsets with the former ramp decks")
    args = parser.parse_args()
    env = session.environment()
    trimmed = session.trim(env)
    untrimmed, kept = offsets_static(env, trimmed)

    worst = max(kept.values(), key=abs)
    for name in ("code1", "code2"):
        print(f"{name} = {trimmed[name]}")
    print(f"itrim_ua = {trimmed['itrim_ua']:.6g}")
    print(f"raw1_mv = {untrimmed['c1rawv090']:.6g}")
    print(f"raw2_mv = {untrimmed['c2rawv090']:.6g}")
    print(f"held_min_mv = {min(kept.values()):.6g}")
    print(f"held_max_mv = {max(kept.values()):.6g}")
    print(f"trimmed_mv = {abs(worst):.6g}")

    if args.compare:
        ramp_raw, ramp_held = ramps(env, trimmed)
        pairs = [(f"raw{number}", untrimmed[f"c{number}rawv090"], ramp_raw[f"c{number}rawv090"])
                 for number in (1, 2)]
        pairs += [(label, kept[label], ramp_held[label]) for label in sorted(kept)]
        for label, new, old in pairs:
            print(f"compare_{label}_static_mv = {new:.6g}")
            print(f"compare_{label}_ramp_mv = {old:.6g}")
        print(f"compare_worst_diff_uv = {1e3 * max(abs(new - old) for _, new, old in pairs):.6g}")
        print(f"ramp_trimmed_mv = {max(abs(value) for value in ramp_held.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except session.SimulationError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        sys.exit(1)
