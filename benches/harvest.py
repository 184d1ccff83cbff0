#!/usr/bin/env python3
# ==============================================================================
# harvest.py  Trim, then harvest from the transducer model
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure_harvest  # noqa: E402
import session  # noqa: E402

IP_DEFAULT    = 150e-6      # transducer peak current (A)
ILOAD_DEFAULT = 20e-6       # load (A)
COUT          = 1e-6        # output capacitor (F)
FREQUENCY     = 200.0       # transducer (Hz)

CP            = 100e-9      # transducer capacitance (F)

T_RELEASE     = 0.5e-3      # tester relay opens
SETTLED       = 0.05        # largest change of stored energy, share of the load's

# The run starts in the transducer's steady state: the source's current
# rises from zero, so the transducer capacitance starts charged to -VOUT
# (VN at VOUT, VP at ground) and VOUT to the level that the charge balance
# gives at the end of a conduction, less what the load and the comparators
# take until the relay opens. From there the output is settled within 0.3 mV
# after one cycle, where a start from an empty transducer first pumped it
# 60 mV high (doc/design_notes.md, section 20). Three cycles of settling,
# then a window of four; a run still settling there is made again from the
# level it approached (run()).
T_STOP        = 35e-3
WINDOW        = (3, 7)      # whole cycles measured
MAX_STEP      = 10e-6

# The comparators' current, for the start level only: per volt of VOUT at
# 0 C and 70 C from the harvests at ss_cold and ff_hot, interpolated in
# temperature (0.24 and 0.94 uA/V; tt reads 0.53)
ICMP_PER_VOLT = (0.24e-6, 0.94e-6)

# The former method, for make harvest-compare: an empty transducer, the
# output started at the plain charge balance with 1 uA of comparators,
# 50 ms of settling and a window of four cycles, 5 us steps
FORMER = {"t_stop": 70e-3, "window": (10, 14), "max_step": 5e-6}
FORMER_ICMP = 1e-6

# Largest per-cycle ratio taken for a restart's extrapolation
RESTART_RATIO_MAX = 0.95


# ------------------------------------------------------------------------------
# Circuit around the IP
# ------------------------------------------------------------------------------

def start_level(ip_peak, iload, temp=27.0):
    """VOUT at the relay's release in the steady state of the charge balance.

    Each half cycle the transducer capacitance swings by twice VOUT at the
    end of conduction, so 2 IP / pi = 4 CP f V + ILOAD + ICMP, with ICMP
    proportional to V; the load and the comparators then discharge the
    output until the relay opens.
    """
    share = min(max(temp / 70.0, 0.0), 1.0)
    per_volt = ICMP_PER_VOLT[0] + share * (ICMP_PER_VOLT[1] - ICMP_PER_VOLT[0])
    peak = (2 * ip_peak / math.pi - iload) / (4 * CP * FREQUENCY + per_volt)
    level = peak - (iload + per_volt * peak) * T_RELEASE / COUT
    return min(max(level, 0.5), 1.2)


def former_level(ip_peak, iload):
    """The former start level: the plain charge balance, 1 uA of comparators."""
    level = (2 * ip_peak / math.pi - iload - FORMER_ICMP) / (4 * CP * FREQUENCY)
    return min(max(level, 0.5), 1.2)


def bench(ip_peak, iload, temp=27.0, former=False, level=None):
    """The transducer, output and relay; level overrides the start level."""
    if level is None:
        level = former_level(ip_peak, iload) if former else start_level(ip_peak, iload, temp)
    start = "" if former else f"""
* Steady state at the start: the transducer charged to -VOUT
.ic v(vn)={level:.4g} v(vp)=0
"""
    return f"""
* ------------------------------------------------------------------------------
* Transducer, output and load
* ------------------------------------------------------------------------------

Iip     vn vp_t sin(0 {ip_peak:.6g} {FREQUENCY:g})
Cp      vp_t vn {CP:g}
Rp      vp_t vn 100Meg
Vin     vp_t vp 0

Cout    vout 0 {COUT:g}
Iload   vout 0 {iload:.6g}

* Tester relay, precharging the output and released at the start
Vforce  force 0 {level:.4g}
Srelay  force vout relay_coil 0 hv_relay
Vcoil   relay_coil 0 pwl(0 1 {T_RELEASE:g} 1 {T_RELEASE + 1e-6:g} 0)
.model  hv_relay sw vt=0.5 vh=0.1 ron=20 roff=1e10
{start}"""


def analysis(name="harvest", stop=T_STOP, probes="", measures="", max_step=MAX_STEP):
    """Transient and the waveform file in measure_harvest's column order."""
    return f"""
save v(vp) v(vn) v(vout) i(vin) i(vddc){probes} v(xdut.xcore.gn1) v(xdut.xcore.gn2)
tran 2u {stop:g} 0 {max_step:g}
{measures}
set wr_singlescale
set wr_vecnames
option numdgt=12
let vp     = v(vp)
let vn     = v(vn)
let vout   = v(vout)
let i_in   = i(vin)
let i_vddc = i(vddc)
let gn1    = v(xdut.xcore.gn1)
let gn2    = v(xdut.xcore.gn2)
wrdata {name}.txt vp vn vout i_in i_vddc gn1 gn2
"""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def settled(figures, iload, window):
    """Whether the output's stored energy moves by at most SETTLED of the
    load's energy in the window, and that energy in nJ."""
    load_nj = 1e9 * iload * figures["vout_v"] * (window[1] - window[0]) / FREQUENCY
    return abs(figures["de_out_nj"]) <= SETTLED * load_nj, load_nj


def restart_level(data):
    """Start level for a second run, from the end of the first.

    VOUT at the relay's phase (T_RELEASE into a cycle) in the last three
    whole cycles, extrapolated to the end of its geometric approach. The
    ratio of its last two changes is the approach's own; where the changes
    do not shrink in one direction, the output's time constant COUT/(4 CP f)
    stands in for it.
    """
    time, vout = data[:, measure_harvest.TIME], data[:, measure_harvest.VOUT]
    last = math.floor(time[-1] * FREQUENCY + 1e-9) - 1
    if last < 2:
        raise session.SimulationError("harvest: too short a run to restart from")
    levels = [float(numpy.interp(cycle / FREQUENCY + T_RELEASE, time, vout))
              for cycle in (last - 2, last - 1, last)]
    first, second = levels[1] - levels[0], levels[2] - levels[1]
    ratio = math.exp(-4 * CP / COUT)
    if first * second > 0 and abs(second) < abs(first):
        ratio = min(abs(second / first), RESTART_RATIO_MAX)
    return min(max(levels[2] + second * ratio / (1 - ratio), 0.5), 1.2)


def run(env, trimmed, ip_peak, iload, name="harvest", former=False, stop=T_STOP,
        window=WINDOW, max_step=MAX_STEP):
    """Harvest with the trimmed codes; figures of the window in steady state.

    Where the charge balance misses the steady state by so much that the
    window is still settling (a corner where the switches' drops count, or
    a fault), the run is made once more from the level that the first one
    approached; the figures are those of that second run.
    """
    level = None
    for attempt in (1, 2):
        label = name if attempt == 1 else f"{name}_restart"
        session.measure(env, trimmed, label, bench(ip_peak, iload, env.temp, former, level),
                        analysis(label, stop, max_step=max_step))
        data = measure_harvest.load_waveform(env.run_dir / f"{label}.txt")
        figures = measure_harvest.measure(data, iload, *window, COUT, FREQUENCY)
        steady, load_nj = settled(figures, iload, window)
        if steady or former:
            break
        level = restart_level(data)

    # Efficiency holds only in steady state
    if not steady:
        raise session.SimulationError(
            f"{label}: the output is still settling: its stored energy changed by "
            f"{figures['de_out_nj']:.3g} nJ in the window, over {100 * SETTLED:g} % of the "
            f"load's {load_nj:.3g} nJ")
    figures["starts"] = attempt
    figures["window_start"] = window[0]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Trim, then harvest")
    parser.add_argument("--compare", action="store_true",
                        help="also harvest with the former method, and a 70 ms reference")
    args = parser.parse_args()
    env = session.environment()
    ip_peak = (env.ip or IP_DEFAULT) * env.ipscale
    iload = env.iload or ILOAD_DEFAULT

    trimmed = session.trim(env)
    figures = run(env, trimmed, ip_peak, iload)

    for name in ("code1", "code2"):
        print(f"{name} = {trimmed[name]}")
    print(f"itrim_ua = {trimmed['itrim_ua']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")

    if args.compare:
        # The former method, and the new start run for 70 ms with 5 us steps
        # and read over cycles 10 to 14 as the reference of both
        others = {
            "former": run(env, trimmed, ip_peak, iload, "harvest_former", True,
                          FORMER["t_stop"], FORMER["window"], FORMER["max_step"]),
            "reference": run(env, trimmed, ip_peak, iload, "harvest_reference", False,
                             FORMER["t_stop"], FORMER["window"], FORMER["max_step"]),
        }
        for label, found in others.items():
            for name, value in found.items():
                print(f"{label}_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (session.SimulationError, measure_harvest.WaveformError) as error:
        print(f"harvest: error: {error}", file=sys.stderr)
        sys.exit(1)
