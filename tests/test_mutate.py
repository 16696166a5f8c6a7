# Mutation score tests

import random

import pytest

from bitrue.hardening.check import kit_layers, load_limits
from bitrue.hardening.mutate import DRAWN, Cell, delete_contact, draw, judge, main, write
from bitrue.rules import PROJECT_ROOT

GDS = [PROJECT_ROOT / path for path in DRAWN]


@pytest.mark.drawn
def test_same_seed_draws_same_plan():
    layers, limits = kit_layers(), load_limits()
    print("mutate: drawing seed 5, count 12 twice")
    first = [str(mutation) for mutation in draw(GDS, 5, 12, layers, limits)]
    second = [str(mutation) for mutation in draw(GDS, 5, 12, layers, limits)]
    for line in first:
        print(f"mutate: {line}")
    assert first == second


@pytest.mark.drawn
def test_deleted_contact_is_caught(tmp_path):
    layers, limits = kit_layers(), load_limits()
    cell = Cell(PROJECT_ROOT / "build/gds/bt_a21oi_1.gds", layers, limits)
    mutation = delete_contact(cell, random.Random(3), 1)
    print(f"mutate: {mutation}")
    path = write(mutation, layers, tmp_path)
    print(f"mutate: checking {path.name} with the checker and the deck")
    verdict = judge(path, tmp_path, layers, limits)
    print(f"mutate: {verdict}")
    assert verdict.caught


def test_missing_layout_stops_the_run(tmp_path):
    missing = tmp_path / "bt_missing.gds"
    print(f"mutate: running on {missing}")
    assert main(["--seed", "1", "--count", "1", "--out", str(tmp_path), str(missing)]) == 2
