"""Synthesis bench: the stat report, the library's sequential cells, and Yosys on small modules."""

import importlib.util
import pathlib
import shutil

import pytest

from sikir import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("synth_bench", ROOT / "benches" / "synth.py")
synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth)

CELLS = synth.library_cells(CASES / "synth_cells.lib")


def stat(name):
    return (CASES / name).read_text()


def test_library_cells_sorts_flops_latches_and_gates():
    assert CELLS == {"sg13g2_dfrbpq_1": "flop", "sg13g2_sdfbbp_1": "flop", "sg13g2_dlhq_1": "latch",
                     "sg13g2_lgcp_1": "logic", "sg13g2_nand2_1": "logic", "sg13g2_inv_1": "logic"}


def test_library_cells_of_the_kit():
    cells = synth.library_cells(synth.library_path())
    assert cells["sg13g2_dfrbpq_1"] == "flop"
    assert cells["sg13g2_sdfbbp_1"] == "flop"
    assert cells["sg13g2_dlhq_1"] == "latch"
    assert cells["sg13g2_dllrq_1"] == "latch"
    assert cells["sg13g2_lgcp_1"] == "logic"
    assert cells["sg13g2_nand2_1"] == "logic"


def test_library_without_cells_or_file_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n}\n")
    with pytest.raises(synth.SynthError, match="no cell"):
        synth.library_cells(empty)
    with pytest.raises(synth.SynthError, match="can't read"):
        synth.library_cells(tmp_path / "missing.lib")


def test_library_path_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(synth.SynthError, match="PDK_ROOT"):
        synth.library_path()
    with pytest.raises(synth.SynthError, match="missing Liberty"):
        synth.library_path(str(tmp_path / "nokit"))


def test_stat_known_answer():
    counts = synth.parse_stat(stat("synth_stat_good.txt"), "sikir_tx", CELLS)
    assert counts == {"cells": 10, "area_um2": pytest.approx(261.272), "flops": 4, "latches": 0}


def test_stat_latches_caught():
    # two library latches and one that Yosys left unmapped
    counts = synth.parse_stat(stat("synth_stat_latch.txt"), "sikir_rx", CELLS)
    assert counts == {"cells": 12, "area_um2": pytest.approx(250.3872), "flops": 3, "latches": 3}


def test_stat_of_another_top_fails():
    with pytest.raises(synth.SynthError, match="expected sikir_rx"):
        synth.parse_stat(stat("synth_stat_good.txt"), "sikir_rx", CELLS)


def test_stat_with_two_modules_fails():
    text = stat("synth_stat_good.txt") + stat("synth_stat_latch.txt")
    with pytest.raises(synth.SynthError, match="alone"):
        synth.parse_stat(text, "sikir_tx", CELLS)


@pytest.mark.parametrize("name, message", [
    ("synth_stat_no_area.txt", "chip area"),
    ("synth_stat_truncated.txt", "lists 3"),
    ("synth_stat_miscounted.txt", "counts 12 cells but lists 10"),
    ("synth_stat_garbled.txt", "lists 0"),
])
def test_garbled_stat_fails(name, message):
    with pytest.raises(synth.SynthError, match=message):
        synth.parse_stat(stat(name), "sikir_tx", CELLS)


def test_empty_or_missing_stat_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="no module"):
        synth.parse_stat("", "sikir_tx", CELLS)
    with pytest.raises(synth.SynthError, match="no stat report"):
        synth.read_stat(tmp_path / "stat.txt", "sikir_tx", CELLS)


def test_stat_with_unmapped_gate_fails():
    text = stat("synth_stat_good.txt").replace("sg13g2_inv_1", "$_NOT_")
    with pytest.raises(synth.SynthError, match=r"not in the library: 2 \$_NOT_"):
        synth.parse_stat(text, "sikir_tx", CELLS)


def test_stat_of_nothing_fails():
    text = stat("synth_stat_good.txt").replace("261.272000", "0.000000")
    with pytest.raises(synth.SynthError, match="to nothing"):
        synth.parse_stat(text, "sikir_tx", CELLS)


def counts(cells, latches):
    return {"cells": cells, "area_um2": 10.0 * cells, "flops": 1, "latches": latches, "cpu_s": 2.0}


@pytest.mark.parametrize("order", [("rx", "tx"), ("tx", "rx")])
def test_figures_take_the_larger_latch_count_in_both_orders(order):
    results = {"rx": counts(100, 0), "tx": counts(20, 3)}
    printed = synth.figures({name: results[name] for name in order})
    assert printed["latches"] == 3
    assert printed["rx_latches"] == 0 and printed["tx_latches"] == 3
    assert printed["rx_cells"] == 100 and printed["tx_cells"] == 20
    assert printed["tx_area_um2"] == 200.0
    assert printed["cpu_s"] == 4.0


def test_figures_of_nothing_fail():
    with pytest.raises(synth.SynthError):
        synth.figures({})


def test_every_rtl_file_belongs_to_a_top():
    listed = set(logic.RX_RTL) | set(logic.TX_RTL)
    assert {path.name for path in (ROOT / "rtl").glob("*.sv")} == listed
    assert set(logic.RTL) == listed
    for name, top, names in synth.TOPS:
        assert any(f"module {top}" in (ROOT / "rtl" / file).read_text() for file in names), top


def test_last_pass_of_a_log(tmp_path):
    log = tmp_path / "yosys.log"
    log.write_text("2.1. Executing HIERARCHY pass (x).\n\n2.16.3. Executing OPT_MERGE pass (y).\nmore\n")
    assert synth.last_pass(log) == "OPT_MERGE"
    assert synth.last_pass(tmp_path / "missing.log") == "starting"


def yosys():
    assert shutil.which("yosys"), "yosys is not on PATH"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_yosys_on_small_modules(tmp_path, order):
    yosys()
    tops = [("counter", "synth_counter", [CASES / "synth_counter.sv"]),
            ("latch", "synth_latch", [CASES / "synth_latch.sv"])]
    results = synth.synthesise([tops[index] for index in order], tmp_path, synth.library_path())
    assert results["counter"]["flops"] == 4 and results["counter"]["latches"] == 0
    assert results["latch"]["flops"] == 0 and results["latch"]["latches"] == 2
    # four reset flops of 48.99 um2 and an incrementer
    assert 4 * 48.98 < results["counter"]["area_um2"] < 4 * 48.99 + 150
    assert 4 < results["counter"]["cells"] < 30
    printed = synth.figures(results)
    assert printed["latches"] == 2
    assert (tmp_path / "counter" / "stat.txt").is_file() and (tmp_path / "latch" / "stat.txt").is_file()


def test_yosys_failure_is_reported(tmp_path):
    yosys()
    tops = [("broken", "synth_broken", [CASES / "synth_broken.sv"]),
            ("counter", "synth_counter", [CASES / "synth_counter.sv"])]
    with pytest.raises(synth.SynthError, match="yosys failed on synth_broken"):
        synth.synthesise(tops, tmp_path, synth.library_path())


def test_missing_yosys_or_source_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(synth.SynthError, match="missing source"):
        synth.sources_of(["nothing_here.sv"])
    monkeypatch.setenv("PATH", str(tmp_path))
    assert synth.main(["--folder", str(tmp_path / "run"), "--top", "tx"]) == 1
    assert "yosys is not on PATH" in capsys.readouterr().err
