"""The whole filter in one ngspice run: deck, trim code, trim search and AC figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, f0_bw  # noqa: E402
from ngspice import COMMAND_LIMIT, Ngspice, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
# The sections are listed cells and come with $SIGNOFF_NETLIST, drawn and extracted or as their schematics
TOP = CELLS / "bakshift.spice"

F_IF = 4.092e6
NOMINAL_CODE = 13
NOMINAL_STEP = 0.018              # f0 step a code near the nominal code, the search's first guess
BITS = 5
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SWEEP = (2.0e6, 6.5e6, 91)         # 50 kHz steps around the band
WIDE_SWEEP = (0.5e6, 12.5e6, 241)
SOURCE_OHMS = 1000
CLOAD_DEFAULT = "1p"


class BenchError(RuntimeError):
    pass


def condition():
    """The point signoff asks for, from its environment; every variable must be there."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    point = {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}
    point["vdd"] = float(point["vdd"])
    point["temp"] = float(point["temp"])
    point["cload"] = os.environ.get("SIGNOFF_CLOAD", CLOAD_DEFAULT)
    try:
        spice_value(point["cload"])
    except ValueError:
        raise BenchError(f"output load {point['cload']!r} is not a SPICE number") from None
    point["seed"] = os.environ.get("SIGNOFF_SEED", "")
    point["code"] = os.environ.get("SIGNOFF_CODE", "")
    for key in ("header", "netlist"):
        if not Path(point[key]).is_file():
            raise BenchError(f"{point[key]} is missing")
        point[key] = str(Path(point[key]).resolve())

    # ngspice writes model-check reports into its working folder, so it runs in the run's own folder
    point["dir"] = str(Path(point["dir"]).resolve())
    os.chdir(point["dir"])
    return point


def spice_value(text):
    """A SPICE number such as 1p or 1.5p as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def deck(point, title, fixture, top=True, cells=None):
    """The bench deck; cells replaces the top where a bench brings its own."""
    lines = [f"* {title}", f".include {point['header']}", f".include {point['netlist']}"]
    if cells is None:
        cells = [TOP] if top else []
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines + fixture + [".end"])


def filter_fixture(point, waveforms=None, supply=None, dut=None):
    """Supply, 1 kOhm sources at vcm carrying I = 1 and Q = -j in AC, 1 ns trim pin drivers and output loads.

    waveforms maps an input pin to the expression of its transient source in series with the AC one, and
    supply is the supply's transient function. dut replaces the instance of the top cell.
    """
    cload = point["cload"]
    lines = [
        *supply_lines(supply),
        "",
        "* DEVICE",
        *(dut or ["xdut iin_p iin_n qin_p qin_n iout_p iout_n qout_p qout_n t0 t1 t2 t3 t4 vcm vdd 0 bakshift"]),
        "",
        *input_lines(waveforms),
        "",
        *trim_pin_lines(),
        "",
        "* LOADS",
    ]
    for name in ("iout_p", "iout_n", "qout_p", "qout_n"):
        lines.append(f"cload_{name} {name} 0 {cload}")
    return lines


def supply_lines(supply=None):
    return ["* SUPPLY", f"vsupply vdd 0 dc {TRIM_VDD} {supply or ''}"]


def input_lines(waveforms=None):
    """The four input pins from 1 kOhm at vcm; AC sources carry the +f phasors and tran_ sources in series
    carry each bench's own waveform."""
    waveforms = waveforms or {}
    lines = ["* INPUTS"]
    for name, phase in (("iin_p", 0), ("iin_n", 180), ("qin_p", -90), ("qin_n", 90)):
        transient = f"btran_{name} src_{name} ac_{name} v = {waveforms[name]}" if name in waveforms \
            else f"vtran_{name} src_{name} ac_{name} dc 0"
        lines += [f"vac_{name} ac_{name} vcm dc 0 ac 0.5 {phase}", transient,
                  f"rsrc_{name} src_{name} {name} {SOURCE_OHMS}"]
    return lines


def trim_pin_lines():
    lines = ["* TRIM PINS"]
    for bit in range(BITS):
        lines += [f"vpin_t{bit} pin_t{bit} 0 dc 0 pulse(0 0 0 1n 1n 1 2)", f"rpin_t{bit} pin_t{bit} t{bit} {SOURCE_OHMS}"]
    return lines


def command_lines(command, words, limit=COMMAND_LIMIT):
    """The command repeated over groups of words, each line within ngspice's command buffer."""
    lines, line = [], command
    for word in words:
        if len(command) + 1 + len(word) > limit:
            raise BenchError(f"{word[:60]!r} does not fit in one {command} command")
        if len(line) + 1 + len(word) > limit:
            lines.append(line)
            line = command
        line += " " + word
    if line != command:
        lines.append(line)
    return lines


def spice_lines(text):
    """The lines of a SPICE netlist with comments dropped and continuations joined. End-of-line comments go
    before the join, as in ngspice, so that a comment never swallows the continuation after it."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_lines(open_loops=(), iref_meter=False):
    """The top cell's own netlist, flattened one level into the bench, for probes that need its inner nets.

    The bench's nets carry the top's port names, with vss as ground. Each common-mode loop in open_loops,
    named by node and path as in "2q", is opened at a Tian probe (the amplifier drives the probe and the
    load gates sit behind it), and iref_meter puts an ammeter in the base reference current between the bias and the trim.
    """
    lines, inside = [], False
    for line in spice_lines(TOP.read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(" ".join("0" if word == "vss" else word for word in line.split()))

    def edit(old, new):
        hits = [index for index, line in enumerate(lines) if old in f" {line} "]
        if len(hits) != 1:
            raise BenchError(f"the top cell has {len(hits)} lines with {old.strip()!r}, expected one")
        lines[hits[0]] = f" {lines[hits[0]]} ".replace(old, new).strip()

    if iref_meter:
        edit(" xbias iref_base ", " xbias iref_bias ")
        lines.append("vsense iref_bias iref_base dc 0")
    for loop in open_loops:
        edit(f" cm{loop} cm{loop} ", f" cm{loop} cm{loop}_load ")
        lines += [f"vprobe{loop} cm{loop} cm{loop}_load dc 0 ac 0", f"iprobe{loop} 0 cm{loop} dc 0 ac 0"]
    return lines


class Filter:
    """One loaded filter: the code, the supply, the temperature and AC figures, in one mismatch draw."""

    def __init__(self, point, title, fixture, top=True, solver=None, cells=None, sim=None):
        """sim, where given, is an ngspice run of an earlier bench deck, whose circuit is replaced by this one."""
        self.point = point
        if sim is None:
            sim = Ngspice(log_path=Path(point["dir"]) / "ngspice.log")
            sim.command("set ngbehavior=hsa")
            sim.command("set num_threads=1")
        else:
            sim.command("remcirc")
        self.sim = sim
        self.sim.load(deck(point, title, fixture, top, cells))
        # KLU solves this netlist three times faster than Sparse; noise runs ask for Sparse themselves.
        # The direct Newton iteration never converges from zero here, so the operating point goes
        # straight to gmin stepping.
        self.sim.command(f"option {solver or 'klu'}")
        self.sim.command("option noopiter")
        self.code = None
        self.sweeps = 0
        self.f0_by_code = {}

    def set_condition(self, temp, vdd):
        self.sim.command(f"option temp={temp:g}")
        self.sim.command(f"alter vsupply dc={vdd:g}")
        self.vdd = vdd
        self.f0_by_code = {}
        if self.code is not None:
            self.set_code(self.code)

    def set_code(self, code):
        if not 0 <= code < 2 ** BITS:
            raise BenchError(f"code {code} is out of range")
        for bit in range(BITS):
            level = self.vdd if code >> bit & 1 else 0.0
            # the pulse holds the level in a transient, where the DC value is not used
            self.sim.command(f"alter vpin_t{bit} dc={level:g}")
            self.sim.command(f"alter @vpin_t{bit}[pulse]=[ {level:g} {level:g} 0 1n 1n 1 2 ]")
        self.code = code

    def power_up(self, ramp, code, code_at):
        """Supply from 0 to the run's vdd over ramp, then the trim pins with 1 ns edges at code_at."""
        self.sim.command(f"alter @vsupply[pwl]=[ 0 0 {ramp:g} {self.vdd:g} ]")
        for bit in range(BITS):
            level = self.vdd if code >> bit & 1 else 0.0
            self.sim.command(f"alter @vpin_t{bit}[pulse]=[ 0 {level:g} {code_at:g} 1n 1n 1 2 ]")
        self.code = code

    def transient(self, step, stop, max_step, saves):
        """A transient that keeps only the vectors in saves; returns its time points."""
        for line in command_lines("save", saves):
            self.sim.command(line)
        self.sim.command(f"tran {step:g} {stop:g} 0 {max_step:g}")
        return np.real(self.sim.vector("time"))

    def differential(self, output):
        return np.real(self.sim.vector(f"v({output}_p)") - self.sim.vector(f"v({output}_n)"))

    def response(self, output="iout", sweep=SWEEP):
        """Differential AC response at one output for the AC sources as they stand."""
        start, stop, points = sweep
        self.forget()
        self.sim.command(f"ac lin {points} {start:g} {stop:g}")
        self.sweeps += 1
        freq = np.real(self.sim.vector("frequency"))
        return freq, self.output_phasors(output)

    def output_phasors(self, output):
        """Differential AC voltage of one output pair in the current plot."""
        return self.sim.vector(f"v({output}_p)") - self.sim.vector(f"v({output}_n)")

    output = "iout"
    target = F_IF

    def figures(self, freq, magnitude):
        """Centre and -3 dB width of one swept response."""
        return f0_bw(freq, magnitude)

    def f0_bw(self, output=None):
        """Centre and bandwidth; a wide sweep is the fallback where the band leaves the usual one."""
        for sweep in (SWEEP, WIDE_SWEEP):
            freq, response = self.response(output or self.output, sweep)
            try:
                return self.figures(freq, np.abs(response))
            except MeasureError as error:
                failure = error
        raise BenchError(f"no passband at code {self.code}: {failure}")

    def f0_at(self, code):
        if code not in self.f0_by_code:
            self.set_code(code)
            self.f0_by_code[code] = self.f0_bw()[0]
        return self.f0_by_code[code]

    def trim(self):
        """Search for the code nearest the target at 27 C and 1.8 V; returns (code, untrimmed f0)."""
        self.set_condition(TRIM_TEMP, TRIM_VDD)
        untrimmed = self.f0_at(NOMINAL_CODE)

        # f0 rises with the code. low and high bracket the crossing, and an end code is
        # simulated only when the search reaches it.
        if untrimmed < self.target:
            low, high = NOMINAL_CODE, 2 ** BITS
        else:
            low, high = -1, NOMINAL_CODE
        last_width = None
        while high - low > 1:
            middle = self.next_code(low, high, last_width)
            last_width = high - low
            if self.f0_at(middle) >= self.target:
                high = middle
            else:
                low = middle

        candidates = [code for code in (low, high) if 0 <= code < 2 ** BITS]
        code = min(candidates, key=lambda candidate: (abs(self.f0_at(candidate) - self.target), candidate))
        self.set_code(code)
        return code, untrimmed

    def next_code(self, low, high, last_width):
        """A code strictly inside the bracket, where f0 is expected to reach the target: on the secant of log f0
        through the simulated codes nearest the crossing, or at the nominal step from the one simulated code.
        A bracket that has not shrunk to two thirds of last_width, its width at the last guess, takes
        bisection instead, so the search ends with the same bracket as bisection in at most twice its steps."""
        if last_width is not None and high - low > (2 * last_width) // 3:
            return (low + high) // 2
        simulated = sorted(self.f0_by_code, key=lambda code: (abs(code - low) + abs(code - high), code))
        points = [(code, math.log(self.f0_by_code[code])) for code in simulated[:2]]
        if len(points) == 2 and points[0][1] != points[1][1]:
            (code_a, log_a), (code_b, log_b) = points
            guess = code_a + round((math.log(self.target) - log_a) * (code_b - code_a) / (log_b - log_a))
        else:
            code, log_f0 = points[0]
            guess = code + round((math.log(self.target) - log_f0) / math.log(1 + NOMINAL_STEP))
        return min(max(guess, low + 1), high - 1)

    def spot(self, sign):
        """Differential I and Q output phasors at F_IF for Q lagging (sign +1) or leading (sign -1); the wanted
        side is left set."""
        self.set_phasors(sign)
        self.forget()
        self.sim.command(f"ac lin 1 {F_IF:g} {F_IF:g}")
        self.sweeps += 1
        phasors = tuple(complex(self.output_phasors(output)[0]) for output in ("iout", "qout"))
        self.set_phasors(+1)
        return phasors

    keep_plots = True

    def forget(self):
        """Drops the earlier analyses' plots, where a bench keeps every vector it needs as an array."""
        if not self.keep_plots:
            self.sim.command("destroy all")

    def set_inputs(self, magnitude):
        """The AC magnitude of every input source."""
        for name in ("iin_p", "iin_n", "qin_p", "qin_n"):
            self.sim.command(f"alter @vac_{name}[acmag]={magnitude:g}")

    def set_phasors(self, sign):
        """Q = -j (sign +1, the wanted side) or Q = +j (sign -1, the image) against I = 1."""
        self.sim.command(f"alter @vac_qin_p[acphase]={-90 * sign:g}")
        self.sim.command(f"alter @vac_qin_n[acphase]={90 * sign:g}")

    def close(self):
        self.sim.close()


def trimmed(point, title, fixture):
    """A filter trimmed at 27 C and 1.8 V and set to the run's own temperature and supply, with its code and
    untrimmed f0."""
    dut = Filter(point, title, fixture)
    code, untrimmed = dut.trim()
    dut.set_condition(point["temp"], point["vdd"])
    return dut, code, untrimmed


def report(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def run(main):
    """Run a bench's main(), turning every failure into a message and a non-zero exit."""
    try:
        main()
    except (BenchError, SimulationError, MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
