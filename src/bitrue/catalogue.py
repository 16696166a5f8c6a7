# Release 1 cells

from dataclasses import dataclass

# reference load of a drive 1 cell, in farad
REFERENCE_LOAD = 10e-15


@dataclass(frozen=True)
class Entry:
    pins: tuple
    function: object
    drive: int
    kit: str
    expression: str

    @property
    def reference_load(self):
        return self.drive * REFERENCE_LOAD


def a21oi(v):
    return not ((v["A1"] and v["A2"]) or v["B1"])


def o21ai(v):
    return not ((v["A1"] or v["A2"]) and v["B1"])


def a22oi(v):
    return not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]))


def o22ai(v):
    return not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))


def a221oi(v):
    return not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]) or v["C1"])


def nand3(v):
    return not (v["A"] and v["B"] and v["C"])


def nand4(v):
    return not (v["A"] and v["B"] and v["C"] and v["D"])


def nor3(v):
    return not (v["A"] or v["B"] or v["C"])


def nor4(v):
    return not (v["A"] or v["B"] or v["C"] or v["D"])


# bt_o22ai_1 has no kit counterpart and is compared with sg13g2_o21ai_1
CELLS = {
    "bt_a21oi_1": Entry(("A1", "A2", "B1"), a21oi, 1, "sg13g2_a21oi_1",
        "!((A1*A2)+B1)"),
    "bt_a21oi_2": Entry(("A1", "A2", "B1"), a21oi, 2, "sg13g2_a21oi_2",
        "!((A1*A2)+B1)"),
    "bt_o21ai_1": Entry(("A1", "A2", "B1"), o21ai, 1, "sg13g2_o21ai_1",
        "!((A1+A2)*B1)"),
    "bt_a22oi_1": Entry(("A1", "A2", "B1", "B2"), a22oi, 1, "sg13g2_a22oi_1",
        "!((A1*A2)+(B1*B2))"),
    "bt_o22ai_1": Entry(("A1", "A2", "B1", "B2"), o22ai, 1, "sg13g2_o21ai_1",
        "!((A1+A2)*(B1+B2))"),
    "bt_a221oi_1": Entry(("A1", "A2", "B1", "B2", "C1"), a221oi, 1, "sg13g2_a221oi_1",
        "!((A1*A2)+(B1*B2)+C1)"),
    "bt_nand3_2": Entry(("A", "B", "C"), nand3, 2, "sg13g2_nand3_1",
        "!(A*B*C)"),
    "bt_nand4_1": Entry(("A", "B", "C", "D"), nand4, 1, "sg13g2_nand4_1",
        "!(A*B*C*D)"),
    "bt_nor3_2": Entry(("A", "B", "C"), nor3, 2, "sg13g2_nor3_2",
        "!(A+B+C)"),
    "bt_nor4_1": Entry(("A", "B", "C", "D"), nor4, 1, "sg13g2_nor4_1",
        "!(A+B+C+D)"),
}

CENTRAL_CELLS = ("bt_a21oi_1", "bt_o21ai_1", "bt_nand4_1", "bt_nor4_1")


def kit_function(kit):
    """The library cell whose function and pins a kit counterpart shares."""
    for name, item in CELLS.items():
        if item.kit == kit and name.split("_")[1] == kit.split("_")[1]:
            return name
    raise LookupError(f"{kit} is no kit counterpart of the library's functions")


def entry(name):
    if name not in CELLS:
        raise LookupError(f"{name} is no cell of the library")
    return CELLS[name]
