# ============================================================================
# runner.py
# Whole-circuit conversions in ngspice for the command benches
# ============================================================================
"""Writes one deck a conversion around the bench fixture, runs ngspice on one
thread, with never more runs at once than cores, and reads back the code,
the conversion time, the currents that the fixture's sinks drew from the
pins and the pin levels.

The deck takes the models, the corner and the cells from the sign-off header
and netlist of the run, and overrides the supply and temperature where a
bench needs another point (the trim runs at 27 C and 1.2 V on every process
corner). The netlist must hold the ring as extracted from its layout."""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from nbm import waveform

ROOT = Path(__file__).resolve().parents[1]

LEVELS = ["spice/nunbiasmeter.spice", "spice/nbm_core.spice",
          "benches/nbm_fixture.spice", "benches/nbm_sink.spice"]
RING   = re.compile(r"^\s*\.subckt\s+nbm_ring\b(.*?)^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
LEAF   = re.compile(r"^\s*x\S*\s.*\bnbm_cell\s*$", re.IGNORECASE | re.MULTILINE)
OSDI   = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

MID_WORD      = 31              # trim word at the middle of the correctable range
WORKERS       = 4               # conversions of one bench run at once
START_FALL    = 0.5e-6          # s, START falls here, after the operating point
RAMP          = 5e-6            # s, supply ramp of the start-up runs
EN_RISE       = 6e-6            # s
SETTLE        = 20e-6           # s, EN to the first START, the loop's settling at 16 nA
STARTUP_START = EN_RISE + SETTLE
RIPPLE_SETTLE = 1.5e-6          # s, ripple before START, the pin level loop's settling at fast
MEAN_STEP     = 0.5e-9          # s, the ripple's offset at the operating point falls to zero
CELL_DELAY    = 30e-9           # s, above the slowest corner's, sets the stop time
SPAN_MARGIN   = 1.5e-6          # s, release and READY overheads, long at slow and 16 nA
RETRIES       = ((10, 1e-16, 2e-9),    # truncation factor, charge tolerance (C) and
                 (7,  1e-16, 2e-9),     # maximum step (s) of the repeats after a
                 (7,  1e-16, 1.5e-9),   # too-small time step, in order
                 (7,  1e-16, 1e-9))
OP_FAILED     = "operating point could not be simulated"
PIN_PROBES    = {"ix": "i(v.xfixture.vix)", "iref": "i(v.xfixture.viref)",
                 "v_ix": "v(xfixture.ix)", "v_iref": "v(xfixture.iref)"}
TIMING_FILE   = "timing.txt"
TAP_PROBES    = [f"v(xfixture.xdut.t{k})" for k in range(waveform.TAPS)]
EDGE_PROBES   = {"release":        ("v(xfixture.xdut.nrst)", True),
                 "neuron_release": ("v(xfixture.xdut.xcore.nrst_neuron)", True),
                 "decision":       ("v(xfixture.xdut.xcore.xneuron.trip)", False),
                 "fire":           ("v(xfixture.xdut.fire)", True)}
FIGURE        = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SLOTS         = ROOT / "build" / "ngspice_slots"   # lock files shared by every bench
QUEUE         = SLOTS / "queue"  # one locked file a waiting run, oldest first
SLOT_COUNT    = os.cpu_count() or 1
SLOT_WAIT     = 0.2             # s, between looks for a free slot


class SimulationError(RuntimeError):
    """ngspice failed, or printed less than the bench needs."""


@dataclass
class Conversion:
    ix: float                       # A
    word: int
    vdd: float
    temp: float
    iref: float = 100e-9            # A
    ripple: float = 0.0             # V peak to peak, square
    ripple_freq: float = 10e6       # Hz
    ripple_phase: float = 0.0       # fraction of a period
    conversions: int = 1            # back to back
    startup: bool = False           # supply ramp and EN before the first START
    max_step: float = 2e-9          # s, a sixth of the typical cell delay
    timing: bool = False            # also write the edges of the first conversion
    method: str = "trap"            # integration method
    trtol: float = 10               # truncation error factor
    chgtol: float = 1e-15           # C, charge tolerance of the step control
    priority: bool = False          # takes a free slot ahead of other runs

    def first_start(self):
        start = STARTUP_START if self.startup else START_FALL
        return start + (RIPPLE_SETTLE if self.ripple else 0)

    def span(self):
        full = (min(self.ix, 300e-9) / self.iref * 100 + 8) * CELL_DELAY * 1.6
        return full + SPAN_MARGIN

    def last_start(self):
        return self.first_start() + (self.conversions - 1) * self.span()

    def stop_time(self):
        return self.first_start() + self.conversions * self.span()


@dataclass(frozen=True)
class Reading:
    """One conversion, with the currents that the sinks drew from the pins."""
    code: int
    t_conv_us: float
    ix: float                       # A, drawn by the sink over the conversion
    iref: float                     # A
    v_ix: float                     # V, pin level
    v_iref: float                   # V

    @property
    def ideal(self):
        """The code of an exact converter, 100 IX/IREF."""
        return 100 * self.ix / self.iref

    @property
    def error(self):
        return self.code - self.ideal


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A number with an optional SPICE scale suffix, such as 16n or 1.2."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(meg|[fpnumk])?\s*", str(text),
                         re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def header_lines(header_text, vdd, temp):
    """The sign-off header with its supply and temperature replaced."""
    lines = [line for line in header_text.splitlines()
             if not re.match(r"^\s*\.(temp|param\s+vdd\s*=)", line, re.IGNORECASE)]
    return lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]


def supply_source(conversion):
    """The supply, with any ripple added by series sources.

    The ripple source starts at its low level, so another source lifts it by
    half its swing at the operating point and then steps to zero. Without it
    the operating point sits half a swing low, and the pins' slow level loop
    still follows that step through the whole conversion.
    """
    vdd = conversion.vdd
    base = f"pwl(0 0 {RAMP:g} {vdd:g})" if conversion.startup else f"{vdd:g}"
    if conversion.ripple == 0:
        return f"vsup vsup 0 {base}"
    period = 1 / conversion.ripple_freq
    half = conversion.ripple / 2
    delay = conversion.ripple_phase * period
    return "\n".join([
        f"vsup    vsup          supply_ripple {base}",
        f"vripple supply_ripple supply_mean   pulse({-half:g} {half:g} {delay:g} 1n 1n "
        f"{period / 2 - 1e-9:g} {period:g})",
        f"vmean   supply_mean   0             pwl(0 {half:g} {MEAN_STEP:g} 0)",
    ])


def enable_source(conversion):
    vdd = conversion.vdd
    if conversion.startup:
        return f"ven en_in 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:g} {vdd:g})"
    return f"ven en_in 0 {vdd:g}"


def start_source(conversion):
    """START high at power-up, then one falling edge a conversion."""
    vdd = conversion.vdd
    points = ["0", f"{vdd:g}"]
    for k in range(conversion.conversions):
        fall = conversion.first_start() + k * conversion.span()
        if k > 0:
            points += [f"{fall - 200e-9:g}", "0", f"{fall - 199e-9:g}", f"{vdd:g}"]
        points += [f"{fall:g}", f"{vdd:g}", f"{fall + 1e-9:g}", "0"]
    return f"vstart start_in 0 pwl({' '.join(points)})"


def deck_text(conversion, header_text, netlist, root=ROOT):
    vdd = conversion.vdd
    bits = [(conversion.word >> k) & 1 for k in range(6)]
    lines = [f"* nunbiasmeter conversion at {conversion.ix * 1e9:g} nA, word {conversion.word}"]
    lines += header_lines(header_text, vdd, conversion.temp)
    lines += [f".include {netlist}"]
    for level in LEVELS:
        text = (Path(root) / level).read_text()
        lines += [text.replace("$ROOT", str(root))]
    lines += [
        supply_source(conversion),
        f"vbench vbench 0 {vdd:g}",
        enable_source(conversion),
        start_source(conversion),
    ]
    lines += [f"vtrim{k} trim_in{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits)]
    lines += [
        "xfixture vsup vbench en_in start_in trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5",
        "+ vdd code0 code1 code2 code3 code4 code5 code6 code7 ready nbm_fixture"
        f" ix={conversion.ix:g} iref={conversion.iref:g}",
        f".options method={conversion.method} reltol=1e-4 chgtol={conversion.chgtol:g}",
        ".save v(start_in) v(ready) i(vsup) " + " ".join(f"v(code{k})" for k in range(8))
        + " " + " ".join(PIN_PROBES.values()) + (" " + " ".join(timing_probes()) if conversion.timing else ""),
        ".control",
        f"set xtrtol={conversion.trtol:g}",
        f"let half = {vdd / 2:g}",
        # Stop 10 ns after the last READY rather than idle to the stop time
        f"stop when time > {conversion.last_start():g} when v(ready) > {vdd / 2:g}",
        f"tran 1n {conversion.stop_time():g} 0 {conversion.max_step:g}",
        "let t_hit = time[length(time) - 1] + 10n",
        "delete all",
        "stop when time > $&t_hit",
        "resume",
    ]
    # Bits are read 5 ns after READY, because an input above full scale sets
    # CODE and READY in the same step. Results are not named codeN, which are
    # the output nets.
    for n in range(1, conversion.conversions + 1):
        lines += [
            f"meas tran t_start{n} when v(start_in)=half fall={n}",
            f"meas tran t_ready{n} when v(ready)=half rise={n}",
            f"let t_read = t_ready{n} + 5n",
        ]
        lines += [f"meas tran bit{n}_{k} find v(code{k}) at=$&t_read" for k in range(8)]
        weighted = " + ".join(f"{1 << k} * (bit{n}_{k} gt half)" for k in range(8))
        lines += [
            f"let result{n} = {weighted}",
            f"let t_conv{n} = (t_ready{n} - t_start{n}) * 1e6",
            f'echo "code{n} = $&result{n}"',
            f'echo "t_conv{n}_us = $&t_conv{n}"',
            f"meas tran charge{n} integ i(vsup) from=t_start{n} to=t_ready{n}",
        ]
        for name, probe in PIN_PROBES.items():
            lines += [f"meas tran {name}_avg{n} avg {probe} from=t_start{n} to=t_ready{n}",
                      f'echo "{name}{n} = $&{name}_avg{n}"']
    # Supply current over the conversions alone, leaving out the idle gaps
    charge = " + ".join(f"charge{n}" for n in range(1, conversion.conversions + 1))
    busy = " + ".join(f"(t_ready{n} - t_start{n})" for n in range(1, conversion.conversions + 1))
    lines += [
        f"let i_avg = ({charge}) / ({busy})",
        'echo "i_avg = $&i_avg"',
    ]
    if conversion.timing:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata {TIMING_FILE} " + " ".join(timing_probes())]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def parse_figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def write_spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def take_slot(priority=False):
    """One of SLOT_COUNT lock files, held with flock, once one is free.

    Every ngspice run of every command bench takes a slot, so that no more
    simulations run than there are cores. Beyond that they only slow each
    other down: sixteen conversions on eight cores took a quarter more CPU
    time each than eight.

    Waiting runs queue, and only the first in the queue looks for a free
    slot, so that slots go out in order of asking, priority runs first. Runs
    that all looked at once took slots at random, and one reading of a trim
    waited 30 minutes behind later runs."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    QUEUE.mkdir(parents=True, exist_ok=True)
    ticket, path = enqueue(priority)
    try:
        while True:
            if first_in_queue(path.name):
                slot = free_slot()
                if slot is not None:
                    return slot
            time.sleep(SLOT_WAIT)
    finally:
        path.unlink(missing_ok=True)
        ticket.close()


def enqueue(priority):
    """A queue file, locked before it is seen, named so that names sort in
    order of priority and then of asking."""
    name = f"{0 if priority else 1}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    partial = QUEUE / f"{name}.partial"
    ticket = open(partial, "w")
    fcntl.flock(ticket, fcntl.LOCK_EX)
    partial.rename(QUEUE / name)
    return ticket, QUEUE / name


def first_in_queue(name):
    """Whether name is the first live entry of the queue. An entry whose lock
    nobody holds was left by a run that ended while it waited, and is removed."""
    for entry in sorted(os.listdir(QUEUE)):
        if entry.endswith(".partial"):
            continue
        if entry == name:
            return True
        try:
            with open(QUEUE / entry) as other:
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                (QUEUE / entry).unlink(missing_ok=True)
        except FileNotFoundError:
            continue
        except BlockingIOError:
            return False
    raise SimulationError(f"{QUEUE / name}: the queue lost this run's entry")


def free_slot():
    """A slot file held with flock, or None when every slot is taken."""
    for k in range(SLOT_COUNT):
        slot = open(SLOTS / f"slot{k}", "a")
        try:
            fcntl.flock(slot, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return slot
        except BlockingIOError:
            slot.close()
    return None


def run_deck(text, folder, name, needed, priority=False):
    """Run one deck in its own folder and return the figures it printed,
    with the CPU seconds that ngspice took as cpu_s.

    The CPU time is that of this ngspice process alone, read when it is
    reaped, because other conversions of the bench may run beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    out_path, err_path = folder / f"{name}.out", folder / f"{name}.err"
    # ngspice inherits the slot, so the slot stays taken until ngspice ends,
    # even if this process dies first.
    with take_slot(priority) as slot, open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err,
                                   pass_fds=(slot.fileno(),))
        # wait4 reaps the process for its CPU time, so Popen is told its exit code.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    stdout, stderr = out_path.read_text(), err_path.read_text()
    out_path.unlink()
    err_path.unlink()
    (folder / f"{name}.log").write_text(stdout + stderr)
    if process.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {process.returncode}")
    figures = parse_figures(stdout)
    missing = [key for key in needed if key not in figures]
    if missing:
        raise SimulationError(f"{folder / name}.sp: no figure {', '.join(missing)} in the log")
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def point_key(vdd, temp, header=None, netlist=None):
    """A digest of the run's header at a supply and temperature and of its
    netlist's text. Runs of one bench at one corner share it whatever their
    own supply and temperature.

    Comment lines are left out, because the header's title names the run's
    own point."""
    header = Path(header or os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [line for line in header_lines(header, vdd, temp) if not line.lstrip().startswith("*")]
    digest = hashlib.sha256()
    digest.update("\n".join(lines).encode())
    digest.update(netlist.encode())
    return digest.hexdigest()[:16]


def shared(folder, key, compute):
    """The text that compute() returns, computed once for every run that asks
    with the same key in folder, and whether this run computed it.

    A run that finds another computing waits on its lock. A compute() that
    fails leaves no text, so the next run computes it again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{key}.txt"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            return result.read_text(), False
        text = compute()
        partial = folder / f"{key}.partial"
        partial.write_text(text)
        partial.replace(result)
        return text, True


def check_drawn_ring(netlist):
    """Fail unless the run's netlist holds nbm_ring as extracted from its
    layout, which is flat. The schematic ring is built of nbm_cell."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist")
    ring = RING.search(path.read_text())
    if ring is None:
        raise SimulationError(f"{path}: no nbm_ring; the whole-circuit benches run on the ring "
                              "extracted from its layout")
    if LEAF.search(ring.group(1)):
        raise SimulationError(f"{path}: nbm_ring is the schematic, not the ring extracted from "
                              "its layout")


def active_netlist(netlist, folder):
    """A copy of the run's netlist in folder without the devices of the drawn
    ring that have every terminal on one net, and the path of the copy.

    The ring's row-end dummies are such devices. They carry no current and
    move no charge, so leaving them out changes no node, and each one would
    still cost a model evaluation at every iteration."""
    text = Path(netlist).read_text()
    ring = RING.search(text)
    if ring is None:
        raise SimulationError(f"{netlist}: no nbm_ring")
    # A device with continuation lines is judged and kept or left out whole.
    devices = []
    for line in ring.group(0).splitlines():
        if line.startswith("+") and devices:
            devices[-1].append(line)
        else:
            devices.append([line])
    kept, dropped = [], 0
    for device in devices:
        if inert(" ".join(part.lstrip("+") for part in device)):
            dropped += 1
        else:
            kept += device
    path = Path(folder) / "netlist_active.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {netlist} with {dropped} devices of nbm_ring that have every terminal "
                    "on one net left out\n" + text[:ring.start()] + "\n".join(kept) + text[ring.end():])
    return path


def inert(line):
    """A subcircuit device or capacitor line with every terminal on one net."""
    fields = line.split()
    if not fields or fields[0][0].lower() not in "xc":
        return False
    words = [field for field in fields[1:] if "=" not in field]
    nodes = words[:-1] if fields[0][0].lower() == "x" else words[:2]
    return len(nodes) >= 2 and len({node.lower() for node in nodes}) == 1


def block_deck(path, header, netlist):
    """A block deck of the project with a run's header and cells in place of
    its title line."""
    body = (ROOT / path).read_text().splitlines()[1:]
    return "\n".join([f"* {path}", header, f".include {netlist}", *body]) + "\n"


def bench_point():
    """Run folder, supply and temperature that sign-off gives a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))


def bench_main(body):
    """Run a command bench body; a failed simulation exits non-zero."""
    try:
        body()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"bench: error: {error}", flush=True)
        raise SystemExit(1)


@dataclass(frozen=True)
class Result:
    readings: list                  # one Reading a conversion
    supply_current: float           # A, averaged over the conversions
    timing: object = None           # waveform.Timing of the first conversion
    cpu_s: float = 0.0              # CPU seconds of the ngspice run
    ramp_start: bool = False        # started from a supply ramp, not an operating point


def timing_probes():
    return TAP_PROBES + [probe for probe, _ in EDGE_PROBES.values()]


def read_timing(path, vdd, start):
    """Count, offset and loop delays of the conversion started at start."""
    waves = waveform.read_wrdata(path)
    time = waveform.column(waves, "time")
    half = vdd / 2
    taps = [waveform.crossings(time, waveform.column(waves, probe), half) for probe in TAP_PROBES]
    edges = {}
    after = start
    for name, (probe, rising) in EDGE_PROBES.items():
        times = waveform.crossings(time, waveform.column(waves, probe), half, rising)
        edges[name] = after = waveform.first_after(times, after, name.replace("_", " "))
    return waveform.timing(taps, **edges)


def convert_all(jobs, workers=WORKERS):
    """Results of convert for (conversion, folder, name) jobs, in their order.

    Up to workers conversions run at once, each ngspice on one thread in its
    own folder and in a slot of its own, so that a bench of many conversions
    ends within its time-out."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(convert, conversion, folder, name) for conversion, folder, name in jobs]
        return [future.result() for future in futures]


def convert(conversion, folder, name, header=None, netlist=None):
    """Readings of every conversion, the supply current and the edge timing."""
    figures = run_conversion(conversion, folder, name, header, netlist)
    readings = [Reading(code=int(round(figures[f"code{n}"])), t_conv_us=figures[f"t_conv{n}_us"],
                        ix=figures[f"ix{n}"], iref=figures[f"iref{n}"],
                        v_ix=figures[f"v_ix{n}"], v_iref=figures[f"v_iref{n}"])
                for n in range(1, conversion.conversions + 1)]
    edges = None
    if conversion.timing:
        edges = read_timing(Path(folder) / TIMING_FILE, conversion.vdd, figures["t_start1"])
    return Result(readings, -figures["i_avg"], edges, figures["cpu_s"],
                  bool(figures["ramp_start"]))


def run_conversion(conversion, folder, name, header=None, netlist=None):
    """Every figure that a conversion deck prints."""
    header = Path(header or os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    check_drawn_ring(netlist)
    active = active_netlist(netlist, folder)
    needed = ["i_avg", "t_start1"]
    for n in range(1, conversion.conversions + 1):
        needed += [f"code{n}", f"t_conv{n}_us"] + [f"{pin}{n}" for pin in PIN_PROBES]

    # The whole circuit's operating point does not converge at some slow
    # points, doc/failures/slow-operating-point.md. Such a run is repeated
    # from a supply ramp and EN, as the start-up bench powers the macro up.
    # ngspice can also stop on a too-small time step in a ring decision, more
    # often with the decks' charge tolerance of 1 fC than with 0.1 fC. The run
    # is then repeated with 0.1 fC, then also with ngspice's own truncation
    # factor, first at the same maximum step and then at smaller ones, which
    # only changes where the time points fall. A repeat never lengthens the
    # run's own maximum step.
    retries = list(RETRIES)
    while True:
        try:
            figures = run_deck(deck_text(conversion, header, active), folder, name, needed,
                               conversion.priority)
            break
        except SimulationError:
            log = (Path(folder) / f"{name}.log").read_text()
            if OP_FAILED in log and not conversion.startup:
                print(f"runner: {name}: no operating point, repeated from a supply ramp",
                      file=sys.stderr)
                conversion = replace(conversion, startup=True)
                continue
            if "Timestep too small" not in log or not retries:
                raise
            trtol, chgtol, max_step = retries.pop(0)
            max_step = min(max_step, conversion.max_step)
            print(f"runner: {name}: too small a time step, repeated with xtrtol={trtol}, "
                  f"chgtol={chgtol:g} and a {max_step * 1e9:g} ns maximum step", file=sys.stderr)
            conversion = replace(conversion, max_step=max_step, trtol=trtol, chgtol=chgtol)
    figures["ramp_start"] = float(conversion.startup)
    return figures
