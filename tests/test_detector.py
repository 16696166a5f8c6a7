# Frame-word detector netlist tests

import os
import random
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from bitrue.block import detector, skew
from bitrue.rules import PROJECT_ROOT

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
DRAWN = ("bt_a21oi_1", "bt_o21ai_1", "bt_nand4_1", "bt_nor4_1", "bt_a22oi_1", "bt_o22ai_1")
INPUT_PINS = {"A", "B", "C", "D", "A1", "A2", "B1", "B2", "CLK", "RESET_B"}


def read_netlist(text):
    """Instances of the structural Verilog as (cell, name, {pin: net})."""
    return [(cell, name, pins) for name, (cell, pins) in skew.read_verilog(text).items()]


def test_committed_netlist_is_the_generators():
    print("detector: comparing block/frame_word_detector.v with a fresh netlist")
    assert detector.OUTPUT.read_text() == detector.verilog(*detector.build())


def test_no_flop_output_drives_more_than_the_fanout_limit():
    instances = read_netlist(detector.OUTPUT.read_text())
    loads = defaultdict(int)
    for _, _, pins in instances:
        for pin, net in pins.items():
            if pin in INPUT_PINS:
                loads[net] += 1
    drivers = [pins[pin] for cell, _, pins in instances if cell == detector.FLOP for pin in ("Q", "Q_N")]
    assert drivers
    worst = max(loads[net] for net in drivers)
    print(f"detector: the most loaded flop output drives {worst} pins")
    assert worst <= detector.FANOUT


def test_paths_from_one_launch_pin_have_equal_depth_and_every_drawn_cell_is_used():
    instances = read_netlist(detector.OUTPUT.read_text())
    driver = {}
    for cell, name, pins in instances:
        for pin in ("Y", "Q", "Q_N"):
            if pin in pins:
                driver[pins[pin]] = (cell, name, pins)

    def launches(net, passed=()):
        """(launch net, cells passed) of every path that ends at net."""
        cell, name, pins = driver[net]
        if cell == detector.FLOP:
            return [(net, passed)]
        return [found for pin, source in pins.items() if pin != "Y"
                for found in launches(source, ((cell, name),) + passed)]

    groups = defaultdict(list)
    endpoints = [pins["D"] for cell, name, pins in instances if name.startswith("found_")]
    assert len(endpoints) == 2 * detector.ALIGNMENTS
    for net in endpoints:
        for launch, passed in launches(net):
            groups[launch].append(passed)
    depths = {launch: {len(passed) for passed in paths} for launch, paths in groups.items()}
    print(f"detector: {len(depths)} launch pins, path depths {sorted(set().union(*depths.values()))}")
    assert all(len(found) == 1 for found in depths.values())
    assert {3} == {depth for launch, found in depths.items() if "_cur" in launch or "_prev" in launch
                   for depth in found}

    # every bitrue instance lies on a path of a launch pin that starts parallel paths
    parallel = {name for paths in groups.values() if len(paths) > 1 for passed in paths for _, name in passed}
    bitrue = {name: cell for cell, name, _ in instances if cell.startswith("bt_")}
    alone = sorted(set(bitrue) - parallel)
    used = defaultdict(int)
    for name, cell in bitrue.items():
        used[cell] += 1
    print(f"detector: bitrue cells {dict(sorted(used.items()))}")
    assert not alone, alone
    assert set(DRAWN) == set(used)


def test_the_two_forms_share_only_the_input_ports():
    instances = read_netlist(detector.OUTPUT.read_text())
    form_of_net = defaultdict(set)
    for cell, name, pins in instances:
        form = next((form for form in detector.FORMS if name.startswith((form, f"found_{form}"))), None)
        assert form, name
        for net in pins.values():
            form_of_net[net].add(form)
    shared = sorted(net for net, forms in form_of_net.items() if len(forms) > 1)
    assert shared and all(net in ("clk", "rst_n", "hunt", "force_found") or net.startswith(("data[", "lock["))
                          for net in shared), shared


def reference(words, hunt, lock, force, forced=detector.FORCED):
    """found_oai of each cycle, one cycle after the words that it compares."""
    found = [0]
    current, previous = 0, 0
    hunt_q, lock_q, force_q = 0, 0, 0
    for word, hunt_in, lock_in, force_in in zip(words, hunt, lock, force):
        stored = (previous << detector.WIDTH) | current
        value = 0
        for k in range(detector.ALIGNMENTS):
            window = (stored >> k) & 0xFFFF
            enabled = hunt_q or (lock_q >> k) & 1
            if enabled and (window == detector.FRAME_WORD or (force_q and k in forced)):
                value |= 1 << k
        found.append(value)
        previous, current = current, word
        hunt_q, lock_q, force_q = hunt_in, lock_in, force_in
    return found[1:]


def alignments(values):
    found = 0
    for value in values:
        found |= value
    return {k for k in range(detector.ALIGNMENTS) if (found >> k) & 1}


def test_the_netlist_finds_the_frame_word_at_every_alignment(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    if not KIT_VERILOG.is_dir():
        pytest.fail(f"{KIT_VERILOG}: no kit Verilog")
    generator = random.Random(2026)
    frame = [(detector.FRAME_WORD >> i) & 1 for i in reversed(range(16))]

    # the frame word at every alignment: a word starting k bits early lands at alignment k
    stream = []
    for k in range(detector.ALIGNMENTS):
        stream += [generator.getrandbits(1) for _ in range(40)]
        while (len(stream) + k) % 16:
            stream.append(generator.getrandbits(1))
        stream += frame
    stream += [generator.getrandbits(1) for _ in range(48)]
    stream = stream[: len(stream) // 16 * 16]
    words = []
    for start in range(0, len(stream), 16):
        word = 0
        for bit in stream[start:start + 16]:
            word = (word << 1) | bit
        words.append(word)

    # hunting over the stream once, then locked to one alignment a cycle over the same
    # stream, with force_found high in one cycle of three
    half = len(words)
    words = words + words
    cycles = len(words)
    hunt = [1 if t < half else 0 for t in range(cycles)]
    lock = [0 if t < half else 1 << (t % detector.ALIGNMENTS) for t in range(cycles)]
    force = [1 if t % 3 == 1 else 0 for t in range(cycles)]
    quiet = [0] * cycles
    expected = reference(words, hunt, lock, force)
    found = reference(words, hunt, lock, quiet)
    assert alignments(found[: half + 1]) == set(range(detector.ALIGNMENTS))
    locked = reference(words, [1] * cycles, lock, quiet)[half + 2:]
    assert sum(map(bool, found[half + 2:])) < sum(map(bool, locked))
    # force_found reports the enabled alignments from 8 up, in both states, and no other
    forced = [value & ~plain for value, plain in zip(expected, found)]
    assert alignments(forced[: half + 1]) == alignments(forced[half + 2:]) == set(detector.FORCED)
    assert all(value == 0 for value, before in zip(forced[1:], force) if not before)
    print(f"detector: {sum(map(bool, forced))} cycles with a forced report")

    # testbench: one word a cycle, each cycle's outputs printed before the next edge
    stimulus = "\n".join(f"    data = 16'h{w:04x}; hunt = {h}; lock = 16'h{m:04x}; force_found = {f}; @(posedge clk); #1;"
                         f" $display(\"%h %h\", found_oai, found_aoi);"
                         for w, h, m, f in zip(words, hunt, lock, force))
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg clk = 0, rst_n = 0, hunt = 0, force_found = 0;
  reg [15:0] data = 0, lock = 0;
  wire [15:0] found_oai, found_aoi;
  {detector.MODULE} dut (.clk(clk), .rst_n(rst_n), .data(data), .hunt(hunt), .lock(lock),
    .force_found(force_found), .found_oai(found_oai), .found_aoi(found_aoi));
  always #0.8 clk = ~clk;
  initial begin
    #2 rst_n = 1;
    @(negedge clk);
{stimulus}
    $finish;
  end
endmodule
""")
    print(f"detector: simulating {cycles} cycles with iverilog")
    models = sorted((PROJECT_ROOT / "verilog").glob("*.v"))
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"),
               str(KIT_VERILOG / "sg13g2_udp.v"), str(KIT_VERILOG / "sg13g2_stdcell.v"),
               *map(str, models), str(detector.OUTPUT), str(bench)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)
    lines = [line.split() for line in run.stdout.splitlines() if re.fullmatch(r"[0-9a-fx]{4} [0-9a-fx]{4}", line)]
    assert len(lines) == cycles
    print(f"detector: {sum(1 for line in lines if int(line[0], 16))} cycles with a detection")
    # outputs after the edge that stored word t show word t-1's detection
    for t in range(1, cycles):
        assert lines[t][0] == lines[t][1], f"cycle {t}: the two forms disagree"
        assert int(lines[t][0], 16) == expected[t], f"cycle {t}"
