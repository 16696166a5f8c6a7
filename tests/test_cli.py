# bitrue command tests

import subprocess
import sys

import pytest

from bitrue import cli
from bitrue.rules import PROJECT_ROOT

MISSING = "nokit_a21oi_1"

# each verb that takes cells, with the arguments that reach the cell; a verb
# that clears its old report before it starts writes into the test's folder
CELL_VERBS = {
    "solve": [MISSING],
    "lef": [MISSING],
    "pins": [MISSING],
    "mismatch": [MISSING],
    "compare": [MISSING],
    "characterise": [MISSING, "--corner", "tt"],
    "liberty": [MISSING, "--corner", "tt"],
    "verilog": [MISSING],
    "spacing": [MISSING],
    "set": [MISSING, "--corner", "tt"],
    "set-report": [MISSING, "--out", "{folder}/report.txt"],
    "harder": [MISSING, "--out", "{folder}"],
    "sizing": ["report", MISSING],
}


def run(*arguments):
    print(f"cli: bitrue {' '.join(arguments)}")
    return subprocess.run([sys.executable, "-m", "bitrue", *arguments], capture_output=True, text=True,
                          cwd=PROJECT_ROOT)


def test_unknown_verb_fails_with_the_verbs():
    done = run("nokit")
    print(done.stderr)
    assert done.returncode == 2
    assert "bitrue: unknown verb 'nokit'" in done.stderr
    assert all(verb in done.stderr for verb in cli.VERBS)


def test_no_verb_fails_and_help_passes():
    assert run().returncode == 2
    done = run("--help")
    assert done.returncode == 0
    assert "usage: bitrue VERB" in done.stdout


@pytest.mark.parametrize("verb", list(cli.VERBS))
def test_each_verb_has_its_own_help(verb, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([verb, "--help"])
    assert done.value.code == 0
    assert f"usage: bitrue {verb}" in capsys.readouterr().out


@pytest.mark.parametrize("verb", list(CELL_VERBS))
def test_missing_cell_fails_with_its_name(verb, tmp_path):
    done = run(verb, *(argument.format(folder=tmp_path) for argument in CELL_VERBS[verb]))
    print(done.stderr)
    assert done.returncode != 0
    assert MISSING in done.stderr
    assert "Traceback" not in done.stderr


def test_every_cell_verb_is_a_verb():
    assert set(CELL_VERBS) <= set(cli.VERBS)
