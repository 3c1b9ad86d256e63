#!/usr/bin/env python3
"""Model bench: block runs at one corner and the model tables of the statistical eye."""

import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import eye, measure, spice, stimulus, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, coarse_bits, code_bits, edges, say, trim_bits  # noqa: E402
from sikir.model import (CURSOR_FIRST, JITTER_PS, NOISE_MV, PHASE_STEP_PS, UI_PS, ModelError,  # noqa: E402
                         check_table, distance, figures, fit_cursors, fit_integrator, load_table,
                         plot_bathtub, table_path)
from sikir.transmit import driver_pulse, thin  # noqa: E402

REFERENCE_CODE = 64
EXTREMES = {"fast": (1.26, -40.0), "slow": (1.14, 105.0)}

# bench source edges and resistance
EDGE_PS = 30.0
SOURCE_OHM = 100

# front run: one isolated victim bit of each sign, then one bit on each neighbour
# The victim's bits come three UIs after the first bench aperture's UI, so that their main
# apertures are not the first of either integrator: at tt and ss the first aperture of B
# started about 20 ps late and held 8 and 16 % less than the same bit on A.
APERTURES_FROM_PS = 1250.0
VICTIM_AT_PS = ((APERTURES_FROM_PS + 3 * UI_PS, 1), (APERTURES_FROM_PS + 8 * UI_PS, -1))
NEIGHBOUR_AT_PS = (1250.0, 4375.0)
RESPONSE_PS = 5 * UI_PS
QUIET_PS = (700.0, 1200.0)
# preamplifier input levels for the integrator transfer, one an aperture, A and B in turn
LEVELS_MV = (0, 0, 30, -30, 60, -60, 100, -100, 150, -150, 250, -250)
# the bench apertures sit near the eye centre, as a trained lane's do
APERTURE_PHASE_PS = 240.0
FRONT_STOP_PS = 1875.0 + (len(LEVELS_MV) + 0.6) * UI_PS

# clock path run
PATH_CODES = (0, 64, 127)
CLOCK_PERIODS = 5
# time after the stop for the last edge to reach the aperture at code 127
PATH_TAIL_PS = {"ff": 3800.0, "tt": 5000.0, "ss": 7000.0}
OTHER_LANES = 16

# StrongARM trim run: slicers behind their own preamplifiers, each driven from a level through
# the front run's generator resistance. Each side's first aperture forces its previous decision,
# its second holds the trial level; the phases run as in the lane (clk high 0.5 UI in 2 UI):
# with 590 ps of reset the StrongARM's thresholds at ss still followed the last decision by 25 mV.
# (code, previous decision) of StrongARM A and B in each slicer. B's trial level steps while A
# decides (at 2.95 UI in place of 2.8, A's thresholds did not move), and the two sides take
# codes of nearby thresholds; each side has its own code 0, and each carry from 15 to 16 is
# taken on one side.
TRIM_SLICERS = (
    ((0, -1), (0, -1)),
    ((0, 1), (0, 1)),
    ((-16, -1), (-31, -1)),
    ((-15, -1), (-8, -1)),
    ((-4, -1), (-2, -1)),
    ((-1, -1), (1, -1)),
    ((2, -1), (4, -1)),
    ((8, -1), (15, -1)),
    ((31, -1), (16, -1)),
)
TRIM_CODES = tuple(sorted({code for pair in TRIM_SLICERS for code, _ in pair}))
BISECTIONS = 8
TRIM_START_PS = 60.0
# previous decisions on a held input of 100 mV, near the smallest held data signal at ss
KICK_MV = 100.0
# B's trial level steps 0.3 UI after A's strobe, 0.2 UI before B's aperture
LEVEL_STEP_UI = 2.8
TRIM_STOP_PS = TRIM_START_PS + 4 * UI_PS + 100.0
# step cap: the run reads only settled held values and decisions; against 5 ps, 20 ps moved held
# values by under 0.04 mV and thresholds by under the search's resolution, at 0.5 to 0.6 times
# the CPU
TRIM_STEP_PS = 20.0
# generator resistance into each preamplifier input, as in the front run
INPUT_OHM = 10
# the precharge ends before int rises and starts after clk falls, as rx_timing gives them: a trim
# charge pushed into the held node while the precharge still conducts is lost
PRE_LEAD_PS = 10.0
PRE_LAG_PS = 15.0
# coarse codes of the slicers' preamplifiers in short runs at zero input before the bisections:
# the first at code 0 everywhere, then every carry and both ends, each slicer's held values
# against its own in the first run; the codes between are interpolated. The first run also
# gives each side's held value at its trim code against code 0, since a trim that charges the
# held node moves it.
COARSE_RUNS = ((0,) * 9, (0, 1, -1, 2, -2, 4, -4, 8, -8), (0, 3, -3, 7, -7, 11, -11, 15, -15))
# the runs end after B's first strobe
COARSE_STOP_PS = TRIM_START_PS + 1.5 * UI_PS + 100.0
# the two code-0 references of the coarse runs must agree
COARSE_REFERENCE_MV = 0.1
# coarse pins from the register block
PIN_OHM = 1000
# largest held difference between the two trial levels that bracket a threshold (mV)
TRIM_RESOLUTION_MV = 2.0


def search_range_mv(code):
    """Bisection bracket of a code's threshold: about 2.3 mV a code, with room for 45 % error and 40 mV of offset."""
    return 2.3 * code - 40.0 - 1.0 * abs(code), 2.3 * code + 40.0 + 1.0 * abs(code)



# Bench sources

def clock_source(name, delay_ps, width_ps, period_ps, vdd, node=None):
    """A bench clock through its source resistance, 50 % points at delay and delay + width."""
    node = node or name
    return (f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay_ps - EDGE_PS / 2:.2f}p {EDGE_PS:g}p {EDGE_PS:g}p "
            f"{width_ps - EDGE_PS:.2f}p {period_ps:.2f}p)\n"
            f"r{name} {name}_src {node} {SOURCE_OHM}\n")


def pwl_text(times_ps, values, unit=""):
    words = [f"{t:.3f}p {v:.6g}{unit}" for t, v in zip(times_ps, values)]
    lines = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pulse_train(pulse_time, pulse, bits, tolerance=0.05e-3, step=2e-12):
    """Coil current of signed bits [(UI start in ps, sign)], thinned to tolerance (A)."""
    stop = max(at for at, _ in bits) * 1e-12 + pulse_time[-1] + UI
    grid = np.arange(0.0, stop, step)
    current = np.zeros_like(grid)
    for at, sign in bits:
        current += sign * np.interp(grid - at * 1e-12 - stimulus.MUX_DELAY_NS * 1e-9, pulse_time, pulse,
                                    left=0.0, right=0.0)
    keep = thin(grid, current, tolerance)
    return pwl_text(grid[keep] * 1e12, current[keep])


def frozen_clock(name, edges_ps, high_first, vdd, stop_ps):
    """Clock as a PWL through its source resistance, toggling at edges_ps and then still."""
    level = 1 if high_first else 0
    times, values = [0.0], [level * vdd]
    for edge in edges_ps:
        times += [edge - EDGE_PS / 2, edge + EDGE_PS / 2]
        values += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    times.append(stop_ps)
    values.append(level * vdd)
    return f"v{name} {name}_src 0 {pwl_text(times, values)}\nr{name} {name}_src {name} {SOURCE_OHM}\n"


def rails(bits, high="vdd"):
    return " ".join(high if bit else "0" for bit in bits)


def tran_control(stop_ps, vectors, name, step_ps=5.0, start_up=False, klu=False):
    return f"""
.option method=gear{' klu' if klu else ''}
.control
tran {step_ps:g}p {stop_ps:.1f}p{' uic' if start_up else ''}
wrdata {name}.txt {' '.join(vectors)}
.endc
"""


# Front run: channel, preamplifier and integrator

def aperture_start_ps(pulse_time, pulse):
    """First bench aperture of the front run, APERTURE_PHASE_PS into a receiver UI of the victim's bits."""
    origin = receiver_origin_ps(pulse_time, pulse)
    return APERTURES_FROM_PS + (origin + APERTURE_PHASE_PS) % UI_PS


def front_body(vdd, pulse_time, pulse):
    a1 = pulse_train(pulse_time, pulse, [(NEIGHBOUR_AT_PS[0], 1)])
    a2 = pulse_train(pulse_time, pulse, [(NEIGHBOUR_AT_PS[1], 1)])
    start = aperture_start_ps(pulse_time, pulse)
    times, values = [0.0], [LEVELS_MV[0] / 2e3]
    for index in range(1, len(LEVELS_MV)):
        change = start + (index - 0.4) * UI_PS
        times += [change, change + 20.0]
        values += [LEVELS_MV[index - 1] / 2e3, LEVELS_MV[index] / 2e3]
    phases = "int_a pre_a clk_a int_b pre_b clk_b"
    trims = " ".join(["0"] * 12)
    idle_driver = "0 vdd 0 0 vdd vdd 0"
    copies = []
    for name in ("v", "n", "c"):
        # the victim's slicer pair checks eq. 2; the other copies load their preamplifiers alike,
        # with StrongARM clocks of their own
        clocks = phases if name == "v" else "int_a pre_a clk_la int_b pre_b clk_lb"
        load = f"xs{name} pre{name}_p pre{name}_n {clocks} {trims} q{name}a q{name}b vbn_{name} vdd 0 rx_slicer"
        copies.append(f"""xb{name} vbn_{name} vcm_{name} vdd 0 rx_bias
xp{name} rx{name}_p rx{name}_n pre{name}_p pre{name}_n vbn_{name} vcm_{name} 0 0 0 0 0 vdd 0 rx_preamp
{load}
xc{name}rp rx{name}_p vdd 0 coil_clamp
xc{name}rn rx{name}_n vdd 0 coil_clamp
xc{name}tp tx{name}_p vdd_tx 0 coil_clamp
xc{name}tn tx{name}_n vdd_tx 0 coil_clamp""")
    return f"""
vdd vdd 0 {vdd:g}
vtx vdd_tx 0 {vdd:g}
vck vdd_ck 0 {vdd:g}

* integrator phases as rx_timing gives them, A from {start:g} ps and B one UI later
{clock_source('int_a', start, UI_PS / 2, 2 * UI_PS, vdd)}{clock_source('clk_a', start + UI_PS / 2, UI_PS / 2, 2 * UI_PS, vdd)}{clock_source('pre_a', start, UI_PS, 2 * UI_PS, vdd)}{clock_source('int_b', start + UI_PS, UI_PS / 2, 2 * UI_PS, vdd)}{clock_source('clk_b', start + 1.5 * UI_PS, UI_PS / 2, 2 * UI_PS, vdd)}{clock_source('pre_b', start + UI_PS, UI_PS, 2 * UI_PS, vdd)}{clock_source('clk_la', start + UI_PS / 2, UI_PS / 2, 2 * UI_PS, vdd)}{clock_source('clk_lb', start + 1.5 * UI_PS, UI_PS / 2, 2 * UI_PS, vdd)}
* transmit clocks, ck0 rises at 0
{clock_source('ck0', 0.0, UI_PS, 2 * UI_PS, vdd)}{clock_source('ck90', UI_PS / 2, UI_PS, 2 * UI_PS, vdd)}
* victim: an isolated 1 and 0 of the driver's own current
iv txv_p txv_n {pulse_train(pulse_time, pulse, VICTIM_AT_PS)}
xchv txv_p txv_n rxv_p rxv_n av1_p av1_n av2_p av2_n coils
{copies[0]}

* neighbours: a 1 on a1, then a 1 on a2, victim driver idle
ia1 an1_p an1_n {a1}
ia2 an2_p an2_n {a2}
xdrn {idle_driver} txn_p txn_n vdd_tx 0 tx_driver
xchn txn_p txn_n rxn_p rxn_n an1_p an1_n an2_p an2_n coils
{copies[1]}

* clock coil as neighbour a1, victim driver idle
xckd ck0 ck90 ckc_p ckc_n vdd_ck 0 clk_driver
xccp ckc_p vdd_ck 0 coil_clamp
xccn ckc_n vdd_ck 0 coil_clamp
vckprobe ckc_p ac1_p 0
xdrc {idle_driver} txc_p txc_n vdd_tx 0 tx_driver
xchc txc_p txc_n rxc_p rxc_n ac1_p ckc_n ac2_p ac2_n coils
{copies[2]}

* integrator transfer: preamplifier input levels, one an aperture
xbg vbn_g vcm_g vdd 0 rx_bias
vgp gin_p vcm_g {pwl_text(times, values)}
vgn gin_n vcm_g {pwl_text(times, [-value for value in values])}
rgp gin_p preg_inp 10
rgn gin_n preg_inn 10
xpg preg_inp preg_inn preg_p preg_n vbn_g vcm_g 0 0 0 0 0 vdd 0 rx_preamp
xsg preg_p preg_n {phases} {trims} qga qgb vbn_g vdd 0 rx_slicer
"""


FRONT_VECTORS = {
    "victim": "v(prev_p,prev_n)", "neighbour": "v(pren_p,pren_n)", "clock": "v(prec_p,prec_n)",
    "level": "v(preg_p,preg_n)", "int_a": "v(int_a)", "clk_a": "v(clk_a)", "int_b": "v(int_b)", "clk_b": "v(clk_b)",
    "level_a": "v(xsg.hold_ap,xsg.hold_an)", "level_b": "v(xsg.hold_bp,xsg.hold_bn)",
    "level_p": "v(preg_p)", "clock_current": "i(vckprobe)",
    "victim_a": "v(xsv.hold_ap,xsv.hold_an)", "victim_b": "v(xsv.hold_bp,xsv.hold_bn)",
}


# Clock path run: clk_driver to the aperture, lanes at several deskew codes

def clock_body(vdd, codes, tail_ps):
    """Clock path with one lane per code on the spine, the clock stopped after a falling reversal.

    The lane at REFERENCE_CODE carries its divider, timing block and slicer pair; the others
    carry the divider that loads their line. Stopping the clock makes the last edge at each
    node the one caused by the last current reversal, so delays longer than a UI need no
    edge count from start-up.
    """
    ck0_edges = [index * UI_PS for index in range(1, 2 * CLOCK_PERIODS + 1)]
    ck90_edges = [(index + 0.5) * UI_PS for index in range(0, 2 * CLOCK_PERIODS + 1)]
    freeze = ck90_edges[-1]
    stop = freeze + tail_ps
    lanes = []
    for code in codes:
        bits = rails(code_bits(code, 7), "vdd")
        lanes.append(f"xdl{code} tap dck{code} {bits} vdd 0 deskew_line\n"
                     f"xdv{code} dck{code} i{code} q{code} vdd 0 rx_div2\n"
                     f".nodeset v(xdv{code}.y)=0 v(xdv{code}.yb)={vdd:g} v(xdv{code}.w)={vdd:g} v(xdv{code}.wb)=0")
    reference = f"""xtim i{REFERENCE_CODE} q{REFERENCE_CODE} int_a pre_a clk_a int_b pre_b clk_b vdd 0 rx_timing
xbr vbn_r vcm_r vdd 0 rx_bias
vrp rin_p vcm_r 5m
vrn rin_n vcm_r -5m
rrp rin_p rr_p 10
rrn rin_n rr_n 10
xpr rr_p rr_n pr_p pr_n vbn_r vcm_r 0 0 0 0 0 vdd 0 rx_preamp
xsr pr_p pr_n int_a pre_a clk_a int_b pre_b clk_b {' '.join(['0'] * 12)} qa qb vbn_r vdd 0 rx_slicer"""
    others = OTHER_LANES - len(codes)
    return f"""
vdd vdd 0 {vdd:g}
vck vdd_ck 0 {vdd:g}
vother vdd_other 0 {vdd:g}

* transmit clocks, stopped after a ck90 edge (current reverses to negative)
{frozen_clock('ck0', ck0_edges, True, vdd, stop)}{frozen_clock('ck90', ck90_edges, False, vdd, stop)}
* clock coil pair
xckd ck0 ck90 ctx_p ctx_n vdd_ck 0 clk_driver
xctp ctx_p vdd_ck 0 coil_clamp
xctn ctx_n vdd_ck 0 coil_clamp
vprobe ctx_p ctx_q 0
xcoil ctx_q ctx_n crx_p crx_n ca1_p ca1_n ca2_p ca2_n coils
ra1 ca1_p ca1_n 500
ra2 ca2_p ca2_n 500
xcrp crx_p vdd 0 coil_clamp
xcrn crx_n vdd 0 coil_clamp

* receiver and spine
xbias vbn vcm vdd 0 rx_bias
xamp crx_p crx_n ck ckb vbn vcm vdd 0 clk_rx_amp
xdbp ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdbn ckd ckb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2
xspine ck tap vdd 0 clk_spine

* other lanes on the tap, as deskew input stages
xop tapo tap vdd_other vdd_other sg13_lv_pmos w=0.95u l=0.13u m={others}
xon tapo tap 0 0 sg13_lv_nmos w=0.5u l=0.13u m={others}
xol tapo 0 cparasitic c={4 * others}f

* lanes
{chr(10).join(lanes)}
{reference}
""", freeze, stop

def clock_vectors(codes):
    vectors = {"current": "i(vprobe)", "ck": "v(ck)", "tap": "v(tap)", "int_a": "v(int_a)", "int_b": "v(int_b)",
               "clk_a": "v(clk_a)", "i_ref": f"v(i{REFERENCE_CODE})", "q_ref": f"v(q{REFERENCE_CODE})",
               "held_ref": "v(xsr.hold_ap,xsr.hold_an)", "input_ref": "v(pr_p,pr_n)"}
    for code in codes:
        vectors[f"dck{code}"] = f"v(dck{code})"
    return vectors


# Reading the runs

def on_grid(wave, names, stop_ps, step_ps=1.0):
    """Vectors resampled on a uniform grid in ps from 0."""
    time = wave["time"] * 1e12
    grid = np.arange(0.0, stop_ps, step_ps)
    if time[-1] < grid[-1]:
        raise ModelError(f"run ends at {time[-1]:.0f} ps, before {grid[-1]:.0f} ps")
    return grid, {name: np.interp(grid, time, wave[name]) for name in names}


def crossing(time_ps, signal, level, after_ps, rising=True):
    """First crossing of level after a time, in ps."""
    found = edges(time_ps, signal, level, rising)
    found = found[found > after_ps]
    if found.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing after {after_ps:.0f} ps")
    return float(found[0])


def read_front(path, vdd, start):
    """Responses at the preamplifier output (V, 1 ps from a bit's UI start) and the integrator transfer."""
    wave = waves.read_wrdata(path, list(FRONT_VECTORS))
    grid, v = on_grid(wave, FRONT_VECTORS, FRONT_STOP_PS)
    quiet = (grid >= QUIET_PS[0]) & (grid < QUIET_PS[1])
    span = int(RESPONSE_PS)

    def segment(name, at):
        start = int(round(at))
        return v[name][start:start + span] - v[name][quiet].mean()

    (first_at, first_sign), (second_at, second_sign) = VICTIM_AT_PS
    one = first_sign * segment("victim", first_at)
    other = second_sign * segment("victim", second_at)
    victim = 0.5 * (one + other)
    asymmetry = float(np.abs(one - other).max() / np.abs(victim).max())
    neighbours = [segment("neighbour", at) for at in NEIGHBOUR_AT_PS]

    # clock coil offset over one UI, averaged over the last four
    last = int(UI_PS * math.floor(grid[-1] / UI_PS)) - 4 * int(UI_PS)
    folds = [v["clock"][last + k * int(UI_PS):last + (k + 1) * int(UI_PS)] for k in range(4)]
    clock = np.mean(folds, axis=0) - v["victim"][quiet].mean()

    # integrator transfer: held at clk rising against the preamplifier level over the aperture
    time = wave["time"] * 1e12
    half = vdd / 2
    levels, held, windows, apertures = [], [], [], []
    for index in range(len(LEVELS_MV)):
        side = "a" if index % 2 == 0 else "b"
        nominal = start + index * UI_PS
        opens = crossing(time, wave[f"int_{side}"], half, nominal - UI_PS / 4)
        closes = crossing(time, wave[f"int_{side}"], half, opens, rising=False)
        strobe = crossing(time, wave[f"clk_{side}"], half, nominal)
        inside = (grid >= opens) & (grid < closes)
        levels.append(float(v["level"][inside].mean()))
        held.append(float(np.interp(strobe, time, wave[f"level_{side}"])))
        windows.append(closes - opens)
        apertures.append((side, opens, strobe))
    held_zero = [held[0], held[1]]

    # held trajectories from each aperture start to its StrongARM clock, less those at level 0
    samples = int(round(np.median([strobe - opens for _, opens, strobe in apertures]))) + 1
    paths = np.array([np.interp(opens + np.arange(samples), time, wave[f"level_{side}"])
                      for side, opens, _ in apertures])
    paths -= paths[:, :1]
    zero = {side: path for (side, _, _), path in zip(apertures[:2], paths[:2])}
    paths = np.array([path - zero[side] for (side, _, _), path in zip(apertures[2:], paths[2:])])

    # held values of the victim copy's own integrators, for checking the integral against them
    checks = []
    for index in range(int((FRONT_STOP_PS - start) / UI_PS) - 1):
        side = "a" if index % 2 == 0 else "b"
        nominal = start + index * UI_PS
        opens = crossing(time, wave[f"int_{side}"], half, nominal - UI_PS / 4)
        strobe = crossing(time, wave[f"clk_{side}"], half, nominal)
        checks.append((side, opens, float(np.interp(strobe, time, wave[f"victim_{side}"]))))
    trajectory_levels = np.array(levels[2:])
    levels, held = np.array(levels[2:]), np.array(held[2:])
    held_offset = {"a": held_zero[0], "b": held_zero[1]}
    held = held - 0.5 * (held_offset["a"] + held_offset["b"])
    if np.any(np.diff(np.sort(levels)) <= 0) or levels.min() >= 0 or levels.max() <= 0:
        raise ModelError("integrator transfer levels are not distinct or not of both signs")
    order = np.argsort(levels)
    # preamplifier output common mode at level 0, before the first change
    preamp_cm = float((v["level_p"] - v["level"] / 2)[quiet].mean())
    return {"victim": victim, "asymmetry": asymmetry, "neighbours": neighbours, "clock": clock,
            "levels": np.concatenate([levels[order][:np.searchsorted(levels[order], 0)], [0.0],
                                      levels[order][np.searchsorted(levels[order], 0):]]),
            "held": np.concatenate([held[order][:np.searchsorted(levels[order], 0)], [0.0],
                                    held[order][np.searchsorted(levels[order], 0):]]),
            "held_offset": held_offset, "checks": checks, "victim_wave": v["victim"],
            "window_dc_ps": float(np.mean(windows)), "preamp_cm": preamp_cm,
            "trajectory_levels": trajectory_levels, "trajectories": paths}


def read_clock(path, codes, vdd, freeze_ps):
    """Aperture timing from the clock path run (ps)."""
    vectors = clock_vectors(codes)
    wave = waves.read_wrdata(path, list(vectors))
    time = wave["time"] * 1e12
    half = vdd / 2

    def last(name, rising=True, before=None):
        found = edges(time, wave[name], 0.0 if name == "current" else half, rising)
        if before is not None:
            found = found[found < before]
        if found.size == 0:
            raise ModelError(f"{name} never {'rises' if rising else 'falls'} in the clock path run")
        return float(found[-1])

    reversal = last("current", rising=False)
    if not freeze_ps <= reversal < freeze_ps + UI_PS:
        raise ModelError(f"last falling current reversal at {reversal:.0f} ps, the clock stopped at {freeze_ps:.0f} ps")
    tap = last("tap")
    lines = {code: last(f"dck{code}") for code in codes}
    for code, at in lines.items():
        if at <= tap:
            raise ModelError(f"line at code {code} gave its last edge before the last tap edge")
    aperture = max(last("int_a"), last("int_b"))
    if aperture <= lines[REFERENCE_CODE]:
        raise ModelError("the last aperture starts before the last edge of the reference line")

    # steady state: the last aperture of A that one of B follows, and the i pulse that opens it;
    # at ss the first apertures come from the clock path's first edges, which settle into phase
    b_rises = edges(time, wave["int_b"], half, True)
    a_rises = edges(time, wave["int_a"], half, True)
    followed = a_rises[a_rises < (b_rises[-1] if b_rises.size else -np.inf)]
    if followed.size < 2:
        raise ModelError("fewer than two apertures of A followed by one of B in the clock path run")
    a_rise = float(followed[-1])
    a_fall = crossing(time, wave["int_a"], half, a_rise, rising=False)
    b_rise = crossing(time, wave["int_b"], half, a_rise)
    i_rise = crossing(time, wave["i_ref"], half, a_rise - UI_PS)
    i_fall = crossing(time, wave["i_ref"], half, i_rise, rising=False)
    settled = freeze_ps - 2 * UI_PS

    # held trajectory of A on its constant input, from the aperture start to the StrongARM clock,
    # on the last aperture of A that has its clock: the aperture before the stop above comes
    # from the first clock periods, and at tt it started integrating about 40 ps later
    opens = edges(time, wave["int_a"], half, True)
    strobes = edges(time, wave["clk_a"], half, True)
    whole = [(at, strobes[strobes > at][0]) for at in opens[opens > settled - 2 * UI_PS]
             if np.any((strobes > at) & (strobes < at + UI_PS))]
    if not whole:
        raise ModelError("no aperture of A with its StrongARM clock in the clock path run")
    start, strobe = whole[-1]
    closes = edges(time, wave["int_a"], half, False)
    close = closes[closes > start]
    if close.size == 0 or close[0] > strobe:
        raise ModelError("the last whole aperture of A does not close before its StrongARM clock")
    samples = np.arange(int(round(strobe - start)) + 1)
    trajectory = np.interp(start + samples, time, wave["held_ref"])
    inside = (time >= start) & (time < close[0])
    return {"reversal_ps": reversal, "driver_delay_ps": reversal - freeze_ps,
            "path_delay_ps": aperture - reversal,
            "line_ps": {code: at - tap for code, at in lines.items()},
            "window_ps": a_fall - a_rise, "ab_spacing_ps": b_rise - a_rise, "i_high_ps": i_fall - i_rise,
            "origin_ps": freeze_ps - UI_PS / 2, "aperture_ps": aperture,
            "trajectory": trajectory - trajectory[0], "trajectory_level": float(wave["input_ref"][inside].mean())}


# StrongARM trim run

def trim_cases():
    """(side, code, previous) of every StrongARM of the trim run, slicer by slicer."""
    return [(side, code, previous) for pair in TRIM_SLICERS for side, (code, previous) in zip("ab", pair)]


def level_of(held_mv, transfer, offset_mv=0.0):
    """Preamplifier level (V) that the integrator turns into a held value (mV), from the front run.

    The transfer is taken without the integrator's offset, which is added back.
    """
    levels, held = (np.asarray(values, dtype=float) for values in transfer)
    first, last = rising_core(levels, held)
    target = (held_mv - offset_mv) / 1e3
    if not held[first] <= target <= held[last]:
        raise ModelError(f"a held value of {held_mv:.1f} mV lies outside the integrator transfer's rising part")
    return float(np.interp(target, held[first:last + 1], levels[first:last + 1]))


def rising_core(levels, held):
    """First and last index of the run of levels about level 0 over which the held value rises.

    Far from 0 the held value of a large level can fold back (the ff integrator at 250 mV),
    which the trim run's levels never reach.
    """
    if levels.shape != held.shape or levels.ndim != 1 or np.any(np.diff(levels) <= 0) or not np.isfinite(held).all():
        raise ModelError("integrator transfer needs rising levels and one finite held value each")
    zero = int(np.argmin(np.abs(levels)))
    first = last = zero
    while first > 0 and held[first - 1] < held[first]:
        first -= 1
    while last < held.size - 1 and held[last + 1] > held[last]:
        last += 1
    if first == zero or last == zero:
        raise ModelError("integrator transfer does not rise through level 0")
    return first, last


def input_of(held_mv, transfer, offset_mv=0.0):
    """Generator level (V) at the preamplifier's input that the preamplifier and integrator turn
    into a held value (mV): the front run's transfer to its output level, then back through the
    front run's own generator levels, which drive the preamplifier alike."""
    levels = np.asarray(transfer[0], dtype=float)
    inputs = np.sort(np.append(np.asarray(LEVELS_MV[2:], dtype=float), 0.0)) / 1e3
    if levels.shape != inputs.shape or np.any(np.diff(levels) <= 0):
        raise ModelError("the preamplifier's transfer does not follow the front run's levels")
    return float(np.interp(level_of(held_mv, transfer, offset_mv), levels, inputs))


def coarse_cases():
    """(run, slicer, code) of every preamplifier of the coarse runs."""
    if any(len(codes) != len(TRIM_SLICERS) or codes[0] != 0 for codes in COARSE_RUNS) or any(COARSE_RUNS[0]):
        raise ModelError("each coarse run needs one code a slicer, the first slicer and the first run at code 0")
    return [(run, index, code) for run, codes in enumerate(COARSE_RUNS) for index, code in enumerate(codes)]



def trim_body(vdd, transfer, held_offset_mv=None):
    """Slicers at several trim codes, each side with its own level, searched in parallel by bisection,
    after two short runs at zero input with the preamplifiers at several coarse codes.

    Each side decides a kick of its previous decision, then a trial level; the held differential
    at the trial strobe is read for every bisection step, and the two steps that bracket the
    threshold give it in mV at the StrongARM input. The output at the trial strobe must show the
    forced previous decision. The coarse runs read each side's held value at its first strobe.
    """
    offset = held_offset_mv or {"a": 0.0, "b": 0.0}
    start = TRIM_START_PS
    half = vdd / 2
    shapes = {"trial_a": (1.75, LEVEL_STEP_UI), "trial_b": (LEVEL_STEP_UI, None)}
    lines = [f"vdd vdd 0 {vdd:g}", "vkickon kickon 0 dc 1"]
    for name, (opens, closes) in shapes.items():
        times, values = [0.0], [0.0]
        for at, value in ((opens, 1.0), (closes, 0.0)):
            if at is not None:
                edge = start + at * UI_PS
                times += [edge - EDGE_PS / 2, edge + EDGE_PS / 2]
                values += [1.0 - value, value]
        times.append(TRIM_STOP_PS)
        values.append(values[-1])
        lines.append(f"v{name} {name} 0 {pwl_text(times, values)}")
    kick_edges = (start + 0.75 * UI_PS, start + 1.75 * UI_PS)
    for index, pair in enumerate(TRIM_SLICERS):
        kick_a, kick_b = (input_of(KICK_MV * previous, transfer, offset[side])
                          for side, (_, previous) in zip("ab", pair))
        kick = pwl_text([0.0, kick_edges[0] - EDGE_PS / 2, kick_edges[0] + EDGE_PS / 2,
                         kick_edges[1] - EDGE_PS / 2, kick_edges[1] + EDGE_PS / 2, TRIM_STOP_PS],
                        [kick_a, kick_a, kick_b, kick_b, 0.0, 0.0])
        level = f"(v(kickon) * v(kick{index}) + v(trial_a) * v(level_a{index}) + v(trial_b) * v(level_b{index}))"
        phases = ""
        for side, delay in (("a", start), ("b", start + UI_PS)):
            phases += (clock_source(f"int_{side}{index}", delay, UI_PS / 2, 2 * UI_PS, vdd)
                       + clock_source(f"clk_{side}{index}", delay + UI_PS / 2, UI_PS / 2, 2 * UI_PS, vdd)
                       + clock_source(f"pre_{side}{index}", delay - PRE_LEAD_PS, UI_PS + PRE_LEAD_PS + PRE_LAG_PS,
                                      2 * UI_PS, vdd))
        trims = " ".join(rails(trim_bits(code)) for code, _ in pair)
        sources = "\n".join(f"vc{index}_{bit} cw{index}_{bit} 0 dc 0\nrc{index}_{bit} cw{index}_{bit} c{index}_{bit} {PIN_OHM}"
                            for bit in range(4, -1, -1))
        lines.append(f"""* slicer {index}: A at code {pair[0][0]}, B at code {pair[1][0]}
{phases}vkick{index} kick{index} 0 {kick}
vlevel_a{index} level_a{index} 0 0
vlevel_b{index} level_b{index} 0 0
bsp{index} sp{index} vcm{index} v=0.5 * {level}
bsn{index} sn{index} vcm{index} v=-0.5 * {level}
rsp{index} sp{index} inp{index} {INPUT_OHM}
rsn{index} sn{index} inn{index} {INPUT_OHM}
{sources}
xp{index} inp{index} inn{index} outp{index} outn{index} vbn{index} vcm{index} c{index}_4 c{index}_3 c{index}_2 c{index}_1 c{index}_0 vdd 0 rx_preamp
xs{index} outp{index} outn{index} int_a{index} pre_a{index} clk_a{index} int_b{index} pre_b{index} clk_b{index} {trims} qa{index} qb{index} vbn{index} vdd 0 rx_slicer
xbias{index} vbn{index} vcm{index} vdd 0 rx_bias
xlap{index} qal{index} qa{index} vdd vdd sg13_lv_pmos w=1u l=0.13u
xlan{index} qal{index} qa{index} 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlbp{index} qbl{index} qb{index} vdd vdd sg13_lv_pmos w=1u l=0.13u
xlbn{index} qbl{index} qb{index} 0 0 sg13_lv_nmos w=0.5u l=0.13u""")
    control = [".option method=gear", ".control", "alter vkickon dc = 0"]
    coarse = coarse_cases()
    for run in range(len(COARSE_RUNS)):
        for _, index, code in (case for case in coarse if case[0] == run):
            control += [f"alter vc{index}_{bit} dc = {vdd * level:g}"
                        for bit, level in zip(range(4, -1, -1), coarse_bits(code))]
        control.append(f"tran {TRIM_STEP_PS:g}p {COARSE_STOP_PS:g}p")
        for _, index, code in (case for case in coarse if case[0] == run):
            for side in "ab":
                name = f"{side}{index}_{run}"
                control += [
                    f"meas tran cp_{name} find v(xs{index}.hold_{side}p) when v(clk_{side}{index})={half:g} rise=1",
                    f"meas tran cn_{name} find v(xs{index}.hold_{side}n) when v(clk_{side}{index})={half:g} rise=1",
                    f"let coarse_held_{name} = cp_{name} - cn_{name}",
                    f"echo \"coarse_held_{name} = $&coarse_held_{name}\""]
        control.append("destroy")
    control += [f"alter vc{index}_{bit} dc = 0" for index in range(len(TRIM_SLICERS)) for bit in range(4, -1, -1)]
    control.append("alter vkickon dc = 1")
    cases = trim_cases()
    for number, (side, code, _) in enumerate(cases):
        low, high = (input_of(value, transfer, offset[side]) for value in search_range_mv(code))
        name = f"{side}{number // 2}"
        control += [f"let lo_{name} = {low:.6g}", f"let hi_{name} = {high:.6g}",
                    f"let held_lo_{name} = 9", f"let held_hi_{name} = 9", f"let kick_wrong_{name} = 0"]
    control += ["let step = 0", f"while step < {BISECTIONS}"]
    for index in range(len(TRIM_SLICERS)):
        for side in "ab":
            name = f"{side}{index}"
            control += [f"  let mid_{name} = (lo_{name} + hi_{name}) / 2", f"  alter vlevel_{name} dc = mid_{name}"]
    control.append(f"  tran {TRIM_STEP_PS:g}p {TRIM_STOP_PS:g}p")
    for number, (side, _, previous) in enumerate(cases):
        index, name = number // 2, f"{side}{number // 2}"
        control += [f"  meas tran qk_{name} find v(q{name}) when v(clk_{name})={half:g} rise=2",
                    f"  if qk_{name} {'<' if previous > 0 else '>'} {half:g}",
                    f"    let kick_wrong_{name} = kick_wrong_{name} + 1", "  end"]
    for index in range(len(TRIM_SLICERS)):
        for side in "ab":
            name = f"{side}{index}"
            control += [
                f"  meas tran hp_{name} find v(xs{index}.hold_{side}p) when v(clk_{name})={half:g} rise=2",
                f"  meas tran hn_{name} find v(xs{index}.hold_{side}n) when v(clk_{name})={half:g} rise=2",
                f"  let held_{name} = hp_{name} - hn_{name}",
                f"  let q_{name} = v(q{name})[length(v(q{name})) - 1]",
                f"  if q_{name} > {half:g}",
                f"    let hi_{name} = mid_{name}", f"    let held_hi_{name} = held_{name}",
                "  else",
                f"    let lo_{name} = mid_{name}", f"    let held_lo_{name} = held_{name}",
                "  end"]
    control += ["  destroy", "  let step = step + 1", "end"]
    for index in range(len(TRIM_SLICERS)):
        for side in "ab":
            name = f"{side}{index}"
            control += [f"echo \"held_low_{name} = $&held_lo_{name}\"", f"echo \"held_high_{name} = $&held_hi_{name}\"",
                        f"echo \"kick_wrong_{name} = $&kick_wrong_{name}\""]
    control.append(".endc")
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n", cases


def read_trim(log_path, cases):
    """Trip thresholds (mV at the StrongARM input) by (side, code, previous).

    A threshold lies between the held values of the two trial levels that bracket it: one
    decided low and one high. A search that never saw both decisions ended at its range.
    """
    names = []
    for number, (side, _, _) in enumerate(cases):
        names += [f"{figure}_{side}{number // 2}" for figure in ("held_low", "held_high", "kick_wrong")]
    figures = waves.read_log(log_path, names)
    trips = {}
    for number, (side, code, previous) in enumerate(cases):
        name = f"{side}{number // 2}"
        low, high = 1e3 * figures[f"held_low_{name}"], 1e3 * figures[f"held_high_{name}"]
        where = f"StrongARM {side} at trim code {code} after a {'high' if previous > 0 else 'low'} decision"
        if figures[f"kick_wrong_{name}"] != 0:
            raise ModelError(f"{where}: the decision before the trial was not the forced one in "
                             f"{figures[f'kick_wrong_{name}']:g} of {BISECTIONS} runs")
        if abs(low) > 1e3 or abs(high) > 1e3:
            raise ModelError(f"{where}: the search saw only {'high' if abs(low) > 1e3 else 'low'} decisions, "
                             "so its threshold lies at or beyond the end of its range")
        if not 0 < high - low <= TRIM_RESOLUTION_MV:
            raise ModelError(f"{where}: held {low:.2f} mV decided low and {high:.2f} mV high, "
                             f"not a bracket within {TRIM_RESOLUTION_MV:g} mV")
        trips[(side, code, previous)] = 0.5 * (low + high)
    return trips


def read_coarse(log_path):
    """Held value (mV) of each side at its first strobe at zero input, by (run, slicer, side)."""
    cases = coarse_cases()
    names = [f"coarse_held_{side}{index}_{run}" for run, index, _ in cases for side in "ab"]
    figures = waves.read_log(log_path, names)
    return {(run, index, side): 1e3 * figures[f"coarse_held_{side}{index}_{run}"]
            for run, index, _ in cases for side in "ab"}


def coarse_table(helds):
    """Offset that each coarse code -15..15 adds at the StrongARM input (mV), the mean of both sides.

    Each slicer's held value at a code is taken against its own in the first run, where every
    code is 0, and the first slicer stays at code 0 in every run; the codes between the
    measured ones are interpolated.
    """
    shifts = {}
    for run, codes in enumerate(COARSE_RUNS):
        for index, code in enumerate(codes):
            values = [helds.get((run, index, side)) for side in "ab"]
            zeros = [helds.get((0, index, side)) for side in "ab"]
            if any(value is None or not math.isfinite(value) for value in values + zeros):
                raise ModelError(f"coarse run {run} has no held value at code {code}")
            shift = [value - zero for value, zero in zip(values, zeros)]
            if code == 0 and max(abs(value) for value in shift) > COARSE_REFERENCE_MV:
                raise ModelError(f"slicer {index} at coarse code 0 held {shift[0]:+.3f} and {shift[1]:+.3f} mV "
                                 "away from the first run")
            shifts.setdefault(code, []).append(float(np.mean(shift)))
    measured = sorted(shifts)
    if measured[0] != -15 or measured[-1] != 15:
        raise ModelError("the coarse runs must measure codes -15 and 15")
    values = [float(np.mean(shifts[code])) for code in measured]
    if np.any(np.diff(values) >= 0):
        raise ModelError("the coarse transfer is not monotonic: "
                         + ", ".join(f"{code} {value:+.2f} mV" for code, value in zip(measured, values)))
    return np.interp(np.arange(-15, 16), measured, values)


def trim_charge(helds):
    """Held value (mV) that each side's trim code adds at zero input, by (side, code, previous),
    against the first slicer's sides at code 0, from the first coarse run."""
    charge = {}
    for index, pair in enumerate(TRIM_SLICERS):
        for side, (code, previous) in zip("ab", pair):
            value, zero = helds.get((0, index, side)), helds.get((0, 0, side))
            if value is None or zero is None or not math.isfinite(value) or not math.isfinite(zero):
                raise ModelError(f"the first coarse run has no held value of StrongARM {side} in slicer {index}")
            charge[(side, code, previous)] = value - zero
    return charge


def trim_table(trips, charge=None):
    """Offset added at the StrongARM input for every code -31..31 (mV), and each side's code-0 offset and hysteresis.

    Each code's shift is taken against code 0 of its own StrongARM: its threshold's rise, less
    the held value that its charge adds at zero input (charge, by the trips' keys), since a trip
    is read in held value. Codes between the measured ones are interpolated; the measured codes
    include the carry from 15 to 16, the largest step of the binary banks.
    """
    charge = charge or {}
    trips = {key: value - charge.get(key, 0.0) for key, value in trips.items()}
    zero = {side: trips[(side, 0, -1)] for side in "ab"}
    shifts = {}
    for (side, code, previous), value in trips.items():
        if previous == -1:
            shifts.setdefault(code, []).append(value - zero[side])
    measured = sorted(shifts)
    table = np.interp(np.arange(-31, 32), measured, [float(np.mean(shifts[code])) for code in measured])
    # a positive code raises the threshold, so it adds a negative offset to the held value
    trim_mv = -table
    for side in "ab":
        own = sorted((code, value - zero[side]) for (where, code, previous), value in trips.items()
                     if where == side and previous == -1)
        for (code, value), (following, next_value) in zip(own, own[1:]):
            if next_value <= value:
                raise ModelError(f"trim transfer of StrongARM {side} is not monotonic: code {code} shifts its "
                                 f"threshold {value:+.2f} mV, code {following} {next_value:+.2f} mV")
    if np.any(np.diff(trim_mv) >= 0):
        raise ModelError("trim transfer is not monotonic between the two StrongARMs' codes")
    offset = {side: -0.5 * (trips[(side, 0, -1)] + trips[(side, 0, 1)]) for side in "ab"}
    hysteresis = {side: trips[(side, 0, 1)] - trips[(side, 0, -1)] for side in "ab"}
    return trim_mv, offset, hysteresis


# Runs at one corner

def child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_pulse(pulse_time, pulse, largest_opposite=0.15):
    """A BPM bit's coil current is one lobe: the opposite sign stays under 15 % of the peak.

    A transmitter that sends other bits than the pattern, or a fit on too short a run, spreads
    the bit over several UIs with lobes of both signs.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 3 or np.shape(pulse_time) != pulse.shape or not np.isfinite(pulse).all():
        raise ModelError("driver pulse must be finite and match its time axis")
    main = pulse if pulse.max() > -pulse.min() else -pulse
    if main.max() <= 0 or -main.min() > largest_opposite * main.max():
        raise ModelError(f"driver pulse has lobes of both signs ({1e3 * main.max():.2f} and {1e3 * main.min():.2f} mA): "
                         "the transmit run did not send its pattern or was too short to fit")
    return pulse


def receiver_origin_ps(pulse_time, pulse):
    """Start of a bit's UI at the receiver, from its transmit UI start (ps).

    The transmit current of a bit flows for the second half of its UI at the coils, so the
    receiver's UI starts half a UI before the current first reaches half its peak.
    """
    magnitude = np.abs(pulse)
    if magnitude.max() <= 0 or not np.isfinite(pulse).all():
        raise ModelError("driver pulse is empty or not finite")
    rising = int(np.argmax(magnitude >= 0.5 * magnitude.max()))
    if rising == 0:
        raise ModelError("driver pulse starts above half its peak")
    half = np.interp(0.5 * magnitude.max(), magnitude[rising - 1:rising + 1], pulse_time[rising - 1:rising + 1])
    return round(half * 1e12 + stimulus.MUX_DELAY_NS * 1e3 - UI_PS / 2)


def deck_at(context, title, body, parents, temp=None):
    """A deck with the context's models, optionally at another temperature, and the parents that its blocks lack."""
    header = context.header
    if temp is not None:
        header = re.sub(r"(?im)^\s*\.temp\b.*$", "", header)
        header = re.sub(r"(?im)^(\s*\.options?\b.*?)\btemp\s*=\s*\S+", r"\1", header)
        header += f"\n.temp {temp:g}\n"
    included = spice.parent_includes(context.netlist, parents)
    channel = f".include {ROOT / 'channel' / 'coils.sp'}"
    return f"* {title}\n{header}\n{context.netlist}\n{included}\n{channel}\n{body}\n.end\n"


def run_front(context, pulse_time, pulse):
    say(f"model {context.corner}: channel, preamplifier and integrator run")
    body = front_body(context.vdd, pulse_time, pulse) + tran_control(FRONT_STOP_PS, list(FRONT_VECTORS.values()), "front")
    spice.run(deck_at(context, f"model front end at {context.corner}", body, ("rx_slicer",)), context.folder, "front")
    return read_front(context.folder / "front.txt", context.vdd, aperture_start_ps(pulse_time, pulse))


def run_clock(context, codes, vdd, temp, name):
    say(f"model {context.corner}: clock path at {vdd:g} V {temp:g} C, codes {', '.join(map(str, codes))}")
    tail = PATH_TAIL_PS.get(context.corner)
    if tail is None:
        raise ModelError(f"no clock path run length for corner {context.corner!r}")
    if len(codes) == 1:
        tail = max(tail, PATH_TAIL_PS["tt"])
    body, freeze, stop = clock_body(vdd, codes, tail)
    same = temp == context.temp
    title = f"model clock path at {context.corner}, {vdd:g} V {temp:g} C"
    # KLU: the sparse solver's operating point needed source stepping, a third of the run's
    # CPU at tt; KLU's converges in gmin stepping. The divider may start in the other state,
    # which read_clock does not see (same figures within 0.1 ps at tt)
    try:
        deck = body + tran_control(stop, list(clock_vectors(codes).values()), name, klu=True)
        spice.run(deck_at(context, title, deck, ("rx_slicer",), None if same else temp), context.folder, name)
    except spice.SpiceError as error:
        # the divider loop and the line's plates can leave no operating point at the
        # temperature extremes; the path then starts from rest and the clock runs it in
        if "initial timepoint" not in str(error):
            raise
        say(f"model {context.corner}: no operating point at {vdd:g} V {temp:g} C, starting the clock path from rest")
        deck = body + tran_control(stop, list(clock_vectors(codes).values()), name, start_up=True, klu=True)
        spice.run(deck_at(context, title, deck, ("rx_slicer",), None if same else temp), context.folder, name)
    return read_clock(context.folder / f"{name}.txt", codes, vdd, freeze)


def run_trim(context, front):
    say(f"model {context.corner}: StrongARM trim at {len(TRIM_CODES)} codes, {len(TRIM_SLICERS)} slicers")
    transfer = (front["levels"], front["held"])
    offset = {side: 1e3 * value for side, value in front["held_offset"].items()}
    body, cases = trim_body(context.vdd, transfer, offset)
    spice.run(deck_at(context, f"model StrongARM trim at {context.corner}", body, ("rx_slicer",)), context.folder, "trim")
    return read_trim(context.folder / "trim.log", cases), read_coarse(context.folder / "trim.log")


def measure_blocks(context, pulse=None):
    """Every block run of the model at the context's corner.

    The clock-path runs need no transmit pulse, so they run beside the front-end and trim runs,
    each ngspice on one thread.
    """
    started = child_cpu()
    if pulse is None:
        say(f"model {context.corner}: transmit pulse run")
        pulse = driver_pulse(context)
    pulse_cpu = child_cpu() - started
    check_pulse(*pulse)
    jobs = {"nominal": (PATH_CODES, context.vdd, context.temp, "clock")}
    for name, (vdd, temp) in EXTREMES.items():
        if not (math.isclose(vdd, context.vdd) and math.isclose(temp, context.temp)):
            jobs[name] = ((REFERENCE_CODE,), vdd, temp, f"clock_{name}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {name: pool.submit(run_clock, context, *job) for name, job in jobs.items()}
        front = run_front(context, *pulse)
        trips, coarse = run_trim(context, front)
        clock = {name: future.result() for name, future in running.items()}
    for name in EXTREMES:
        clock.setdefault(name, clock["nominal"])
    return {"pulse": pulse, "front": front, "clock": clock, "trips": trips, "coarse": coarse,
            "pulse_cpu_s": pulse_cpu, "cpu_s": child_cpu() - started - pulse_cpu}


# Tables

def build_tables(blocks, corner, command):
    pulse_time, pulse = blocks["pulse"]
    front, clock, trips = blocks["front"], blocks["clock"], blocks["trips"]
    origin = receiver_origin_ps(pulse_time, pulse)
    phases = np.arange(0.0, UI_PS, PHASE_STEP_PS)
    nominal = clock["nominal"]
    bench_integrator = fit_integrator(front["trajectory_levels"], front["trajectories"], front["window_dc_ps"])
    integrator = bench_integrator.reweighted(nominal["trajectory_level"], nominal["trajectory"],
                                             front["held_offset"]["a"])

    # responses from the receiver's UI start
    def received(response):
        return response[origin:] if origin >= 0 else np.concatenate([np.zeros(-origin), response])

    clock_wave = np.roll(front["clock"], -(origin % int(UI_PS)))
    fit = fit_cursors(received(front["victim"]), [received(item) for item in front["neighbours"]], clock_wave,
                      integrator, phases)

    check_mv, check_pct = integrator_check(front, bench_integrator)
    trim_mv, offset, hysteresis = trim_table(trips, trim_charge(blocks["coarse"]))
    coarse_mv = coarse_table(blocks["coarse"])
    lines = nominal["line_ps"]
    codes = np.arange(128)
    code_delay = np.interp(codes, PATH_CODES, [lines[code] - lines[0] for code in PATH_CODES])
    aperture_code0 = nominal["reversal_ps"] + nominal["path_delay_ps"] - (lines[REFERENCE_CODE] - lines[0])
    code0_phase = aperture_code0 - (nominal["origin_ps"] + origin)

    def rounded(values, digits=3):
        return np.round(np.asarray(values, dtype=float), digits).tolist()

    return {
        "generated_by": command,
        "corner": corner,
        "ui_ps": UI_PS,
        "noise_mv": NOISE_MV,
        "jitter_ps": JITTER_PS,
        "phase_ps": rounded(phases),
        "cursor_first": CURSOR_FIRST,
        "cursors_mv": rounded(fit["cursors"]),
        "neighbour_mv": rounded(0.5 * (fit["neighbours"][0] + fit["neighbours"][1])),
        "clock_neighbour_mv": rounded(fit["clock"]),
        "offset_mv": {side: round(offset[side] + 1e3 * front["held_offset"][side], 3) for side in ("a", "b")},
        "trim_mv": rounded(trim_mv),
        "coarse_mv": rounded(coarse_mv),
        "code_delay_ps": rounded(code_delay, 2),
        "code0_phase_ps": round(code0_phase, 2),
        "path_delay_ps": {name: round(clock[name]["path_delay_ps"], 2) for name in ("fast", "nominal", "slow")},
        # further keys of this model
        "neighbour_each_mv": [rounded(item) for item in fit["neighbours"]],
        "ab_skew_ps": round(nominal["ab_spacing_ps"] - UI_PS, 2),
        "aperture_ps": round(nominal["window_ps"], 2),
        "receiver_origin_ps": origin,
        "clock_driver_delay_ps": round(nominal["driver_delay_ps"], 2),
        "line_delay_ps": {str(code): round(lines[code], 2) for code in PATH_CODES},
        "strongarm_offset_mv": {side: round(offset[side], 3) for side in ("a", "b")},
        "strongarm_hysteresis_mv": {side: round(hysteresis[side], 3) for side in ("a", "b")},
        "held_offset_mv": {side: round(1e3 * front["held_offset"][side], 3) for side in ("a", "b")},
        **integrator.to_table(),
        "bench_aperture_weight": rounded(bench_integrator.weight, 5),
        "cursor_fit_error_mv": round(fit["fit_error_mv"], 3),
        "victim_asymmetry": round(front["asymmetry"], 4),
        "integrator_check_mv": round(check_mv, 3),
        "integrator_check_pct": round(check_pct, 3),
    }


def integrator_check(front, integrator):
    """Eq. 2 against the victim copy's held value of each isolated bit, signed (mV and % of the held value, eq. 12).

    The main aperture of each bit is the one that holds the most of its sign. Each error is
    the model less the slicer, signed by the bit, so a model that reads low is negative; the
    larger of the two in magnitude is returned.
    """
    wave = front["victim_wave"]
    grid = np.arange(wave.size, dtype=float)
    errors = []
    for sign in (1, -1):
        side, opens, held = max(front["checks"], key=lambda item: sign * (item[2] - front["held_offset"][item[0]]))
        measured = held - front["held_offset"][side]
        if sign * measured <= 0:
            raise ModelError(f"the victim copy never held its isolated {'1' if sign > 0 else '0'}")
        predicted = float(integrator.held(np.interp(opens + np.arange(integrator.samples), grid, wave)))
        errors.append((1e3 * sign * (predicted - measured), 100 * (predicted - measured) / measured))
    return max(errors, key=lambda error: abs(error[1]))


# Offset cancellation figures of a table

def trim_figures(table):
    """Offset at the StrongARM input that the coarse and fine codes cancel together, the smaller of
    the two signs (mV), and the largest fine step over the mean fine step."""
    fine = np.asarray(table["trim_mv"], dtype=float)
    coarse = np.asarray(table["coarse_mv"], dtype=float)
    if fine.shape != (63,) or coarse.shape != (31,) or not np.isfinite(fine).all() or not np.isfinite(coarse).all():
        raise ModelError("trim_mv must hold 63 values and coarse_mv 31")
    if np.any(np.diff(fine) >= 0) or np.any(np.diff(coarse) >= 0):
        raise ModelError("trim_mv and coarse_mv must fall with the code")
    # negative codes add a positive offset, so they cancel a negative one
    negative = coarse[0] - coarse[15] + fine[0] - fine[31]
    positive = coarse[15] - coarse[30] + fine[31] - fine[62]
    mean_step = (fine[0] - fine[62]) / 62
    return {"trim_cover_mv": float(min(negative, positive)),
            "fine_step_ratio": float(np.max(-np.diff(fine)) / mean_step)}


# Bench and command

def command_text(corner, schematic=False):
    view = " --schematic" if schematic else ""
    return f"python3 benches/model.py --corner {corner}{view} --write-tables (generated from block runs, do not edit)"


def fresh_table(context, pulse=None):
    """Block runs and the model table at the context's corner, with the CPU seconds they took."""
    blocks = measure_blocks(context, pulse)
    schematic = "rx_slicer" not in context.extracted
    table = check_table(build_tables(blocks, context.corner, command_text(context.corner, schematic)))
    return table, blocks["cpu_s"], blocks["pulse_cpu_s"]


def run(context, write=False, plot=None, pulse=None):
    """Block runs, fresh tables and figures at the context's corner; figures dict.

    The fresh tables go to the run folder, or over the committed ones when write is set. The
    committed tables must exist, because their distance from the fresh ones is a figure.
    """
    committed_path = table_path(context.corner)
    committed = None if write else load_table(committed_path)
    table, cpu, pulse_cpu = fresh_table(context, pulse)
    target = committed_path if write else context.folder / f"model_{context.corner}.json"
    target.write_text(json.dumps(table, indent=1) + "\n")
    say(f"model {context.corner}: tables written to {target}")
    result, curve = figures(table)
    if committed is None:
        committed = table
    reference, _ = figures(committed)
    gap, worst = distance(table, committed, result["centre_code"], reference["centre_code"])
    result.update(gap)
    result.update(trim_figures(table))
    say(f"model {context.corner}: largest table difference in {worst}")
    result["integrator_check_pct"] = table["integrator_check_pct"]
    result["cpu_s"] = cpu
    result["pulse_cpu_s"] = pulse_cpu
    if plot is not None:
        plot_bathtub(table, plot, curve)
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="benches/model.py",
                                     description="Block runs and statistical eye of the model at one corner.")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_CORNER)")
    parser.add_argument("--write-tables", action="store_true", help="write tables/model_<corner>.json")
    parser.add_argument("--plot", action="store_true", help="bathtub plot into the run folder")
    parser.add_argument("--plot-doc", action="store_true", help="bathtub plot into doc/plots/bathtub_<corner>.png")
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    import os
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if corner not in ("tt", "ss", "ff"):
        parser.error(f"corner must be tt, ss or ff, got {corner!r}")
    try:
        context = Context(corner, bench="model", schematic=args.schematic)
        plot = None
        if args.plot_doc:
            plot = ROOT / "doc" / "plots" / f"bathtub_{corner}.png"
        elif args.plot:
            plot = context.folder / f"bathtub_{corner}.png"
        result = run(context, write=args.write_tables, plot=plot)
    except (ModelError, BenchError, eye.EyeError, spice.SpiceError, waves.WaveError, ValueError) as error:
        say(f"model failed: {error}")
        return 1
    print(measure.format_figures(result), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

