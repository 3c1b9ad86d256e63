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
    offset_a = half + layout.MARGIN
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
    axis = half + layout.MARGIN
    devices = set()
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if polygon.layer in (1, 5) and axis - half - 1 < x0 and x1 < axis + half + 1:
            devices.add((polygon.layer, round(x0 - axis, 3), round(y0, 3), round(x1 - axis, 3), round(y1, 3)))
    mirrored = {(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in devices}
    # the shared trim logic stands on the axis, so every row is mirrored
    assert devices and devices == mirrored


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
    apart = {"xp1_a": [-5.0, -3.0], "xn1_a": [3.0, 5.0], "vss": [-9.0, 9.0]}
    tracks = layout.pack(apart, "sd", swap)
    assert ["xn1_a", "xp1_a"] in [sorted(level) for level in tracks]
    assert tracks[-1] == ["vss"]
    crossing = {"hold_ap": [-5.0, 4.0], "hold_an": [-4.0, 5.0], "tail_a": [-6.0, 6.0], "vss": [-9.0, 9.0]}
    tracks = layout.pack(crossing, "sd", swap)
    names = [level[0] if level else "" for level in tracks]
    first, second = names.index("hold_ap"), names.index("hold_an")
    assert abs(first - second) == 1
    assert names[min(first, second) - 1].startswith("vss:") and names[max(first, second) + 1].startswith("vss:")
    assert crossing["hold_ap"] == crossing["hold_an"] == [-5.0, 5.0]
    # gate channels stand under their devices: the guarded pair comes last
    tracks = layout.pack({"hold_ap": [-5.0, 4.0], "hold_an": [-4.0, 5.0], "vss": [-9.0, 9.0]}, "gate", swap)
    assert tracks[0] == ["vss"] and tracks[-1][0].startswith("vss:")


def test_the_strongarm_drains_take_a_guard_between_them():
    swap = layout.phase_swap("b")
    for side in ("sd", "gate"):
        found = {"dn_b": [-4.0, 5.0], "dp_b": [-5.0, 4.0], "clk_b": [-6.0, 6.0], "vss": [-9.0, 9.0]}
        names = [level[0] for level in layout.pack(found, side, swap)]
        first, second = sorted((names.index("dp_b"), names.index("dn_b")))
        assert second - first == 2
        assert all(names[index].startswith("vss:") for index in (first - 1, first + 1, second + 1))
    # the held nodes keep sharing one guarded span
    names = [level[0] for level in layout.pack({"hold_bp": [-5.0, 4.0], "hold_bn": [-4.0, 5.0]}, "sd", swap)]
    assert abs(names.index("hold_bp") - names.index("hold_bn")) == 1


def test_narrow_fingers_get_dog_bones_clear_of_the_gate():
    narrow = layout.Island("n", 0.15, 0.13, ["x", "x", "x"], ["g", "g"])
    wide = layout.Island("n", 0.3, 0.13, ["x", "x", "x"], ["g", "g"])
    assert narrow.bone and not wide.bone
    assert narrow.height == pytest.approx(layout.BONE) and wide.height == pytest.approx(0.3)
    # bone edge to gate edge at least the poly to activ space
    bone_edge = layout.strip_x(narrow, 0.0, 0) + layout.BONE / 2
    gate_edge = layout.gate_x(narrow, 0.0, 0) - narrow.l / 2
    assert gate_edge - bone_edge >= 0.07 - 1e-9
    assert layout.gate_x(wide, 0.0, 0) - wide.l / 2 - (layout.strip_x(wide, 0.0, 0) + layout.CONT / 2) == \
        pytest.approx(layout.STRIP_GATE)


def test_trim_capacitor_rows_hold_binary_units_on_each_held_node():
    trim_rows, decision_rows = layout.strongarm("a")
    units = {}
    rows = trim_rows + decision_rows
    for kind, elements in rows:
        for element in elements:
            if isinstance(element, layout.Island) and element.bone:
                gate = set(element.gates)
                assert len(gate) == 1
                units.setdefault(gate.pop(), []).append(len(element.gates))
    assert sorted(units) == ["hold_an", "hold_ap"]
    assert sorted(units["hold_ap"]) == sorted(units["hold_an"]) == [1, 2, 4, 8, 16]


def test_the_picture_fails_clearly_without_its_layout(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(tmp_path / "absent.gds"),
                             "--out", str(tmp_path / "out.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "klayout" in result.stderr or "no layout" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_held_node_spines_keep_apart_from_switching_and_kick_spines():
    placed, half = layout.place(layout.column("a"))
    channels, spans, spines = layout.plan(placed, half, layout.phase_swap("a"))
    assert layout.kind_of("hold_ap") == "held" and layout.kind_of("xp3_a") == "kick"
    assert layout.kind_of("pre_a") == "noisy" and layout.kind_of("trim_a2") is None
    held = [(x, a, b) for net, places in spines.items() if layout.kind_of(net) == "held" for x, a, b in places]
    others = [(x, a, b) for net, places in spines.items() if layout.kind_of(net) in ("noisy", "kick")
              for x, a, b in places]
    assert held and others
    for x, a, b in held:
        for y, c, d in others:
            if not (d < a or c > b):
                assert abs(x - y) >= layout.QUIET_GAP - 1e-6


def test_kick_wiring_neither_crosses_nor_runs_beside_a_held_track():
    placed, half = layout.place(layout.column("a"))
    channels, spans, spines = layout.plan(placed, half, layout.phase_swap("a"))
    grow = 0.2 + layout.SPINE / 2 + layout.KICK_CLEAR

    def tracks(kind):
        return [(channel, x0, x1) for channel, found in spans.items() for net, (x0, x1) in found.items()
                if layout.kind_of(net) == kind]

    def spines_of(kind):
        return [place for net, places in spines.items() if layout.kind_of(net) == kind for place in places]

    held, kick = tracks("held"), tracks("kick")
    assert held and kick
    assert not {channel for channel, _, _ in held} & {channel for channel, _, _ in kick}
    for kind, other in (("kick", held), ("held", kick)):
        for x, first, last in spines_of(kind):
            for channel, x0, x1 in other:
                if first <= channels.index(channel) <= last:
                    assert x <= x0 - grow + 1e-6 or x >= x1 + grow - 1e-6, (kind, x, channel)


def test_kick_spines_stand_outboard_with_bit_0_outermost():
    placed, half = layout.place(layout.column("a"))
    _, _, spines = layout.plan(placed, half, layout.phase_swap("a"))
    xs = [spines[f"xp{bit}_a"][0][0] for bit in range(5)]
    assert xs == sorted(xs) and all(x < spines["hold_ap"][0][0] for x in xs)
    assert [spines[f"xn{bit}_a"][0][0] for bit in range(5)] == [-x for x in xs]
