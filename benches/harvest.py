#!/usr/bin/env python3
# ==============================================================================
# harvest.py  Trim, then harvest from the transducer model
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure_harvest  # noqa: E402
import session  # noqa: E402

IP_DEFAULT    = 150e-6      # transducer peak current (A)
ILOAD_DEFAULT = 20e-6       # load (A)
COUT          = 1e-6        # output capacitor (F)
FREQUENCY     = 200.0       # transducer (Hz)

CP            = 100e-9      # transducer capacitance (F)
ICMP_GUESS    = 1e-6        # comparators, for the start level only (A)

T_RELEASE     = 0.5e-3      # tester relay opens
T_STOP        = 70e-3
WINDOW        = (10, 14)    # whole cycles measured, after 50 ms of settling
MAX_STEP      = 5e-6
SETTLED       = 0.05        # largest change of stored energy, share of the load's


# ------------------------------------------------------------------------------
# Circuit around the IP
# ------------------------------------------------------------------------------

def start_level(ip_peak, iload):
    """Steady VOUT from the charge balance, so that 50 ms settle the output."""
    level = (2 * ip_peak / math.pi - iload - ICMP_GUESS) / (4 * CP * FREQUENCY)
    return min(max(level, 0.5), 1.2)


def bench(ip_peak, iload):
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
Vforce  force 0 {start_level(ip_peak, iload):.4g}
Srelay  force vout relay_coil 0 hv_relay
Vcoil   relay_coil 0 pwl(0 1 {T_RELEASE:g} 1 {T_RELEASE + 1e-6:g} 0)
.model  hv_relay sw vt=0.5 vh=0.1 ron=20 roff=1e10
"""


def analysis(name="harvest", stop=T_STOP, probes="", measures=""):
    """Transient and the waveform file in measure_harvest's column order."""
    return f"""
save v(vp) v(vn) v(vout) i(vin) i(vddc){probes} v(xdut.xcore.gn1) v(xdut.xcore.gn2)
tran 2u {stop:g} 0 {MAX_STEP:g}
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

def run(env, trimmed, ip_peak, iload, name="harvest"):
    """Harvest with the trimmed codes; figures of the window in steady state."""
    session.measure(env, trimmed, name, bench(ip_peak, iload), analysis(name))
    data = measure_harvest.load_waveform(env.run_dir / f"{name}.txt")
    figures = measure_harvest.measure(data, iload, *WINDOW, COUT, FREQUENCY)

    # Efficiency holds only in steady state
    load_nj = 1e9 * iload * figures["vout_v"] * (WINDOW[1] - WINDOW[0]) / FREQUENCY
    if abs(figures["de_out_nj"]) > SETTLED * load_nj:
        raise session.SimulationError(
            f"{name}: the output is still settling: its stored energy changed by "
            f"{figures['de_out_nj']:.3g} nJ in the window, over {100 * SETTLED:g} % of the "
            f"load's {load_nj:.3g} nJ")
    return figures


def main():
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


if __name__ == "__main__":
    try:
        main()
    except (session.SimulationError, measure_harvest.WaveformError) as error:
        print(f"harvest: error: {error}", file=sys.stderr)
        sys.exit(1)
