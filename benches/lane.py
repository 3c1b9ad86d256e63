#!/usr/bin/env python3
"""Sikir lane bench: PRBS7 through the whole transistor lane at one corner."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, prbs, spice, stimulus, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, code_bits, edges, rail, say, trim_bits  # noqa: E402,F401
from sikir.transmit import START_NS, TAIL_NS, driver_pulse, fit_pulse, neighbour_pwl, thin  # noqa: E402,F401

WORD = 8

# Codes for the reference lane, fixed until the logic trains it on the model.
# Deskew: the tt lane at code 64 held every bit; integrating its preamplifier output over
# apertures shifted by -350 to +350 ps gave the correctly signed eye from -70 to +215 ps,
# so the centre lies 72 ps (six codes of 11.8 ps) later.
# Trims: the schematic has no mismatch, so both stay at zero.
DESKEW_CODE = 70
TRIM_A = 0
TRIM_B = 0
DRIVE_CODE = 3

# Run length
SEND_WORDS = 22
WARM_BITS = 32

# Neighbour data, other PRBS7 phases
NEIGHBOUR_SEEDS = (0x2B, 0x51)

# Spine load of the other fifteen lanes
OTHER_LANES = 15


# Lane deck

def lane_body(context, pattern, pulse_time, pulse, deskew_code, trim_a, trim_b, drive_code, stop_ns):
    sources = stimulus.tx_sources(pattern, START_NS, vdd_node="vdd_stim")
    latency = START_NS * 1e-9 + stimulus.serial_latency_ns() * 1e-9
    neighbours = [neighbour_pwl(pulse_time, pulse, seed, len(pattern), latency) for seed in NEIGHBOUR_SEEDS]
    drive = code_bits(drive_code, 2)
    deskew = " ".join(rail(bit, "vdd_rx") for bit in code_bits(deskew_code, 7))
    trims = " ".join(rail(bit, "vdd_rx") for bit in trim_bits(trim_a) + trim_bits(trim_b))
    return f"""
* supplies: data transmit, clock transmit, data receive, clock receive, bench
vtx vdd_tx 0 {{vdd}}
vtxck vdd_txck 0 {{vdd}}
vrx vdd_rx 0 {{vdd}}
vrxck vdd_rxck 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}
vother vdd_other 0 {{vdd}}

* bench clocks and parallel data
{sources}

* transmit die, data
xser d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck200b ck400 ck400b ck800 ck800b d db vdd_tx 0 ser_tree
xdrv d db ck0 ck90 {rail(drive[0], 'vdd_tx')} {rail(drive[1], 'vdd_tx')} vdd_tx txp txn vdd_tx 0 tx_driver
xcpt txp vdd_tx 0 coil_clamp
xcnt txn vdd_tx 0 coil_clamp

* transmit die, clock
xckd ck0 ck90 ctxp ctxn vdd_txck 0 clk_driver
xcpc ctxp vdd_txck 0 coil_clamp
xcnc ctxn vdd_txck 0 coil_clamp

* coils and neighbours
xch txp txn rxp rxn a1p a1n a2p a2n coils
ia1 a1n a1p pwl({neighbours[0]})
ia2 a2n a2p pwl({neighbours[1]})
xchc ctxp ctxn crxp crxn ca1p ca1n ca2p ca2n coils
rca1 ca1p ca1n 500
rca2 ca2p ca2n 500

* receive die, data
xcpr rxp vdd_rx 0 coil_clamp
xcnr rxn vdd_rx 0 coil_clamp
xbias vbn vcm vdd_rx 0 rx_bias
xpre rxp rxn ampp ampn vbn vcm vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b {trims} qa qb vbn vdd_rx 0 rx_slicer
xret qa qb i rxd0 rxd1 vdd_rx 0 rx_retime
xdl0 rxd0 rxd0b vdd_rx 0 load_inverter
xdl1 rxd1 rxd1b vdd_rx 0 load_inverter

* receive die, clock
xcprc crxp vdd_rxck 0 coil_clamp
xcnrc crxn vdd_rxck 0 coil_clamp
xbiasc vbnc vcmc vdd_rxck 0 rx_bias
xcamp crxp crxn ck ckb vbnc vcmc vdd_rxck 0 clk_rx_amp
xspine ck spine vdd_rxck 0 clk_spine
* fifteen other lanes on the spine, as deskew input stages
xolp spine_other spine vdd_other vdd_other sg13_lv_pmos w=0.95u l=0.13u m={OTHER_LANES}
xoln spine_other spine 0 0 sg13_lv_nmos w=0.5u l=0.13u m={OTHER_LANES}
xolw spine_other 0 cparasitic c=60f
xdsk spine dck {deskew} vdd_rx 0 deskew_line
xdiv dck i q vdd_rx 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_rx 0 rx_timing

* demultiplexer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
.tran 5p {stop_ns:.3f}n
.control
run
wrdata lane.txt v(rxd0) v(rxd1) v(i) v(clk_a) v(clk_b) v(xslc.hold_ap) v(xslc.hold_an) v(xslc.hold_bp) v(xslc.hold_bn) i(vtx) i(vtxck) i(vrx) i(vrxck) v(ampp,ampn)
.endc
"""


LANE_VECTORS = ["rxd0", "rxd1", "i", "clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n",
                "i_tx", "i_txck", "i_rx", "i_rxck", "amp"]


def run_lane(context, pulse_time, pulse, deskew_code=DESKEW_CODE, trim_a=TRIM_A, trim_b=TRIM_B,
             drive_code=DRIVE_CODE, words=SEND_WORDS, name="lane"):
    pattern = np.resize(prbs.prbs7(seed=0x7F, length=127), words * WORD)
    stop_ns = START_NS + len(pattern) * UI * 1e9 + TAIL_NS
    body = lane_body(context, pattern, pulse_time, pulse, deskew_code, trim_a, trim_b, drive_code, stop_ns)
    spice.run(context.deck(f"lane at {context.corner}", body), context.folder, name)
    wave = waves.read_wrdata(context.folder / "lane.txt", LANE_VECTORS)
    return analyse(context, wave, pattern)


def analyse(context, wave, pattern):
    time = wave["time"]
    half = context.vdd / 2
    warm = time[0] + START_NS * 1e-9 + WARM_BITS * UI

    # decisions, one pair per rising edge of i
    updates = edges(time, wave["i"], half, rising=True)
    updates = updates[(updates > warm) & (updates < time[-1] - UI)]
    if len(updates) < 16:
        raise BenchError(f"only {len(updates)} retimed words, the receive clock did not run")
    instants = updates + UI
    first = measure.sample_bits(time, wave["rxd0"] - half, instants)
    second = measure.sample_bits(time, wave["rxd1"] - half, instants)

    # bit order is found by alignment, both pairings tried
    orders = {
        "d0_first": np.ravel(np.column_stack([first, second])),
        "d1_first": np.ravel(np.column_stack([second[:-1], first[1:]])),
    }
    period = pattern[:127]
    results = {}
    for order, received in orders.items():
        results[order] = measure.compare_bits(received, period)
    order = min(results, key=lambda key: results[key][0])
    errors, bits, shift = results[order]

    # integrated signal at each StrongARM's sampling instant
    signal = []
    for side, clock in (("a", "clk_a"), ("b", "clk_b")):
        strobes = edges(time, wave[clock], half, rising=True)
        strobes = strobes[(strobes > warm) & (strobes < time[-1] - UI)]
        held = wave[f"{side}_p"] - wave[f"{side}_n"]
        decided = measure.sample_bits(time, held, strobes)
        signal.append((strobes, held, decided))

    start, stop = updates[0], updates[-1]
    bit_count = int(round((stop - start) / UI))
    energy = 0.0
    for name, share in (("i_tx", 1.0), ("i_rx", 1.0), ("i_txck", 1.0 / 16), ("i_rxck", 1.0 / 16)):
        energy += share * measure.energy_pj_per_bit(time, wave[name], context.vdd, start, stop, bit_count)
    height = signal_height(time, signal, period)
    return {"errors": errors, "bits": bits, "energy_pj_per_bit": energy, "signal_mv": height,
            "order": order, "shift": shift, "wave": wave, "strobes": signal, "period": period}


def signal_height(time, signal, period):
    """Smallest correctly signed held differential in mV, over both integrators.

    Each integrator's decisions are aligned to every second bit of the pattern on their own,
    so a wrongly decided bit shows as a negative height.
    """
    heights = []
    for strobes, held, _ in signal:
        decided = np.interp(strobes, time, held) > 0
        heights.append(measure.eye_height_mv(time, held, strobes, expected_bits(decided, period)))
    return measure.worst(heights, key="min")[0]


def expected_bits(decided, period):
    """Every second bit of the periodic pattern, at the phase that best matches the decisions."""
    best = None
    for start in range(len(period)):
        candidate = np.resize(np.roll(period, -start), 2 * len(decided))[::2]
        errors = int(np.sum(candidate != decided))
        if best is None or errors < best[0]:
            best = (errors, candidate)
    return best[1].astype(np.uint8)


def plot_eye(result, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    wave = result["wave"]
    time = wave["time"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for strobes, held, _ in result["strobes"]:
        for strobe in strobes:
            window = (time > strobe - 2 * UI) & (time < strobe + 0.5 * UI)
            axis.plot((time[window] - strobe) * 1e12, held[window] * 1e3, color="tab:blue", lw=0.4, alpha=0.4)
    axis.axvline(0, color="k", lw=0.8)
    axis.set_xlabel("time from StrongARM clock (ps)")
    axis.set_ylabel("integrator output (mV)")
    axis.set_title(f"StrongARM inputs, schematic lane at {corner}, {result['bits']} bits")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def aperture_scan(result, shifts_ps=range(-350, 351, 25)):
    """Smallest signed preamplifier integral over half-UI apertures moved from the lane's own.

    A shift range with a positive minimum is the eye in aperture phase; its centre sets the deskew code.
    """
    wave = result["wave"]
    time = wave["time"]
    step = 1e-12
    grid = np.arange(time[0], time[-1], step)
    area = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, wave["amp"])) * step])
    width = int(round(UI / 2 / step))
    rows = []
    for shift in shifts_ps:
        smallest = np.inf
        for strobes, held, _ in result["strobes"]:
            values = np.interp(strobes, time, held)
            expected = expected_bits(values > 0, result["period"]) > 0
            starts = strobes - UI / 2 + shift * 1e-12
            index = np.round((starts - grid[0]) / step).astype(int)
            inside = (index >= 0) & (index + width < len(area))
            signed = (area[index[inside] + width] - area[index[inside]]) * np.where(expected[inside], 1, -1)
            smallest = min(smallest, float(signed.min()))
        rows.append((shift, smallest * 1e12))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="PRBS7 through the transistor lane at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", action="store_true", help="write doc/plots/eye_<corner>.png")
    parser.add_argument("--scan", action="store_true", help="aperture scan of the preamplifier output")
    parser.add_argument("--words", type=int, default=SEND_WORDS)
    args = parser.parse_args(argv)
    if args.words < 17:
        parser.error("at least 17 words are needed to compare 127 bits after warm-up")
    try:
        context = Context(args.corner)
        pulse_time, pulse = driver_pulse(context)
        result = run_lane(context, pulse_time, pulse, words=args.words)
    except (BenchError, spice.SpiceError, waves.WaveError, ValueError) as error:
        say(f"lane bench failed: {error}")
        return 1
    say(f"lane at {context.corner}: deskew code {DESKEW_CODE}, trims {TRIM_A} and {TRIM_B}, "
        f"drive code {DRIVE_CODE}, bit order {result['order']}, shift {result['shift']}")
    print(measure.format_figures({
        "errors": result["errors"],
        "bits": result["bits"],
        "energy_pj_per_bit": result["energy_pj_per_bit"],
        "signal_mv": result["signal_mv"],
        "deskew_code": DESKEW_CODE,
    }))
    if args.scan:
        for shift, smallest in aperture_scan(result):
            say(f"aperture shift {shift:5d} ps  smallest signed integral {smallest:7.2f} pV s")
    if args.plot:
        plot_eye(result, context.corner, ROOT / "doc" / "plots" / f"eye_{context.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
