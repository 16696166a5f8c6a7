# Per-input spread against a separately written deck

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bitrue import catalogue, netlist, spice
from bitrue.timing import delay, sizing

CASES = Path(__file__).parent / "cases"
CELL = CASES / "model_nand4_pair.cdl"
DECK = CASES / "spread_nand4_pair.spice"
INPUTS = ("A", "B", "C", "D")
LOAD = 10e-15
STOP_TIME = 1.7e-9

# The bench and the deck share models, ramp and time step and agree to about
# 0.01 %. 0.5 % per delay is below the smallest gap a swap would open (1.8 %
# between A and B on tpLH, 2.2 % between the two edges of A), and 0.2 points
# of spread is far below the 2.4 points between the two edges' spreads.
DELAY_TOLERANCE = 0.005
SPREAD_TOLERANCE = 0.002

# A and D, and B and C, take mirrored positions in the reversed pair, so
# their delays are equal and a swap between them changes nothing.
DISTINCT_PAIRS = (("A", "B"), ("A", "C"), ("D", "B"), ("D", "C"))


def deck_delays(folder):
    """tpLH and tpHL of each input from the hand-written deck, as {input: (tplh, tphl)}."""
    folder.mkdir(parents=True, exist_ok=True)
    root = spice.pdk_root()
    shutil.copy(root / spice.KIT_SPICEINIT, folder / ".spiceinit")
    shutil.copy(DECK, folder / DECK.name)
    env = dict(os.environ, PDK=spice.KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {folder / 'deck.log'}"

    # refuse error lines and failed measures
    bad = re.findall(r"^.*(?:\berror\b|failed).*$", log, re.M | re.I)
    assert not bad, f"ngspice reported {bad[0].strip()!r}"

    # read each measure once
    values = {}
    for pin in INPUTS:
        for edge in ("tplh", "tphl"):
            name = f"{edge}_{pin.lower()}"
            found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
            assert len(found) == 1, f"measure {name}: found {len(found)} results, need one"
            value = float(found[0])
            assert math.isfinite(value) and 0 < value < STOP_TIME, f"measure {name}: {found[0]} is no delay"
            values[name] = value
    return {pin: (values[f"tplh_{pin.lower()}"], values[f"tphl_{pin.lower()}"]) for pin in INPUTS}


def hand_spread(per_input):
    """Largest minus smallest input delay over their mean, on the edge where that is larger."""
    result = 0.0
    for edge in (0, 1):
        values = [delays[edge] for delays in per_input.values()]
        result = max(result, (max(values) - min(values)) / (sum(values) / len(values)))
    return result


def test_spread_of_balanced_nand4_matches_separate_deck(tmp_path):
    corner = spice.corner_of("ss")
    cell = netlist.read_cell(CELL)

    print(f"spread: {cell.name} on the sizing bench at {corner.name}, {LOAD * 1e15:.0f} fF")
    delays = sizing.simulate(cell, corner, tmp_path / "bench", [LOAD], function=catalogue.nand4, wiring=0.0)[LOAD]
    assert sorted(d.case.pin for d in delays) == list(INPUTS)
    for d in delays:
        assert all(value for _, value in d.case.side), f"{d.case.pin}: side state {d.case.side_text()}"
    bench = {d.case.pin: (d.rise, d.fall) for d in delays}

    print(f"spread: {cell.name} in {DECK.name}")
    deck = deck_delays(tmp_path / "deck")

    # compare input by input, edge by edge
    for pin in INPUTS:
        print(f"spread: {pin} tpLH bench {bench[pin][0] * 1e12:.2f} ps deck {deck[pin][0] * 1e12:.2f} ps, "
              f"tpHL bench {bench[pin][1] * 1e12:.2f} ps deck {deck[pin][1] * 1e12:.2f} ps")
    for pin in INPUTS:
        assert bench[pin][0] == pytest.approx(deck[pin][0], rel=DELAY_TOLERANCE, abs=0), f"{pin} tpLH"
        assert bench[pin][1] == pytest.approx(deck[pin][1], rel=DELAY_TOLERANCE, abs=0), f"{pin} tpHL"

    # check that a swap would show
    for pin in INPUTS:
        rise, fall = deck[pin]
        assert abs(rise - fall) / min(rise, fall) > 2 * DELAY_TOLERANCE, f"{pin}: edges too close to tell apart"
    for first, second in DISTINCT_PAIRS:
        for edge in (0, 1):
            gap = abs(deck[first][edge] - deck[second][edge]) / min(deck[first][edge], deck[second][edge])
            assert gap > 2 * DELAY_TOLERANCE, f"{first} and {second} too close to tell apart"

    expected = hand_spread(deck)
    measured = delay.spread(delays)
    print(f"spread: bench {measured:.2%}, deck {expected:.2%}")
    assert measured == pytest.approx(expected, abs=SPREAD_TOLERANCE)
