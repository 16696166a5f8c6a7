# Skew report tests

from pathlib import Path

import pytest

from bitrue.block import skew

CASES = Path(__file__).parent / "cases"
REPORT = CASES / "skew_report.txt"
FILES = {"kit_lib": "kit.lib", "bitrue_lib": "bitrue.lib", "netlist": "n.v", "sdc": "n.sdc", "spef": "n.spef"}


def report_paths():
    """The seven paths of the case report: three from h0/Q, one from h1/Q_N and three from m0/Q.

    The paths from m0/Q end in the A1 pin of a bt_a22oi_1, which has three side states.
    """
    return [
        skew.ComparePath("h0/Q", ("g1/A1",), ("bt_o21ai_1",), "f1/D"),
        skew.ComparePath("h0/Q", ("g2/A1",), ("bt_o21ai_1",), "f2/D"),
        skew.ComparePath("h0/Q", ("g4/A1",), ("bt_o21ai_1",), "f4/D"),
        skew.ComparePath("h1/Q_N", ("g3/A1",), ("bt_a21oi_1",), "f3/D"),
        skew.ComparePath("m0/Q", ("t1/A1",), ("bt_a22oi_1",), "f5/D"),
        skew.ComparePath("m0/Q", ("t2/A1",), ("bt_a22oi_1",), "f6/D"),
        skew.ComparePath("m0/Q", ("t3/A1",), ("bt_a22oi_1",), "f7/D"),
    ]


def swap(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def test_netlist_paths_follow_the_routed_netlist():
    instances = skew.read_verilog((CASES / "skew_netlist.v").read_text())
    assert "FILLER_0_0" in instances
    paths = skew.compare_paths(instances)
    names = sorted(path.name for path in paths)
    print(f"skew: {len(paths)} paths in the case netlist")
    assert names == ["g/A1>found_oai0/D", "g/A2>found_oai0/D", "n/A>g/B1>found_oai0/D", "n/B>g/B1>found_oai0/D",
                     "n/C>g/B1>found_oai0/D", "n/D>g/B1>found_oai0/D"]
    by_name = {path.name: path for path in paths}
    assert by_name["n/B>g/B1>found_oai0/D"].launch == "a/Q_N"
    assert by_name["n/A>g/B1>found_oai0/D"].pins == ("n/A", "g/B1")
    assert by_name["n/A>g/B1>found_oai0/D"].cells == ("bt_nand4_1", "bt_o21ai_1")
    assert skew.states_of(by_name["n/A>g/B1>found_oai0/D"]) == ["worst", "hunt", "hunt_lock", "lock"]
    assert skew.states_of(by_name["g/A2>found_oai0/D"]) == ["worst", "match"]


def test_forced_gate_paths_have_three_side_states_on_every_pin():
    instances = skew.read_verilog((CASES / "skew_forced.v").read_text())
    paths = skew.compare_paths(instances)
    print(f"skew: {len(paths)} paths in the forced case netlist")
    assert len(paths) == 13
    # one first pin reaches the gate through two pins of the same cell
    assert [path.name for path in paths if path.first == "n/A"] == ["n/A>w/A>t/B1>found_aoi8/D",
                                                                    "n/A>w/B>t/B1>found_aoi8/D"]
    states = {path.pins[-1]: skew.states_of(path) for path in paths}
    assert states == {
        "t/A1": ["worst", "force", "match", "match_force"],
        "t/A2": ["worst", "force", "match", "match_force"],
        "t/B1": ["worst", "hunt", "hunt_lock", "lock"],
        "t/B2": ["worst", "hunt", "hunt_lock", "lock"],
    }
    by_name = {path.name: path for path in paths}
    assert by_name["n/D>w/B>t/B1>found_aoi8/D"].cells == ("bt_nor4_1", "bt_nand4_1", "bt_a22oi_1")
    assert by_name["n/D>w/B>t/B1>found_aoi8/D"].launch == "b/Q_N"


@pytest.mark.parametrize("cell, pin, states", [
    ("bt_o21ai_1", "B1", {"hunt": {"A1": 1, "A2": 0}, "hunt_lock": {"A1": 1, "A2": 1}, "lock": {"A1": 0, "A2": 1}}),
    ("bt_o21ai_1", "A2", {"match": {"A1": 0, "B1": 1}}),
    ("bt_a21oi_1", "B1", {"hunt": {"A1": 0, "A2": 1}, "hunt_lock": {"A1": 0, "A2": 0}, "lock": {"A1": 1, "A2": 0}}),
    ("bt_a21oi_1", "A1", {"match": {"A2": 1, "B1": 0}}),
    ("bt_o22ai_1", "A1", {"force": {"A2": 0, "B1": 0, "B2": 1}, "match": {"A2": 0, "B1": 1, "B2": 0},
                          "match_force": {"A2": 0, "B1": 1, "B2": 1}}),
    ("bt_o22ai_1", "B1", {"hunt": {"A1": 1, "A2": 0, "B2": 0}, "hunt_lock": {"A1": 1, "A2": 1, "B2": 0},
                          "lock": {"A1": 0, "A2": 1, "B2": 0}}),
    ("bt_a22oi_1", "A1", {"force": {"A2": 1, "B1": 1, "B2": 0}, "match": {"A2": 1, "B1": 0, "B2": 1},
                          "match_force": {"A2": 1, "B1": 0, "B2": 0}}),
    ("bt_a22oi_1", "B2", {"hunt": {"A1": 0, "A2": 1, "B1": 1}, "hunt_lock": {"A1": 0, "A2": 0, "B1": 1},
                          "lock": {"A1": 1, "A2": 0, "B1": 1}}),
])
def test_side_states_follow_the_gate_wiring(cell, pin, states):
    assert skew.side_states(cell, pin) == states


def test_a_pin_that_is_no_gate_input_has_no_side_states():
    with pytest.raises(skew.SkewError, match="no gate input"):
        skew.side_states("bt_nand4_1", "A")
    with pytest.raises(skew.SkewError, match="no gate input"):
        skew.side_states("bt_o21ai_1", "B2")


def test_a_kit_buffer_on_a_compare_net_fails():
    text = (CASES / "skew_netlist.v").read_text().replace(".B1(n1)", ".B1(n1b)")
    text = text.replace(" sg13g2_fill_1", " sg13g2_buf_1 extra (.A(n1),\n    .X(n1b));\n sg13g2_fill_1")
    with pytest.raises(skew.SkewError, match=r"driven by extra \(sg13g2_buf_1\)"):
        skew.compare_paths(skew.read_verilog(text))


def test_an_undriven_compare_net_fails():
    text = (CASES / "skew_netlist.v").read_text().replace(".C(b_q)", ".C(nothing)")
    with pytest.raises(skew.SkewError, match="nothing"):
        skew.compare_paths(skew.read_verilog(text))


def test_a_netlist_without_detection_flops_fails():
    text = (CASES / "skew_netlist.v").read_text().replace("found_oai0", "other0")
    with pytest.raises(skew.SkewError, match="no path into a detection flop"):
        skew.compare_paths(skew.read_verilog(text))


def test_script_sets_side_states_only_on_the_gate_pins():
    instances = skew.read_verilog((CASES / "skew_netlist.v").read_text())
    script = skew.sta_script(skew.compare_paths(instances), FILES)
    assert "set_case_analysis 1 [get_pins g/A1]\nset_case_analysis 0 [get_pins g/A2]" in script
    assert "set_case_analysis 0 [get_pins g/A1]\nset_case_analysis 1 [get_pins g/A2]" in script
    assert "-rise_through [get_pins n/C] -through [get_pins g/B1] -to [get_pins found_oai0/D]" in script
    # the B1 states time the `when` arcs alone, the A1 and A2 states keep the only arc they have
    for block in script.split("set sta_cond_default_arcs_enabled")[1:]:
        states = {line.split()[4] for line in block.splitlines() if line.startswith("puts \"bitrue path n/")}
        if states & {"hunt", "hunt_lock", "lock"}:
            assert block.startswith(" 0")
        elif states:
            assert block.startswith(" 1")


def test_script_sets_every_other_pin_of_a_forced_gate():
    instances = skew.read_verilog((CASES / "skew_forced.v").read_text())
    script = skew.sta_script(skew.compare_paths(instances), FILES)
    assert ("set_case_analysis 1 [get_pins t/A2]\nset_case_analysis 0 [get_pins t/B1]\n"
            "set_case_analysis 1 [get_pins t/B2]\nputs \"bitrue path t/A1>found_aoi8/D match rise\"") in script
    assert ("set_case_analysis 0 [get_pins t/A1]\nset_case_analysis 1 [get_pins t/A2]\n"
            "set_case_analysis 1 [get_pins t/B2]\nputs \"bitrue path n/A>w/A>t/B1>found_aoi8/D hunt rise\"") in script
    assert "-rise_through [get_pins n/C] -through [get_pins w/B] -through [get_pins t/B1]" in script
    # every side state of the two-pair gate times a `when` arc alone
    blocks = 0
    for block in script.split("set sta_cond_default_arcs_enabled")[1:]:
        states = {line.split()[4] for line in block.splitlines() if line.startswith("puts \"bitrue path ")
                  and len(line.split()) == 6}
        if states:
            blocks += 1
            assert block.startswith(" 1" if states == {"worst"} else " 0"), block.splitlines()[:3]
    print(f"skew: {blocks} state blocks in the forced case script")
    assert blocks == 4 * 3 + 4


def test_case_report_figures():
    report = skew.read_report(REPORT.read_text(), report_paths())
    summary = skew.summarise("tt", report)
    print(f"skew: case summary {summary}")
    # h0/Q rise: 120, 180 and 140 ps against a mean of 146.67 ps
    assert summary["largest_skew_ps"] == pytest.approx(33.33, abs=0.01)
    assert summary["largest_skew_at"] == "g2/A1>f2/D match rise"
    # h1/Q_N: 110 ps rising and 80 ps falling
    assert summary["largest_rise_fall_ps"] == pytest.approx(30.0, abs=0.01)
    assert summary["largest_rise_fall_at"] == "g3/A1>f3/D match"
    assert summary["worst_slack_ps"] == pytest.approx(840.0)
    assert summary["least_compare_slack_ps"] == pytest.approx(840.0)
    assert summary["groups"] == 3 and summary["paths"] == 7
    assert summary["violations"] == ["clkbuf_0_clk/X                            8     16     -8 (VIOLATED)"]
    assert summary["stage_mismatch_pct"]["bt_a21oi_1"]["pct"] == pytest.approx(100 * 30 / 95, abs=0.01)
    # m0/Q in force rise: 126, 146 and 130 ps against a mean of 134 ps
    forced = summary["by_cell"]["bt_a22oi_1"]
    assert forced["paths"] == 3 and forced["groups"] == 1
    assert forced["largest_skew_ps"] == pytest.approx(12.0, abs=0.01)
    assert forced["largest_skew_at"] == "t2/A1>f6/D force rise"
    assert forced["largest_rise_fall_ps"] == pytest.approx(26.0, abs=0.01)
    assert forced["largest_rise_fall_at"] == "t2/A1>f6/D force"
    assert forced["mean_rise_fall_ps"] == pytest.approx(112 / 12, abs=0.01)
    assert forced["least_compare_slack_ps"] == pytest.approx(874.0)
    assert summary["by_cell"]["bt_o21ai_1"]["largest_skew_ps"] == summary["largest_skew_ps"]


def arrive(text, heading, old, new):
    """The case report with one path's output arrival moved."""
    gate = heading.split("/")[0]
    lines = text.splitlines()
    index = lines.index(f"bitrue path {heading}")
    lines[index + 1] = lines[index + 1].replace(f'"{gate}/Y", "arrival": {old}', f'"{gate}/Y", "arrival": {new}')
    lines[index + 1] = lines[index + 1].replace(f'"arrival": {old}}}], "data_arrival_time": {old}',
                                                f'"arrival": {new}}}], "data_arrival_time": {new}')
    return "\n".join(lines) + "\n"


def test_largest_skew_follows_the_path_in_both_orders():
    text = REPORT.read_text()
    for state in ("match", "worst"):
        text = arrive(text, f"g1/A1>f1/D {state} rise", "6.2e-10", "6.8e-10")
        text = arrive(text, f"g2/A1>f2/D {state} rise", "6.8e-10", "6.2e-10")
    assert text != REPORT.read_text()
    summary = skew.summarise("tt", skew.read_report(text, report_paths()))
    assert summary["largest_skew_ps"] == pytest.approx(33.33, abs=0.01)
    assert summary["largest_skew_at"] == "g1/A1>f1/D match rise"


def test_forced_gate_worst_follows_its_side_state_in_both_orders():
    """The force and match_force arrivals of t2 swapped move the worst to match_force."""
    text = REPORT.read_text()
    swapped = arrive(text, "t2/A1>f6/D force rise", "6.46e-10", "6.3e-10")
    swapped = arrive(swapped, "t2/A1>f6/D force fall", "6.2e-10", "6.22e-10")
    swapped = arrive(swapped, "t2/A1>f6/D match_force rise", "6.3e-10", "6.46e-10")
    swapped = arrive(swapped, "t2/A1>f6/D match_force fall", "6.22e-10", "6.2e-10")
    forward = skew.summarise("tt", skew.read_report(text, report_paths()))["by_cell"]["bt_a22oi_1"]
    backward = skew.summarise("tt", skew.read_report(swapped, report_paths()))["by_cell"]["bt_a22oi_1"]
    print(f"skew: forced gate worst {forward['largest_rise_fall_at']}, swapped {backward['largest_rise_fall_at']}")
    assert forward["largest_rise_fall_at"] == "t2/A1>f6/D force"
    assert backward["largest_rise_fall_at"] == "t2/A1>f6/D match_force"
    assert backward["largest_rise_fall_ps"] == forward["largest_rise_fall_ps"] == pytest.approx(26.0, abs=0.01)
    # match_force rise: 138, 146 and 131 ps against a mean of 138.33 ps
    assert backward["largest_skew_ps"] == pytest.approx(7.67, abs=0.01)
    assert backward["largest_skew_at"] == "t2/A1>f6/D match_force rise"
    assert backward["mean_rise_fall_ps"] == forward["mean_rise_fall_ps"]


def test_a_negative_skew_larger_than_any_positive_one_is_the_largest():
    rows = [{"skew_ps": 12.0, "path": "a"}, {"skew_ps": -15.0, "path": "b"}, {"skew_ps": 14.0, "path": "c"}]
    assert skew.largest(rows, "skew_ps")["path"] == "b"
    assert skew.largest(list(reversed(rows)), "skew_ps")["path"] == "b"


def test_rise_fall_difference_keeps_its_sign_in_both_orders():
    text = REPORT.read_text()
    reverse = text
    for state in ("match", "worst"):
        reverse = arrive(reverse, f"g3/A1>f3/D {state} rise", "6.1e-10", "5.8e-10")
        reverse = arrive(reverse, f"g3/A1>f3/D {state} fall", "5.8e-10", "6.1e-10")
    forward = skew.summarise("tt", skew.read_report(text, report_paths()))
    backward = skew.summarise("tt", skew.read_report(reverse, report_paths()))
    assert forward["largest_rise_fall_ps"] == pytest.approx(30.0, abs=0.01)
    assert backward["largest_rise_fall_ps"] == pytest.approx(-30.0, abs=0.01)
    assert backward["largest_rise_fall_at"] == "g3/A1>f3/D match"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("bitrue skew done", ""), "did not finish"),
    (lambda text: text.replace('"data_arrival_time": 6.4e-10, ', "", 1), "lacks a figure"),
    (lambda text: text.replace('{"checks": [{"startpoint": "h0/Q", "source_path": [{"pin": "h0/Q", "arrival": 4.9e-10}, '
                               '{"pin": "g4/A1"', '{"checks": [{"startpoint": "h0/Q", "source_', 1), "not readable"),
    (lambda text: text.replace("bitrue path g4/A1>f4/D match fall", "bitrue path g4/A1>f4/D match", 1),
     "unreadable path heading"),
    (lambda text: text.replace("worst slack max 0.840000", "worst slack max"), "no worst slack"),
    (lambda text: text.replace("g2/A1>f2/D worst fall", "g2/A1>f2/D worst rise"), "twice"),
    (lambda text: text.replace("g4/A1>f4/D match fall", "g4/A1>f4/D force fall"), "state force"),
    (lambda text: text.replace("t1/A1>f5/D force fall", "t1/A1>f5/D hunt fall"), "state hunt"),
    (lambda text: text.replace('"startpoint": "h1/Q_N"', '"startpoint": "h1/Q"', 1), "not at h1/Q_N"),
    (lambda text: text.replace('{"pin": "g1/Y", "arrival": 6.2e-10}, ', "", 1), "does not pass g1/Y"),
    (lambda text: text.replace(text.splitlines()[1], '{"checks": []}', 1), "0 paths reported"),
])
def test_a_garbled_report_fails(damage, message):
    with pytest.raises(skew.SkewError, match=message):
        skew.read_report(damage(REPORT.read_text()), report_paths())


def test_a_missing_path_fails():
    text = REPORT.read_text()
    start = text.index("bitrue path g2/A1>f2/D match rise")
    end = text.index("bitrue path g2/A1>f2/D match fall")
    with pytest.raises(skew.SkewError, match="no path g2/A1>f2/D match rise"):
        skew.read_report(text[:start] + text[end:], report_paths())


def test_an_empty_path_report_fails():
    text = REPORT.read_text()
    start = text.index("bitrue path g4/A1>f4/D worst rise")
    line_end = text.index("\n", text.index("\n", start) + 1)
    damaged = text[:text.index("\n", start) + 1] + '{"checks": [\n]\n}\nNo paths found.' + text[line_end:]
    with pytest.raises(skew.SkewError, match="found no such path"):
        skew.read_report(damaged, report_paths())


def test_missing_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(skew.SkewError, match="no such file"):
        skew.corner_files("tt", results="nowhere", root=tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(skew.SkewError, match="PDK_ROOT"):
        skew.corner_files("tt", root=tmp_path)


def test_only_violations_on_compare_paths_fail():
    violations = ["clkbuf_0_clk/X                            8     16     -8 (VIOLATED)",
                  "h0/Q                                      8      9     -1 (VIOLATED)",
                  "g3/Y                                 0.3000 0.3100 -0.0100 (VIOLATED)"]
    assert skew.compare_violations(violations, report_paths()) == violations[1:]
    assert skew.compare_violations(violations[:1], report_paths()) == []
