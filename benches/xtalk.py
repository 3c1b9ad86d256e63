#!/usr/bin/env python3
"""Sikir crosstalk bench: held signal at the StrongARM inputs with quiet and toggling neighbours."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, prbs, spice, stimulus, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, code_bits, edges, rail, say, trim_bits  # noqa: E402
from sikir.transmit import START_NS, control_block, fit_pulse, run_timed, thin  # noqa: E402

DRIVE_CODE = 3

# Victim PRBS7, neighbours on PRBS15 from unrelated seeds
VICTIM_SEED = 0x7F
AGGRESSOR_SEEDS = (0x1D2B, 0x6A51)

# Run lengths in bits; the scan run also gives the fitted pulse for the neighbours
SCAN_BITS = 24
BITS = 48
WARM_BITS = 3

# Forwarded 1.6 GHz clock into rx_div2, as from the deskew line
CLOCK_EDGE_PS = 35.0
SOURCE_OHM = 100.0
FIRST_CLOCK_DELAY_PS = 0.0

# Driver enable: low for the idle strobes, up after the window of the bit before bit 0
ENABLE_UI = 7.3
IDLE_FROM_NS = 1.5

# Neighbour coil when its driver is idle, as the lane terminates the clock lane's neighbours
QUIET_OHM = 500

# Aperture scan: start of the half-UI window against the rise of the coil current; each case
# must put its apertures within PHASE_TOLERANCE_PS of the centre the scan found
SCAN_FROM_PS = -600
SCAN_TO_PS = 300
SCAN_STEP_PS = 5
PHASE_TOLERANCE_PS = 30

CASES = ("quiet", "active", "clock")

# step cap: 10 ps held the quiet ss signal within 0.1% of a 5 ps run, at two thirds of the CPU
STEP_PS = 10

VECTORS = ["i", "int_a", "int_b", "clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n", "qa", "qb", "i_coil", "amp"]
WRITTEN = ("v(i) v(int_a) v(int_b) v(clk_a) v(clk_b) v(xslc.hold_ap) v(xslc.hold_an) v(xslc.hold_bp) "
           "v(xslc.hold_bn) v(qa) v(qb) i(vprobe) v(ampp,ampn)")
SAVED = ["v(i)", "v(int_a)", "v(int_b)", "v(clk_a)", "v(clk_b)", "v(xslc.hold_ap)", "v(xslc.hold_an)",
         "v(xslc.hold_bp)", "v(xslc.hold_bn)", "v(qa)", "v(qb)", "i(vprobe)", "v(ampp)", "v(ampn)"]


# Deck

def clock_source(name, node, period_ns, delay_ns, vdd_node):
    """Unit pulse scaled to the rail, through the source resistance."""
    edge = CLOCK_EDGE_PS / 1e3
    start = (delay_ns - edge / 2) % period_ns
    width = period_ns / 2 - edge
    return (f"v_{name} {name}_unit 0 pulse(0 1 {start:.4f}n {edge:.4f}n {edge:.4f}n {width:.4f}n {period_ns:.4f}n)\n"
            f"b_{name} {name}_drive 0 v=v({vdd_node})*v({name}_unit)\n"
            f"r_{name} {name}_drive {node} {SOURCE_OHM:g}\n")


def enable_source(at_ns, vdd_node):
    edge = CLOCK_EDGE_PS / 1e3
    return (f"v_en en_unit 0 pwl(0 0 {at_ns - edge / 2:.4f}n 0 {at_ns + edge / 2:.4f}n 1)\n"
            f"b_en en_drive 0 v=v({vdd_node})*v(en_unit)\n"
            f"r_en en_drive en {SOURCE_OHM:g}\n")


def aggressor_pwl(pulse_time, pulse, signs, start, step=5e-12, tolerance=0.3e-3):
    """Neighbour coil current for the given +-1 bits, thinned as the lane's neighbours."""
    signs = np.asarray(signs, dtype=float)
    if signs.ndim != 1 or signs.size == 0 or not np.isin(signs, (-1.0, 1.0)).all():
        raise BenchError("aggressor bits must be a non-empty list of +1 and -1")
    stop = start + (signs.size + 3) * UI
    grid = np.arange(0.0, stop, step)
    current = np.zeros_like(grid)
    for k, sign in enumerate(signs):
        current += sign * np.interp(grid - start - k * UI, pulse_time, pulse, left=0.0, right=0.0)
    keep = thin(grid, current, tolerance)
    return " ".join(f"{t * 1e9:.4f}n {i:.5e}" for t, i in zip(grid[keep], current[keep]))


def aggressor_signs(seed, bits):
    return np.where(prbs.prbs15(length=bits, seed=seed) > 0, 1.0, -1.0)


def neighbours(case, pulse_time, pulse, bits, first):
    """Neighbour coil ports a1 and a2 for each case."""
    quiet = f"ra1 a1p a1n {QUIET_OHM}\nra2 a2p a2n {QUIET_OHM}\n"
    if case == "quiet":
        return quiet
    if pulse is None:
        raise BenchError(f"case {case} needs the fitted transmit pulse")
    second = aggressor_pwl(pulse_time, pulse, aggressor_signs(AGGRESSOR_SEEDS[1], bits), first)
    if case == "active":
        first_pwl = aggressor_pwl(pulse_time, pulse, aggressor_signs(AGGRESSOR_SEEDS[0], bits), first)
        return f"ia1 a1n a1p pwl({first_pwl})\nia2 a2n a2p pwl({second})\n"
    if case == "clock":
        return ("* clock coil beside the victim, driven by the real clock driver\n"
                "xckd ck0 ck90 a1p a1n vdd_txck 0 clk_driver\n"
                "xcpc a1p vdd_txck 0 coil_clamp\n"
                "xcnc a1n vdd_txck 0 coil_clamp\n"
                f"ia2 a2n a2p pwl({second})\n")
    raise BenchError(f"unknown case {case!r}, expected one of {CASES}")


def xtalk_body(case, pattern, clock_delay_ps, pulse_time, pulse, stop_ns):
    sources = stimulus.tx_sources(pattern, START_NS, vdd_node="vdd_stim")
    first = first_bit_s()
    drive = code_bits(DRIVE_CODE, 2)
    trims = " ".join(rail(bit, "vdd_rx") for bit in trim_bits(0) + trim_bits(0))
    clock = clock_source("ck_rx", "ck", UI * 1e9, clock_delay_ps / 1e3, "vdd_stim")
    enable = enable_source(START_NS + ENABLE_UI * UI * 1e9, "vdd_stim")
    return f"""
* supplies: data transmit, clock transmit, receive, bench
vtx vdd_tx 0 {{vdd}}
vtxck vdd_txck 0 {{vdd}}
vrx vdd_rx 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}

* bench clocks, parallel data, driver enable and the forwarded clock after deskew
{sources}
{enable}
{clock}
* transmit die, victim lane
xser d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck200b ck400 ck400b ck800 ck800b d db vdd_tx 0 ser_tree
xdrv d db ck0 ck90 {rail(drive[0], 'vdd_tx')} {rail(drive[1], 'vdd_tx')} en txp txn_probe vdd_tx 0 tx_driver
vprobe txn_probe txn 0
xcpt txp vdd_tx 0 coil_clamp
xcnt txn vdd_tx 0 coil_clamp

* coils, neighbours ({case})
xch txp txn rxp rxn a1p a1n a2p a2n coils
{neighbours(case, pulse_time, pulse, len(pattern), first)}
* receive die
xcpr rxp vdd_rx 0 coil_clamp
xcnr rxn vdd_rx 0 coil_clamp
xbias vbn vcm vdd_rx 0 rx_bias
xpre rxp rxn ampp ampn vbn vcm 0 0 0 0 0 vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b {trims} qa qb vbn vdd_rx 0 rx_slicer
xdiv ck i q vdd_rx 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_rx 0 rx_timing
xla qa qab vdd_rx 0 load_inverter
xlb qb qbb vdd_rx 0 load_inverter

* retimer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
.tran {STEP_PS}p {stop_ns:.3f}n
{control_block(stop_ns, [f"wrdata xtalk.txt {WRITTEN}"], save=SAVED)}
"""


def first_bit_s():
    """Start of bit 0 at the serialiser output."""
    return (START_NS + stimulus.serial_latency_ns()) * 1e-9


def run_case(context, case, pattern, clock_delay_ps, pulse_time=None, pulse=None, name=None):
    name = name or case
    stop_ns = first_bit_s() * 1e9 + (len(pattern) + 2.5) * UI * 1e9
    body = xtalk_body(case, pattern, clock_delay_ps, pulse_time, pulse, stop_ns)
    folder = context.folder / name
    statistics = run_timed(context.deck(f"xtalk {name} at {context.corner}", body), folder, "xtalk",
                           f"xtalk {name} at {context.corner}, {len(pattern)} bits", stop_ns)
    return waves.read_wrdata(folder / "xtalk.txt", VECTORS), statistics["cpu_s"]


# Measurements

def oriented_pulse(pulse_time, pulse):
    """Fitted bit response with a 1 positive, and the time its rise crosses half the peak."""
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if pulse.size < 3 or pulse.shape != pulse_time.shape or not np.isfinite(pulse).all():
        raise BenchError("fitted pulse is empty or not finite")
    peak = int(np.argmax(np.abs(pulse)))
    if pulse[peak] == 0:
        raise BenchError("fitted pulse is zero")
    sign = 1.0 if pulse[peak] > 0 else -1.0
    oriented = sign * pulse
    half = oriented[peak] / 2
    below = np.nonzero(oriented[:peak + 1] < half)[0]
    if below.size == 0:
        raise BenchError("fitted pulse starts above half its peak")
    index = below[-1]
    rise = pulse_time[index] + (half - oriented[index]) / (oriented[index + 1] - oriented[index]) \
        * (pulse_time[index + 1] - pulse_time[index])
    return sign, float(rise)


def bit_of_strobe(strobes, first_rise, bits, warm=0):
    """Index of the bit each strobe holds, from the bits sent: the last coil current rise
    at most one UI before the strobe. Strobes outside bits warm..len-1 get -1."""
    strobes = np.asarray(strobes, dtype=float)
    index = np.floor((strobes - first_rise) / UI).astype(int)
    index[(index < warm) | (index >= bits)] = -1
    return index


def held_signal_mv(time, held, strobes, index, pattern, idle_mv=0.0):
    """Smallest correctly signed held differential over the strobes that hold a bit, in mV,
    referred to the idle level that the trim cancels."""
    keep = index >= 0
    if keep.sum() < 4:
        raise BenchError(f"only {int(keep.sum())} strobes hold a sent bit")
    bits = np.asarray(pattern)[index[keep]]
    return measure.eye_height_mv(time, held - idle_mv * 1e-3, strobes[keep], bits)


def decision_errors(time, decided, strobes, index, pattern, level):
    """Wrong decisions, each read just before the next strobe of its StrongARM."""
    keep = np.nonzero(index[:-1] >= 0)[0]
    reads = strobes[keep + 1] - 2e-12
    got = measure.sample_bits(time, decided, reads, threshold=level)
    return int(np.sum(got != np.asarray(pattern)[index[keep]]))


def loss_pct(active_mv, quiet_mv):
    if not quiet_mv > 0:
        raise BenchError(f"quiet signal is {quiet_mv:.2f} mV, no eye to lose")
    return 100.0 * (1.0 - active_mv / quiet_mv)


def aperture_scan(time, amp, rises, signs, offsets_ps, step=1e-12):
    """Smallest signed integral of amp (pV s) over half-UI windows starting at rise + offset."""
    grid = np.arange(time[0], time[-1], step)
    area = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, amp)) * step])
    width = int(round(UI / 2 / step))
    rises = np.asarray(rises, dtype=float)
    signs = np.asarray(signs, dtype=float)
    rows = []
    for offset in offsets_ps:
        start = np.round((rises + offset * 1e-12 - grid[0]) / step).astype(int)
        inside = (start >= 0) & (start + width < len(area))
        if inside.sum() < 4:
            raise BenchError(f"aperture offset {offset} ps leaves fewer than 4 bits inside the run")
        signed = (area[start[inside] + width] - area[start[inside]]) * signs[inside]
        rows.append(float(signed.min()) * 1e12)
    return np.asarray(rows)


def eye_centre(offsets_ps, smallest):
    """Centre of the widest run of offsets with a positive smallest integral."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    positive = np.asarray(smallest) > 0
    best, start = None, None
    for index, good in enumerate(np.append(positive, False)):
        if good and start is None:
            start = index
        if not good and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best is None:
        raise BenchError("no aperture offset holds every bit with its own sign")
    low, high = offsets_ps[best[0]], offsets_ps[best[1] - 1]
    return (low + high) / 2, low, high


def wrap_ps(value):
    """Into (-UI/2, UI/2]."""
    ui = UI * 1e12
    return value - ui * np.ceil(value / ui - 0.5)


def analyse(context, wave, pattern, rise0, idle_until):
    time = wave["time"]
    half = context.vdd / 2
    result = {"sides": {}}
    for side in ("a", "b"):
        strobes = edges(time, wave[f"clk_{side}"], half, rising=True)
        strobes = strobes[(strobes > IDLE_FROM_NS * 1e-9) & (strobes < time[-1] - UI)]
        held = wave[f"{side}_p"] - wave[f"{side}_n"]
        idle = strobes[strobes < idle_until]
        if idle.size < 2:
            raise BenchError(f"only {idle.size} idle strobes on StrongARM {side}")
        idle_mv = float(np.mean(np.interp(idle, time, held))) * 1e3
        index = bit_of_strobe(strobes, rise0, len(pattern), WARM_BITS)
        starts = edges(time, wave[f"int_{side}"], half, rising=True)
        result["sides"][side] = {
            "idle_mv": idle_mv,
            "held_mv": held_signal_mv(time, held, strobes, index, pattern, 0.0),
            "trimmed_mv": held_signal_mv(time, held, strobes, index, pattern, idle_mv),
            "errors": decision_errors(time, wave[f"q{side}"], strobes, index, pattern, half),
            "bits": int(np.sum(index[:-1] >= 0)),
            "starts": starts,
        }
    sides = result["sides"]
    for key in ("held_mv", "trimmed_mv"):
        result[key] = measure.worst([sides["a"][key], sides["b"][key]], key="min")[0]
    result["idle_mv"] = measure.worst([abs(sides["a"]["idle_mv"]), abs(sides["b"]["idle_mv"])], key="max")[0]
    result["errors"] = sides["a"]["errors"] + sides["b"]["errors"]
    result["bits"] = sides["a"]["bits"] + sides["b"]["bits"]
    return result


def aperture_phase_ps(starts, rise0):
    """Aperture start against the coil current rise, wrapped into one UI."""
    if len(starts) < 2:
        raise BenchError("no integrator aperture in the run")
    return float(np.median(wrap_ps((np.asarray(starts) - rise0) * 1e12)))


def find_phase(context):
    """Scan run: fit the transmit pulse, find the eye centre, and the clock delay that puts
    the apertures there."""
    pattern = prbs.prbs7(seed=VICTIM_SEED, length=SCAN_BITS)
    wave, seconds = run_case(context, "quiet", pattern, FIRST_CLOCK_DELAY_PS, name="scan")
    first = first_bit_s()
    pulse_time, pulse = fit_pulse(wave["time"], wave["i_coil"], pattern, first)
    sign, rise = oriented_pulse(pulse_time, pulse)
    rise0 = first + rise
    rises = rise0 + np.arange(len(pattern)) * UI
    signs = np.where(pattern > 0, 1.0, -1.0)
    keep = slice(WARM_BITS, None)
    offsets = np.arange(SCAN_FROM_PS, SCAN_TO_PS + 1, SCAN_STEP_PS)
    smallest = aperture_scan(wave["time"], wave["amp"], rises[keep], signs[keep], offsets)
    centre, low, high = eye_centre(offsets, smallest)
    starts = np.concatenate([edges(wave["time"], wave[f"int_{side}"], context.vdd / 2, rising=True)
                             for side in ("a", "b")])
    now = aperture_phase_ps(starts, rise0)
    delay = (FIRST_CLOCK_DELAY_PS + wrap_ps(centre - now)) % (UI * 1e12)
    say(f"xtalk scan: eye from {low:.0f} to {high:.0f} ps of the current rise, aperture at {now:.0f} ps, "
        f"clock delay {delay:.1f} ps")
    return {"pulse_time": pulse_time, "pulse": sign * pulse, "rise0_offset": rise, "centre_ps": centre,
            "eye_low_ps": low, "eye_high_ps": high, "clock_delay_ps": delay, "seconds": seconds}


def main(argv):
    parser = argparse.ArgumentParser(description="Held signal with quiet and toggling neighbours at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    if args.bits < 16 or args.bits % stimulus.WORD:
        parser.error(f"bits must be a multiple of {stimulus.WORD}, at least 16")
    try:
        context = Context(args.corner, folder=args.folder, bench="xtalk", schematic=args.schematic)
        phase = find_phase(context)
        seconds = phase["seconds"]
        pattern = prbs.prbs7(seed=VICTIM_SEED, length=args.bits)
        rise0 = first_bit_s() + phase["rise0_offset"]
        idle_until = START_NS * 1e-9 + ENABLE_UI * UI
        results = {}
        for case in CASES:
            wave, spent = run_case(context, case, pattern, phase["clock_delay_ps"],
                                   phase["pulse_time"], phase["pulse"])
            seconds += spent
            results[case] = analyse(context, wave, pattern, rise0, idle_until)
            starts = np.concatenate([side["starts"] for side in results[case]["sides"].values()])
            results[case]["phase_ps"] = aperture_phase_ps(starts, rise0)
            if abs(wrap_ps(results[case]["phase_ps"] - phase["centre_ps"])) > PHASE_TOLERANCE_PS:
                raise BenchError(f"{case} apertures start at {results[case]['phase_ps']:.0f} ps, "
                                 f"not at the eye centre {phase['centre_ps']:.0f} ps")
            say(f"xtalk {case}: held signal {results[case]['held_mv']:.1f} mV "
                f"({results[case]['trimmed_mv']:.1f} from the idle level), idle {results[case]['idle_mv']:.2f} mV, "
                f"aperture at {results[case]['phase_ps']:.0f} ps, {results[case]['errors']} errors "
                f"in {results[case]['bits']} decisions")
        quiet = results["quiet"]
        losses = [loss_pct(results[case]["held_mv"], quiet["held_mv"]) for case in ("active", "clock")]
        trimmed_losses = [loss_pct(results[case]["trimmed_mv"], quiet["trimmed_mv"]) for case in ("active", "clock")]
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError, ValueError) as error:
        say(f"xtalk bench failed: {error}")
        return 1
    print(measure.format_figures({
        "signal_mv": measure.worst([results["active"]["held_mv"], results["clock"]["held_mv"]], key="min")[0],
        "loss_pct": measure.worst(losses, key="max")[0],
        "quiet_mv": quiet["held_mv"],
        "active_mv": results["active"]["held_mv"],
        "clock_mv": results["clock"]["held_mv"],
        "active_loss_pct": losses[0],
        "clock_loss_pct": losses[1],
        "signal_trimmed_mv": measure.worst([results["active"]["trimmed_mv"], results["clock"]["trimmed_mv"]],
                                           key="min")[0],
        "loss_trimmed_pct": measure.worst(trimmed_losses, key="max")[0],
        "clock_idle_mv": results["clock"]["idle_mv"],
        "errors": sum(result["errors"] for result in results.values()),
        "decisions": sum(result["bits"] for result in results.values()),
        "aperture_ps": quiet["phase_ps"],
        "eye_width_ps": phase["eye_high_ps"] - phase["eye_low_ps"],
        "cpu_s": seconds,
    }), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
