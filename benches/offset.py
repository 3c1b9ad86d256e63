#!/usr/bin/env python3
"""Sikir offset bench: trim search on idle decisions and the residual offset at the StrongARM input."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, spice, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, edges, say, trim_bits  # noqa: E402
from sikir.transmit import run_timed  # noqa: E402

PERIOD = 2 * UI
CODES = 63

# Search order: ones rise as the code falls, since a positive code raises the threshold
SCAN = tuple(range(31, -32, -1))

# Decisions counted at each code. The transient devices are noise-free, so the settled
# decisions at one code repeat, but the first one after a change of trim sign follows
# the idle bank's slow rise and can come out wrong. Two decisions make such a code read
# 50%, which the 10% and 90% rule passes over, as it passes over noise in the logic.
DECISIONS = 2
LOW_ONES = 0.10
HIGH_ONES = 0.90

# Forwarded 1.6 GHz clock after the deskew line. A short first run finds the delay through
# rx_div2 and rx_timing, and the clock is moved so that StrongARM A strobes on a 1.25 ns grid
# and B half a period later. Each trim word steps while its own StrongARM resets and its
# integrator precharges (A's at B's strobe, B's at A's), because a step in the middle of an
# integration kicked the held value by up to 10 mV and one during a slow decision flipped it.
# Test levels step 150 ps after a strobe, before the next integration starts.
CLOCK_DELAY_PS = 100.0
CLOCK_EDGE_PS = 35.0
SOURCE_OHM = 100.0
TRIM_OHM = 1000.0
LEVEL_AFTER_STROBE_PS = 150.0
STROBE_TOLERANCE_PS = 40.0
PHASE_RUN_NS = 4.0
WARM_PERIODS = 3

# Residual: a differential test current across the receive port, stepped up and then
# down; 6.2 uA gives about 1 mV at the StrongARM input at tt
RAMP_MV = 9.0
RAMP_STEP_MV = 1.5
UA_PER_MV = 6.2

# Idle coil: transmit port as the idle driver's damping, neighbours as the lane's idle lanes
IDLE_OHM = 500

STEP_CAP = "20p"
KEPT_MV = 1.0

SCAN_VECTORS = ["clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n", "qa", "qb", "ta5", "tb5"]
RAMP_VECTORS = ["clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n", "qa", "qb", "test"]


# Schedule

def strobe_grid_s(count):
    """Instants at which StrongARM A strobes, one a period; B strobes half a period later."""
    return WARM_PERIODS * PERIOD + np.arange(count) * PERIOD


def ramp_levels_mv():
    up = np.arange(-RAMP_MV, RAMP_MV + RAMP_STEP_MV / 2, RAMP_STEP_MV)
    return np.concatenate([up, up[::-1]])


def staircase(values, times, edge=30e-12):
    """PWL text holding values[k] from times[k] on, values[0] before."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] == values[k - 1]:
            continue
        points.append((times[k] - edge / 2, values[k - 1]))
        points.append((times[k] + edge / 2, values[k]))
    words = [f"{t * 1e9:.4f}n {v:.6g}" for t, v in points]
    return "\n+ ".join(" ".join(words[i:i + 8]) for i in range(0, len(words), 8))


# Deck

def trim_sources(side, grid):
    """Trim word of one StrongARM: the search's codes while mode is 0, the final code after."""
    words = [trim_bits(code) for code in SCAN for _ in range(DECISIONS)]
    times = grid - UI if side == "a" else grid
    text = []
    for bit in range(6):
        name = f"t{side}{5 - bit}"
        levels = [word[bit] for word in words]
        text.append(f"v_scan_{name} scan_{name} 0 pwl({staircase(levels, times)})\n"
                    f"v_final_{name} final_{name} 0 dc 0\n"
                    f"b_{name} drive_{name} 0 v=v(vdd_stim)*(v(scan_{name})*(1-v(mode))+v(final_{name}))\n"
                    f"r_{name} drive_{name} {name} {TRIM_OHM:g}\n")
    return "".join(text)


def search_control(side, reads, vhalf):
    """ngspice control lines: count ones at each code, last at 10% or fewer, first at 90% or
    more, trim midway; a search that finds no step stops at the end of the range and flags."""
    lines = [f"let ones_{side} = vector({CODES})"]
    for index, instants in enumerate(reads):
        terms = []
        for count, instant in enumerate(instants):
            lines.append(f"meas tran q{side}_{index}_{count} find v(q{side}) at={instant * 1e9:.5f}n")
            terms.append(f"(q{side}_{index}_{count} gt {vhalf:.4f})")
        lines.append(f"let ones_{side}[{index}] = ({' + '.join(terms)})/{len(instants)}")
    lines += [
        f"let low_{side} = -1",
        f"let high_{side} = -1",
        "let n = 0",
        f"while n < {CODES}",
        f"  if ones_{side}[n] le {LOW_ONES}",
        f"    let low_{side} = n",
        "  end",
        f"  if ones_{side}[n] ge {HIGH_ONES}",
        f"    if high_{side} lt 0",
        f"      let high_{side} = n",
        "    end",
        "  end",
        "  let n = n + 1",
        "end",
        f"let flag_{side} = 0",
        f"let pick_{side} = floor((low_{side} + high_{side})/2)",
        f"if high_{side} lt 0",
        f"  let pick_{side} = {CODES - 1}",
        f"  let flag_{side} = 1",
        "end",
        f"if low_{side} lt 0",
        f"  let pick_{side} = 0",
        f"  let flag_{side} = 1",
        "end",
        f"let trim_{side} = 31 - pick_{side}",
        f"let sign_{side} = trim_{side} lt 0",
        f"let mag_{side} = abs(trim_{side})",
        f"alter v_final_t{side}5 dc = sign_{side}",
        f"alter v_final_t{side}4 dc = floor(mag_{side}/16)",
        f"alter v_final_t{side}3 dc = floor(mag_{side}/8) - 2*floor(mag_{side}/16)",
        f"alter v_final_t{side}2 dc = floor(mag_{side}/4) - 2*floor(mag_{side}/8)",
        f"alter v_final_t{side}1 dc = floor(mag_{side}/2) - 2*floor(mag_{side}/4)",
        f"alter v_final_t{side}0 dc = mag_{side} - 2*floor(mag_{side}/2)",
        f'echo "trim_{side} = $&trim_{side}"',
        f'echo "low_{side} = $&low_{side}"',
        f'echo "high_{side} = $&high_{side}"',
        f'echo "flag_{side} = $&flag_{side}"',
    ]
    return "\n".join(lines)


def offset_body(vdd):
    scan_times = strobe_grid_s(CODES * DECISIONS + 1)
    ramp = ramp_levels_mv()
    ramp_times = strobe_grid_s(len(ramp) + 1)
    reads = [[scan_times[index * DECISIONS + count + 1] - 50e-12 for count in range(DECISIONS)]
             for index in range(CODES)]
    edge = CLOCK_EDGE_PS * 1e-3
    start = (CLOCK_DELAY_PS * 1e-3 - edge / 2) % (UI * 1e9)
    width = UI * 1e9 / 2 - edge
    test = staircase(ramp * UA_PER_MV * 1e-6, ramp_times + LEVEL_AFTER_STROBE_PS * 1e-12)
    vhalf = vdd / 2
    return f"""
* supplies
vrx vdd_rx 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}
vmode mode 0 dc 0

* forwarded clock after deskew
.param ckdelay={start * 1e-9:.6e}
v_ck ck_unit 0 pulse(0 1 {{ckdelay}} {edge:.4f}n {edge:.4f}n {width:.4f}n {UI * 1e9:.4f}n)
b_ck ck_drive 0 v=v(vdd_stim)*v(ck_unit)
r_ck ck_drive ck {SOURCE_OHM:g}

* idle coils, drivers off
xch txp txn rxp rxn a1p a1n a2p a2n coils
rtx txp txn {IDLE_OHM}
ra1 a1p a1n {IDLE_OHM}
ra2 a2p a2n {IDLE_OHM}

* test current across the receive port, on only for the residual
v_level level 0 pwl({test})
b_test rxn rxp i=v(level)*v(mode)

* receive die
xcpr rxp vdd_rx 0 coil_clamp
xcnr rxn vdd_rx 0 coil_clamp
xbias vbn vcm vdd_rx 0 rx_bias
xpre rxp rxn ampp ampn vbn vcm vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 qa qb vbn vdd_rx 0 rx_slicer
xdiv ck i q vdd_rx 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_rx 0 rx_timing
xla qa qab vdd_rx 0 load_inverter
xlb qb qbb vdd_rx 0 load_inverter

* trim words from the register block
{trim_sources("a", scan_times)}
{trim_sources("b", scan_times)}

* retimer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
.control
* clock phase: StrongARM A strobes on the grid
tran {STEP_CAP} {PHASE_RUN_NS}n
echo progress {PHASE_RUN_NS}
meas tran strobe when v(clk_a)={vhalf:.4f} rise=2
let held_a = v(xslc.hold_ap)-v(xslc.hold_an)
let held_b = v(xslc.hold_bp)-v(xslc.hold_bn)
meas tran phase_held_a find held_a when v(clk_a)={vhalf:.4f} rise=2
meas tran phase_held_b find held_b when v(clk_b)={vhalf:.4f} rise=2
let late = {scan_times[0]:.6e} - strobe
let shift = late - {PERIOD:.6e}*floor(late/{PERIOD:.6e})
let delay = {start * 1e-9:.6e} + shift
let shift_ps = shift*1e12
echo "clock_shift_ps = $&shift_ps"
* reset, so that the operating point starts from the same guess and the divider
* from the same state as in the phase run; the sample keeps its mismatch
alterparam ckdelay = $&delay
reset
destroy all

* trim search, idle inputs
tran {STEP_CAP} {(scan_times[-1] + UI + 100e-12) * 1e9:.4f}n
echo progress {(scan_times[-1] + UI + 100e-12) * 1e9:.1f}
wrdata scan.txt v(clk_a) v(clk_b) v(xslc.hold_ap) v(xslc.hold_an) v(xslc.hold_bp) v(xslc.hold_bn) v(qa) v(qb) v(ta5) v(tb5)
{search_control("a", reads, vhalf)}
{search_control("b", reads, vhalf)}

* residual at the chosen codes
alter vmode dc = 1
tran {STEP_CAP} {(ramp_times[-1] + PERIOD + 100e-12) * 1e9:.4f}n
wrdata ramp.txt v(clk_a) v(clk_b) v(xslc.hold_ap) v(xslc.hold_an) v(xslc.hold_bp) v(xslc.hold_bn) v(qa) v(qb) v(level)
echo progress done
rusage everything
.endc
"""


# Measurements

def strobe_samples(time, held, decided, strobe_times, level):
    """Held differential at each strobe and the decision read just before the next strobe."""
    if len(strobe_times) < 2:
        raise BenchError("fewer than two StrongARM strobes")
    values = np.interp(strobe_times[:-1], time, held)
    bits = measure.sample_bits(time, decided, strobe_times[1:] - 2e-12, threshold=level)
    return strobe_times[:-1], values, bits


def per_step(strobe_times, values, bits, times):
    """One (held, bit) per interval between steps; each interval must hold exactly one strobe."""
    index = np.searchsorted(times, strobe_times, side="right") - 1
    held, decided = [], []
    for step in range(len(times) - 1):
        inside = np.nonzero(index == step)[0]
        if inside.size != 1:
            raise BenchError(f"{inside.size} strobes of one StrongARM between steps {step} and {step + 1}")
        held.append(values[inside[0]])
        decided.append(bits[inside[0]])
    return np.asarray(held), np.asarray(decided, dtype=np.uint8)


def check_grid(strobe_times, grid, tolerance=STROBE_TOLERANCE_PS):
    """StrongARM strobes must sit on the grid within the tolerance, one a period."""
    strobe_times = np.asarray(strobe_times, dtype=float)
    inside = strobe_times[(strobe_times > grid[0] - PERIOD / 2) & (strobe_times < grid[-1] - PERIOD / 2)]
    if inside.size != len(grid) - 1:
        raise BenchError(f"{inside.size} strobes for {len(grid) - 1} periods: the divider did not start as the "
                         "phase run found it")
    error = np.max(np.abs(inside - grid[:-1])) * 1e12
    if error > tolerance:
        raise BenchError(f"strobes lie up to {error:.0f} ps off the grid, over {tolerance:g} ps")


def check_levels(steps, strobe_times, window=(LEVEL_AFTER_STROBE_PS - STROBE_TOLERANCE_PS,
                                              LEVEL_AFTER_STROBE_PS + STROBE_TOLERANCE_PS)):
    """Every test level step must fall inside the window after the latest strobe of either side."""
    strobe_times = np.sort(np.asarray(strobe_times, dtype=float))
    for step in np.asarray(steps, dtype=float):
        before = strobe_times[strobe_times < step]
        if before.size == 0:
            raise BenchError(f"no StrongARM strobe before the step at {step * 1e9:.3f} ns")
        after = (step - before[-1]) * 1e12
        if not window[0] <= after <= window[1]:
            raise BenchError(f"step at {step * 1e9:.3f} ns comes {after:.0f} ps after a strobe, "
                             f"outside {window[0]:g} to {window[1]:g} ps")


def trim_search(ones, low=LOW_ONES, high=HIGH_ONES):
    """Index in the search order of the chosen code, and whether the search hit the end."""
    ones = np.asarray(ones, dtype=float)
    if ones.ndim != 1 or ones.size < 2 or not np.isfinite(ones).all() or (ones < 0).any() or (ones > 1).any():
        raise BenchError("ones fractions must be a list of at least two values from 0 to 1")
    lows = np.nonzero(ones <= low)[0]
    highs = np.nonzero(ones >= high)[0]
    if highs.size == 0:
        return ones.size - 1, True
    if lows.size == 0:
        return 0, True
    return (int(lows[-1]) + int(highs[0])) // 2, False


def flip_mv(delta_mv, decided, rising):
    """Input at which decisions settle to their final value along a ramp, or None outside it."""
    delta_mv = np.asarray(delta_mv, dtype=float)
    decided = np.asarray(decided)
    if delta_mv.size < 2 or delta_mv.shape != decided.shape:
        raise BenchError("a ramp needs at least two levels and one decision each")
    steps = np.diff(delta_mv)
    if (steps <= 0).any() if rising else (steps >= 0).any():
        raise BenchError("ramp levels are not monotonic in the stated direction")
    final = 1 if rising else 0
    wrong = np.nonzero(decided != final)[0]
    if wrong.size == 0 or wrong[-1] == decided.size - 1:
        return None
    last = wrong[-1]
    return float((delta_mv[last] + delta_mv[last + 1]) / 2)


def residual(delta_up, bits_up, delta_down, bits_down):
    """Threshold (mid-point of the two ramps) and hysteresis, in mV, None where out of range."""
    up = flip_mv(delta_up, bits_up, rising=True)
    down = flip_mv(delta_down, bits_down, rising=False)
    if up is None or down is None:
        return None, None
    return (up + down) / 2, up - down


def analyse_side(side, scan, ramp, vdd, scan_times, ramp_times):
    half = vdd / 2
    lag = 0.0 if side == "a" else UI

    # idle held value: preamplifier and integrator offset at the StrongARM input
    strobes = edges(scan["time"], scan[f"clk_{side}"], half, rising=True)
    check_grid(strobes, scan_times + lag)
    strobes = strobes[strobes > scan_times[0] + lag - PERIOD / 2]
    held = scan[f"{side}_p"] - scan[f"{side}_n"]
    at, values, bits = strobe_samples(scan["time"], held, scan[f"q{side}"], strobes, half)
    idle_mv = float(np.median(values)) * 1e3
    _, decided = per_step(at, values, bits, scan_times + lag - PERIOD / 2)
    ones = decided.reshape(CODES, DECISIONS).mean(axis=1)
    pick, flagged = trim_search(ones)

    # ramp
    strobes = edges(ramp["time"], ramp[f"clk_{side}"], half, rising=True)
    steps = ramp_times + LEVEL_AFTER_STROBE_PS * 1e-12
    strobes = strobes[strobes > steps[0]]
    held = ramp[f"{side}_p"] - ramp[f"{side}_n"]
    at, values, bits = strobe_samples(ramp["time"], held, ramp[f"q{side}"], strobes, half)
    values, decided = per_step(at, values, bits, steps)
    delta = values * 1e3 - idle_mv
    middle = len(delta) // 2
    threshold, hysteresis = residual(delta[:middle], decided[:middle], delta[middle:], decided[middle:])
    return {"idle_mv": idle_mv, "trim": SCAN[pick], "flagged": flagged, "threshold_mv": threshold,
            "hysteresis_mv": hysteresis, "span_mv": float(np.min(np.abs([delta.min(), delta.max()])))}


def worst_residual(*sides):
    """Largest residual magnitude; a side with no flip in the ramp counts the ramp's span."""
    magnitudes = [abs(side["threshold_mv"]) if side["threshold_mv"] is not None else side["span_mv"]
                  for side in sides]
    return measure.worst(magnitudes, key="max")[0]


def mismatch_header(seed):
    """Typical corner with the kit's mismatch models, as signoff writes a sample's header."""
    text, _ = spice.header("tt")
    for lib in ("mos_tt", "res_typ", "cap_typ", "hbt_typ"):
        text = re.sub(rf"(\.lib \S+ {lib})$", r"\1_mismatch", text, flags=re.MULTILINE)
    return text.replace(".option seed=1", f".option seed={seed}").replace("* tt", f"* tt sample {seed}", 1)


def main(argv):
    parser = argparse.ArgumentParser(description="Trim search and residual offset of one mismatch sample.")
    parser.add_argument("--seed", type=int, default=None, help="hand run: mismatch sample at tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            context = Context(os.environ.get("SIGNOFF_CORNER", "tt"), bench="offset")
        else:
            if args.seed is None or args.seed < 1:
                parser.error("a hand run needs --seed N (N at least 1)")
            context = Context("tt", folder=args.folder or ROOT / "build" / "offset" / f"seed{args.seed}",
                              bench="offset")
            context.header = mismatch_header(args.seed)
        scan_times = strobe_grid_s(CODES * DECISIONS + 1)
        ramp_times = strobe_grid_s(len(ramp_levels_mv()) + 1)
        length_ns = (PHASE_RUN_NS * 1e-9 + scan_times[-1] + ramp_times[-1] + PERIOD + UI) * 1e9
        statistics = run_timed(context.deck(f"offset at {context.corner}", offset_body(context.vdd)),
                               context.folder, "offset", f"offset at {context.corner}", length_ns)
        seconds = statistics["cpu_s"]
        chosen = waves.read_log(context.folder / "offset.log",
                                ["trim_a", "trim_b", "flag_a", "flag_b", "phase_held_a", "phase_held_b"])
        scan = waves.read_wrdata(context.folder / "scan.txt", SCAN_VECTORS)
        ramp = waves.read_wrdata(context.folder / "ramp.txt", RAMP_VECTORS)
        check_levels(ramp_times[:-1] + LEVEL_AFTER_STROBE_PS * 1e-12,
                     np.concatenate([edges(ramp["time"], ramp[f"clk_{side}"], context.vdd / 2) for side in "ab"]))
        sides = {side: analyse_side(side, scan, ramp, context.vdd, scan_times, ramp_times) for side in "ab"}
        for side, result in sides.items():
            # the phase run holds the same idle value unless reset drew new mismatch
            if abs(chosen[f"phase_held_{side}"] * 1e3 - result["idle_mv"]) > KEPT_MV:
                raise BenchError(f"StrongARM {side}: idle held {result['idle_mv']:.2f} mV after reset, "
                                 f"{chosen[f'phase_held_{side}'] * 1e3:.2f} mV before: the sample lost its mismatch")
            if result["trim"] != int(chosen[f"trim_{side}"]) or result["flagged"] != bool(chosen[f"flag_{side}"]):
                raise BenchError(f"StrongARM {side}: the deck chose trim {chosen[f'trim_{side}']:.0f}, "
                                 f"the decisions give {result['trim']}")
            if result["flagged"]:
                say(f"StrongARM {side}: trim search reached the end of the range")
            if result["threshold_mv"] is None:
                say(f"StrongARM {side}: no flip within the ramp of +-{result['span_mv']:.1f} mV, "
                    f"so the residual is at least that")
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError, ValueError) as error:
        say(f"offset bench failed: {error}")
        return 1
    for side in "ab":
        result = sides[side]
        say(f"StrongARM {side}: idle held {result['idle_mv']:.2f} mV, trim {result['trim']}, threshold "
            f"{result['threshold_mv'] if result['threshold_mv'] is not None else float('nan'):.2f} mV, "
            f"hysteresis {result['hysteresis_mv'] if result['hysteresis_mv'] is not None else float('nan'):.2f} mV")
    figures = {
        "residual_mv": worst_residual(sides["a"], sides["b"]),
        "trim_a": sides["a"]["trim"],
        "trim_b": sides["b"]["trim"],
        "idle_a_mv": sides["a"]["idle_mv"],
        "idle_b_mv": sides["b"]["idle_mv"],
        "flagged": int(sides["a"]["flagged"]) + int(sides["b"]["flagged"]),
        "cpu_s": seconds,
    }
    for side in "ab":
        for key in ("threshold_mv", "hysteresis_mv"):
            if sides[side][key] is not None:
                figures[f"{key.split('_')[0]}_{side}_mv"] = sides[side][key]
    print(measure.format_figures(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
