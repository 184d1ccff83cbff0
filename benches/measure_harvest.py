#!/usr/bin/env python3
# ==============================================================================
# measure_harvest.py  Harvest figures from a rectifier waveform file
# ==============================================================================

import argparse
import math
import sys

import numpy as np

# Column order of the harvest deck's wrdata file. i_in flows into the VP pin and
# i_vddc into the comparators' supply pin. A first line of vector names is
# optional, and must then list exactly these names.
COLUMNS = ("time", "vp", "vn", "vout", "i_in", "i_vddc", "gn1", "gn2")
TIME, VP, VN, VOUT, I_IN, I_VDDC, GN1, GN2 = range(len(COLUMNS))


class WaveformError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load_waveform(path):
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _is_number(fields[0]):
            names = tuple(name.lower() for name in fields)
            if names != COLUMNS:
                raise WaveformError(
                    f"{path}:1: header {' '.join(fields)} is not {' '.join(COLUMNS)}")
            continue
        if len(fields) != len(COLUMNS):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where {len(COLUMNS)} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, TIME]) <= 0.0):
        bad = int(np.argmax(np.diff(data[:, TIME]) <= 0.0)) + 1
        raise WaveformError(f"{path}: time does not increase after point {bad}")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Window and integration
# ------------------------------------------------------------------------------

def cut_window(data, t_start, t_end):
    """Rows inside [t_start, t_end], with rows interpolated exactly at both edges."""
    time = data[:, TIME]
    if t_start < time[0] or t_end > time[-1]:
        raise WaveformError(
            f"window {t_start:.6g} s to {t_end:.6g} s is not covered by the file "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    edges = [np.array([np.interp(t, time, data[:, column]) for column in range(data.shape[1])])
             for t in (t_start, t_end)]
    inside = data[(time > t_start) & (time < t_end)]
    return np.vstack([edges[0], inside, edges[1]])


def split_at_zeros(time, values, signal):
    """Insert points where the linear interpolant of signal crosses zero.

    Returns the refined time, the other columns interpolated there, and the
    signal, which is set exactly to zero at the inserted points.
    """
    crossing = np.nonzero(signal[:-1] * signal[1:] < 0.0)[0]
    if crossing.size == 0:
        return time, values, signal
    fraction = signal[crossing] / (signal[crossing] - signal[crossing + 1])
    t_zero = time[crossing] + fraction * (time[crossing + 1] - time[crossing])
    v_zero = values[crossing] + fraction[:, None] * (values[crossing + 1] - values[crossing])
    order = np.argsort(np.concatenate([time, t_zero]), kind="stable")
    new_time = np.concatenate([time, t_zero])[order]
    new_values = np.vstack([values, v_zero])[order]
    new_signal = np.concatenate([signal, np.zeros(crossing.size)])[order]
    return new_time, new_values, new_signal


def trapezoid(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def rising_edges(time, gate, vout):
    """Times where the gate crosses vout / 2 upwards."""
    above = gate - 0.5 * vout
    index = np.nonzero((above[:-1] < 0.0) & (above[1:] >= 0.0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(data, iload, start_cycle, end_cycle, cout, frequency=200.0):
    if end_cycle <= start_cycle:
        raise WaveformError("the window must hold at least one whole cycle")
    period = 1.0 / frequency
    t_start, t_end = start_cycle * period, end_cycle * period
    window = cut_window(data, t_start, t_end)
    time = window[:, TIME]
    span = t_end - t_start
    cycles = end_cycle - start_cycle

    vdiff = window[:, VP] - window[:, VN]
    power = vdiff * window[:, I_IN]

    # Split where the input power changes sign, so forward and returned
    # parts are integrated separately without trapezoid errors at the swap.
    fine_time, fine_values, fine_power = split_at_zeros(time, window, power)
    forward = trapezoid(fine_time, np.maximum(fine_power, 0.0)) / span
    mid_power = 0.5 * (fine_power[1:] + fine_power[:-1])
    returning = mid_power < 0.0
    current = np.abs(fine_values[:, I_IN])
    charge = 0.5 * (current[1:] + current[:-1]) * np.diff(fine_time)
    q_forward = float(np.sum(charge[mid_power > 0.0]))
    q_reverse = float(np.sum(charge[returning]))

    vout_mean = trapezoid(time, window[:, VOUT]) / span
    icmp_mean = trapezoid(time, window[:, I_VDDC]) / span
    peak = max(float(np.max(vdiff)), float(np.max(-vdiff)))

    extra = 0
    for column in (GN1, GN2):
        edges = rising_edges(time, window[:, column], window[:, VOUT])
        per_cycle = np.bincount(
            np.minimum(((edges - t_start) / period).astype(int), cycles - 1),
            minlength=cycles)
        extra += int(np.sum(np.maximum(per_cycle - 1, 0)))

    if forward <= 0.0:
        raise WaveformError("no forward input power in the window")
    if peak <= 0.0:
        raise WaveformError("VP - VN is zero over the window")

    # Charge balance at VOUT. Whatever the bridge delivers and the load, the
    # comparators and the output capacitor do not take is drawn elsewhere
    # from VOUT (logic buffers, leakage).
    v_first, v_last = window[0, VOUT], window[-1, VOUT]
    q_stored = cout * (v_last - v_first)
    q_leak = q_forward - q_reverse - iload * span - icmp_mean * span - q_stored
    return {
        "eta_pct": 100.0 * iload * vout_mean / forward,
        "veff_pct": 100.0 * vout_mean / peak,
        "vout_v": vout_mean,
        "icmp_ua": 1e6 * icmp_mean,
        "extra_edges": extra,
        "qrev_nc": 1e9 * q_reverse / cycles,
        "de_out_nj": 1e9 * 0.5 * cout * (v_last ** 2 - v_first ** 2),
        "leak_ua": 1e6 * q_leak / span,
        "pin_uw": 1e6 * forward,
        "ifwd_ua": 1e6 * q_forward / span,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Harvest figures from a wrdata file.")
    parser.add_argument("waveform")
    parser.add_argument("--iload", type=float, required=True, help="load current in A")
    parser.add_argument("--start", type=int, required=True, help="first cycle of the window")
    parser.add_argument("--end", type=int, required=True, help="cycle that ends the window")
    parser.add_argument("--cout", type=float, required=True, help="output capacitor in F")
    parser.add_argument("--freq", type=float, default=200.0, help="transducer frequency in Hz")
    args = parser.parse_args(argv)

    try:
        if args.iload <= 0.0 or args.cout <= 0.0 or args.freq <= 0.0 or args.start < 0:
            raise WaveformError("load current, capacitor and frequency must be positive")
        data = load_waveform(args.waveform)
        figures = measure(data, args.iload, args.start, args.end, args.cout, args.freq)
    except WaveformError as error:
        print(f"measure_harvest: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
