"""Every block is a netlist of the kit's devices, one subcircuit a file, and benches get each block once."""

import os
import pathlib

import pytest

from sikir import bench, spice

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic",
               "dantenna", "dpantenna", "diodevss_2kv", "diodevdd_2kv"}


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def instances(path):
    """Subcircuit name, ports and instance masters of a one-block file."""
    lines = logical_lines(path)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise ValueError(f"{path}: {len(subckts)} subcircuits, expected one")
    name = subckts[0].split()[1]
    masters = []
    for line in lines:
        word = line.split()[0].lower()
        if word.startswith("."):
            if word not in {".subckt", ".ends", ".param"}:
                raise ValueError(f"{path}: control line {word} inside a block")
            continue
        if not word.startswith("x"):
            raise ValueError(f"{path}: primitive element {line.split()[0]} (only kit devices and blocks)")
        tokens = [token for token in line.split()[1:] if "=" not in token]
        masters.append(tokens[-1])
    return name, masters


def hierarchy(files):
    """Blocks of a cell's schematic files: name to masters, and the blocks under the first one."""
    blocks = dict(instances(path) for path in files)
    top = instances(files[0])[0]
    under, todo = [], [top]
    while todo:
        for master in blocks[todo.pop()]:
            if master in blocks and master not in under:
                under.append(master)
                todo.append(master)
    return blocks, top, under


def check_cell(files, name):
    """A leaf cell is kit devices, or blocks of kit devices that its own files hold."""
    blocks, top, under = hierarchy(files)
    if top != name:
        raise ValueError(f"{files[0]} holds {top}, not {name}")
    for block, masters in blocks.items():
        if not masters:
            raise ValueError(f"{block} has no devices")
        strange = sorted(set(masters) - KIT_DEVICES - set(blocks))
        if strange:
            raise ValueError(f"{block} instantiates {strange}, neither kit devices nor blocks of {name}'s files")
    unused = sorted(set(blocks) - {top} - set(under))
    if unused:
        raise ValueError(f"{name}'s files hold {unused}, which it does not use")
    return under


def blocks():
    return spice.leaf_cells()


@pytest.mark.parametrize("cell", blocks())
def test_block_is_kit_devices(cell):
    files = spice.schematic_files(cell)
    for path in files:
        assert path.is_file(), f"missing {path}"
    check_cell(files, cell)


def test_no_listed_cell_lies_under_another():
    # a listed parent would hide its child's layout
    listed = set(blocks())
    for cell in listed:
        under = check_cell(spice.schematic_files(cell), cell)
        assert not set(under) & listed, f"{cell} holds the listed cells {sorted(set(under) & listed)}"


@pytest.mark.parametrize("parent", [name for name in spice.PARENTS if name not in blocks()])
def test_parent_holds_blocks(parent):
    name, masters = instances(spice.SPICE / f"{parent}.sp")
    assert name == parent
    strange = sorted(set(masters) - set(blocks()) - {"cparasitic"})
    assert not strange, f"{parent} instantiates {strange}, not listed blocks"


def test_block_check_refuses_ideal_elements(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.subckt bad a b vdd vss\nr1 a b 1k\n.ends\n")
    with pytest.raises(ValueError, match="primitive element"):
        instances(bad)
    source = tmp_path / "source.sp"
    source.write_text("* source\n.subckt source a vdd vss\nxm a a vss vss sg13_lv_nmos w=1u l=0.13u\n"
                      "e1 a vss vdd vss 2\n.ends\n")
    with pytest.raises(ValueError, match="primitive element"):
        instances(source)
    two = tmp_path / "two.sp"
    two.write_text("* two\n.subckt a x vss\n.ends\n.subckt b x vss\n.ends\n")
    with pytest.raises(ValueError, match="2 subcircuits"):
        instances(two)


def test_block_check_reads_continuations(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* good\n.subckt good a y vdd vss\nxm1 y a vss vss\n+ sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert instances(good) == ("good", ["sg13_lv_nmos"])


# A drawn cell with its children in its own schematic files

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    """A configuration whose pair cell holds two unit blocks, and a plain cell."""
    write(tmp_path / "spice" / "pair.sp", "* pair\n.subckt pair a y vdd vss\nx1 a m vdd vss unit\nx2 m y vdd vss unit\n.ends pair\n")
    write(tmp_path / "spice" / "unit.sp", "* unit\n.subckt unit a y vdd vss\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
          "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u\n.ends unit\n")
    write(tmp_path / "spice" / "plain.sp", "* plain\n.subckt plain a vss\nxc a vss cap_cmim w=5u l=5u\n.ends plain\n")
    config = write(tmp_path / "signoff" / "lane.toml", """
[library]
cells = ["plain", "pair"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "pair"
schematic = ["spice/pair.sp", "spice/unit.sp"]
layout = "build/gds/pair.gds"
parasitics = "c"
""")
    return tmp_path, config


def test_schematic_of_a_cell_holds_its_children(project):
    root, config = project
    files = spice.schematic_files("pair", config, root)
    assert [path.name for path in files] == ["pair.sp", "unit.sp"]
    assert check_cell(files, "pair") == ["unit"]
    text = spice.leaf_netlist(schematic=True, path=config, root=root)
    assert spice.defines(text, "pair") and spice.defines(text, "unit") and spice.defines(text, "plain")
    assert text.lower().count(".subckt unit") == 1


def test_child_missing_from_the_files_is_refused(project):
    root, _ = project
    with pytest.raises(ValueError, match="neither kit devices nor blocks"):
        check_cell([root / "spice" / "pair.sp"], "pair")


def test_drawn_cell_needs_its_extracted_netlist(project):
    root, config = project
    assert spice.drawn("pair", config) and not spice.drawn("plain", config)
    with pytest.raises(spice.SpiceError, match="extracted netlist .* is missing: run `signoff extract signoff/lane.toml pair`"):
        spice.leaf_netlist(path=config, root=root)


def test_extracted_netlist_takes_the_place_of_the_schematic(project):
    root, config = project
    layout = write(root / "build" / "gds" / "pair.gds", "gds")
    extracted = write(root / "build" / "extracted" / "pair.spice",
                      "* pair, extracted by Magic\n.subckt pair a y vdd vss\nxn y a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends pair\n")
    older = extracted.stat().st_mtime - 10
    for path in (layout, *spice.schematic_files("pair", config, root)):
        os.utime(path, (older, older))
    text = spice.leaf_netlist(path=config, root=root)
    assert "extracted by Magic" in text and spice.defines(text, "plain")
    assert not spice.defines(text, "unit")
    # a layout drawn after the extraction makes it stale
    os.utime(layout, (older + 20, older + 20))
    with pytest.raises(spice.SpiceError, match="older than"):
        spice.leaf_netlist(path=config, root=root)
    # and a missing layout is an error, not a silent pass on an old netlist
    layout.unlink()
    with pytest.raises(spice.SpiceError, match="layout .* is missing"):
        spice.leaf_netlist(path=config, root=root)


def test_decks_include_a_parent_only_where_the_blocks_lack_it():
    leaves = "* strongarm\n.subckt strongarm inp inn\n.ends\n"
    included = spice.parent_includes(leaves, ("rx_slicer",))
    assert included == f".include {spice.SPICE / 'rx_slicer'}.sp"
    drawn = "* rx_slicer, extracted by Magic\n.SUBCKT rx_slicer inp inn\n.ends rx_slicer\n"
    assert spice.parent_includes(drawn, ("rx_slicer",)) == ""
    assert spice.defines("  .subckt rx_slicer a b", "rx_slicer")
    assert not spice.defines(".subckt rx_slicer_b a b", "rx_slicer")
    assert not spice.defines("* .subckt rx_slicer a b", "rx_slicer")


def test_context_deck_holds_each_block_once(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write(tmp_path / "header.spice", "* models\n")
    write(tmp_path / "cells.spice", "* rx_slicer, extracted by Magic\n.subckt rx_slicer inp inn\n.ends rx_slicer\n")
    context = bench.Context("tt")
    deck = context.deck("title", "xs a b rx_slicer", parents=("rx_slicer",))
    assert "rx_slicer.sp" not in deck and context.view("rx_slicer") == "extracted"
    write(tmp_path / "cells.spice", "* strongarm\n.subckt strongarm inp inn\n.ends strongarm\n")
    context = bench.Context("tt")
    deck = context.deck("title", "xs a b rx_slicer", parents=("rx_slicer",))
    assert f"{spice.SPICE / 'rx_slicer'}.sp" in deck and context.view("rx_slicer") == "schematic"


def test_hand_deck_includes_the_parents_it_instantiates(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    deck = write(tmp_path / "deck.sp", "* slicer bench\nxs a b rx_slicer\n")
    text = spice.hand_deck(deck, "tt", cells=["strongarm"])
    assert text.count(f".include {spice.SPICE / 'rx_slicer'}.sp") == 1
    own = write(tmp_path / "own.sp", f"* tree bench\nxt a b ser_tree\n.include {spice.SPICE / 'ser_tree'}.sp\n")
    text = spice.hand_deck(own, "tt", cells=["ser_mux2"])
    assert text.count("ser_tree.sp") == 1


def subckt_ports(path):
    """Port names of a one-block file's subcircuit."""
    line = next(line for line in logical_lines(path) if line.lower().startswith(".subckt"))
    return [word for word in line.split()[2:] if "=" not in word]


def instance_widths(text, master):
    """Node count of every instance line of master in a deck or a script that writes one."""
    widths = []
    for line in text.splitlines():
        words = line.strip().split()
        if words and words[0].lower().startswith("x") and words[-1] == master:
            widths.append(len([word for word in words[1:-1] if "=" not in word]))
    return widths


def test_preamplifier_has_coarse_pins():
    ports = subckt_ports(spice.SPICE / "rx_preamp.sp")
    assert ports[6:11] == ["coarse4", "coarse3", "coarse2", "coarse1", "coarse0"]
    assert ports[-2:] == ["vdd", "vss"]


@pytest.mark.parametrize("folder", ["benches", "sikir", "spice"])
def test_every_preamplifier_instance_ties_its_coarse_pins(folder):
    width = len(subckt_ports(spice.SPICE / "rx_preamp.sp"))
    root = spice.ROOT / folder
    for path in sorted(root.glob("*.py")) + sorted(root.glob("*.sp")):
        for found in instance_widths(path.read_text(), "rx_preamp"):
            assert found == width, f"{path.name}: rx_preamp with {found} nodes, {width} ports"


def test_instance_width_sees_a_missing_pin():
    old = "xpre rxp rxn ampp ampn vbn vcm vdd_rx 0 rx_preamp\n"
    new = "xpre rxp rxn ampp ampn vbn vcm 0 0 0 0 0 vdd_rx 0 rx_preamp\n* xpre a b rx_preamp\n"
    assert instance_widths(old, "rx_preamp") == [8]
    assert instance_widths(new, "rx_preamp") == [13]
