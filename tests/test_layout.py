"""Drawn slicer script: ports, mirror images, track order and the picture's errors."""

import importlib.util
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rx_slicer_layout", ROOT / "layout" / "rx_slicer.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "rx_slicer.gds"
    layout.build(out)
    return gdstk.read_gds(str(out))


def test_every_port_is_labelled_on_metal2_in_the_top_cell(drawn):
    top = [cell for cell in drawn.cells if cell.name == "rx_slicer"][0]
    pins = {label.text for label in top.labels if (label.layer, label.texttype) == layout.LAYER["metal2_pin"]}
    assert pins == set(layout.PORTS)
    probes = {label.text for label in top.labels if (label.layer, label.texttype) == layout.LAYER["metal2_text"]}
    assert probes == set(layout.PROBES)


def test_the_two_columns_are_one_drawing(drawn):
    top = [cell for cell in drawn.cells if cell.name == "rx_slicer"][0]
    placed, half = layout.place(layout.column("a"))
    offset_a = half + 3.0
    offset_b = offset_a + 2 * half + layout.COLUMN_GAP
    middle = (offset_a + half + offset_b - half) / 2

    def shapes(low, high, shift):
        found = set()
        for polygon in top.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if polygon.layer in (1, 5, 6) and low < x0 and x1 < high:
                found.add((polygon.layer, round(x0 - shift, 3), round(y0, 3), round(x1 - shift, 3), round(y1, 3)))
        return found

    left = shapes(0.0, middle, offset_a)
    right = shapes(middle, 1e9, offset_b)
    assert left and left == right


def test_a_column_is_its_own_mirror_image_in_devices(drawn):
    top = [cell for cell in drawn.cells if cell.name == "rx_slicer"][0]
    placed, half = layout.place(layout.column("a"))
    axis = half + 3.0
    devices = set()
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if polygon.layer in (1, 5) and axis - half - 1 < x0 and x1 < axis + half + 1:
            devices.add((polygon.layer, round(x0 - axis, 3), round(y0, 3), round(x1 - axis, 3), round(y1, 3)))
    mirrored = {(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in devices}
    # the static trim logic rows at the top are not mirrored; the lower rows are
    lower = max(y1 for layer, x0, y0, x1, y1 in devices) * 0.6
    below = {shape for shape in devices if shape[4] < lower}
    assert below and below <= mirrored


def test_an_island_that_is_not_its_own_mirror_image_is_refused():
    swap = layout.phase_swap("a")
    good = layout.Island("n", 1.0, 0.13, ["tail", "hold_an", "tail", "hold_ap", "tail"], ["inp", "inp", "inn", "inn"])
    layout.check_symmetric(good, swap)
    bad = layout.Island("n", 1.0, 0.13, ["tail", "hold_an", "tail", "hold_an", "tail"], ["inp", "inp", "inp", "inp"])
    with pytest.raises(ValueError):
        layout.check_symmetric(bad, swap)
    with pytest.raises(ValueError):
        layout.Island("n", 1.0, 0.13, ["a", "b"], ["g", "g"])


def test_pairs_share_a_level_apart_and_take_guarded_neighbours_when_they_cross():
    swap = layout.phase_swap("a")
    apart = {"cp1_a": [-5.0, -3.0], "cn1_a": [3.0, 5.0], "vss": [-9.0, 9.0]}
    tracks = layout.pack(apart, "sd", swap)
    assert ["cn1_a", "cp1_a"] in [sorted(level) for level in tracks]
    assert tracks[-1] == ["vss"]
    crossing = {"dp_a": [-5.0, 4.0], "dn_a": [-4.0, 5.0], "tail_a": [-6.0, 6.0], "vss": [-9.0, 9.0]}
    tracks = layout.pack(crossing, "sd", swap)
    names = [level[0] if level else "" for level in tracks]
    first, second = names.index("dp_a"), names.index("dn_a")
    assert abs(first - second) == 1
    assert names[min(first, second) - 1].startswith("vss:") and names[max(first, second) + 1].startswith("vss:")
    assert crossing["dp_a"] == crossing["dn_a"] == [-5.0, 5.0]
    # gate channels stand under their devices: the guarded pair comes last
    tracks = layout.pack({"dp_a": [-5.0, 4.0], "dn_a": [-4.0, 5.0], "vss": [-9.0, 9.0]}, "gate", swap)
    assert tracks[0] == ["vss"] and tracks[-1][0].startswith("vss:")


def test_the_picture_fails_clearly_without_its_layout(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(tmp_path / "absent.gds"),
                             "--out", str(tmp_path / "out.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "klayout" in result.stderr or "no layout" in result.stderr
    assert not (tmp_path / "out.png").exists()
