#!/usr/bin/env python3
"""One gm_unit on the real bias and trim at codes 0 and 31: u, S, excess phase at 5 MHz and two-tone IM3."""

import math

import numpy as np

from filter import BITS, BenchError, Filter, condition, report, run
from measure import im3_dbc

CODES = (0, 31)
TONES = (3.7e6, 4.3e6)
TONE_PEAK = 0.025                  # differential peak of each tone
WINDOW = 10e-6
SETTLE = 1e-6


def fixture(point):
    """Outputs held at vcm by ammeters; an ideal servo on vcmfb stands in for the CMFB and nulls their sum."""
    omega = [f"{2 * math.pi * tone:.9g}" for tone in TONES]
    tones = " + ".join(f"cos({w} * time)" for w in omega)
    half = TONE_PEAK / 2
    lines = [
        "vsupply vdd 0 dc 1.8",
        "vunit vdd vdd_unit dc 0",
        "xbias iref_base iref_code vcm vdd 0 bias",
        "xtrim iref_base iref_code t0 t1 t2 t3 t4 vbn vbp vdd 0 trim",
        "xunit inp inn outp outn vbn vbp vcmfb vdd_unit 0 gm_unit",
        "vop outp vcm dc 0",
        "von outn vcm dc 0",
        "* The servo integrates on cservo: it is exact at the operating point and far below the tones in transient.",
        "bservo 0 vcmfb i = i(vop) + i(von)",
        "cservo vcmfb 0 100p",
        "rservo vcmfb 0 1g",
        f"vdp inp ip_ac dc 0 ac 0.5",
        f"bdp ip_ac vcm v = {half:g} * tone_on * ({tones})",
        f"vdn inn in_ac dc 0 ac -0.5",
        f"bdn in_ac vcm v = {-half:g} * tone_on * ({tones})",
        ".param tone_on = 0",
    ]
    for bit in range(BITS):
        lines += [f"vpin_t{bit} pin_t{bit} 0 dc 0", f"rpin_t{bit} pin_t{bit} t{bit} 1k"]
    return lines


def transconductance(dut):
    """Differential output current into a floating load per differential input volt, at 10 kHz and 5 MHz."""
    values = []
    for freq in (10e3, 5e6):
        dut.sim.command(f"ac lin 1 {freq:g} {freq:g}")
        values.append(((dut.sim.vector("i(von)") - dut.sim.vector("i(vop)")) / 2)[0])
    return values


def tail_current(dut):
    dut.sim.command("op")
    return float(np.real(dut.sim.vector("i(vunit)"))[0])


def main():
    point = condition()
    dut = Filter(point, "bakshift unit", fixture(point), top=False)
    dut.set_condition(point["temp"], point["vdd"])

    for code in CODES:
        neighbour = code + 1 if code == 0 else code - 1
        dut.set_code(neighbour)
        u_near = abs(transconductance(dut)[0])
        i_near = tail_current(dut)
        dut.set_code(code)
        low, high = transconductance(dut)
        current = tail_current(dut)
        u = abs(low)
        slope = math.log(u_near / u) / math.log(i_near / current)
        phase = math.degrees(np.angle(high / low))

        # reset drops every alter, so the condition and the code are set again
        dut.sim.command("alterparam tone_on = 1")
        dut.sim.command("reset")
        dut.set_condition(point["temp"], point["vdd"])
        dut.sim.command("save i(vop) i(von)")
        dut.sim.command(f"tran 2.5n {SETTLE + WINDOW:g} 0 5n")
        time = np.real(dut.sim.vector("time"))
        signal = np.real(dut.sim.vector("i(von)") - dut.sim.vector("i(vop)")) / 2
        im3 = im3_dbc(time, signal, *TONES, WINDOW)
        dut.sim.command("alterparam tone_on = 0")
        dut.sim.command("reset")
        dut.set_condition(point["temp"], point["vdd"])
        if not u > 0:
            raise BenchError(f"code {code}: no transconductance")
        print(f"code {code}: tail {current * 1e6:.3f} uA, u {u * 1e6:.3f} uS, S {slope:.3f}, "
              f"phase at 5 MHz {phase:+.3f} deg, IM3 {im3:.2f} dBc")
        report(f"u_code{code}_us", u * 1e6)
        report(f"s_code{code}", slope)
        report(f"phase_code{code}_deg", phase)
        report(f"im3_code{code}_dbc", im3)
        report(f"tail_code{code}_ua", current * 1e6)
    dut.close()


if __name__ == "__main__":
    run(main)
