# Balanced stack chain tests

import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from bitrue.netlist import STACK_FORMS, NetlistError, chain_orders, check_balanced, parse, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = ROOT / "doc" / "spec.rst"
SECTION = "Stack forms"
HEADER = ["Cell", "Row", "Form", "Chain orders from Y"]
ROWS = {"NMOS": "nmos", "PMOS": "pmos"}

PAIR = [("A", "B", "C", "D"), ("D", "C", "B", "A")]
CYCLIC = [("A", "B", "C", "D"), ("B", "C", "D", "A"), ("C", "D", "A", "B"), ("D", "A", "B", "C")]


class TableError(Exception):
    pass


@dataclass(frozen=True)
class StackForm:
    cell: str
    kind: str
    form: str
    orders: tuple


def is_heading(lines, index):
    title, below = lines[index].strip(), lines[index + 1] if index + 1 < len(lines) else ""
    return bool(title) and bool(re.fullmatch(r"([=\-~^])\1*", below)) and len(below) >= len(title)


def table_rows(lines, start):
    """The rows of the list-table opening at lines[start], each a list of stripped fields."""
    rows, index = [], start + 1
    while index < len(lines) and (not lines[index].strip() or lines[index].startswith("   :")):
        index += 1
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue
        if not line.startswith(" "):
            break
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        else:
            raise TableError(f"{SECTION}: can't read table line {index + 1}: {line.strip()!r}")
        index += 1
    return rows


def stack_forms(text):
    """Stated stack forms from the Stack forms subsection of the specification."""
    lines = text.splitlines()
    starts = [i for i in range(len(lines) - 1) if lines[i].strip() == SECTION and is_heading(lines, i)]
    if len(starts) != 1:
        raise TableError(f"the specification has {len(starts)} {SECTION} subsections, not one")
    body = []
    for index in range(starts[0] + 2, len(lines)):
        if is_heading(lines, index):
            break
        body.append(index)
    tables = [i for i in body if lines[i].strip() == ".. list-table::"]
    if len(tables) != 1:
        raise TableError(f"{SECTION} holds {len(tables)} list-tables, not one")
    rows = table_rows(lines, tables[0])
    if not rows or rows[0] != HEADER:
        raise TableError(f"{SECTION}: header {rows[0] if rows else 'missing'}, not {HEADER}")
    if len(rows) < 2:
        raise TableError(f"{SECTION}: the table holds no cell")

    # read the rows
    forms = []
    for row in rows[1:]:
        if len(row) != len(HEADER):
            raise TableError(f"{SECTION}: row {row} has {len(row)} fields, not {len(HEADER)}")
        cell, side, form, text = row
        if not re.fullmatch(r"bt_\w+", cell):
            raise TableError(f"{SECTION}: {cell!r} is no cell name")
        if side not in ROWS:
            raise TableError(f"{SECTION}: {cell} names row {side!r}, not NMOS or PMOS")
        if form not in STACK_FORMS:
            raise TableError(f"{SECTION}: {cell} names form {form!r}, not one of {', '.join(STACK_FORMS)}")
        orders = tuple(tuple(part.split()) for part in text.split(";"))
        if any(not order for order in orders):
            raise TableError(f"{SECTION}: {cell} has an empty chain in {text!r}")
        forms.append(StackForm(cell, ROWS[side], form, orders))
    if len({(f.cell, f.kind) for f in forms}) != len(forms):
        raise TableError(f"{SECTION}: a cell row is listed twice")
    return forms


def form_problems(path, kind, form, stated):
    """Every way the chains of one CDL differ from a stated form and orders, as lines of text."""
    try:
        cell = read_cell(path)
        found = chain_orders(cell, kind)
    except NetlistError as error:
        return [str(error)]
    problems = []
    wanted = sorted(tuple(order) for order in stated)
    if found != wanted:
        shown = "; ".join(" ".join(order) for order in found) or "none"
        left = ", ".join(f"{t.name}({t.gate})x{t.m}" for t in cell.of_kind(kind))
        problems.append(f"{cell.name} {kind} chains from Y are {shown}, stated "
                        f"{'; '.join(' '.join(order) for order in wanted)} (devices {left})")
    try:
        check_balanced(found, form)
    except NetlistError as error:
        problems.append(f"{cell.name} {kind} is no {form}: {error}")
    return problems


# stated forms against the committed cells

def test_committed_cells_have_the_stated_stack_forms():
    print(f"chains: reading {SECTION} from {SPEC.relative_to(ROOT)}")
    forms = stack_forms(SPEC.read_text())
    problems = []
    for stated in forms:
        print(f"chains: {stated.cell} {stated.kind} {stated.form}")
        problems += form_problems(ROOT / "cells" / f"{stated.cell}.cdl", stated.kind, stated.form, stated.orders)
    assert not problems, "\n".join(problems)


CASE_FORMS = [
    ("model_nand4_pair", "nmos", "reversed pair", PAIR),
    ("model_a21oi_pair", "nmos", "reversed pair", [("A1", "A2"), ("A2", "A1")]),
    ("model_nor4_cyclic", "pmos", "cyclic", CYCLIC),
]


@pytest.mark.parametrize("name, kind, form, stated", CASE_FORMS)
def test_model_cases_have_their_stack_forms(name, kind, form, stated):
    print(f"chains: {name} {kind} {form}")
    assert form_problems(CASES / f"{name}.cdl", kind, form, stated) == []


def test_input_one_position_off_fails_both_checks():
    print("chains: chains_nand4_off against the reversed pair")
    problems = form_problems(CASES / "chains_nand4_off.cdl", "nmos", "reversed pair", PAIR)
    print("\n".join(problems))
    assert len(problems) == 2
    assert "chains from Y are A B C D; D C A B, stated A B C D; D C B A" in problems[0]
    assert "input A takes position 3 in D C A B, not 4" in problems[1]


def test_other_row_and_other_stages_hold_no_chain():
    print("chains: parallel devices, networks and earlier stages")
    assert chain_orders(read_cell(CASES / "model_nand4_pair.cdl"), "pmos") == []
    assert chain_orders(read_cell(CASES / "model_a21oi_pair.cdl"), "pmos") == []
    assert chain_orders(read_cell(CASES / "model_a21oi.cdl"), "pmos") == []
    assert chain_orders(read_cell(CASES / "model_a22oi_staged.cdl"), "nmos") == []


# malformed chains

CHAIN = """* two-input chain
.SUBCKT t_nand2 Y A B VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ENDS
"""


def test_two_input_chain_reads_from_output():
    print("chains: t_nand2 drawn from the rail upwards")
    flipped = CHAIN.replace("MN0 Y A n1", "MN0 n1 A Y").replace("MN1 n1 B VSS", "MN1 VSS B n1")
    for text in (CHAIN, flipped):
        assert chain_orders(parse(text)["t_nand2"], "nmos") == [("A", "B")]


@pytest.mark.parametrize("text, message", [
    (CHAIN.replace("MN1 n1 B VSS", "MN1 n2 B VSS"), "ends at n1"),
    (CHAIN.replace("MP1 Y B VDD", "MP1 n1 B VDD"), "branches at n1 into MP1"),
    (CHAIN.replace("MP1 Y B VDD", "MP1 Y n1 VDD"), "branches at n1, which also drives a gate"),
    (CHAIN.replace("MN1 n1 B VSS", "MN1 n1 B VDD"), "runs from Y to VDD"),
])
def test_malformed_chain_raises_with_cell_name(text, message):
    print(f"chains: malformed t_nand2, expecting {message!r}")
    cell = parse(text)["t_nand2"]
    with pytest.raises(NetlistError, match=rf"t_nand2: nmos chain of .*{re.escape(message)}"):
        chain_orders(cell, "nmos")


def test_unknown_kind_raises():
    print("chains: unknown device kind")
    with pytest.raises(NetlistError, match="t_nand2: no device kind 'npn'"):
        chain_orders(parse(CHAIN)["t_nand2"], "npn")


# balance of the orders

def test_balanced_forms_pass_in_any_chain_order():
    print("chains: reversed pair and cyclic set, chains listed in any order")
    check_balanced(PAIR, "reversed pair")
    check_balanced(PAIR[::-1], "reversed pair")
    check_balanced(CYCLIC, "cyclic")
    check_balanced([CYCLIC[2], CYCLIC[1], CYCLIC[0], CYCLIC[3]], "cyclic")


@pytest.mark.parametrize("orders, form, message", [
    ([CYCLIC[0], CYCLIC[1], ("C", "D", "A", "A"), CYCLIC[3]], "cyclic", "chain C D A A holds input A twice"),
    ([("A", "B", "C", "D"), ("B", "A", "D", "C"), ("C", "D", "A", "B"), ("D", "C", "B", "A")], "cyclic",
     "chain B A D C is no cyclic shift of A B C D"),
    ([CYCLIC[0], CYCLIC[1], CYCLIC[1], CYCLIC[3]], "cyclic", "input B takes position 1 in 2 chains"),
    (CYCLIC[:3], "cyclic", "a cyclic set of 4 inputs needs 4 chains, found 3"),
    ([("A", "B", "C", "D"), ("D", "C", "B")], "reversed pair", "chains of unequal length"),
    ([("A", "B", "C", "D"), ("D", "C", "A", "B")], "reversed pair", "input A takes position 3 in D C A B, not 4"),
    ([("A", "B", "C", "D"), ("D", "C", "B", "E")], "reversed pair", "input A of chain A B C D is missing"),
    (PAIR * 2, "reversed pair", "exactly two chains, found 4"),
    ([], "reversed pair", "found none"),
    ([("A",), ("A",)], "reversed pair", "fewer than two inputs"),
    (PAIR, "mirrored", "no stack form 'mirrored'"),
])
def test_unbalanced_orders_raise(orders, form, message):
    print(f"chains: {form} check, expecting {message!r}")
    with pytest.raises(NetlistError, match=re.escape(message)):
        check_balanced(orders, form)


# the table itself

GOOD_TABLE = """Cell form
~~~~~~~~~

Text.

Stack forms
~~~~~~~~~~~

Text.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - Cell
     - Row
     - Form
     - Chain orders from Y
   * - bt_nand4_1
     - NMOS
     - reversed pair
     - A B C D; D C B A

Sizes
~~~~~

.. list-table::

   * - Other
"""


def test_table_is_read():
    print("chains: a well-formed Stack forms table")
    assert stack_forms(GOOD_TABLE) == [StackForm("bt_nand4_1", "nmos", "reversed pair", tuple(PAIR))]


@pytest.mark.parametrize("text, message", [
    (GOOD_TABLE.replace("Stack forms\n~~~~~~~~~~~", "Stack\n~~~~~"), "0 Stack forms subsections"),
    (GOOD_TABLE.replace(".. list-table::\n   :header-rows: 1", ".. table::\n   :header-rows: 1"), "0 list-tables"),
    (GOOD_TABLE.replace("     - reversed pair\n", ""), "has 3 fields"),
    (GOOD_TABLE.replace("     - NMOS", "     - XMOS"), "row 'XMOS'"),
    (GOOD_TABLE.replace("     - reversed pair", "     - reversed"), "form 'reversed'"),
    (GOOD_TABLE.replace("     - Chain orders from Y", "     - Orders"), "header"),
    (GOOD_TABLE.replace("A B C D; D C B A", "A B C D;"), "empty chain"),
    (GOOD_TABLE.replace("     - NMOS", "    NMOS"), "can't read table line"),
    (GOOD_TABLE.replace("   * - bt_nand4_1\n     - NMOS\n     - reversed pair\n     - A B C D; D C B A\n", ""),
     "holds no cell"),
])
def test_garbled_table_raises(text, message):
    print(f"chains: garbled table, expecting {message!r}")
    with pytest.raises(TableError, match=re.escape(message)):
        stack_forms(text)


def test_spec_without_the_subsection_raises():
    print(f"chains: {SPEC.relative_to(ROOT)} with {SECTION} taken out")
    text = SPEC.read_text().replace(f"\n{SECTION}\n", "\nStack shapes\n")
    with pytest.raises(TableError, match="0 Stack forms subsections"):
        stack_forms(text)
