#!/usr/bin/env python3
# ==============================================================================
# topsearch.py  Macro's trim search against a static scan of its comparators
# ==============================================================================

import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harvest  # noqa: E402
import session  # noqa: E402
import top  # noqa: E402
from trim_table import need, samples  # noqa: E402

MID_CODE    = 16
SCAN_SUPPLY = session.VTRIM         # 0.9 V
SCAN_TEMP   = session.TEMP_TRIM     # 27 C
SERVO_GAIN  = 10.0                  # as benches/offset.py
SCAN_SPAN   = 2                     # harvest-mode codes each side of the found one

# The late segment is off in test mode, so the harvest-mode threshold sits
# later than the one that the search balances. The search keeps the highest
# code whose test-mode threshold is early, so its harvest-mode threshold h
# obeys h(code) <= shift < h(code + 1). Over the 60 searches of
# doc/data/trim_sweep.txt (extracted core) the shift had to lie between
# 0.70 and 1.02 mV; this range holds both ends with some margin.
LATE_SHIFT_MV = (0.6, 1.1)



# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------

def search_ends(late, code=MID_CODE, trial=MID_CODE):
    """Codes at which the RTL's search can end (rtl/hv_trimseq.sv).

    late[code] is the comparator's decision at that code in test mode:
    True for a late threshold (DEC high), False for an early one, None where
    the static decision is not firm, which is followed both ways. Each bit
    is tried set, cleared again on a late majority, and the next one set.
    """
    if not trial:
        return {code}
    outcomes = (True, False) if late[code] is None else (late[code],)
    ends = set()
    for outcome in outcomes:
        following = (code & ~trial if outcome else code) | (trial >> 1)
        ends |= search_ends(late, following, trial >> 1)
    return ends


def decisions(shares):
    """Decisions per code from DEC after its kit buffer, as shares of VOUT."""
    late = {}
    for code, share in shares.items():
        if share >= 1.0 - top.BAND:
            late[code] = True
        elif share <= top.BAND:
            late[code] = False
        else:
            late[code] = None
    return late


def shift_codes(thresholds, shift=LATE_SHIFT_MV):
    """Codes that the search can end at by the harvest-mode thresholds (mV).

    A code counts where some shift in the range puts its test-mode threshold
    early and the next code's late. Only codes whose neighbour was scanned
    are judged; code 0 needs no early side and code 31 no late one.
    """
    low, high = shift
    found = set()
    for code in sorted(thresholds):
        early = code == 0 or thresholds[code] <= high
        if code == 31:
            late = True
        elif code + 1 in thresholds:
            late = thresholds[code + 1] > low
        else:
            continue
        if early and late:
            found.add(code)
    return found


def span(codes):
    """A set of codes as 'N' or 'N to M', with gaps listed."""
    ordered = sorted(codes)
    if not ordered:
        return "none"
    if ordered == list(range(ordered[0], ordered[-1] + 1)):
        return str(ordered[0]) if len(ordered) == 1 else f"{ordered[0]} to {ordered[-1]}"
    return " ".join(str(code) for code in ordered)


# ------------------------------------------------------------------------------
# Static deck on the macro
# ------------------------------------------------------------------------------

def scan_deck(env, found):
    """Test-mode decisions at every code, then harvest-mode thresholds.

    TRIM, CLK and RST_N are held low, so the trim bus follows the straps and
    the flops are reset. In the first part TM is driven high onto the macro's
    own net (ngspice joins a deck node named xdut.tm with the flattened net),
    over its kit buffer, which sinks the source's current into VSS; the
    straps sweep both codes from 0 to 31 in one DC sweep. In the second part
    TM is driven low and each sense pin in turn is held on a servo, as in
    benches/offset.py, at the found code and SCAN_SPAN codes either side.
    """
    netlist_text = env.netlist.read_text(errors="replace")
    gates = {number: top.core_net(netlist_text, f"gn{number}") for number in (1, 2)}
    lines = ["", "* Straps: the swept code plus each comparator's own shift"]
    for number in (1, 2):
        for bit in range(4, -1, -1):
            weight = 2 ** bit
            code = f"(v(code) + v(shift{number}) + 0.5)"
            lines.append(f"Bstrap{number}_{bit} strap{number}_{bit} 0 V = v(vout) * "
                         f"(floor({code} / {weight}) - 2 * floor({code} / {2 * weight}))")
    straps = "\n".join(lines) + "\n"

    bench = f"""
* ------------------------------------------------------------------------------
* Tester: forced supply, logic pins low, TM and the sense pins driven
* ------------------------------------------------------------------------------

Vsupply sup 0 {SCAN_SUPPLY:g}
Rsupply sup vout 1
Vclk    clk 0 0
Vrst    rst_n 0 0
Vtrim   trim 0 0
Vcode   code 0 0
Vshift1 shift1 0 0
Vshift2 shift2 0 0
Vtestmode testmode 0 0
Btm     xdut.tm 0 V = v(testmode) * v(vout)
Vservo1 servo1 0 0
Vservo2 servo2 0 0
Bsense1 sense1_src 0 V = v(servo1) * {SERVO_GAIN:g} * (v({gates[1]}) - v(vout) / 2)
+ + (1 - v(servo1)) * v(sup)
Rsense1 sense1_src vp 1
Bsense2 sense2_src 0 V = v(servo2) * {SERVO_GAIN:g} * (v({gates[2]}) - v(vout) / 2)
+ + (1 - v(servo2)) * v(sup)
Rsense2 sense2_src vn 1
"""
    control = [".control", "set num_threads=1", f"option temp={SCAN_TEMP:g}",
               "alter vtestmode dc = 1", "dc vcode 0 31 1",
               "let tm = v(xdut.tm) / v(vout)",
               "let dec1 = v(xdut.dec1_buf) / v(vout)",
               "let dec2 = v(xdut.dec2_buf) / v(vout)",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "wrdata testmode.txt tm dec1 dec2",
               "alter vtestmode dc = 0"]
    expect = []
    for number in (1, 2):
        pin = "vp" if number == 1 else "vn"
        other = 3 - number
        control += [f"alter vservo{number} dc = 1", f"alter vservo{other} dc = 0",
                    f"alter vshift{other} dc = {found[other]}"]
        for code in scan_codes(found[number]):
            label = f"c{number}_code{code:02d}"
            control += [f"alter vshift{number} dc = {code}", "op",
                        f"let x = 1e3 * v({pin})",
                        f"let gate = v({gates[number]}) / v(vout)",
                        f"echo static_{label}_mv = $&x",
                        f"echo gate_{label} = $&gate"]
            expect += [f"static_{label}_mv", f"gate_{label}"]
    control += ["show m : delvto", ".endc", ".end"]
    deck = (top.deck_head(env, "Hosvane macro static scan") + top.dut() + straps + bench
            + "\n".join(control) + "\n")
    return deck, expect


def scan_codes(code):
    return range(max(code - SCAN_SPAN, 0), min(code + SCAN_SPAN, 31) + 1)


def read_testmode(path):
    """Shares of VOUT per code from the sweep's file: TM, DEC1 and DEC2 buffered."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise top.MeasureError(f"{path}: cannot read ({error})") from None
    if not lines or [field.lower() for field in lines[0][1:]] != ["tm", "dec1", "dec2"]:
        raise top.MeasureError(f"{path}: header is not the sweep, TM, DEC1 and DEC2")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise top.MeasureError(f"{path}:{number}: not a number") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise top.MeasureError(f"{path}:{number}: not four finite values")
        code = round(values[0])
        if abs(values[0] - code) > 1e-6:
            raise top.MeasureError(f"{path}:{number}: sweep value {values[0]} is not a code")
        rows[code] = values[1:]
    if sorted(rows) != list(range(32)):
        raise top.MeasureError(f"{path}: codes {sorted(rows)} are not 0 to 31")
    return rows


def scan(env, trimmed):
    """Test-mode shares of DEC per code and harvest-mode thresholds, per comparator."""
    found = {number: trimmed[f"code{number}"] for number in (1, 2)}
    deck, expect = scan_deck(env, found)
    values = session.run(env, "scan", deck, expect)
    log = (env.run_dir / "scan.log").read_text(errors="replace")
    seen = session.temperatures(log)
    if not seen or any(temp != SCAN_TEMP for temp in seen):
        raise top.MeasureError(f"scan: analyses at {seen} C, not all at {SCAN_TEMP:g} C")
    if not session.same_draws(trimmed["fingerprint"], session.fingerprint(log)):
        raise top.MeasureError("scan: mismatch draws differ from the trim run")

    rows = read_testmode(env.run_dir / "testmode.txt")
    if min(row[0] for row in rows.values()) < 1.0 - top.BAND:
        raise top.MeasureError("scan: TM is not high through the test-mode sweep")
    result = {}
    for number in (1, 2):
        thresholds = {}
        for code in scan_codes(found[number]):
            label = f"c{number}_code{code:02d}"
            if abs(values[f"gate_{label}"] - 0.5) > 0.01:
                raise top.MeasureError(f"scan: {label}: the gate sits at "
                                       f"{values[f'gate_{label}']:.3f} of VOUT, not at half")
            thresholds[code] = values[f"static_{label}_mv"]
        result[number] = {"shares": {code: row[number] for code, row in rows.items()},
                          "thresholds": thresholds}
    return result


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

def compare(found, shares, thresholds):
    """Expected codes by both methods, and whether the found code is among them."""
    by_test = search_ends(decisions(shares))
    by_shift = shift_codes(thresholds)
    return {"test": by_test, "shift": by_shift, "agree": found in by_test,
            "agree_shift": found in by_shift}


def run_sample(env):
    ip_peak = (env.ip or harvest.IP_DEFAULT) * env.ipscale
    iload = env.iload or harvest.ILOAD_DEFAULT
    trimmed = top.trim(env)
    top.print_figures({name: trimmed[name] for name in
                       ("code1", "code2", "search_clocks", "hold_edges", "iforce_ua")})
    top.print_figures(top.harvest_run(env, trimmed, ip_peak, iload))

    result = scan(env, trimmed)
    for number in (1, 2):
        found = trimmed[f"code{number}"]
        shares, thresholds = result[number]["shares"], result[number]["thresholds"]
        for code in range(32):
            print(f"dec{number}_code{code:02d} = {shares[code]:.4g}")
        for code, value in sorted(thresholds.items()):
            print(f"static{number}_code{code:02d}_mv = {value:.6g}")
        verdict = compare(found, shares, thresholds)
        print(f"found{number} = {found}")
        print(f"expected{number}_low = {min(verdict['test'])}")
        print(f"expected{number}_high = {max(verdict['test'])}")
        print(f"agree{number} = {int(verdict['agree'])}")
        print(f"agree{number}_shift = {int(verdict['agree_shift'])}")
        if not verdict["agree"]:
            print(f"topsearch: comparator {number} ended at {found}, the static scan expects "
                  f"{span(verdict['test'])}", file=sys.stderr)
    return 0


# ------------------------------------------------------------------------------
# Table of a recorded run
# ------------------------------------------------------------------------------



def table(folder, corners):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=False).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    print(f"# Generated by make top-search (benches/topsearch.py) at {commit}")
    print("# extracted macro hosvane, sequencer on its own transistors; search at 27 C, 0.9 V,")
    print("# 20 kHz; static scan of the same sample at 27 C, 0.9 V on the same netlist.")
    print("# expected: the RTL's search on the test-mode decision at each code (TM driven,")
    print("# DEC after its kit buffer); by shift: codes whose harvest-mode thresholds fit a")
    print(f"# late-segment shift of {LATE_SHIFT_MV[0]:g} to {LATE_SHIFT_MV[1]:g} mV. "
          "vout_v: the harvest at the corner.")
    print("corner   sample cmp found expected  by_shift  agree  harvest-mode threshold "
          "(code: mV)                  vout_v")
    misses, total = [], 0
    for corner in corners:
        for number, log in samples(folder, corner, "top_search"):
            where = f"{corner} sample {number}"
            values = session.figures(log.read_text(errors="replace"))
            vout = need(values, "vout_v", where)
            for comparator in (1, 2):
                found = int(need(values, f"found{comparator}", where))
                shares = {code: need(values, f"dec{comparator}_code{code:02d}", where)
                          for code in range(32)}
                thresholds = {int(name[len(f"static{comparator}_code"):-3]): value
                              for name, value in values.items()
                              if name.startswith(f"static{comparator}_code")
                              and name.endswith("_mv")}
                if not thresholds:
                    raise SystemExit(f"topsearch: {where}: no static scan of comparator "
                                     f"{comparator}")
                verdict = compare(found, shares, thresholds)
                if int(need(values, f"agree{comparator}", where)) != int(verdict["agree"]):
                    raise SystemExit(f"topsearch: {where}: agreement of comparator "
                                     f"{comparator} differs between the run and the table")
                total += 1
                if not verdict["agree"]:
                    misses.append(f"{where} comparator {comparator}: found {found}, "
                                  f"expected {span(verdict['test'])}")
                cells = " ".join(f"{code}:{value:+.2f}" for code, value in sorted(thresholds.items()))
                print(f"{corner:8s} {number:6d} {comparator:3d} {found:5d} "
                      f"{span(verdict['test']):9s} {span(verdict['shift']):9s} "
                      f"{'yes' if verdict['agree'] else 'NO':5s}  {cells:43s} {vout:.4f}")
    print()
    print(f"comparators searched: {total}; found code outside the expected: {len(misses)}")
    for miss in misses:
        print(f"miss: {miss}")


def main():
    parser = argparse.ArgumentParser(description="Macro's search against a static scan")
    parser.add_argument("--table", nargs="+", metavar=("RUN_FOLDER", "CORNER"),
                        help="print the table of a recorded run's folders")
    args = parser.parse_args()
    if args.table:
        if len(args.table) < 2:
            parser.error("--table needs the run folder and at least one corner")
        table(args.table[0], args.table[1:])
        return 0
    return run_sample(session.environment())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SimulationError, top.measure_harvest.WaveformError,
            top.MeasureError) as error:
        print(f"topsearch: error: {error}", file=sys.stderr)
        sys.exit(1)
