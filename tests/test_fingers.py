"""Finger merge of extracted netlists on groups with known answers."""

import os
import pathlib

import pytest

from sikir import fingers, spice
from sikir.fingers import FingerError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
DEFAULTS = {"sg13_lv_nmos": {"z1": 0.34e-6, "wmin": 0.15e-6}, "sg13_lv_pmos": {"z1": 0.34e-6, "wmin": 0.15e-6}}


def devices(text):
    """Transistor lines by name: nets, model and numbers."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_"):
            numbers = {key: fingers.value(number) for key, number in (word.split("=") for word in words[6:])}
            found[words[0]] = {"nets": tuple(words[1:5]), "model": words[5], **numbers}
    return found


def merged(name):
    return fingers.merge((CASES / name).read_text(), DEFAULTS)


def test_four_fingers_become_one_device():
    text, counts = merged("fingers_four.spice")
    assert counts == (5, 2)
    found = devices(text)
    assert set(found) == {"X0", "X2"}
    group = found["X0"]
    assert group["nets"] == ("d", "g", "s", "b")
    assert group["m"] == 4
    assert group["w"] == pytest.approx(1e-6) and group["l"] == pytest.approx(0.13e-6)
    # X1 and X5 turned round; X3's as is zero, so the card's own values stand for it
    # (0.34p and 2.68u on each side)
    assert group["ad"] == pytest.approx((0.2 + 0.3 + 0.34 + 0.6) / 4 * 1e-12)
    assert group["as"] == pytest.approx((0.4 + 0.1 + 0.34 + 0.2) / 4 * 1e-12)
    assert group["pd"] == pytest.approx((1.4 + 2.6 + 2.68 + 1.9) / 4 * 1e-6)
    assert group["ps"] == pytest.approx((2.8 + 1.2 + 2.68 + 1.5) / 4 * 1e-6)
    assert group["pre_layout"] == 0
    assert "ng" not in group
    # the lone pmos keeps its own values, with m=1
    single = found["X2"]
    assert single["m"] == 1 and single["ad"] == pytest.approx(0.3e-12) and single["w"] == pytest.approx(2e-6)


def test_other_lines_pass_through_in_order():
    text, _ = merged("fingers_four.spice")
    lines = text.splitlines()
    assert lines[0] == "* cell, extracted by Magic"
    assert lines[1].startswith("* fingers merged by m")
    assert [line.split()[0] for line in lines[2:]] == [".subckt", "X0", "X2", "X4", "C0", "Cw1", ".ends"]
    assert "X4 d y cap_cmim l=6.5u w=6.5u" in lines


def test_ng_netlist_refused():
    with pytest.raises(FingerError, match="ng=2"):
        merged("fingers_ng.spice")


@pytest.mark.parametrize("name", ["fingers_unequal.spice", "fingers_unequal_reversed.spice"])
def test_unequal_groups_stay_apart_in_either_order(name):
    text, counts = merged(name)
    assert counts == (6, 4)
    found = {(device["w"], device["l"], device["nets"]): device for device in devices(text).values()}
    short = found[(1e-6, 0.13e-6, ("d", "g", "s", "b"))]
    wide = found[(2e-6, 0.13e-6, ("d", "g", "s", "b"))]
    long = found[(1e-6, 0.26e-6, ("d", "g", "s", "b"))]
    other_gate = found[(1e-6, 0.13e-6, ("d", "s", "s", "b"))]
    assert (short["m"], wide["m"], long["m"], other_gate["m"]) == (2, 2, 1, 1)
    assert short["ad"] == pytest.approx(0.2e-12) and wide["ad"] == pytest.approx(0.4e-12)
    assert wide["pd"] == pytest.approx(2.4e-6)


def test_existing_m_counts_its_fingers():
    text = ("* c, extracted by Magic\n.subckt c d g s b\n"
            "X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=0.1p as=0.1p pd=1u ps=1u m=3\n"
            "X1 d g s b sg13_lv_nmos w=1u l=0.13u ad=0.5p as=0.5p pd=3u ps=3u\n.ends c\n")
    group = devices(fingers.merge(text, DEFAULTS)[0])["X0"]
    assert group["m"] == 4
    assert group["ad"] == pytest.approx((3 * 0.1 + 0.5) / 4 * 1e-12)
    assert group["pd"] == pytest.approx((3 * 1 + 3) / 4 * 1e-6)


@pytest.mark.parametrize("name, words", [("fingers_garbled.spice", "four nets"),
                                         ("fingers_bad_number.spice", "not a number"),
                                         ("fingers_truncated.spice", ".ends")])
def test_garbled_netlist_fails(name, words):
    with pytest.raises(FingerError, match=words):
        merged(name)


def test_netlist_without_transistors_fails():
    with pytest.raises(FingerError, match="no transistor"):
        fingers.merge("* c\n.subckt c a b\nC0 a b 1f\n.ends c\n", DEFAULTS)


def test_values_and_suffixes():
    assert fingers.value("0.29843m") == pytest.approx(0.29843e-3)
    assert fingers.value("2meg") == pytest.approx(2e6)
    assert fingers.value("1.5e-15") == pytest.approx(1.5e-15)
    for text in ("1x", "", "u", "1..2"):
        with pytest.raises(FingerError):
            fingers.value(text)


def kit_card(root, header):
    card = root / fingers.KIT_CARD
    card.parent.mkdir(parents=True)
    card.write_text("* card\n" + "".join(f".subckt {model} d g s b\n+ {header}\n.ends\n"
                                          for model in fingers.MODELS))
    return root


def test_kit_defaults_read_from_the_card(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_card(tmp_path, "w=0.35u ng=1 z1=0.5e-6 z2=0.38e-6 wmin=0.2u")))
    assert fingers.kit_defaults() == {model: {"z1": pytest.approx(0.5e-6), "wmin": pytest.approx(0.2e-6)}
                                      for model in fingers.MODELS}


def test_kit_defaults_fail_without_a_card_or_a_value(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FingerError, match="PDK_ROOT"):
        fingers.kit_defaults()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FingerError, match="no model card"):
        fingers.kit_defaults()
    monkeypatch.setenv("PDK_ROOT", str(kit_card(tmp_path / "short", "w=0.35u z1=0.34e-6")))
    with pytest.raises(FingerError, match="wmin"):
        fingers.kit_defaults()


def test_command_writes_only_a_whole_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(kit_card(tmp_path / "kit", "z1=0.34e-6 wmin=0.15e-6")))
    output = tmp_path / "merged.spice"
    assert fingers.main([str(CASES / "fingers_four.spice"), str(output)]) == 0
    assert devices(output.read_text())["X0"]["m"] == 4
    before = output.read_text()
    for name in ("fingers_ng.spice", "fingers_garbled.spice", "missing.spice"):
        assert fingers.main([str(CASES / name), str(output)]) == 1
        assert output.read_text() == before
        assert not list(tmp_path.glob("*.partial"))
    assert "no netlist" in capsys.readouterr().err


def test_command_refuses_to_overwrite_its_input(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text((CASES / "fingers_four.spice").read_text())
    with pytest.raises(SystemExit):
        fingers.main([str(source), str(source)])
    assert source.read_text() == (CASES / "fingers_four.spice").read_text()


# The merged netlist in hand runs

def write(path, text, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (when, when))
    return path


def merged_project(root):
    write(root / "spice" / "pair.sp", "* pair\n.subckt pair a y vss\n.ends pair\n", 1000)
    write(root / "build" / "gds" / "pair.gds", "gds", 1000)
    return write(root / "signoff" / "lane.toml", """
[vars]
merged = "build/extracted/pair_merged.spice"

[library]
cells = ["pair"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "pair"
layout = "build/gds/pair.gds"
extracted = "$merged"
""", 1000)


def test_hand_runs_read_the_declared_merged_netlist(tmp_path):
    config = merged_project(tmp_path)
    assert spice.cell_settings("pair", config)["extracted"] == "build/extracted/pair_merged.spice"
    with pytest.raises(spice.SpiceError, match="pair_merged.spice is missing: run `make extract`"):
        spice.leaf_netlist(path=config, root=tmp_path)
    write(tmp_path / "build" / "extracted" / "pair.spice", "* pair, extracted by Magic\n", 2000)
    write(tmp_path / "build" / "extracted" / "pair_merged.spice", "* pair, extracted by Magic\n* merged\n", 3000)
    assert "* merged" in spice.leaf_netlist(path=config, root=tmp_path)
    # Magic's netlist extracted again after the merge makes the merge stale
    os.utime(tmp_path / "build" / "extracted" / "pair.spice", (4000, 4000))
    with pytest.raises(spice.SpiceError, match="older than .*pair.spice: run `make extract`"):
        spice.leaf_netlist(path=config, root=tmp_path)
