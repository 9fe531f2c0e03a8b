#!/usr/bin/env python3
"""The Verilog-A model against the transistor filter on centre frequency, the model's parameters from block
simulations of the filter's own unit and nodes at the run's corner and trim code."""

import cmath
import json
import math
from pathlib import Path

import numpy as np

from filter import F_IF, SWEEP, BenchError, Filter, condition, filter_fixture, report, run, top_lines, trimmed
from measure import f0_bw

NODES = (1, 2, 3)
SYNTHESIS_PF = {1: 6.32, 2: 12.64, 3: 6.32}
# Ladder units whose input is their own node, and every unit output on a node, as the model's synthesis table
SELF_UNITS = {1: 4, 2: 0, 3: 4}
OUTPUT_UNITS = {1: 25, 2: 34, 3: 21}
HOLD = 1e-6        # 1 uF holds a node at AC ground at the IF and leaves the operating point alone
OPEN = 1e-21
MODEL = "bakshift_model"
NO_PHASE = math.radians(1e-4)
FALLBACK = "Transient op started"
NO_POLE = 1e12


def node_net(node, path, side):
    """Node 3 is the filter's output, so its nets carry the output pins' names."""
    return f"{path}out_{side}" if node == 3 else f"n{node}{path}_{side}"


def block_lines():
    """A probe unit on the filter's bias lines, and a hold and a current injection at every ladder node."""
    lines = ["", "* UNIT PROBE",
             "xprobe probe_inp probe_inn probe_outp probe_outn vbn vbp cm2i vdd 0 gm_unit",
             "vprobe_inp probe_inp vcm dc 0 ac 0",
             "vprobe_inn probe_inn vcm dc 0 ac 0",
             "vprobe_outp probe_outp 0 dc 0.9 ac 0",
             "vprobe_outn probe_outn 0 dc 0.9 ac 0",
             "", "* NODE HOLDS AND INJECTIONS"]
    for node in NODES:
        for path in "iq":
            for side in "pn":
                lines.append(f"chold_{node}{path}{side} {node_net(node, path, side)} 0 {HOLD:g}")
            lines.append(f"iinject_{node}{path} {node_net(node, path, 'n')} {node_net(node, path, 'p')} dc 0 ac 0")
    return lines


class Blocks(Filter):
    """The filter flattened, with the probe unit and the node holds, at one code, temperature and supply."""

    def holds(self, value):
        for node in NODES:
            for path in "iq":
                for side in "pn":
                    self.sim.command(f"alter chold_{node}{path}{side} capacitance={value:g}")

    def settle(self):
        """The operating point with the holds opened. A failed operating point falls back to a transient one,
        which would never settle behind 1 uF, so the holds go back only once the point is found."""
        self.holds(OPEN)
        self.sim.command("op")
        self.holds(HOLD)

    probes = ("vprobe",)

    def at_if(self):
        """One AC point at the IF; an operating point that falls back to a transient one fails it."""
        before = len(self.sim.log)
        self.sim.command(f"ac lin 1 {F_IF:g} {F_IF:g}")
        if any(FALLBACK in line for line in self.sim.log[before:]):
            raise BenchError("the operating point fell back to a transient one with the node holds in place")

    def hold_probe_outputs(self):
        """Every probe unit's outputs held at node 2's operating point."""
        self.settle()
        for side in "pn":
            level = float(np.real(self.sim.vector(f"v({node_net(2, 'i', side)})"))[0])
            for probe in self.probes:
                self.sim.command(f"alter {probe}_out{side} dc={level:.6g}")

    def transconductances(self):
        """Y21 at the IF of every probe unit, which share one input source."""
        sim = self.sim
        sim.command("alter vprobe_inp acmag=0.5")
        sim.command("alter vprobe_inn acmag=0.5")
        sim.command("alter vprobe_inn acphase=180")
        self.at_if()
        values = [complex((sim.vector(f"i({probe}_outp)")[0] - sim.vector(f"i({probe}_outn)")[0]) / 2)
                  for probe in self.probes]
        sim.command("alter vprobe_inp acmag=0")
        sim.command("alter vprobe_inn acmag=0")
        return values

    def unit(self):
        """Y21 and Y22 of the probe unit at the IF, its outputs held at node 2's operating point."""
        sim = self.sim
        self.hold_probe_outputs()
        y21 = self.transconductances()[0]

        # current into the unit from the held outputs, per volt across them
        sim.command("alter vprobe_outp acmag=0.5")
        sim.command("alter vprobe_outn acmag=0.5")
        sim.command("alter vprobe_outn acphase=180")
        self.at_if()
        y22 = -(sim.vector("i(vprobe_outp)")[0] - sim.vector("i(vprobe_outn)")[0]) / 2
        sim.command("alter vprobe_outp acmag=0")
        sim.command("alter vprobe_outn acmag=0")
        return y21, complex(y22)

    def node(self, node, path):
        """Differential admittance of one node at the IF, every other node held."""
        sim = self.sim
        for side in "pn":
            sim.command(f"alter chold_{node}{path}{side} capacitance={OPEN:g}")
        sim.command(f"alter iinject_{node}{path} acmag=1")
        self.at_if()
        voltage = sim.vector(f"v({node_net(node, path, 'p')})")[0] - sim.vector(f"v({node_net(node, path, 'n')})")[0]
        sim.command(f"alter iinject_{node}{path} acmag=0")
        for side in "pn":
            sim.command(f"alter chold_{node}{path}{side} capacitance={HOLD:g}")
        if voltage == 0:
            raise BenchError(f"node {node}{path} shows no voltage for its injected current")
        return 1 / complex(voltage)


def unit_parameters(y21, y22):
    """u, fp and gout of the model's unit from its admittances at the IF; the excess phase is one pole."""
    for name, value in (("Y21", y21), ("Y22", y22)):
        if not cmath.isfinite(value):
            raise BenchError(f"the probe unit's {name} is {value}")
    if y21.real <= 0:
        raise BenchError(f"the probe unit's transconductance {y21:.4g} S points the wrong way")
    phase = cmath.phase(y21)
    if phase < -NO_PHASE:
        fp = F_IF / math.tan(-phase)
        u = abs(y21) / math.cos(phase)
    else:
        # A lead has no pole to stand for it, so the model takes the unit without excess phase. The pole
        # must never turn negative, because it would then grow in a transient.
        fp = NO_POLE
        u = abs(y21)
    return {"u": u, "fp": fp, "gout": y22.real}


def node_parameters(admittance, self_units, y21):
    """C and G of a node from its admittance at the IF, less its own self-loop units, which the model adds back."""
    if not cmath.isfinite(admittance):
        raise BenchError(f"node admittance is {admittance}")
    own = admittance - self_units * y21
    capacitance = own.imag / (2 * math.pi * F_IF)
    if capacitance <= 0 or own.real <= 0:
        raise BenchError(f"node admittance {admittance:.4g} S leaves C {capacitance:.4g} F and G {own.real:.4g} S")
    return capacitance, own.real


def model_deck(parameters, sign=+1):
    """The model with I = 1 and Q = -j (sign +1, the wanted side) or Q = +j (sign -1) at its inputs."""
    values = " ".join(f"{name}={value:.10g}" for name, value in sorted(parameters.items()))
    lines = ["* bakshift model", f".model bakshift {MODEL} {values}",
             "nfilter iin_p iin_n qin_p qin_n iout_p iout_n qout_p qout_n vcm bakshift",
             "vcm vcm 0 dc 0.9"]
    for name, phase in (("iin_p", 0), ("iin_n", 180), ("qin_p", -90 * sign), ("qin_n", 90 * sign)):
        lines.append(f"vac_{name} {name} vcm dc 0 ac 0.5 {phase}")
    return "\n".join(lines + [".end"])


def model_f0_bw(sim, parameters):
    sim.command("remcirc")
    sim.load(model_deck(parameters))
    start, stop, points = SWEEP
    sim.command(f"ac lin {points} {start:g} {stop:g}")
    freq = np.real(sim.vector("frequency"))
    return f0_bw(freq, np.abs(sim.vector("v(iout_p)") - sim.vector("v(iout_n)")))


def main():
    point = condition()

    # TRANSISTORS
    transistors, code, untrimmed = trimmed(point, "bakshift model: transistor filter", filter_fixture(point))
    f0_transistors, bw_transistors = transistors.f0_bw()

    # BLOCKS
    blocks = Blocks(point, "bakshift model: unit and node blocks", filter_fixture(point, dut=top_lines()) + block_lines(),
                    top=False, sim=transistors.sim)
    blocks.set_condition(point["temp"], point["vdd"])
    blocks.set_code(code)
    for name in ("iin_p", "iin_n", "qin_p", "qin_n"):
        blocks.sim.command(f"alter vac_{name} acmag=0")
    y21, y22 = blocks.unit()
    parameters = unit_parameters(y21, y22)
    print(f"code {code}: unit Y21 {abs(y21) * 1e6:.4f} uS at {math.degrees(cmath.phase(y21)):+.4f} deg, "
          f"u {parameters['u'] * 1e6:.4f} uS, pole {parameters['fp'] / 1e6:.1f} MHz, "
          f"gout {parameters['gout'] * 1e9:.2f} nS (Y22 {y22.imag / (2 * math.pi * F_IF) * 1e15:.2f} fF)")

    # The model has one conductance a node for both paths, so it takes their average; the paths differ
    # by far less than the units' own mismatch.
    capacitance, conductance = {}, {}
    for node in NODES:
        for path in "iq":
            capacitance[node, path], conductance[node, path] = node_parameters(blocks.node(node, path), SELF_UNITS[node], y21)
        average = (capacitance[node, "i"] + capacitance[node, "q"]) / 2
        gsense = (conductance[node, "i"] + conductance[node, "q"]) / 2 - OUTPUT_UNITS[node] * parameters["gout"]
        parameters[f"c{node}"] = average
        parameters[f"gsense{node}"] = gsense
        for path in "iq":
            parameters[f"dc{node}_{path}"] = capacitance[node, path] / average - 1
        print(f"node {node}: C {capacitance[node, 'i'] * 1e12:.4f} pF (I) {capacitance[node, 'q'] * 1e12:.4f} pF (Q), "
              f"synthesis {SYNTHESIS_PF[node]:.2f} pF; G {conductance[node, 'i'] * 1e6:.3f} uS (I) "
              f"{conductance[node, 'q'] * 1e6:.3f} uS (Q), of which units {OUTPUT_UNITS[node] * parameters['gout'] * 1e6:.3f} uS")

    # MODEL
    record = {"corner": point["corner"], "temp": point["temp"], "vdd": point["vdd"], "code": code, "parameters": parameters}
    (Path(point["dir"]) / "parameters.json").write_text(json.dumps(record, indent=1))
    f0_model, bw_model = model_f0_bw(blocks.sim, parameters)
    difference = 100 * (f0_model / f0_transistors - 1)
    print(f"at {point['temp']:g} C {point['vdd']:g} V, code {code} (untrimmed {untrimmed / 1e6:.4f} MHz): "
          f"transistors {f0_transistors / 1e6:.4f} MHz / {bw_transistors / 1e6:.4f} MHz, model {f0_model / 1e6:.4f} MHz / "
          f"{bw_model / 1e6:.4f} MHz, f0 difference {difference:+.3f} %")
    report("f0_mhz", f0_model / 1e6)
    report("bw_mhz", bw_model / 1e6)
    report("f0_transistors_mhz", f0_transistors / 1e6)
    report("bw_transistors_mhz", bw_transistors / 1e6)
    report("f0_err_pct", abs(difference))
    report("code", code)
    blocks.close()


if __name__ == "__main__":
    run(main)
