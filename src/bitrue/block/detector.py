# Frame-word detector netlist

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

from bitrue.rules import PROJECT_ROOT

MODULE = "frame_word_detector"
FRAME_WORD = 0xF628
WIDTH = 16
ALIGNMENTS = 16
STORED = WIDTH + ALIGNMENTS - 1
# loads on one flip-flop output; at the kit Liberty's own limit of 8 the
# CLK-to-Q at ss grows to 0.52 ns with a 0.34 ns edge, too slow for the period
FANOUT = 4
FLOP = "sg13g2_dfrbp_1"
OUTPUT = PROJECT_ROOT / "block" / f"{MODULE}.v"
GENERATOR = "bitrue detector"

# alignments whose gate also reports while force_found is high
FORCED = range(8, ALIGNMENTS)
QUAD_PINS = ("A", "B", "C", "D")


@dataclass(frozen=True)
class Form:
    """The cells of one alignment's compare in one form."""
    quad: str
    word: str
    gate: str
    forced_gate: str


FORMS = {
    "oai": Form("bt_nand4_1", "bt_nor4_1", "bt_o21ai_1", "bt_o22ai_1"),
    "aoi": Form("bt_nor4_1", "bt_nand4_1", "bt_a21oi_1", "bt_a22oi_1"),
}

# what each gate pin carries, with the value it takes when that signal is
# asserted: an enable high, or the word at a match; in the two-pair gates
# the match goes on B1, next to the output of the first stage's series stack
GATE_ROLES = {
    "bt_o21ai_1": {"A1": ("hunt", 1), "A2": ("lock", 1), "B1": ("match", 1)},
    "bt_a21oi_1": {"A1": ("hunt", 0), "A2": ("lock", 0), "B1": ("match", 0)},
    "bt_o22ai_1": {"A1": ("hunt", 1), "A2": ("lock", 1), "B1": ("match", 1), "B2": ("force", 1)},
    "bt_a22oi_1": {"A1": ("hunt", 0), "A2": ("lock", 0), "B1": ("match", 0), "B2": ("force", 0)},
}


@dataclass
class Flop:
    name: str
    d: str
    q: list = field(default_factory=list)
    qn: list = field(default_factory=list)


def pattern_bit(i):
    return (FRAME_WORD >> i) & 1


def stored_name(j):
    """Bit j of the two stored words: 0 to 15 the current word, 16 up the previous one."""
    return f"cur{j}" if j < WIDTH else f"prev{j - WIDTH}"


def literal(form, i):
    """The flop output that a compare of pattern bit i reads in each form.

    The oai form's NAND4 wants each input high on a match and the aoi
    form's NOR4 wants each input low on a match, so for one pattern bit
    the two forms read opposite flop outputs.
    """
    high_on_match = "q" if pattern_bit(i) else "qn"
    if form == "oai":
        return high_on_match
    return "qn" if high_on_match == "q" else "q"


def split(items, parts):
    """Items in contiguous runs of nearly equal length."""
    size, extra = divmod(len(items), parts)
    runs, start = [], 0
    for part in range(parts):
        end = start + size + (1 if part < extra else 0)
        runs.append(items[start:end])
        start = end
    return runs


def windows_of(j):
    return [k for k in range(ALIGNMENTS) if k <= j <= k + WIDTH - 1]


def build():
    """Flops, compare cells and nets of the detector, in a fixed order.

    Each form has its own word and control registers, so the two detectors
    share only the input ports.
    """
    flops, cells = [], []
    by_name, source_of, control_of = {}, {}, {}

    def add(name, d=""):
        by_name[name] = Flop(name, d)
        flops.append(by_name[name])
        return by_name[name]

    for form in FORMS:
        # copies of each stored bit, the previous word first because the
        # current word's Q also drives the previous word's copies
        sinks, copies = {}, {}
        for j in reversed(range(STORED)):
            q = [k for k in windows_of(j) if literal(form, j - k) == "q"]
            qn = [k for k in windows_of(j) if literal(form, j - k) == "qn"]
            sinks[j] = (q, qn)
            following = copies.get(j + WIDTH, 0)
            copies[j] = max(1, math.ceil(max(len(q) + following, len(qn)) / FANOUT))

        # each copy serves a contiguous run of the windows on each output
        for j in range(STORED):
            names = [f"{form}_{stored_name(j)}_{copy}" for copy in range(copies[j])]
            for name in names:
                add(name)
            for outputs in sinks[j]:
                for copy, run in enumerate(split(outputs, copies[j])):
                    for k in run:
                        source_of[(form, j, k)] = names[copy]

        # data into the current word, the current word into the previous one
        for j in range(STORED):
            for copy in range(copies[j]):
                flop = by_name[f"{form}_{stored_name(j)}_{copy}"]
                if j < WIDTH:
                    flop.d = f"data[{j}]"
                    continue
                source = j - WIDTH
                feeders = [by_name[f"{form}_{stored_name(source)}_{c}"] for c in range(copies[source])]
                loads = [sum(1 for k in sinks[source][0] if source_of[(form, source, k)] == feeder.name)
                         + len(feeder.q) for feeder in feeders]
                feeder = feeders[loads.index(min(loads))]
                flop.d = f"{feeder.name}_q"
                feeder.q.append((flop.name, "D"))

        # control registers
        for signal, port, alignments in (("hunt", "hunt", range(ALIGNMENTS)), ("force", "force_found", FORCED)):
            for copy, run in enumerate(split(list(alignments), math.ceil(len(alignments) / FANOUT))):
                add(f"{form}_{signal}_{copy}", port)
                for k in run:
                    control_of[(form, signal, k)] = f"{form}_{signal}_{copy}"
        for k in range(ALIGNMENTS):
            add(f"{form}_lock{k}", f"lock[{k}]")
            control_of[(form, "lock", k)] = f"{form}_lock{k}"

    # compare cells of each alignment in both forms
    for k in range(ALIGNMENTS):
        for form, cells_of in FORMS.items():
            group_nets = []
            for g in range(WIDTH // 4):
                name = f"{form}{k}_g{g}"
                pins = {}
                for pin, i in zip(QUAD_PINS, range(4 * g + 3, 4 * g - 1, -1)):
                    source = by_name[source_of[(form, k + i, k)]]
                    output = literal(form, i)
                    getattr(source, output).append((name, pin))
                    pins[pin] = f"{source.name}_{output}"
                pins["Y"] = f"{name}_y"
                cells.append((cells_of.quad, name, pins))
                group_nets.append(pins["Y"])
            name = f"{form}{k}_all"
            pins = dict(zip(QUAD_PINS, reversed(group_nets)))
            pins["Y"] = f"{name}_y"
            cells.append((cells_of.word, name, pins))
            gate = cells_of.forced_gate if k in FORCED else cells_of.gate
            name = f"{form}{k}_gate"
            match = pins["Y"]
            pins = {}
            for pin, (role, asserted) in GATE_ROLES[gate].items():
                if role == "match":
                    pins[pin] = match
                    continue
                flop = by_name[control_of[(form, role, k)]]
                output = "q" if asserted else "qn"
                getattr(flop, output).append((name, pin))
                pins[pin] = f"{flop.name}_{output}"
            pins["Y"] = f"{name}_y"
            cells.append((gate, name, pins))
            add(f"found_{form}{k}", pins["Y"])

    return flops, cells


def output_net(flop, form):
    """The port that a detection flop drives: high when the frame word is found."""
    k = flop.name.removeprefix(f"found_{form}")
    return f"found_{form}[{k}]"


def verilog(flops, cells):
    lines = [f"// Generated by {GENERATOR}; do not edit.",
             f"// Searches every alignment of the frame word {FRAME_WORD:04X} hex across two {WIDTH}-bit words.",
             f"// Alignments {FORCED.start} to {FORCED.stop - 1} also report while force_found is high.",
             f"module {MODULE} (clk, rst_n, data, hunt, lock, force_found, found_oai, found_aoi);",
             "  input clk;", "  input rst_n;", f"  input [{WIDTH - 1}:0] data;", "  input hunt;",
             f"  input [{ALIGNMENTS - 1}:0] lock;", "  input force_found;", f"  output [{ALIGNMENTS - 1}:0] found_oai;",
             f"  output [{ALIGNMENTS - 1}:0] found_aoi;", ""]
    wires = []
    for flop in flops:
        if not flop.name.startswith("found_"):
            wires += [f"{flop.name}_q", f"{flop.name}_qn"]
    for _, _, pins in cells:
        wires.append(pins["Y"])
    wires += [f"{flop.name}_unused" for flop in flops if flop.name.startswith("found_")]
    lines += [f"  wire {wire};" for wire in wires]
    lines.append("")

    for flop in flops:
        if flop.name.startswith("found_oai"):
            q, qn = f"{flop.name}_unused", output_net(flop, "oai")
        elif flop.name.startswith("found_aoi"):
            q, qn = output_net(flop, "aoi"), f"{flop.name}_unused"
        else:
            q, qn = f"{flop.name}_q", f"{flop.name}_qn"
        lines.append(f"  {FLOP} {flop.name} (.CLK(clk), .RESET_B(rst_n), .D({flop.d}), "
                     f".Q({q}), .Q_N({qn}));")
    lines.append("")
    for cell, name, pins in cells:
        ports = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({ports});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bitrue detector", description="Write the frame-word detector's structural Verilog.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    flops, cells = build()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(verilog(flops, cells))
    print(f"detector: {len(flops)} flops and {len(cells)} compare cells in {args.out}")
    return 0

