# ==============================================================================
# session.py  Deck head, trim phase and ngspice runner
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VVP = ROOT / "build" / "hv_trimseq.vvp"
PROJECT_SPICE = ("spice/hv_core.spice", "spice/hosvane.spice")
LEAF_NETLISTS = ("build/xschem/hv_pair.spice", "build/xschem/hv_nsw.spice",
                 "build/xschem/hv_cmp.spice")
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

# Hand corners: process section, temperature, vdd, ipscale
HAND_CORNERS = {
    "tt":      ("tt", 27.0, 0.9, 1.0),
    "ss_cold": ("ss", 0.0,  0.6, 0.9),
    "ff_hot":  ("ff", 70.0, 1.2, 1.1),
}

# ------------------------------------------------------------------------------
# Trim timing
# ------------------------------------------------------------------------------

VTRIM         = 0.9                # forced VOUT (V)
TEMP_TRIM     = 27.0               # trim temperature (C)
T_CLOCK       = 50e-6              # tester clock, 20 kHz
T_RESET_FALL  = 5e-6               # RST_N pulled low
T_RESET       = 100e-6             # RST_N released
T_TRIM        = 400e-6             # TRIM raised, 5 us before a rising edge
# The clock runs from one period before TRIM: its edges before then find
# the sequencer idle and cost time steps (12 % of the trim deck's CPU time
# alone on tt sample 1, with the same codes and supply current)
T_CLOCK_START = T_TRIM - T_CLOCK + 5e-6   # first rising clock edge, 355 us
SEARCH_CLOCKS = 25
TRIM_MAX_STEP = 5e-6               # largest step of the trim transient

# The tester clock comes from the comparator's settling in test mode
# (benches/blocks/cmp_settle.sp, make settle). The slowest step of 0.5 LSB
# is the search's first trial at ss, where TM rises with the first stage at
# the rail: 37.3 us. The first of the three votes is taken two clocks after
# the code moves, 100 us at 20 kHz, 2.7 times that.
#
# With the decision settled before its votes, the search finds the same
# codes with 100 ns and 1 us as the largest step (make trim-sweep), and
# with 5 us (doc/design_notes.md, sections 20 and 21.7).

# The relay's 20 Ohm and the 1 uF output settle with a 20 us time constant.
# The search starts 350 us after the ramp, so that charging the output adds
# less than 1 nA to the forced supply's mean current.
TRIM_RAMP     = 50e-6

# d_cosim stands for logic supplied at 0.9 V, so its outputs follow the
# clock by tens of nanoseconds, not by the XSPICE default of 1 ns.
COSIM_DELAY = 20e-9

# ------------------------------------------------------------------------------
# Field pins and logic levels
# ------------------------------------------------------------------------------

# In the field CLK, RST_N and TRIM are open and only the IP's own pull-downs
# hold them, so the sequencer stays in reset. rtl/hv_trimseq_cosim.sv turns
# RST_N low from time zero into the falling edge on which Icarus resets.
T_LOGIC_CHECK = 10e-6

# Output bridge levels: low, high and unknown (hv_logic_out in hosvane.spice)
LOGIC_HIGH    = 0.9
LOGIC_BAND    = (0.1 * LOGIC_HIGH, 0.9 * LOGIC_HIGH)
LOGIC_OUTPUTS = tuple(
    [f"l_t{number}_{bit}" for number in (1, 2) for bit in range(4, -1, -1)] + ["l_tm"]
    + [f"l_code{number}_{bit}" for number in (1, 2) for bit in range(4, -1, -1)] + ["l_done"])


@dataclass
class Env:
    run_dir: Path
    header: Path
    netlist: Path
    temp: float
    vdd: float
    ipscale: float
    seed: int
    ip: float | None = None
    iload: float | None = None


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    """Read the command bench's SIGNOFF_* variables."""
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
            "SIGNOFF_VDD", "SIGNOFF_IPSCALE")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing environment: " + " ".join(missing))

    def optional(name):
        value = os.environ.get(name)
        return float(value) if value else None

    return Env(
        run_dir=Path(os.environ["SIGNOFF_DIR"]).resolve(),
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        ipscale=float(os.environ["SIGNOFF_IPSCALE"]),
        seed=int(os.environ.get("SIGNOFF_SEED") or 0),
        ip=optional("SIGNOFF_IP"),
        iload=optional("SIGNOFF_ILOAD"),
    )


def hand_environment(corner, seed, run_dir):
    """Header and netlist for a run outside signoff, plain process section."""
    process, temp, vdd, ipscale = HAND_CORNERS[corner]
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    section = f"{process}_mm" if seed else process
    header = run_dir / "hand_header.spice"
    lines = [f"* hand_header.spice  written by benches/session.py for {corner}",
             f".lib {KIT_MODELS} {section}"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g} ipscale={ipscale:g}"]
    header.write_text("\n".join(lines) + "\n")
    netlist = run_dir / "hand_netlist.spice"
    netlist.write_text("* hand_netlist.spice  written by benches/session.py\n"
                       + "".join(f".include {ROOT / leaf}\n" for leaf in LEAF_NETLISTS))
    return Env(run_dir, header, netlist, temp, vdd, ipscale, seed)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def deck_head(env, title, defaults=None):
    """Title, defaults, signoff header and netlist, project SPICE, sequencer model."""
    if not VVP.is_file():
        raise SimulationError(f"{VVP} is missing, run make rtl")

    # ngspice lowers the case of a sim_args path, so the model names a
    # lower-case link in the run folder.
    env.run_dir.mkdir(parents=True, exist_ok=True)
    # The check keeps decks that are written side by side from racing.
    link = env.run_dir / "hv_trimseq.vvp"
    if not (link.is_symlink() and link.resolve() == VVP.resolve()):
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(VVP)

    lines = [title, ""]
    if defaults:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in defaults.items()))
    lines += [f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {ROOT / path}" for path in PROJECT_SPICE]
    # Later definitions of a subcircuit are ignored, so the kit's cells only
    # fill in what the netlist does not already hold.
    lines.append(f".include {KIT_CELLS}")
    lines.append(f'.model hv_trimseq_cosim d_cosim simulation="ivlng" '
                 f'sim_args=["hv_trimseq.vvp"] delay={COSIM_DELAY:g}')
    lines.append(cosim_mark())
    return "\n".join(lines) + "\n"


def cosim_mark():
    """A time point at the co-simulation delay, from a source on its own node.

    The logic's first outputs leave Icarus at time zero and land one delay
    later. Without a time point there they were scheduled in the past, and
    some mismatch samples stopped on "Timestep too small".
    """
    return f"Vcosim_mark cosim_mark 0 pwl(0 0 {COSIM_DELAY:g} 1)"


def dut():
    """The IP and its comparator supply ammeter, identical in every deck."""
    return """
* ------------------------------------------------------------------------------
* Hosvane
* ------------------------------------------------------------------------------

Vddc   vout vddc 0
Xdut   vp vn vout vddc 0 clk rst_n trim
+      strap1_4 strap1_3 strap1_2 strap1_1 strap1_0
+      strap2_4 strap2_3 strap2_2 strap2_1 strap2_0
+      code1_4 code1_3 code1_2 code1_1 code1_0
+      code2_4 code2_3 code2_2 code2_1 code2_0 done hosvane
"""


def straps():
    """Strap pins tied to VOUT or VSS through 10 kOhm by .param strap1, strap2."""
    lines = ["", "* Straps at VOUT or VSS"]
    for number in (1, 2):
        for bit in range(4, -1, -1):
            weight = 2 ** bit
            level = f"floor(strap{number}/{weight})-2*floor(strap{number}/{2 * weight})"
            lines.append(f"Estrap{number}_{bit} strap{number}_{bit}_tie 0 vout 0 {{{level}}}")
            lines.append(f"Rstrap{number}_{bit} strap{number}_{bit}_tie strap{number}_{bit} 10k")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class TrimTiming:
    """Times of one trim transient for a tester clock period."""
    clock: float = T_CLOCK
    max_step: float = TRIM_MAX_STEP

    @property
    def first_edge(self):
        """The first rising clock edge after TRIM, which starts the search."""
        return T_CLOCK_START + math.ceil((T_TRIM - T_CLOCK_START) / self.clock) * self.clock

    @property
    def search(self):
        """Window of the supply currents' means, inside the search."""
        return (T_TRIM + 10e-6, self.first_edge + SEARCH_CLOCKS * self.clock - 5e-6)

    @property
    def read(self):
        """CODE and DONE read, 40 us after DONE rose."""
        return self.first_edge + SEARCH_CLOCKS * self.clock + 40e-6

    @property
    def stop(self):
        return self.read + 5e-6


def tester(timing=TrimTiming()):
    """Trim tester: forced VOUT through a relay, clock, reset and TRIM pins."""
    clock = timing.clock
    return f"""
* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------

.param vtrim={VTRIM:g} t_release=1

* Forced output through the relay, which opens at t_release
Vforce  force 0 pwl(0 0 {TRIM_RAMP:g} {{vtrim}})
Srelay  force vout relay_coil 0 hv_relay
Vcoil   relay_coil 0 pwl(0 1 {{t_release}} 1 {{t_release+1u}} 0)
.model  hv_relay sw vt=0.5 vh=0.1 ron=20 roff=1e10

* Pins through 1 kOhm into 1 pF of tester wiring, 100 ns edges. RST_N is
* low from 5 us until the reset is released.
Vclk    clk_drive 0 pulse(0 {{vtrim}} {T_CLOCK_START:g} 100n 100n {clock / 2 - 100e-9:g} {clock:g})
Rclk    clk_drive clk 1k
Cclk    clk 0 1p
Vrst    rst_drive 0 pwl(0 {{vtrim}} {T_RESET_FALL:g} {{vtrim}} {T_RESET_FALL + 100e-9:g} 0 {T_RESET:g} 0 {T_RESET + 100e-9:g} {{vtrim}})
Rrst    rst_drive rst_n 1k
Crst    rst_n 0 1p
Vtrim   trim_drive 0 pwl(0 0 {T_TRIM:g} 0 {T_TRIM + 100e-9:g} {{vtrim}})
Rtrim   trim_drive trim 1k
Ctrim   trim 0 1p

* Output capacitor, and the transducer idle
Cout    vout 0 1u
Cp      vp vn 100n
Rp      vp vn 100Meg
"""


def field():
    """Tester absent: nothing on CLK, RST_N and TRIM but the IP's pull-downs."""
    return """
* Tester absent: CLK, RST_N and TRIM open
"""


def logic_check(instance="xdut", after=T_LOGIC_CHECK):
    """Control lines that print an error for a logic output at the unknown level.

    A flop that was never reset leaves its output bridge at out_undef, which
    the kit buffers then pass on at mid-supply. Each output must stay inside
    the low or the high band from the given time on.
    """
    nodes = " ".join(f"{instance}.{name}" for name in LOGIC_OUTPUTS)
    low, high = LOGIC_BAND
    return f"""
* Logic outputs at a defined level
let early = time lt {after:g}
foreach node {nodes}
  let lowest = vecmin(v($node) + 10 * early)
  let highest = vecmax(v($node) - 10 * early)
  if (lowest gt {low:g} & lowest lt {high:g}) | (highest gt {low:g} & highest lt {high:g})
    echo Error: logic output $node sits at the unknown level
  end
end
"""


def logic_save(instance="xdut"):
    return "save " + " ".join(f"v({instance}.{name})" for name in LOGIC_OUTPUTS)


def trim_control(timing=TrimTiming()):
    """Trim transient at 27 C with the codes, DONE and supply current read."""
    t_read, t_stop, t_search = timing.read, timing.stop, timing.search
    reads = []
    for number in (1, 2):
        for bit in range(4, -1, -1):
            reads.append(f"meas tran code{number}_bit{bit} find v(code{number}_{bit}) at={t_read:g}")
    reads = "\n".join(reads)
    return f"""
.control
set num_threads=1
option temp={TEMP_TRIM:g}
save v(vout) v(trim) v(done) v(code1_4) v(code1_3) v(code1_2) v(code1_1) v(code1_0)
+ v(code2_4) v(code2_3) v(code2_2) v(code2_1) v(code2_0) i(vforce) i(vddc)
tran 100n {t_stop:g} 0 {timing.max_step:g}
meas tran done_level find v(done) at={t_read:g}
meas tran vout_level find v(vout) at={t_read:g}
meas tran search_start when v(trim)={VTRIM / 2:g} rise=1
meas tran search_end when v(done)={VTRIM / 2:g} rise=1
meas tran iforce_mean avg i(vforce) from={t_search[0]:g} to={t_search[1]:g}
meas tran icmp_mean avg i(vddc) from={t_search[0]:g} to={t_search[1]:g}
{reads}
show m : delvto
.endc
"""


# ------------------------------------------------------------------------------
# Runner and log checks
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\w+)", re.IGNORECASE)
FATAL = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"already run and can not be reused", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
    re.compile(r"not available or has zero length", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"Icarus shim failed", re.IGNORECASE),
    re.compile(r"can't find model|unknown subckt|could not find", re.IGNORECASE),
)


def figures(log):
    """Every 'name = number' line of a log; the last value of a name wins."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def check_log(log, expect=(), may_fail=()):
    """Raise on an error line, a failed measure that is used, or a missing figure."""
    may_fail = {name.lower() for name in may_fail}
    problems = []
    for line in log.splitlines():
        measure = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if measure:
            if measure.group(1).lower() not in may_fail:
                problems.append(line.strip())
            continue
        if any(pattern.search(line) for pattern in FATAL):
            problems.append(line.strip())
    values = figures(log)
    for name in expect:
        value = values.get(name.lower())
        if value is None or not math.isfinite(value):
            problems.append(f"figure {name} missing")
    if problems:
        raise SimulationError("; ".join(problems[:10]))
    return values


def run(env, name, deck, expect=(), may_fail=()):
    """Run one deck with ngspice -b in the run folder and check its log."""
    deck_path = env.run_dir / f"{name}.cir"
    log_path = env.run_dir / f"{name}.log"
    deck_path.write_text(deck)
    process_env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=env.run_dir,
                                   stdout=log_file, stderr=subprocess.STDOUT, env=process_env)
        # wait4 gives this process's own CPU time, also while the model
        # bench runs two decks side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"ngspice: {name} took {time.monotonic() - started:.1f} s, "
          f"{usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {log_path}")
    try:
        return check_log(log, expect, may_fail)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (log {log_path})") from None


def fingerprint(log):
    """The kit's mismatch draws (delvto of every MOSFET) printed by 'show'."""
    draws = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "delvto":
            draws += [float(value) for value in fields[1:]]
    if not draws:
        raise SimulationError("no delvto values in the log")
    return draws


def temperatures(log):
    """Temperatures of the analyses that a log reports, in C."""
    return [float(value) for value in
            re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def decode(levels, vref):
    """Code from bit voltages keyed by bit number, high above vref."""
    if sorted(levels) != [0, 1, 2, 3, 4]:
        raise SimulationError(f"code bits {sorted(levels)} are not 0 to 4")
    code = 0
    for bit, level in levels.items():
        if not math.isfinite(level):
            raise SimulationError(f"code bit {bit} is not a number")
        if level > vref:
            code |= 1 << bit
    return code


# ------------------------------------------------------------------------------
# Trim phase
# ------------------------------------------------------------------------------

def trim_deck(env, timing=TrimTiming()):
    return (deck_head(env, "Hosvane trim phase", {"strap1": 16, "strap2": 16})
            + dut() + straps() + tester(timing) + trim_control(timing) + ".end\n")


def trim(env, timing=TrimTiming(), name="trim"):
    """Trim both comparators at 27 C and 0.9 V; return codes and figures.

    libvvp runs once per process, so the measurement that holds these codes
    runs in a second ngspice process on the same header, whose seed repeats
    the same mismatch draws. Compare fingerprint() of both logs.
    """
    expect = ["done_level", "vout_level", "search_start", "search_end", "iforce_mean", "icmp_mean"]
    expect += [f"code{number}_bit{bit}" for number in (1, 2) for bit in range(5)]
    values = run(env, name, trim_deck(env, timing), expect)
    log = (env.run_dir / f"{name}.log").read_text(errors="replace")

    if temperatures(log) != [TEMP_TRIM]:
        raise SimulationError(f"{name}: analyses at {temperatures(log)} C, not {TEMP_TRIM:g} C")
    vref = values["vout_level"] / 2
    if values["done_level"] < vref:
        raise SimulationError(f"{name}: DONE did not rise")
    for number in (1, 2):
        for bit in range(5):
            level = values[f"code{number}_bit{bit}"] / values["vout_level"]
            if 0.1 < level < 0.9:
                raise SimulationError(f"{name}: CODE{number}[{bit}] sits at {level:.2f} of VOUT")
    clocks = (values["search_end"] - values["search_start"]) / timing.clock
    if not SEARCH_CLOCKS <= clocks <= SEARCH_CLOCKS + 2:
        raise SimulationError(f"{name}: search took {clocks:.1f} clocks")
    return {
        "code1": decode({bit: values[f"code1_bit{bit}"] for bit in range(5)}, vref),
        "code2": decode({bit: values[f"code2_bit{bit}"] for bit in range(5)}, vref),
        "itrim_ua": -values["iforce_mean"] * 1e6,
        "icmp_trim_ua": values["icmp_mean"] * 1e6,
        "fingerprint": fingerprint(log),
    }


def same_draws(first, second):
    """True when two fingerprints hold the same mismatch draws."""
    return len(first) == len(second) and all(
        math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15) for a, b in zip(first, second))


# ------------------------------------------------------------------------------
# Measurement with the trimmed codes
# ------------------------------------------------------------------------------

def measure_deck(env, codes, name, bench, analysis, temp):
    """The deck of a measurement: the IP at the given codes, tester absent."""
    defaults = {"strap1": codes["code1"], "strap2": codes["code2"]}

    # An analysis that limits its vectors with save also keeps the logic's
    analysis = analysis.strip()
    if re.search(r"^\s*save\b", analysis, re.M):
        analysis = logic_save() + "\n" + analysis

    return (deck_head(env, f"Hosvane {name}", defaults) + dut() + straps() + field()
            + bench + "\n.control\nset num_threads=1\n" + f"option temp={temp:g}\n"
            + analysis + "\n" + logic_check().strip() + "\nshow m : delvto\n.endc\n.end\n")


def measure(env, trimmed, name, bench, analysis, expect=(), may_fail=(), temp=None):
    """Run the IP with its straps at the trimmed codes and TRIM low.

    bench holds the caller's circuit around the IP (transducer, output
    capacitor, load) and analysis its .control lines, with one analysis only,
    because the sequencer dies after the first. The run must show the same
    mismatch draws as the trim, else it raises. CLK, RST_N and TRIM are
    open, and a logic output left at the unknown level raises too.
    """
    temp = env.temp if temp is None else temp
    deck = measure_deck(env, trimmed, name, bench, analysis, temp)
    values = run(env, name, deck, expect, may_fail)
    log = (env.run_dir / f"{name}.log").read_text(errors="replace")
    if temperatures(log) != [temp]:
        raise SimulationError(f"{name}: analyses at {temperatures(log)} C, not {temp:g} C")
    if not same_draws(trimmed["fingerprint"], fingerprint(log)):
        raise SimulationError(f"{name}: mismatch draws differ from the trim run")
    return values


def main():
    parser = argparse.ArgumentParser(description="Hosvane trim phase alone")
    parser.add_argument("--hand", metavar="CORNER", choices=sorted(HAND_CORNERS),
                        help="run outside signoff at this corner")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--dir", default="build/session")
    args = parser.parse_args()
    env = hand_environment(args.hand, args.seed, args.dir) if args.hand else environment()
    result = trim(env)
    for name in ("code1", "code2", "itrim_ua", "icmp_trim_ua"):
        print(f"{name} = {result[name]:g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
