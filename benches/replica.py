#!/usr/bin/env python3
"""The replica resonator alone: its resonance by AC with the limiter off, then its oscillation from enable,
the comparator's clock, and the supply current after enable falls.

With SIGNOFF_CODE unset the replica trims itself to k times 4.092 MHz at 27 C and 1.8 V first, and only its
held resonance is read. With the argument start, only the start is read, from a longer run on a coarser step.
"""

import re
import sys
from pathlib import Path

import numpy as np

from filter import (BITS, CELLS, F_IF, ROOT, SWEEP, TRIM_TEMP, TRIM_VDD, WIDE_SWEEP, BenchError, Filter, condition,
                    filter_fixture, report, run, supply_lines, top_lines, trim_pin_lines)
from measure import (MeasureError, NotSettled, edge_errors, envelope_start, oscillation_frequency, peak_frequency,
                     relative_change_pct, rising_crossings, trapezoidal_correction)

K_FILE = ROOT / "rtl" / "replica_k.svh"
FINE_SPAN = 0.15e6
FINE_POINTS = 61            # 5 kHz steps
ENABLE_AT = 0.2e-6
ON_FOR = 20e-6
WINDOW = 6e-6               # oscillation frequency over the last WINDOW, 13 cycles or more, once settled
STEP = 2.5e-9               # the trapezoidal rule's phase error, 0.13 % at 8 MHz, is taken out
OFF_AT = 0.2e-6             # a second run from enable high with sustain low
OFF_STOP = 50e-6
OFF_WINDOW = 10e-6          # averaged, because the trapezoidal rule rings on the supply current
OFF_STEP = 50e-9
START_TOLERANCE = 0.05
SETTLED_SPAN = 3e-6
START_ON_FOR = 24e-6        # past the 20 us that the start may take, so that the last cycles have settled
START_STEP = 10e-9
START_WINDOW = 8e-6
CLOCK_LOAD = "20f"
METERS = ("vmeter_replica", "vmeter_comparator")


def design_k(path=K_FILE):
    """k's design value, written once for the logic and the benches."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"k's design value: {error}") from None
    found = re.findall(r"^\s*`define\s+REPLICA_K\s+([0-9.]+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path} defines REPLICA_K {len(found)} times, expected once")
    return float(found[0])


def control_lines(names=("enable", "sustain")):
    lines = ["* CONTROL PINS"]
    for name in names:
        lines += [f"vpin_{name} pin_{name} 0 dc 0 pulse(0 0 0 1n 1n 1 2)", f"rpin_{name} pin_{name} {name} 1k"]
    return lines


INJECTION = (("i_p", 0), ("i_n", 180), ("q_p", -90), ("q_n", 90))


def injection_lines(prefix="", magnitude="1n"):
    """AC currents into the replica's nodes in the sequence that the resonance selects."""
    lines = ["* AC INJECTION"]
    for node, phase in INJECTION:
        lines.append(f"iinj_{node} 0 {prefix}{node} dc 0 ac {magnitude} {phase}")
    return lines


def set_injection(sim, magnitude):
    for node, _ in INJECTION:
        sim.command(f"alter @iinj_{node}[acmag]={magnitude:g}")


def resonance(dut, output):
    """The peak of the replica's I response on the usual sweep or, where it lies outside, a wide one, read again
    on a fine sweep around it."""
    for sweep in (SWEEP, WIDE_SWEEP):
        freq, response = dut.response(output, sweep)
        try:
            centre = peak_frequency(freq, np.abs(response))
            break
        except MeasureError as error:
            failure = error
    else:
        raise BenchError(f"no replica resonance at code {dut.code}: {failure}")
    freq, response = dut.response(output, (centre - FINE_SPAN, centre + FINE_SPAN, FINE_POINTS))
    return peak_frequency(freq, np.abs(response))


def replica_lines(vdd="vdd", prefix=""):
    """The replica and its comparator on their own metered supplies."""
    return [
        "* REPLICA AND COMPARATOR",
        f"vmeter_replica {vdd} vdd_replica dc 0",
        f"vmeter_comparator {vdd} vdd_comparator dc 0",
        f"xreplica vbn vbp vcm enable sustain {prefix}i_p {prefix}i_n {prefix}q_p {prefix}q_n osc_p osc_n "
        f"vdd_replica 0 replica",
        "xcomparator osc_p osc_n enable vbn clock vdd_comparator 0 comparator",
        f"cclock clock 0 {CLOCK_LOAD}",
    ]


BESIDE = "r_"               # prefix of the replica's node nets beside the filter


def beside_filter(point):
    """The filter's top flattened into the bench, so that the replica takes its bias lines, with the replica
    enabled beside it and its injection at zero until the filter's inputs are set to zero instead."""
    return filter_fixture(point, dut=top_lines()) + replica_lines(prefix=BESIDE) + injection_lines(BESIDE, "0") + \
        control_lines()


def lean(dut):
    """A filter with the replica beside it keeps only the outputs' and the replica's node vectors, and one plot at
    a time: with every vector of every sweep an irr run reached 3.5 GB."""
    dut.keep_plots = False
    dut.sim.command("save " + " ".join(f"v({net})" for net in
                                       ("iout_p", "iout_n", "qout_p", "qout_n", BESIDE + "i_p", BESIDE + "i_n")))
    return dut


def measure_beside(dut):
    """The replica's resonance beside the filter, enabled for the sweeps with the filter's inputs at zero. It is
    parked while the filter is trimmed, so that it takes nothing from the filter's bias lines there."""
    dut.sim.command(f"alter vpin_enable dc={dut.vdd:g}")
    dut.set_inputs(0)
    set_injection(dut.sim, 1e-9)
    frequency = resonance(dut, BESIDE + "i")
    set_injection(dut.sim, 0)
    dut.set_inputs(0.5)
    dut.sim.command("alter vpin_enable dc=0")
    return frequency


def fixture():
    return supply_lines() + [
        "",
        "* REFERENCE AND TRIM",
        "xbias iref_base iref_code vcm vdd 0 bias",
        "xtrim iref_base iref_code t0 t1 t2 t3 t4 vbn vbp vdd 0 trim",
        "cwbn vbn 0 300f",
        "cwbp vbp 0 300f",
        "cwcm vcm 0 200f",
        "",
        *replica_lines(),
        "",
        *injection_lines(),
        "",
        *control_lines(),
        "",
        *trim_pin_lines(),
    ]


class Replica(Filter):
    """The replica's resonance: the peak of its I response to the injected currents, from a coarse sweep and a
    fine one around it, with the limiter off."""

    output = "i"

    def __init__(self, point, title, fixture, cells, sim=None):
        super().__init__(point, title, fixture, top=False, cells=cells, sim=sim)
        self.pins = {}
        self.set_pin("enable", 1)
        self.set_pin("sustain", 0)

    def set_pin(self, name, level, at=None):
        """A control pin held at level, or stepped to it at time at in a transient."""
        self.pins[name] = level
        volts = self.vdd_level() * level
        start = volts if at is None else self.vdd_level() * (1 - level)
        self.sim.command(f"alter vpin_{name} dc={start:g}")
        self.sim.command(f"alter @vpin_{name}[pulse]=[ {start:g} {volts:g} {at or 0:g} 1n 1n 1 2 ]")

    def vdd_level(self):
        return getattr(self, "vdd", TRIM_VDD)

    def set_condition(self, temp, vdd):
        super().set_condition(temp, vdd)
        for name, level in getattr(self, "pins", {}).items():
            self.set_pin(name, level)

    def f0_bw(self, output=None):
        return resonance(self, output or self.output), 0.0

    def resonance(self):
        return self.f0_bw()[0]

    def oscillation(self, on_for=None, step=None, window=None):
        """enable and sustain together at ENABLE_AT; figures of the run. The oscillation frequency is the one that
        the run's own steps would have rung at without the trapezoidal rule's phase error. The amplitude is
        the quadrature envelope, the magnitude of I + jQ, which has no ripple at the oscillation frequency."""
        on_for, step, window = on_for or ON_FOR, step or STEP, window or WINDOW
        stop = ENABLE_AT + on_for
        for name in ("enable", "sustain"):
            self.set_pin(name, 1, at=ENABLE_AT)
        saves = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(clock)"] + [f"i({meter})" for meter in METERS]
        time = self.transient(step / 4, stop, step, saves)
        signal = self.differential("i")
        envelope = np.hypot(signal, self.differential("q"))
        clock = np.real(self.sim.vector("v(clock)"))
        supply = sum(np.real(self.sim.vector(f"i({meter})")) for meter in METERS)

        late = stop - window
        window = time >= late
        figures = {"late": late, "stop": stop, "amplitude": float(np.mean(envelope[window])),
                   "running": average(time[window], supply[window])}
        try:
            figures["start"] = envelope_start(time, envelope, ENABLE_AT, START_TOLERANCE, SETTLED_SPAN)
        except NotSettled:
            figures["start"] = None
        try:
            simulated = oscillation_frequency(time, signal, late)
        except MeasureError as error:
            if figures["start"] is None:
                return figures
            raise
        figures.update({
            "simulated": simulated,
            "frequency": trapezoidal_correction(simulated, time, late),
            "clock": oscillation_frequency(time, clock - self.vdd / 2, late),
            "missed": edge_errors(rising_crossings(time, signal, late),
                                  rising_crossings(time, clock - self.vdd / 2, late)),
            "duty": float(np.mean(clock[window] > self.vdd / 2)),
        })
        return figures

    def off_current(self):
        """Supply current of the replica and comparator from OFF_STOP - OFF_WINDOW to OFF_STOP after enable falls. The
        lines that the switches park still draw a tail that falls as 1/t, about 170 nA us at ff 85 C."""
        self.set_pin("sustain", 0)
        self.set_pin("enable", 0, at=OFF_AT)
        time = self.transient(OFF_STEP / 4, OFF_STOP + OFF_AT, OFF_STEP, [f"i({meter})" for meter in METERS])
        supply = sum(np.real(self.sim.vector(f"i({meter})")) for meter in METERS)
        window = time >= OFF_AT + OFF_STOP - OFF_WINDOW
        return average(time[window], supply[window])


def average(time, value):
    if time.size < 2:
        raise MeasureError("fewer than two points to average")
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def replica_cells(netlist):
    """The replica's own cells come with the netlist; the rest are the filter's schematics."""
    text = Path(netlist).read_text()
    cells = [CELLS / "bias.spice", CELLS / "trim.spice"]
    for name in ("gm_unit", "cmfb", "comparator"):
        if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M):
            cells.append(CELLS / f"{name}.spice")
    return cells


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["start"]):
        raise BenchError("usage: replica.py [start]")
    point = condition()
    k = design_k()
    dut = Replica(point, "bakshift replica", fixture(), replica_cells(point["netlist"]))
    dut.set_condition(TRIM_TEMP, TRIM_VDD)

    if not point["code"]:
        dut.target = k * F_IF
        code, untrimmed = dut.trim()
        at_trim = dut.resonance()
        dut.set_condition(point["temp"], point["vdd"])
        held = dut.resonance()
        print(f"code {code}: untrimmed {untrimmed / 1e6:.4f} MHz, trimmed {at_trim / 1e6:.4f} MHz at "
              f"{TRIM_TEMP:g} C {TRIM_VDD:g} V, {held / 1e6:.4f} MHz at {point['temp']:g} C {point['vdd']:g} V")
        report("fres_mhz", held / 1e6)
        report("fres_trimmed_mhz", at_trim / 1e6)
        report("code", code)
        dut.close()
        return

    code = int(float(point["code"]))
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"code {code} is out of range")
    dut.set_code(code)
    dut.set_condition(point["temp"], point["vdd"])
    if arguments == ["start"]:
        figures = dut.oscillation(START_ON_FOR, START_STEP, START_WINDOW)
        start = figures["start"]
        if start is None:
            # the run's length after enable bounds the start from below
            start = figures["stop"] - ENABLE_AT
            print(f"code {code} at {point['temp']:g} C {point['vdd']:g} V: not settled within the run, "
                  f"{1e3 * figures['amplitude']:.2f} mV differential peak at its end; start_us is the run's length")
        else:
            print(f"code {code} at {point['temp']:g} C {point['vdd']:g} V: {1e3 * figures['amplitude']:.2f} mV "
                  f"differential peak, settled {1e6 * start:.2f} us after enable")
        report("start_us", 1e6 * start)
        report("amplitude_mv", 1e3 * figures["amplitude"])
        if "clock" in figures:
            report("clock_mhz", figures["clock"] / 1e6)
            report("missed_cycles", figures["missed"])
        dut.close()
        return

    resonance = dut.resonance()
    figures = dut.oscillation()
    if "frequency" not in figures:
        raise BenchError("the replica did not oscillate within the run")
    figures["off"] = dut.off_current()
    settled = figures["start"] is not None and ENABLE_AT + figures["start"] <= figures["late"]
    start = f"settled {1e6 * figures['start']:.2f} us after enable" if figures["start"] is not None else \
        "not settled within the run"
    print(f"code {code} at {point['temp']:g} C {point['vdd']:g} V: resonance {resonance / 1e6:.5f} MHz, "
          f"oscillation {figures['frequency'] / 1e6:.5f} MHz, clock {figures['clock'] / 1e6:.5f} MHz "
          f"with {100 * figures['duty']:.1f} % high, {1e3 * figures['amplitude']:.2f} mV differential peak, "
          f"{start}, {1e6 * figures['running']:.2f} uA running, {1e9 * figures['off']:.3f} nA off")
    report("fres_mhz", resonance / 1e6)
    report("fosc_mhz", figures["frequency"] / 1e6)
    # a frequency read while the amplitude still moves is no pull, so pull_pct is left out there
    if settled:
        report("pull_pct", relative_change_pct(figures["frequency"], resonance))
    else:
        print("pull_pct is not given: the amplitude had not settled before the window that the frequency is read from")
    report("fosc_simulated_mhz", figures["simulated"] / 1e6)
    report("clock_error_pct", relative_change_pct(figures["clock"], figures["simulated"]))
    report("missed_cycles", figures["missed"])
    report("duty_pct", 100 * figures["duty"])
    report("amplitude_mv", 1e3 * figures["amplitude"])
    report("running_ua", 1e6 * figures["running"])
    report("off_na", 1e9 * figures["off"])
    dut.close()


if __name__ == "__main__":
    run(main)
