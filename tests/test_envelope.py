# Kit edge envelope tests

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bitrue.layout import envelope
from bitrue.layout.envelope import EnvelopeError

CASE = Path(__file__).parent / "cases" / "envelope_cell.toml"
SPEC = tomllib.loads(CASE.read_text())


def nm(value):
    return round(value * 1000)


def mirrored(spec):
    width = spec["width"]
    shapes = {layer: [[round(width - r, 3), b, round(width - l, 3), t] for l, b, r, t in boxes]
              for layer, boxes in spec["shapes"].items()}
    return {**spec, "shapes": shapes}


def moved(spec, layer, index, shift):
    """The spec with one rectangle of a layer moved right by shift um."""
    shapes = {k: [list(box) for box in v] for k, v in spec["shapes"].items()}
    box = shapes[layer][index]
    box[0], box[2] = round(box[0] + shift, 3), round(box[2] + shift, 3)
    return {**spec, "shapes": shapes}


def with_shapes(spec, layer, boxes):
    return {**spec, "shapes": {**spec["shapes"], layer: boxes}}


def write_gds(path, cells, boundary=True):
    """Draw (name, spec) cells into a GDS file in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, spec in cells:
        print(f"  drawing {name}")
        cell = layout.create_cell(name)
        if boundary:
            layer = layout.layer(*envelope.BOUNDARY)
            cell.shapes(layer).insert(db.DBox(0, 0, spec["width"], spec["height"]))
        for layer_name, boxes in spec["shapes"].items():
            layer = layout.layer(*envelope.LAYERS[layer_name])
            for left, bottom, right, top in boxes:
                cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def measure(tmp_path, cells):
    path = write_gds(tmp_path / "cells.gds", cells)
    return envelope.combine(envelope.read_library(path, required=()))


def band_at(bands, y):
    for band in bands:
        if band["bottom"] <= nm(y) < band["top"]:
            return band
    return None


@pytest.mark.parametrize("layer", list(envelope.LAYERS))
def test_single_cell(tmp_path, layer):
    print(f"cell probe, layer {layer}")
    result = measure(tmp_path, [("probe", SPEC)])["layers"][layer]
    for side in ("left", "right"):
        value, cells = result[f"{side}_least"]
        print(f"  {side}: {value} nm from {cells}")
        assert value == nm(SPEC["expected"][side][layer])
        assert cells == ["probe"]


def test_rails_are_set_apart(tmp_path):
    print("cell probe, rail template")
    result = measure(tmp_path, [("probe", SPEC)])
    for layer, bands in SPEC["expected"]["rails"].items():
        print(f"  layer {layer}")
        assert result["rails"][layer]["bands"] == [(nm(b), nm(t)) for b, t in bands]
    assert result["rails"]["pSD"]["left"] == (-70, ["probe"])
    assert result["rails"]["Cont"]["left"] == (160, ["probe"])
    assert band_at(result["layers"]["Metal1"]["left"], 0.0) is None
    assert band_at(result["layers"]["Activ"]["right"], 3.78) is None


@pytest.mark.parametrize("order", [("probe", "probe_mirror"), ("probe_mirror", "probe")])
def test_mirrored_cell(tmp_path, order):
    specs = {"probe": SPEC, "probe_mirror": mirrored(SPEC)}
    print(f"cells {order}")
    result = measure(tmp_path, [(name, specs[name]) for name in order])
    for layer in envelope.LAYERS:
        left = nm(SPEC["expected"]["left"][layer])
        right = nm(SPEC["expected"]["right"][layer])
        print(f"  layer {layer}: left {left}, right {right}")
        if left == right:
            continue
        near, far = ("probe", "probe_mirror") if left < right else ("probe_mirror", "probe")
        assert result["layers"][layer]["left_least"] == (min(left, right), [near])
        assert result["layers"][layer]["right_least"] == (min(left, right), [far])

    metal1 = result["layers"]["Metal1"]
    assert band_at(metal1["left"], 1.2) == {"bottom": 1000, "top": 1400, "distance": 200,
                                            "cells": ["probe"]}
    assert band_at(metal1["right"], 1.2) == {"bottom": 1000, "top": 1400, "distance": 200,
                                             "cells": ["probe_mirror"]}


@pytest.mark.parametrize("order", [("probe", "probe_near"), ("probe_near", "probe")])
def test_unequal_cells(tmp_path, order):
    specs = {"probe": SPEC, "probe_near": moved(SPEC, "Metal1", 2, -0.005)}
    print(f"cells {order}, layer Metal1")
    result = measure(tmp_path, [(name, specs[name]) for name in order])
    metal1 = result["layers"]["Metal1"]
    assert metal1["left_least"] == (195, ["probe_near"])
    assert metal1["right_least"] == (1320, ["probe"])
    assert band_at(metal1["left"], 1.2)["cells"] == ["probe_near"]
    assert band_at(metal1["right"], 1.2)["cells"] == ["probe"]


def test_equal_cells_are_both_named(tmp_path):
    print("cells probe, probe_twin, layer Metal1")
    result = measure(tmp_path, [("probe_twin", SPEC), ("probe", SPEC)])
    assert result["layers"]["Metal1"]["left_least"] == (200, ["probe", "probe_twin"])


def test_adjacent_bands_merge(tmp_path):
    print("cells probe, probe_above, layer Metal1")
    above = with_shapes(SPEC, "Metal1", SPEC["shapes"]["Metal1"][:2] + [[0.20, 1.40, 0.60, 1.80]])
    result = measure(tmp_path, [("probe", SPEC), ("probe_above", above)])
    assert band_at(result["layers"]["Metal1"]["left"], 1.2) == {
        "bottom": 1000, "top": 1800, "distance": 200, "cells": ["probe", "probe_above"]}


def test_adjacent_unequal_bands_stay_apart(tmp_path):
    print("cells probe, probe_above, layer Metal1")
    above = with_shapes(SPEC, "Metal1", SPEC["shapes"]["Metal1"][:2] + [[0.25, 1.40, 0.60, 1.80]])
    bands = measure(tmp_path, [("probe", SPEC), ("probe_above", above)])["layers"]["Metal1"]["left"]
    assert band_at(bands, 1.2) == {"bottom": 1000, "top": 1400, "distance": 200,
                                   "cells": ["probe"]}
    assert band_at(bands, 1.6) == {"bottom": 1400, "top": 1800, "distance": 250,
                                   "cells": ["probe_above"]}


def test_shape_beyond_edge(tmp_path):
    print("cell probe, layers NWell and pSD")
    result = measure(tmp_path, [("probe", SPEC)])
    assert band_at(result["layers"]["NWell"]["left"], 3.0)["distance"] == -240
    assert band_at(result["layers"]["NWell"]["right"], 3.0)["distance"] == -300
    assert band_at(result["layers"]["pSD"]["left"], 3.0)["distance"] == -160
    assert result["nwell_bottom"] == {"lowest": (1750, ["probe"]), "highest": (1750, ["probe"])}


def test_nwell_bottom_range(tmp_path):
    print("cells probe, probe_low, layer NWell")
    low = with_shapes(SPEC, "NWell", [[-0.24, 1.595, 2.22, 4.17]])
    result = measure(tmp_path, [("probe_low", low), ("probe", SPEC)])
    assert result["nwell_bottom"] == {"lowest": (1595, ["probe_low"]),
                                      "highest": (1750, ["probe"])}


@pytest.mark.parametrize("box, rail", [
    ([0.00, -0.22, 1.92, 0.22], True),
    ([0.00, -0.215, 1.92, 0.22], False),
    ([0.005, -0.22, 1.92, 0.22], False),
    ([0.00, -0.22, 1.915, 0.22], False),
])
def test_rail_limits(tmp_path, box, rail):
    print(f"cell probe, Metal1 rail candidate {box}")
    spec = with_shapes(SPEC, "Metal1", [box] + SPEC["shapes"]["Metal1"][1:])
    result = measure(tmp_path, [("probe", spec)])
    in_profile = band_at(result["layers"]["Metal1"]["left"], 0.0) is not None
    assert in_profile != rail
    assert (result["rails"]["Metal1"]["bands"][0] == (-220, 220)) == rail


def test_rail_in_pieces(tmp_path):
    print("cell probe, Activ rail drawn in two pieces")
    pieces = [[0.00, -0.15, 0.96, 0.15], [0.96, -0.15, 1.92, 0.15]]
    spec = with_shapes(SPEC, "Activ", pieces + SPEC["shapes"]["Activ"][1:])
    result = measure(tmp_path, [("probe", spec)])
    assert result["rails"]["Activ"]["bands"] == [(-150, 150), (3630, 3930)]
    assert band_at(result["layers"]["Activ"]["left"], 0.0) is None


def test_off_grid_shape_snaps_outward(tmp_path):
    print("cell probe, Metal1 edge off the 5 nm grid")
    spec = moved(SPEC, "Metal1", 2, -0.093)
    result = measure(tmp_path, [("probe", spec)])
    assert result["layers"]["Metal1"]["left_least"] == (105, ["probe"])
    text = envelope.format_report(result, "cells.gds", extra_abuts=())
    assert "distance = 0.105" in text
    assert "0.1069" not in text and "0.10999" not in text


def test_report_reads_back(tmp_path):
    print("cells probe, probe_mirror, report")
    result = measure(tmp_path, [("probe", SPEC), ("probe_mirror", mirrored(SPEC))])
    text = envelope.format_report(result, "cells.gds", extra_abuts=("sg13g2_fill_1",))
    assert "bitrue envelope" in text.splitlines()[0]
    report = tomllib.loads(text)
    assert report["abuts"] == ["probe", "probe_mirror", "sg13g2_fill_1"]
    assert report["layers"]["NWell"]["left_least"] == -0.3
    assert report["rails"]["Metal1"]["bands"] == [[-0.22, 0.22], [3.56, 4.0]]


def test_main_writes_report(tmp_path, capsys):
    print("cells named as the kit reference cells, main")
    gds = write_gds(tmp_path / "kit.gds", [(name, SPEC) for name in envelope.KIT_ABUTS])
    out = tmp_path / "kit_envelope.toml"
    assert envelope.main(["--gds", str(gds), "--out", str(out)]) == 0
    report = tomllib.loads(out.read_text())
    assert report["cells"] == 3
    assert report["abuts"] == sorted(envelope.KIT_ABUTS)
    assert "measured sg13g2_fill_1" in capsys.readouterr().out


def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    print(f"file {path}")
    with pytest.raises(EnvelopeError, match="absent.gds"):
        envelope.read_library(path, required=())
    assert envelope.main(["--gds", str(path), "--out", str(tmp_path / "out.toml")]) == 1
    assert "absent.gds" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    print(f"file {path}")
    good = write_gds(tmp_path / "good.gds", [("probe", SPEC)]).read_bytes()
    path.write_bytes(good[: len(good) // 2])
    with pytest.raises(EnvelopeError, match="garbled.gds"):
        envelope.read_library(path, required=())


def test_cell_without_boundary(tmp_path):
    print("cell probe without PR boundary")
    path = write_gds(tmp_path / "open.gds", [("probe", SPEC)], boundary=False)
    with pytest.raises(EnvelopeError, match=r"open\.gds: cell probe has no PR boundary"):
        envelope.read_library(path, required=())


def test_cell_without_layers(tmp_path):
    print("cells probe, probe_bare without measured layers")
    bare = {**SPEC, "shapes": {}}
    path = write_gds(tmp_path / "bare.gds", [("probe", SPEC), ("probe_bare", bare)])
    with pytest.raises(EnvelopeError, match=r"bare\.gds: cell probe_bare has none"):
        envelope.read_library(path, required=())


def test_layer_in_no_cell(tmp_path):
    print("cell probe without Via1")
    spec = {**SPEC, "shapes": {k: v for k, v in SPEC["shapes"].items() if k != "Via1"}}
    path = write_gds(tmp_path / "novia.gds", [("probe", spec)])
    with pytest.raises(EnvelopeError, match=r"novia\.gds: no cell has layer Via1"):
        envelope.read_library(path, required=())


def test_required_cell_missing(tmp_path):
    print("cell probe, required sg13g2_nand2_1")
    path = write_gds(tmp_path / "partial.gds", [("probe", SPEC)])
    with pytest.raises(EnvelopeError, match=r"partial\.gds: cell sg13g2_nand2_1 is missing"):
        envelope.read_library(path, required=("sg13g2_nand2_1",))


def test_unequal_heights(tmp_path):
    print("cells probe, probe_tall")
    tall = {**SPEC, "height": 4.20}
    path = write_gds(tmp_path / "rows.gds", [("probe", SPEC), ("probe_tall", tall)])
    with pytest.raises(EnvelopeError, match=r"rows\.gds: cell probe_tall is 4200 nm high"):
        envelope.read_library(path, required=())
