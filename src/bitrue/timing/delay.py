# Rise and fall delay bench

import itertools
import math
from dataclasses import dataclass

from bitrue.spice import BenchError, read_values, run_ngspice

SUPPLIES = ("VDD", "VSS")
OUTPUT = "Y"

# The kit Liberty gives transitions from 20 % to 80 % of the swing with
# slew_derate_from_library 1, so a 0.1 ns transition is a linear ramp of
# 0.1 / 0.6 ns from rail to rail.
TRANSITION = 0.1e-9
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
RAMP = TRANSITION / (SLEW_UPPER - SLEW_LOWER)
EDGE_START = 0.2e-9
STOP_TIME = 1.7e-9
TIME_STEP = 5e-12

MISMATCH_LIMIT = 0.10
SPREAD_GOAL = 0.15


@dataclass(frozen=True)
class Case:
    pin: str
    side: tuple
    inverting: bool

    def side_text(self):
        return " ".join(f"{pin}={int(value)}" for pin, value in self.side) or "-"


@dataclass(frozen=True)
class Delay:
    case: Case
    rise: float
    fall: float


@dataclass(frozen=True)
class Worst:
    value: float
    delay: Delay


def cases_of(pins, function):
    """Every input with every side state in which it switches the output."""
    cases = []
    for pin in pins:
        others = [p for p in pins if p != pin]
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            low = function({**side, pin: False})
            high = function({**side, pin: True})
            if low != high:
                cases.append(Case(pin, tuple(zip(others, values)), bool(low)))
    if not cases:
        raise BenchError("the function depends on none of its inputs")
    return cases


# figures

def check_delay(value):
    if not (isinstance(value, float) and math.isfinite(value) and value > 0):
        raise BenchError(f"a delay must be a positive number, not {value!r}")
    return value


def mismatch(rise, fall):
    check_delay(rise)
    check_delay(fall)
    return abs(rise - fall) / ((rise + fall) / 2)


def worst_mismatch(delays):
    if not delays:
        raise BenchError("no delays to compare")
    return max((Worst(mismatch(d.rise, d.fall), d) for d in delays), key=lambda w: w.value)


def spread(delays):
    """Largest minus smallest input delay over their mean, on the worse edge.

    Each input's delay on an edge is that of its slowest side state.
    """
    for d in delays:
        check_delay(d.rise)
        check_delay(d.fall)
    pins = sorted({d.case.pin for d in delays})
    if len(pins) < 2:
        raise BenchError("the spread needs at least two inputs")
    result = 0.0
    for edge in ("rise", "fall"):
        per_pin = [max(getattr(d, edge) for d in delays if d.case.pin == pin) for pin in pins]
        result = max(result, (max(per_pin) - min(per_pin)) / (sum(per_pin) / len(per_pin)))
    return result


def slowest(delays):
    if not delays:
        raise BenchError("no delays to compare")
    return max(max(check_delay(d.rise), check_delay(d.fall)) for d in delays)


def within_limit(value, limit=MISMATCH_LIMIT):
    return value <= limit


# deck and run

def input_pins(ports):
    return [p for p in ports if p not in SUPPLIES and p != OUTPUT]


def deck_text(title, name, ports, cases, vdd, preamble, loads, ramp=RAMP):
    """Two transients with an instance for every case and load.

    The switching input rises at EDGE_START in the first run and falls at
    EDGE_START in the second, each from the DC operating point. Inner nodes
    of a stack settle far more slowly than the output, so an edge that
    follows the other in one run would see the nodes that it left behind.
    The measures are named d{rise|fall}_{k} by the output's edge, with k
    running over the cases for the first load, then the second, and so on.
    """
    if OUTPUT not in ports or not all(s in ports for s in SUPPLIES):
        raise BenchError(f"{name}: ports {' '.join(ports)} lack {OUTPUT}, VDD or VSS")
    half = vdd / 2
    lines = [f"* {title}", *preamble, f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    inputs = input_pins(ports)
    sources, rising, falling = [], [], []
    for k, (load, case) in enumerate(itertools.product(loads, cases)):
        side = dict(case.side)
        nets = {"VDD": "vdd", "VSS": "vss", OUTPUT: f"y_{k}"}
        for pin in inputs:
            nets[pin] = f"in_{k}_{pin.lower()}"
        lines.append(f"x_{k} {' '.join(nets[p] for p in ports)} {name}")
        for pin in inputs:
            if pin == case.pin:
                source = f"v_{k}_{pin.lower()}"
                sources.append(source)
                lines.append(f"{source} {nets[pin]} 0 pulse(0 {vdd} {EDGE_START:.4e} {ramp:.4e} {ramp:.4e} "
                             f"{2 * STOP_TIME:.4e} {4 * STOP_TIME:.4e})")
            else:
                lines.append(f"v_{k}_{pin.lower()} {nets[pin]} 0 {vdd if side[pin] else 0}")
        lines.append(f"c_{k} {nets[OUTPUT]} 0 {load:.4e}")
        out_after_rise = "fall" if case.inverting else "rise"
        out_after_fall = "rise" if case.inverting else "fall"
        rising.append(f"meas tran d{out_after_rise}_{k} trig v({nets[case.pin]}) val={half} rise=1 "
                      f"targ v({nets[OUTPUT]}) val={half} {out_after_rise}=1")
        falling.append(f"meas tran d{out_after_fall}_{k} trig v({nets[case.pin]}) val={half} fall=1 "
                       f"targ v({nets[OUTPUT]}) val={half} {out_after_fall}=1")
    lines += [".control", "set num_threads=1", f"tran {TIME_STEP:.1e} {STOP_TIME:.4e}", *rising]

    # turn every switching source over for the falling input
    for source in sources:
        lines.append(f"alter @{source}[pulse] = [ {vdd} 0 {EDGE_START:.4e} {ramp:.4e} {ramp:.4e} "
                     f"{2 * STOP_TIME:.4e} {4 * STOP_TIME:.4e} ]")
    lines += [f"tran {TIME_STEP:.1e} {STOP_TIME:.4e}", *falling, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_measures(text, names):
    values = read_values(text, names)
    for name, value in values.items():
        if not 0 < value < STOP_TIME:
            raise BenchError(f"measure {name}: {value!r} is no delay")
    return values


def measure(title, name, ports, function, vdd, preamble, folder, loads, files=None, ramp=RAMP):
    """Rise and fall delays of every case, as a list for each load."""
    cases = cases_of(input_pins(ports), function)
    log = run_ngspice(folder, deck_text(title, name, ports, cases, vdd, preamble, loads, ramp), files)
    count = len(cases) * len(loads)
    names = [f"d{edge}_{k}" for k in range(count) for edge in ("rise", "fall")]
    try:
        values = read_measures(log, names)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    result = {}
    for j, load in enumerate(loads):
        result[load] = [Delay(case, values[f"drise_{j * len(cases) + k}"], values[f"dfall_{j * len(cases) + k}"])
                        for k, case in enumerate(cases)]
    return result
