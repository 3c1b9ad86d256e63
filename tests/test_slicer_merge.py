"""Merged-against-Magic slicer comparison on results with known answers."""

import importlib.util
import os
import pathlib

import pytest

from sikir.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("slicer_merge_bench", ROOT / "benches" / "slicer_merge.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REFERENCE = {"a+": {"decision_ps": 222.0, "held_mv": 10.0}, "a-": {"decision_ps": 267.0, "held_mv": -10.0},
             "b-": {"decision_ps": 266.0, "held_mv": -10.0}, "b+": {"decision_ps": 221.0, "held_mv": 10.0}}


def changed(case, **values):
    found = {name: dict(result) for name, result in REFERENCE.items()}
    found[case].update(values)
    return found


def test_equal_results_differ_by_nothing():
    found = bench.differences(REFERENCE, REFERENCE)
    assert found["decision_diff_ps"] == 0 and found["held_diff_pct"] == 0


def test_known_differences_and_their_cases():
    merged = changed("a-", decision_ps=265.5)
    merged["b+"]["held_mv"] = 10.2
    found = bench.differences(REFERENCE, merged)
    assert found["decision_diff_ps"] == pytest.approx(1.5)
    assert found["decision_case"] == "a-"
    # 0.2 mV of Magic's 10 mV
    assert found["held_diff_pct"] == pytest.approx(2.0)
    assert found["held_case"] == "b+"


def test_held_difference_is_relative_to_magic():
    # a negative held input: the difference is still a positive share of its magnitude
    found = bench.differences(REFERENCE, changed("b-", held_mv=-9.5))
    assert found["held_diff_pct"] == pytest.approx(5.0)
    found = bench.differences(changed("b-", held_mv=-20.0), REFERENCE)
    assert found["held_diff_pct"] == pytest.approx(50.0)


def test_largest_difference_wins_in_either_order():
    early = changed("a+", decision_ps=221.0)
    early["b-"]["decision_ps"] = 269.0
    late = changed("b-", decision_ps=269.0)
    late["a+"]["decision_ps"] = 221.0
    for merged in (early, late):
        found = bench.differences(REFERENCE, merged)
        assert found["decision_diff_ps"] == pytest.approx(3.0) and found["decision_case"] == "b-"
    # either sign of the difference counts
    assert bench.differences(REFERENCE, changed("a+", decision_ps=218.0))["decision_diff_ps"] == pytest.approx(4.0)
    assert bench.differences(REFERENCE, changed("a+", decision_ps=226.0))["decision_diff_ps"] == pytest.approx(4.0)


@pytest.mark.parametrize("merged", [
    {name: result for name, result in REFERENCE.items() if name != "b+"},
    changed("a+", decision_ps=float("nan")),
    changed("a-", held_mv=None),
    {**REFERENCE, "a+": {"held_mv": 10.0}},
    {},
])
def test_missing_or_garbled_results_fail(merged):
    with pytest.raises(BenchError):
        bench.differences(REFERENCE, merged)


def test_reference_that_held_nothing_fails():
    with pytest.raises(BenchError, match="held"):
        bench.differences(changed("a+", held_mv=0.0), REFERENCE)


NETLIST = """* leaf cells
.subckt rx_bias a b
R1 a b 1k
.ends
.subckt rx_slicer inp inn
X0 inp inn inp inn sg13_lv_nmos w=1u l=0.13u m=2
.ends rx_slicer
.subckt rx_slicer_other a
.ends
"""


def test_swap_replaces_only_the_slicer():
    magic = (CASES / "fingers_four.spice").read_text().replace("cell", "rx_slicer")
    result = bench.swapped(NETLIST, magic)
    assert "m=2" not in result
    assert result.count(".subckt rx_slicer ") == 1 and ".subckt rx_slicer_other a" in result
    assert "R1 a b 1k" in result
    assert bench.transistors(bench.subckt(result)[1]) == 5
    assert bench.transistors(bench.subckt(NETLIST)[1]) == 1


def test_netlist_without_the_slicer_or_with_two_fails():
    with pytest.raises(BenchError, match="0 .subckt rx_slicer"):
        bench.subckt(NETLIST.replace("rx_slicer inp", "rx_preamp inp"))
    with pytest.raises(BenchError, match="2 .subckt rx_slicer"):
        bench.subckt(NETLIST + NETLIST)


def project(root, names=("spice/rx_slicer.sp", "spice/rx_integrator.sp", "spice/strongarm.sp",
                         "build/gds/rx_slicer.gds")):
    for name in names:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("x\n")
        os.utime(root / name, (1000, 1000))
    netlist = root / "build" / "extracted" / "rx_slicer.spice"
    netlist.parent.mkdir(parents=True)
    return netlist


def test_magic_netlist_missing_or_stale_fails(tmp_path):
    netlist = project(tmp_path)
    with pytest.raises(BenchError, match="missing"):
        bench.magic_netlist(tmp_path)
    netlist.write_text("* rx_slicer, extracted by Magic\n")
    os.utime(netlist, (2000, 2000))
    assert bench.magic_netlist(tmp_path).startswith("* rx_slicer")
    os.utime(tmp_path / "build" / "gds" / "rx_slicer.gds", (3000, 3000))
    with pytest.raises(BenchError, match="older than"):
        bench.magic_netlist(tmp_path)
