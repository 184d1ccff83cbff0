#!/usr/bin/env python3
# ==============================================================================
# top.py  Drawn macro on transistors: trim search, then harvest
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import harvest  # noqa: E402
import measure_harvest  # noqa: E402
import session  # noqa: E402

# The macro is one self-contained netlist: hv_core, the kit buffers, the
# routed sequencer as kit cells and the TRIM pull-down, all supplied from VOUT.
# Its schematic names no d_cosim model and no spice/hosvane.spice.
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"

PIN_R  = 1e3                # tester pin source resistance (Ohm)
PIN_C  = 1e-12              # tester wiring on the pin (F)
EDGE   = 100e-9             # tester edges (s)
EDGE_POINTS = 20            # segments of an edge
EDGE_AFTER  = (5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9, 320e-9, 640e-9)
BAND   = 0.1                # logic low below, high above 1 - BAND of VOUT

# ------------------------------------------------------------------------------
# Trim process timing
# ------------------------------------------------------------------------------

# VOUT is forced to 0.9 V through the relay's 20 Ohm into the 1 uF output
# capacitor, a 20 us time constant, so the output's charging current is
# below 1 nA when the search starts. RST_N is low from the start, so every
# flop takes its reset value on the level while VOUT rises. The clock runs
# only for the search and the hold after it, so that the 400 us before it
# cost few time steps: one edge that starts the search, 25 that make it and
# five more with DONE high, through which CODE1, CODE2 and DONE must keep
# their levels.
T_RESET       = 380e-6              # RST_N released
T_TRIM        = 400e-6              # TRIM raised
T_FIRST_EDGE  = 405e-6              # first rising clock edge, mid-cycle
SEARCH_EDGES  = session.SEARCH_CLOCKS + 1
HOLD_EDGES    = 5                   # rising edges after DONE
HOLD_SETTLE   = 10e-6               # codes read this long after an edge
T_DONE_EDGE   = T_FIRST_EDGE + (SEARCH_EDGES - 1) * session.T_CLOCK
T_LAST_EDGE   = T_DONE_EDGE + HOLD_EDGES * session.T_CLOCK
TRIM_MAX_STEP = 2e-6

# The transient ends on the last hold edge's high phase: its falling edge
# would cost some 150 time steps and could show nothing that the hold check
# reads.
T_TRIM_STOP   = T_LAST_EDGE + EDGE + HOLD_SETTLE

# The macro's harvest starts in steady state as the core's (benches/harvest.py)
# and is read over cycles 2 to 4 of a 20 ms run: its row is the mean VOUT,
# which the core's harvests read within 0.9 mV of a 70 ms reference there
# (doc/design_notes.md, section 20)
HARVEST_STOP   = 20e-3
HARVEST_WINDOW = (2, 4)

# ------------------------------------------------------------------------------
# Recorded runs: start-up with the logic pins open, strap check
# ------------------------------------------------------------------------------

STARTUP_IP      = 150e-6
STARTUP_ILOAD   = 2e-6
STARTUP_STRAP   = 16            # code 10000 on both straps
STARTUP_LEVEL   = 0.8           # time to this VOUT (V)
STARTUP_STOP    = 120e-3

# TRIM and TM must stay under a tenth of VOUT. Near the start that tenth is
# a few mV, less than an open pin floats to while no gate of the macro can
# switch, so the limit never falls under a tenth of STARTUP_FLOOR (10 mV).
# Every time point is still checked: a pin that passes 10 mV while VOUT is
# low fails at once, and one that stays up fails against a tenth of VOUT as
# VOUT grows.
STARTUP_SHARE   = 0.1
STARTUP_FLOOR   = 0.1           # VOUT under which the limit is held (V)

# At ss, 0 C and 0.6 V the kit's cells work deep below threshold: a strap
# took 0.9 ms on the schematic and 1.9 ms on the extracted macro to reach the
# core through the sequencer's input buffer, multiplexer, output delay buffer
# and the kit buffer. Each pattern is held 5 ms and read over its last 100 us.
STRAP_SUPPLY   = 0.6            # VOUT held (V)
STRAP_PATTERNS = ((0b10101, 0b01010), (0b01010, 0b10101))
T_STRAP_RESET  = 20e-6          # RST_N released
T_STRAP_SWITCH = 5e-3           # straps move to the second pattern
T_STRAP_READS  = (5e-3, 10e-3)
STRAP_HOLD     = 100e-6         # each read covers the last 100 us before it
T_STRAP_STOP   = 10e-3
STRAP_MAX_STEP = 10e-6

FIELD_PINS = ("CLK", "RST_N", "TRIM")

TRIM_BUS = tuple([f"t{number}_{bit}" for number in (1, 2) for bit in range(4, -1, -1)]
                 + ["tm"])
PIN_COLUMNS = ("clk", "rst_n", "trim")


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

def subckt_names(text):
    """Subcircuits that a netlist defines and those that its X lines call."""
    joined = re.sub(r"\n\+", " ", text)
    defined, called = set(), set()
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1:
            defined.add(fields[1].lower())
        elif fields[0][0] in "xX":
            plain = [field for field in fields[1:] if "=" not in field]
            if plain:
                called.add(plain[-1].lower())
    return defined, called


def kit_cells_needed(netlist_text, kit_text=None):
    """True when the netlist calls kit cells that it does not define.

    The kit's file then follows the netlist. Every called kit cell must be
    defined by one of the two, and the netlist must define hosvane.
    """
    defined, called = subckt_names(netlist_text)
    if "hosvane" not in defined:
        raise MeasureError("the netlist defines no subcircuit hosvane")
    missing = {name for name in called - defined if name.startswith(KIT_CELL_PREFIX)}
    if not missing:
        return False
    if kit_text is not None:
        kit_defined, _ = subckt_names(kit_text)
        absent = sorted(missing - kit_defined)
        if absent:
            raise MeasureError("kit cells defined nowhere: " + " ".join(absent[:5]))
    return True


def hierarchical(netlist_text):
    """True on the schematic, where hv_core is a subcircuit of its own."""
    defined, _ = subckt_names(netlist_text)
    return "hv_core" in defined


def core_net(netlist_text, net):
    """Probe name of an hv_core net: xdut.xcore.NET, or flat xdut.xcore_NET."""
    return f"xdut.xcore.{net}" if hierarchical(netlist_text) else f"xdut.xcore_{net}"


def length_um(fields):
    """Channel length of a device line in um, or None."""
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == "l":
            try:
                return float(value)
            except ValueError:
                return None
    return None


def unpulled_pins(netlist_text):
    """Logic pins of hosvane without a pull-down in the netlist.

    A pull-down is a long nfet (L of 1 um or more) from the pin to VSS with
    its gate on VOUT, as drawn in the schematic and as Magic extracts it,
    with drain and source either way round.
    """
    joined = re.sub(r"\n\+", " ", netlist_text)
    pulled, inside = set(), False
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "hosvane"
            continue
        if word.startswith(".ends"):
            inside = False
            continue
        if not inside or word[0] != "x" or len(fields) < 6:
            continue
        drain, gate, source, _, model = [field.upper() for field in fields[1:6]]
        length = length_um(fields[6:])
        if "NFET" in model and gate == "VOUT" and length is not None and length >= 1.0:
            if drain == "VSS":
                pulled.add(source)
            elif source == "VSS":
                pulled.add(drain)
    return [pin for pin in FIELD_PINS if pin not in pulled]


def open_pins(env):
    """Deck comment for the logic pins left open; raises where a pull is missing."""
    missing = unpulled_pins(env.netlist.read_text(errors="replace"))
    if missing:
        raise MeasureError("no pull-down on " + ", ".join(missing) + " in the netlist, "
                           "and the field decks leave these pins open")
    return ("\n* CLK, RST_N and TRIM open: the macro's own pull-downs hold them low, so\n"
            "* the sequencer stays in reset and the trim bus follows the straps\n")


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def deck_head(env, title, defaults=None):
    """Title, defaults, signoff header and netlist, the kit cells if needed, KLU."""
    netlist_text = env.netlist.read_text(errors="replace")
    lines = [title, ""]
    if defaults:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in defaults.items()))
    lines += [f".include {env.header}", f".include {env.netlist}"]
    if kit_cells_needed(netlist_text):
        kit_text = session.KIT_CELLS.read_text(errors="replace")
        kit_cells_needed(netlist_text, kit_text)
        lines.append(f".include {session.KIT_CELLS}")
    # KLU solves the macro's matrix in half the time of Sparse 1.3 (39 s
    # against 80 s for 2 ms of harvest on the schematic at tt). The trim gave
    # the same figures with both, and the 70 ms harvest a mean VOUT 0.7 mV
    # apart, from a different operating point of the idle transducer.
    lines.append(".option klu")
    return "\n".join(lines) + "\n"


def dut():
    return """
* ------------------------------------------------------------------------------
* Hosvane, the drawn macro, supplied from VOUT only
* ------------------------------------------------------------------------------

Xdut   vp vn vout 0 clk rst_n trim
+      strap1_4 strap1_3 strap1_2 strap1_1 strap1_0
+      strap2_4 strap2_3 strap2_2 strap2_1 strap2_0
+      code1_4 code1_3 code1_2 code1_1 code1_0
+      code2_4 code2_3 code2_2 code2_1 code2_0 done hosvane
"""


def pwl(points, per_line=8):
    """A PWL source's argument, continued over lines of a few points each."""
    pairs = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pin(name, node, points):
    """Tester pin: a PWL drive through its source resistance into the wiring."""
    return (f"V{name} {node}_drive 0 {pwl(points)}\n"
            f"R{name} {node}_drive {node} {PIN_R:g}\n"
            f"C{name} {node} 0 {PIN_C:g}\n")


def edge(at, level_from, level_to):
    """PWL points of one 100 ns edge, with time points through it and after.

    Each PWL point is a breakpoint of the transient. With the edge in one
    segment, ngspice stepped over it coarsely and the kit's flops took their
    input on both clock edges: a kit toggle flop toggled twice a period, and
    the macro's search went wrong. With a breakpoint every 5 ns through the
    edge and a few after it, the toggle flop switched on the rising edge alone,
    as in a run with a 10 ns maximum step, and the macro's search found the
    codes that the RTL finds at tt.
    """
    points = [(at + EDGE * k / EDGE_POINTS, level_from + (level_to - level_from) * k / EDGE_POINTS)
              for k in range(EDGE_POINTS + 1)]
    return points + [(at + EDGE + after, level_to) for after in EDGE_AFTER]


def step(level_from, level_to, at):
    """A pin that moves once, at a time."""
    return [(0.0, level_from)] + edge(at, level_from, level_to)


def clock_points(level, first_edge, edges, period):
    """A clock that is low except for a number of pulses."""
    points = [(0.0, 0.0)]
    for number in range(edges):
        rise = first_edge + number * period
        points += edge(rise, 0.0, level) + edge(rise + period / 2, level, 0.0)
    return points


def save_table(name, columns):
    """Control lines that write columns (name, expression) with a header line."""
    lets = "\n".join(f"let {column} = {expression}" for column, expression in columns)
    return f"""set wr_singlescale
set wr_vecnames
option numdgt=12
{lets}
wrdata {name}.txt {" ".join(column for column, _ in columns)}
"""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Table:
    names: tuple
    data: np.ndarray

    def __getitem__(self, name):
        return self.data[:, self.names.index(name)]


def load_table(path, names):
    """A wrdata file whose header line is time and then exactly these names."""
    names = ("time",) + tuple(names)
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = tuple(field.lower() for field in lines[0].split())
    if header != names:
        raise MeasureError(f"{path}:1: header {' '.join(header)} is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise MeasureError(f"{path}: time does not increase")
    return Table(names, data)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def rising_edges(table, name):
    """Times where a signal crosses half of VOUT upwards."""
    return measure_harvest.rising_edges(table["time"], table[name], table["vout"])


def level_at(table, name, at):
    if not table["time"][0] <= at <= table["time"][-1]:
        raise MeasureError(f"{name} is read at {at:g} s, outside the run")
    return float(np.interp(at, table["time"], table[name]))


def search_clocks(table, period):
    """Clock edges of the search, and its first edge and DONE's rise.

    The search starts on the first rising clock edge with TRIM high and is
    made of the edges after it up to the one that raises DONE. DONE must be
    low when TRIM rises, rise within half a period of a rising clock edge and
    stay high to the end.
    """
    trim_up = rising_edges(table, "trim")
    if trim_up.size == 0:
        raise MeasureError("TRIM never rises")
    t_trim = trim_up[0]
    if level_at(table, "done", t_trim) > 0.5 * level_at(table, "vout", t_trim):
        raise MeasureError("DONE is high before the search")
    done_up = rising_edges(table, "done")
    done_up = done_up[done_up > t_trim]
    if done_up.size == 0:
        raise MeasureError("DONE never rises after TRIM")
    t_done = done_up[0]
    clock = rising_edges(table, "clk")
    search = clock[(clock > t_trim) & (clock <= t_done)]
    if search.size == 0:
        raise MeasureError("DONE rises before any clock edge")
    if t_done - search[-1] > period / 2:
        raise MeasureError(
            f"DONE rises {1e6 * (t_done - search[-1]):.3g} us after the last rising clock "
            "edge, not on it")
    if table["done"][-1] < 0.5 * table["vout"][-1]:
        raise MeasureError("DONE falls again before the end")
    return search.size - 1, float(search[0]), float(t_done)


def hold_check(table, t_done):
    """Codes after DONE, and how many rising clock edges they held through.

    From HOLD_SETTLE after DONE rose to the end of the run, every bit of
    CODE1 and CODE2 must stay in the low or high tenth of VOUT at the level
    that it has at the start, and DONE in the high one; the clock must rise
    HOLD_EDGES times or more in that span, the last one at least HOLD_SETTLE
    before the end. A code at 0 or 31, where a reversed trim bus ends, fails.
    """
    t_from, t_end = t_done + HOLD_SETTLE, float(table["time"][-1])
    clock = rising_edges(table, "clk")
    held = clock[(clock > t_done) & (clock <= t_end - HOLD_SETTLE)]
    if held.size < HOLD_EDGES:
        raise MeasureError(f"the clock rises {held.size} times after DONE within the run, "
                           f"not {HOLD_EDGES}")

    codes = {number: read_code(table, f"code{number}", t_from) for number in (1, 2)}
    expected = {f"code{number}_{bit}": (code >> bit) & 1
                for number, code in codes.items() for bit in range(5)}
    expected["done"] = 1
    moved = bus_faults(table, expected, t_from, t_end)
    if moved:
        names = [re.sub(r"code(\d)_(\d)", r"CODE\1[\2]", name).upper() for name in moved]
        raise MeasureError(f"{' '.join(names)} leave their level after DONE, within "
                           f"{held.size} rising clock edges")
    for number, code in codes.items():
        if code in (0, 31):
            raise MeasureError(f"CODE{number} ends at {code}, a rail of the trim range, "
                               "where a search with a reversed trim bus ends")
    return codes[1], codes[2], int(held.size)


def read_code(table, prefix, at):
    """Five bits PREFIX_4 to PREFIX_0 at a time, each near VSS or VOUT."""
    vout = level_at(table, "vout", at)
    if vout <= 0.0:
        raise MeasureError(f"VOUT is {vout:g} V where {prefix} is read")
    levels = {}
    for bit in range(5):
        level = level_at(table, f"{prefix}_{bit}", at)
        if BAND < level / vout < 1.0 - BAND:
            raise MeasureError(f"{prefix}[{bit}] sits at {level / vout:.2f} of VOUT")
        levels[bit] = level
    return session.decode(levels, vout / 2)


def window_mean(table, name, t_start, t_end):
    """Time average of a column over [t_start, t_end], trapezoids."""
    if t_end <= t_start:
        raise MeasureError("the averaging window is empty")
    try:
        window = measure_harvest.cut_window(table.data, t_start, t_end)
    except measure_harvest.WaveformError as error:
        raise MeasureError(str(error)) from None
    column = table.names.index(name)
    return measure_harvest.trapezoid(window[:, 0], window[:, column]) / (t_end - t_start)


def bus_faults(table, expected, t_start, t_end):
    """Nets that leave their expected level (0 low, 1 high) within a window.

    A net passes when every point of the window, edges included, lies in the
    low or high tenth of VOUT at that point.
    """
    try:
        window = measure_harvest.cut_window(table.data, t_start, t_end)
    except measure_harvest.WaveformError as error:
        raise MeasureError(str(error)) from None
    vout = window[:, table.names.index("vout")]
    if np.any(vout <= 0.0):
        raise MeasureError("VOUT is not positive in the window")
    faults = []
    for name, high in expected.items():
        share = window[:, table.names.index(name)] / vout
        ok = share >= 1.0 - BAND if high else share <= BAND
        if not np.all(ok):
            faults.append(name)
    return faults


def bus_expected(code1, code2):
    """Expected levels of the core's trim inputs with TRIM low."""
    expected = {}
    for number, code in ((1, code1), (2, code2)):
        if not 0 <= code <= 31:
            raise MeasureError(f"code {code} is not 0 to 31")
        for bit in range(4, -1, -1):
            expected[f"t{number}_{bit}"] = (code >> bit) & 1
    expected["tm"] = 0
    return expected


def first_crossing(table, name, level):
    """First time a column rises through a level; None if it never does."""
    values = table[name] - level
    index = np.nonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))[0]
    if index.size == 0:
        return None
    i = index[0]
    t0, t1 = table["time"][i], table["time"][i + 1]
    return float(t0 - values[i] * (t1 - t0) / (values[i + 1] - values[i]))


def check_settled(figures, iload):
    """The output's stored energy moves by at most harvest.SETTLED of the load's."""
    steady, load_nj = harvest.settled(figures, iload, HARVEST_WINDOW)
    if not steady:
        raise MeasureError(
            f"the output is still settling: its stored energy changed by "
            f"{figures['de_out_nj']:.3g} nJ in the window, over {100 * harvest.SETTLED:g} % "
            f"of the load's {load_nj:.3g} nJ")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_temperature(env, name, temp):
    log = (env.run_dir / f"{name}.log").read_text(errors="replace")
    found = session.temperatures(log)
    if found != [temp]:
        raise MeasureError(f"{name}: analyses at {found} C, not {temp:g} C")
    return log


def code_columns():
    return [(f"code{number}_{bit}", f"v(code{number}_{bit})")
            for number in (1, 2) for bit in range(4, -1, -1)]


def trim_deck(env):
    vtrim = session.VTRIM
    clock = clock_points(vtrim, T_FIRST_EDGE, SEARCH_EDGES + HOLD_EDGES, session.T_CLOCK)
    columns = [("clk", "v(clk)"), ("trim", "v(trim)"), ("rst_n", "v(rst_n)"),
               ("done", "v(done)"), ("vout", "v(vout)"), ("iforce", "-i(vforce)"),
               ("itrim", "-i(vtrim)")] + code_columns()
    saves = " ".join(expression for _, expression in columns if expression[0] != "-")
    return (deck_head(env, "Hosvane macro trim process", {"strap1": 16, "strap2": 16})
            + dut() + session.straps() + f"""
* ------------------------------------------------------------------------------
* Tester: VOUT forced through the relay, transducer idle
* ------------------------------------------------------------------------------

Vforce  force 0 pwl(0 0 {session.TRIM_RAMP:g} {vtrim:g})
Srelay  force vout relay_coil 0 hv_relay
Vcoil   relay_coil 0 1
.model  hv_relay sw vt=0.5 vh=0.1 ron=20 roff=1e10
Cout    vout 0 {harvest.COUT:g}
Cp      vp vn {harvest.CP:g}
Rp      vp vn 100Meg

* Pins: RST_N low from the start, TRIM raised, then the search's clock
""" + pin("rst", "rst_n", step(0.0, vtrim, T_RESET))
              + pin("trim", "trim", step(0.0, vtrim, T_TRIM))
              + pin("clk", "clk", clock) + f"""
.control
set num_threads=1
option temp={session.TEMP_TRIM:g}
save {saves} i(vforce) i(vtrim)
tran 1u {T_TRIM_STOP:g} 0 {TRIM_MAX_STEP:g}
{save_table("trim", columns)}
show m : delvto
.endc
.end
""")


def trim(env):
    """Search both codes at 27 C with VOUT forced to 0.9 V; figures and codes."""
    session.run(env, "trim", trim_deck(env))
    log = check_temperature(env, "trim", session.TEMP_TRIM)
    columns = ["clk", "trim", "rst_n", "done", "vout", "iforce", "itrim"]
    columns += [name for name, _ in code_columns()]
    table = load_table(env.run_dir / "trim.txt", columns)

    clocks, t_start, t_done = search_clocks(table, session.T_CLOCK)
    if clocks != session.SEARCH_CLOCKS:
        raise MeasureError(f"the search took {clocks} clocks, not {session.SEARCH_CLOCKS}")
    code1, code2, hold_edges = hold_check(table, t_done)
    return {
        "code1": code1,
        "code2": code2,
        "done_v": level_at(table, "done", t_done + HOLD_SETTLE),
        "search_clocks": clocks,
        "hold_edges": hold_edges,
        "itrim_pin_ua": 1e6 * window_mean(table, "itrim", t_start, t_done),
        "iforce_ua": 1e6 * window_mean(table, "iforce", t_start, t_done),
        "fingerprint": session.fingerprint(log),
    }


def harvest_deck(env, trimmed, ip_peak, iload):
    """The field after the trim: the straps at the codes found, no tester.

    Only the codes pass from the trim run, whose end leaves RST_N and CLK
    high from the tester. Once the tester is gone the pull-downs take them
    low, which resets the flops, and the run starts from that state's
    operating point.
    """
    defaults = {"strap1": trimmed["code1"], "strap2": trimmed["code2"]}
    netlist_text = env.netlist.read_text(errors="replace")
    gn1, gn2 = core_net(netlist_text, "gn1"), core_net(netlist_text, "gn2")
    wave = [("vp", "v(vp)"), ("vn", "v(vn)"), ("vout", "v(vout)"), ("i_in", "i(vin)"),
            ("gn1", f"v({gn1})"), ("gn2", f"v({gn2})")]
    bus = ([("vout", "v(vout)")] + [(name, f"v(xdut.{name})") for name in TRIM_BUS]
           + [(name, f"v({name})") for name in PIN_COLUMNS])
    saves = " ".join(dict(wave + bus).values())
    return (deck_head(env, "Hosvane macro harvest", defaults) + dut() + session.straps()
            + open_pins(env) + harvest.bench(ip_peak, iload, env.temp) + f"""
.control
set num_threads=1
option temp={env.temp:g}
save {saves}
tran 2u {HARVEST_STOP:g} 0 {harvest.MAX_STEP:g}
{save_table("harvest", wave)}
{save_table("harvest_bus", bus)}
show m : delvto
.endc
.end
""")


def harvest_run(env, trimmed, ip_peak, iload):
    """Harvest with the straps at the codes found; figures of the window."""
    session.run(env, "harvest", harvest_deck(env, trimmed, ip_peak, iload))
    log = check_temperature(env, "harvest", env.temp)
    if not session.same_draws(trimmed["fingerprint"], session.fingerprint(log)):
        raise MeasureError("harvest: mismatch draws differ from the trim run")
    return harvest_figures(env.run_dir / "harvest.txt", env.run_dir / "harvest_bus.txt",
                           trimmed, iload)


def harvest_figures(wave_path, bus_path, trimmed, iload):
    """measure_harvest's figures on the macro, and the trim bus at the straps.

    The comparators draw from VOUT inside the macro, which has no pin to
    measure them apart. Their column is zero, so icmp_ua is not reported,
    and measure_harvest's remainder leak_ua holds everything the macro takes
    from VOUT (comparators, sequencer, buffers, leakage) as imacro_ua.
    """
    table = load_table(wave_path, ("vp", "vn", "vout", "i_in", "gn1", "gn2"))
    data = np.insert(table.data, measure_harvest.I_VDDC, 0.0, axis=1)
    start, end = HARVEST_WINDOW
    figures = measure_harvest.measure(data, iload, start, end, harvest.COUT, harvest.FREQUENCY)
    check_settled(figures, iload)

    bus = load_table(bus_path, ("vout",) + TRIM_BUS + PIN_COLUMNS)
    expected = bus_expected(trimmed["code1"], trimmed["code2"])
    faults = bus_faults(bus, expected, start / harvest.FREQUENCY, end / harvest.FREQUENCY)
    if faults:
        raise MeasureError("harvest: trim inputs off the straps: " + " ".join(faults))
    faults = bus_faults(bus, dict.fromkeys(PIN_COLUMNS, 0), start / harvest.FREQUENCY,
                        end / harvest.FREQUENCY)
    if faults:
        raise MeasureError("harvest: open pins not held low: " + " ".join(faults).upper())

    report = {name: figures[name] for name in
              ("vout_v", "eta_pct", "veff_pct", "extra_edges", "qrev_nc", "de_out_nj",
               "pin_uw", "ifwd_ua")}
    report["imacro_ua"] = figures["leak_ua"]
    return report


# ------------------------------------------------------------------------------
# Recorded run: start-up with the logic pins open
# ------------------------------------------------------------------------------

STARTUP_COLUMNS = ("vout", "trim", "tm", "rst_n", "clk")


def startup_deck(env):
    ip_peak = STARTUP_IP * env.ipscale
    columns = [("vout", "v(vout)"), ("trim", "v(trim)"), ("tm", "v(xdut.tm)"),
               ("rst_n", "v(rst_n)"), ("clk", "v(clk)")]
    saves = " ".join(expression for _, expression in columns)
    return (deck_head(env, "Hosvane macro start-up, logic pins open",
                      {"strap1": STARTUP_STRAP, "strap2": STARTUP_STRAP})
            + dut() + session.straps() + open_pins(env) + f"""
* ------------------------------------------------------------------------------
* Field: transducer, output and light load; no tester
* ------------------------------------------------------------------------------

Iip     vn vp_t sin(0 {ip_peak:.6g} {harvest.FREQUENCY:g})
Cp      vp_t vn {harvest.CP:g}
Rp      vp_t vn 100Meg
Vin     vp_t vp 0
Cout    vout 0 {harvest.COUT:g}
Iload   vout 0 {STARTUP_ILOAD:g}

.ic v(vout)=0
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1u

.control
set num_threads=1
option temp={env.temp:g}
save {saves}
stop when v(vout) > {STARTUP_LEVEL + 0.01:g}
tran 5u {STARTUP_STOP:g} 0 10u uic
{save_table("startup", columns)}
.endc
.end
""")


def startup(env):
    session.run(env, "startup", startup_deck(env))
    check_temperature(env, "startup", env.temp)
    table = load_table(env.run_dir / "startup.txt", STARTUP_COLUMNS)
    return startup_figures(table), startup_faults(table)


def startup_figures(table):
    t_level = first_crossing(table, "vout", STARTUP_LEVEL)
    if t_level is None:
        raise MeasureError(f"VOUT never reaches {STARTUP_LEVEL:g} V in "
                           f"{1e3 * table['time'][-1]:.3g} ms")
    figures = {"t08_ms": 1e3 * t_level, "trim_v": level_at(table, "trim", t_level)}
    for name in ("trim", "tm", "rst_n", "clk"):
        figures[f"{name}_max_v"] = float(np.max(table[name]))
    return figures


def startup_faults(table):
    """TRIM and TM where they pass a tenth of VOUT, or of STARTUP_FLOOR below it."""
    limit = STARTUP_SHARE * np.maximum(table["vout"], STARTUP_FLOOR)
    faults = []
    for name in ("trim", "tm"):
        over = np.nonzero(table[name] > limit)[0]
        if over.size:
            at = over[0]
            faults.append(f"{name.upper()} at {1e3 * table['time'][at]:.4g} ms is "
                          f"{1e3 * table[name][at]:.3g} mV with VOUT at "
                          f"{1e3 * table['vout'][at]:.3g} mV, over {1e3 * limit[at]:.3g} mV")
    return faults


# ------------------------------------------------------------------------------
# Recorded run: straps reach the core with TRIM low
# ------------------------------------------------------------------------------

def strap_sources():
    """Straps at VOUT or VSS through 10 kOhm, first pattern then second."""
    lines = ["", "* Straps: first pattern, then the second from the switch on",
             f"Vswitch strap_switch 0 {pwl(step(0.0, 1.0, T_STRAP_SWITCH))}"]
    (first1, first2), (second1, second2) = STRAP_PATTERNS
    for number, first, second in ((1, first1, second1), (2, first2, second2)):
        for bit in range(4, -1, -1):
            a, b = (first >> bit) & 1, (second >> bit) & 1
            lines.append(f"Bstrap{number}_{bit} strap{number}_{bit}_tie 0 "
                         f"v = v(vout) * ({a} + ({b - a}) * v(strap_switch))")
            lines.append(f"Rstrap{number}_{bit} strap{number}_{bit}_tie strap{number}_{bit} 10k")
    return "\n".join(lines) + "\n"


def straps_deck(env):
    columns = [("vout", "v(vout)")] + [(name, f"v(xdut.{name})") for name in TRIM_BUS]
    saves = " ".join(expression for _, expression in columns)
    low = [(0.0, 0.0)]
    return (deck_head(env, "Hosvane macro strap check") + dut() + strap_sources() + f"""
* VOUT held by the tester, transducer idle
Vforce  vout 0 pwl(0 0 10u {STRAP_SUPPLY:g})
Cp      vp vn {harvest.CP:g}
Rp      vp vn 100Meg

* TRIM and CLK low, RST_N released after the supply is up
""" + pin("trim", "trim", low) + pin("clk", "clk", low)
              + pin("rst", "rst_n", step(0.0, STRAP_SUPPLY, T_STRAP_RESET)) + f"""
.control
set num_threads=1
option temp={env.temp:g}
save {saves}
tran 1u {T_STRAP_STOP:g} 0 {STRAP_MAX_STEP:g}
{save_table("straps", columns)}
.endc
.end
""")


def strap_checks(table):
    """Pass and fail counts of the trim inputs against each strap pattern."""
    passed, failed = 0, []
    for (code1, code2), read in zip(STRAP_PATTERNS, T_STRAP_READS):
        expected = bus_expected(code1, code2)
        faults = bus_faults(table, expected, read - STRAP_HOLD, read)
        passed += len(expected) - len(faults)
        failed += [f"{name}@{code1:05b}/{code2:05b}" for name in faults]
    return passed, failed


def strap_delay(table, after):
    """Latest time, from a moment on, at which a trim input crosses half of VOUT."""
    latest = None
    time_axis = table["time"]
    for name in TRIM_BUS:
        above = table[name] - 0.5 * table["vout"]
        index = np.nonzero(((above[:-1] < 0.0) != (above[1:] < 0.0))
                           & (time_axis[1:] > after))[0]
        if index.size:
            i = index[-1]
            span = time_axis[i + 1] - time_axis[i]
            t = time_axis[i] - above[i] * span / (above[i + 1] - above[i])
            latest = t if latest is None else max(latest, t)
    if latest is None:
        raise MeasureError("no trim input moves after the straps change")
    return float(latest - after)


def straps(env):
    session.run(env, "straps", straps_deck(env))
    check_temperature(env, "straps", env.temp)
    table = load_table(env.run_dir / "straps.txt", ("vout",) + TRIM_BUS)
    passed, failed = strap_checks(table)
    return passed, failed, strap_delay(table, T_STRAP_SWITCH)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Drawn macro hosvane on transistors")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--startup", action="store_true", help="start-up with the logic pins open")
    mode.add_argument("--straps", action="store_true", help="straps into the core, TRIM low")
    args = parser.parse_args()
    env = session.environment()

    if args.startup:
        figures, faults = startup(env)
        print_figures(figures)
        for fault in faults:
            print(f"top: start-up: {fault}", file=sys.stderr)
        return 1 if faults else 0
    if args.straps:
        passed, failed, delay = straps(env)
        print_figures({"strap_pass": passed, "strap_fail": len(failed),
                       "strap_delay_us": 1e6 * delay})
        if failed:
            print("top: straps not followed: " + " ".join(failed), file=sys.stderr)
            return 1
        return 0

    ip_peak = (env.ip or harvest.IP_DEFAULT) * env.ipscale
    iload = env.iload or harvest.ILOAD_DEFAULT
    trimmed = trim(env)
    print_figures({name: trimmed[name] for name in
                   ("code1", "code2", "done_v", "search_clocks", "hold_edges", "itrim_pin_ua",
                    "iforce_ua")})
    print_figures(harvest_run(env, trimmed, ip_peak, iload))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SimulationError, measure_harvest.WaveformError, MeasureError) as error:
        print(f"top: error: {error}", file=sys.stderr)
        sys.exit(1)
