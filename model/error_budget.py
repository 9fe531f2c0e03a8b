#!/usr/bin/env python3
"""Image rejection of the front end and the filter together, from the filter's H_S and H_M and the front end's
I/Q imbalance, after Mahattanakul, "The Effect of I/Q Imbalance and Complex Filter Component Mismatch in Low-IF
Receivers", sections II and III."""

import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    """H_S and H_M of the filter at +w0 and -w0."""
    hs_pos: complex
    hm_pos: complex
    hs_neg: complex
    hm_neg: complex


NO_FILTER = Response(1, 0, 1, 0)


def from_runs(lagging, leading):
    """H_S and H_M from the differential output phasors (O_I, O_Q) of two AC runs at +w0.

    With X meaning Re{X exp(jwt)}, I = 1 and Q = -j (Q lagging) make V_iC = I + jQ a single line at +w and
    V_iD = I - jQ a single line at -w, each of unit weight. The +w line of V_oC = O_I + jO_Q then carries
    H_S(+w) and its -w line H_M(-w); Q leading exchanges the roles of V_iC and V_iD.
    """
    for name, pair in (("lagging", lagging), ("leading", leading)):
        if len(pair) != 2 or not all(_finite(value) for value in pair):
            raise BudgetError(f"the {name} run needs two finite output phasors, got {pair!r}")
    positive = lambda pair: (pair[0] + 1j * pair[1]) / 2
    negative = lambda pair: (pair[0].conjugate() + 1j * pair[1].conjugate()) / 2
    lagging = [complex(value) for value in lagging]
    leading = [complex(value) for value in leading]
    return Response(hs_pos=positive(lagging), hm_neg=negative(lagging),
                    hm_pos=positive(leading), hs_neg=negative(leading))


def imbalance(gain_pct, phase_deg):
    """eps and theta of equations (1) and (2): half the relative gain imbalance and half the phase imbalance."""
    for name, value in (("gain imbalance", gain_pct), ("phase imbalance", phase_deg)):
        if not _finite(value):
            raise BudgetError(f"{name} {value!r} is not a finite number")
    if abs(gain_pct) >= 200:
        raise BudgetError(f"gain imbalance {gain_pct} % leaves one path with no signal")
    if abs(phase_deg) >= 90:
        raise BudgetError(f"phase imbalance {phase_deg} deg is not a quadrature front end")
    return gain_pct / 200, math.radians(phase_deg) / 2


def totals(hs, hm, eps, theta):
    """H_ST and H_MT at one frequency, equations (13) and (14)."""
    cos, sin = math.cos(theta), math.sin(theta)
    h_st = hs * (cos + 1j * eps * sin) + hm * (eps * cos + 1j * sin)
    h_mt = hs * (eps * cos - 1j * sin) + hm * (cos - 1j * eps * sin)
    return h_st, h_mt


def budget(response, gain_pct, phase_deg):
    """irr_db, the in-band ratio of (31), and sir_db, the ratio of (30), both for equal signal and image power."""
    eps, theta = imbalance(gain_pct, phase_deg)
    st_pos, mt_pos = totals(response.hs_pos, response.hm_pos, eps, theta)
    st_neg, mt_neg = totals(response.hs_neg, response.hm_neg, eps, theta)
    wanted = abs(st_pos) ** 2
    if wanted == 0:
        raise BudgetError("the filter passes nothing at +w0")
    in_band = abs(mt_pos) ** 2
    irr_db = math.inf if in_band == 0 else 10 * math.log10(wanted / in_band)
    sir_db = 10 * math.log10(wanted / (in_band + abs(st_neg) ** 2 + abs(mt_neg) ** 2))
    return irr_db, sir_db


def read_response(path):
    """A response file: hs_pos, hm_pos, hs_neg and hm_neg, each as [real, imaginary]."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise BudgetError(f"{path} holds no response object")
    values = {}
    for key in ("hs_pos", "hm_pos", "hs_neg", "hm_neg"):
        pair = data.get(key)
        if not (isinstance(pair, list) and len(pair) == 2 and all(_finite(part) for part in pair)):
            raise BudgetError(f"{path}: {key} must be [real, imaginary], got {pair!r}")
        values[key] = complex(pair[0], pair[1])
    return Response(**values)


def write_response(response, path):
    data = {key: [value.real, value.imag] for key, value in
            (("hs_pos", complex(response.hs_pos)), ("hm_pos", complex(response.hm_pos)),
             ("hs_neg", complex(response.hs_neg)), ("hm_neg", complex(response.hm_neg)))}
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def _finite(value):
    if isinstance(value, bool):
        return False
    if isinstance(value, complex):
        return cmath.isfinite(value)
    return isinstance(value, (int, float)) and math.isfinite(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Image rejection of front-end imbalance and filter together.")
    parser.add_argument("--gain-pct", type=float, required=True, help="front-end gain imbalance, percent")
    parser.add_argument("--phase-deg", type=float, required=True, help="front-end phase imbalance, degrees")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--no-filter", action="store_true", help="H_S = 1 and H_M = 0")
    source.add_argument("--response", help="JSON file of the filter's H_S and H_M at +w0 and -w0")
    arguments = parser.parse_args(argv)
    try:
        response = NO_FILTER if arguments.no_filter else read_response(arguments.response)
        irr_db, sir_db = budget(response, arguments.gain_pct, arguments.phase_deg)
    except BudgetError as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1
    print(f"irr_db = {irr_db:.2f}")
    print(f"sir_db = {sir_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
