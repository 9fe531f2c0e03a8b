#!/usr/bin/env python3
"""Current of every mirror of the reference and trim chain at 1.62, 1.8 and 1.98 V, at the run's code and temperature."""

from filter import BITS, BenchError, Filter, condition, report, run
from measure import relative_change_pct
from unit import fixture

SUPPLIES = (1.62, 1.8, 1.98)
NFET, PFET, LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"

# label, device, model; a bit's cascode carries that bit's whole current
MIRRORS = [
    ("core, diode side", "xbias.xpc2", LVT),
    ("core, n1 side", "xbias.xnc1", NFET),
    ("base reference sink, one copy", "xbias.xsb0", NFET),
    ("code reference sink, one copy", "xbias.xsc0", NFET),
    ("base reference diode", "xtrim.xrb0", LVT),
    ("code reference diode", "xtrim.xrc0", LVT),
    ("base units", "xtrim.xbasec", LVT),
    *[(f"bit {bit} units", f"xtrim.xc{bit}", LVT) for bit in range(BITS)],
    ("vbn diode, one copy", "xtrim.xdn0", NFET),
    ("vbp sink, one copy", "xtrim.xvn0", NFET),
    ("vbp diode, one copy", "xtrim.xdp0", PFET),
    ("unit tail", "xunit.xm3", NFET),
    ("unit load on vbp", "xunit.xm4", PFET),
]


def main():
    point = condition()
    if not point["code"]:
        raise BenchError("no code given; run with --at code=N")
    code = int(float(point["code"]))
    dut = Filter(point, "bakshift reference chain", fixture(point), top=False)
    currents = {}
    for vdd in SUPPLIES:
        dut.set_condition(point["temp"], vdd)
        dut.set_code(code)
        dut.sim.command("op")
        currents[vdd] = {label: abs(float(dut.sim.vector(f"@m.{device}.m{model}[id]").real[0]))
                         for label, device, model in MIRRORS}

    print(f"{point['corner']} code {code} {point['temp']:g} C: current at 1.8 V and its change at 1.62 and 1.98 V")
    for label, _, _ in MIRRORS:
        reference = currents[1.8][label]
        if reference < 1e-9:
            print(f"{label:32s} off")
            continue
        low, high = (relative_change_pct(currents[vdd][label], reference) for vdd in (1.62, 1.98))
        print(f"{label:32s} {reference * 1e6:9.4f} uA {low:+7.2f} % {high:+7.2f} %")
    tail = [currents[vdd]["unit tail"] for vdd in SUPPLIES]
    report("tail_low_pct", relative_change_pct(tail[0], tail[1]))
    report("tail_high_pct", relative_change_pct(tail[2], tail[1]))
    dut.close()


if __name__ == "__main__":
    run(main)
