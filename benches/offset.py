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

from sikir import measure, model, spice, waves  # noqa: E402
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

# The run stops at every strobe, reads the decision and sets the next trim word, as the
# register block does. The idle held value at the first stop and the trim transfer below
# give the code where ones should start; the search starts MARGIN codes above it and
# steps up by SEEK codes while that first code decides any ones (the StrongARM's own
# offset, 9 mV rms, is not in the held value). From a code of no ones it scans down in
# the search order, one code at a time, to the first code of all ones or the end of the
# range. With decisions monotonic in code this picks what the whole scan picks, and the
# bench checks that the window it read opens on no ones and closes on all ones.
MARGIN = 3
SEEK = 4

# Threshold shift of each code against code 0, codes -31 to 31, mV: the committed model
# table at tt, whose trim run decides on the slicer's own held nodes; the table gives the
# offset that each code adds, the other sign
TABLE = ROOT / "tables" / "model_tt.json"


def table_transfer(path=TABLE):
    """Thresholds of codes -31..31 from a model table's trim_mv."""
    try:
        values = -np.asarray(model.load_table(path)["trim_mv"], dtype=float)
    except model.ModelError as error:
        raise BenchError(f"no trim transfer in {path}: {error}") from error
    if values.shape != (CODES,) or not np.isfinite(values).all() or (np.diff(values) <= 0).any():
        raise BenchError(f"the trim transfer in {path} must hold 63 rising thresholds, codes -31 to 31")
    return tuple(float(value) for value in values)


# Forwarded 1.6 GHz clock after the deskew line, through a source impedance with real
# edges; rx_div2 and rx_timing make the strobes. Each trim word steps while its own
# StrongARM resets and its integrator precharges (A's at B's strobe, B's at A's), because
# a step in the middle of an integration kicked the held value by up to 10 mV and one
# during a slow decision flipped it. Test levels step 150 ps after A's strobe, before the
# next integration starts. A decision is read when the trim word that follows it steps,
# half a period after its strobe.
CLOCK_DELAY_PS = 100.0
CLOCK_EDGE_PS = 35.0
SOURCE_OHM = 100.0
TRIM_OHM = 1000.0
LEVEL_AFTER_STROBE_PS = 150.0
STROBE_TOLERANCE_PS = 40.0
# two strobes of A; the held value is within about 2 mV of settled, enough to start from
FIRST_STOP_NS = 2.6
MAX_PERIODS = 100

# Residual: a differential test current across the receive port, stepped up from -RAMP_MV
# and then down, at the chosen codes; 6.2 uA gives about 1 mV at the StrongARM input at tt.
# Each way ends once both StrongARMs have decided their final value SETTLED times running,
# or at +-RAMP_MV.
RAMP_MV = 9.0
RAMP_STEP_MV = 1.5
UA_PER_MV = 6.2
SETTLED = 2

# Idle coil: transmit port as the idle driver's damping, neighbours as the lane's idle lanes
IDLE_OHM = 500

STEP_CAP = "20p"

TRIM_PINS = [f"t{side}{bit}" for side in "ab" for bit in range(5, -1, -1)]
VECTORS = ["clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n", "qa", "qb", "level"] + TRIM_PINS


# Search

def predicted_index(idle_mv, transfer=None):
    """Search-order index of the first code expected to decide ones: the highest code whose
    threshold lies below the idle held value."""
    transfer = np.asarray(table_transfer() if transfer is None else transfer, dtype=float)
    if transfer.shape != (CODES,) or not np.isfinite(transfer).all() or (np.diff(transfer) <= 0).any():
        raise BenchError("the trim transfer must hold 63 rising thresholds, codes -31 to 31")
    if not np.isfinite(idle_mv):
        raise BenchError("the idle held value is not a number")
    below = np.nonzero(transfer[::-1] < idle_mv)[0]
    return int(below[0]) if below.size else CODES - 1


def start_code(idle_mv, transfer=None, margin=MARGIN):
    """Code at which the search starts, margin codes above the predicted step."""
    return min(SCAN[predicted_index(idle_mv, transfer)] + margin, SCAN[0])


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


def window_search(ones, start, total=CODES, low=LOW_ONES, high=HIGH_ONES):
    """Trim search on a run of the search order from index start.

    Returns (index in the whole order, flagged, misses): misses lists the ends ("first",
    "last") that fail to hold no ones or all ones without meeting the end of the range; only
    an empty list gives the whole scan's answer, and the index and flag are then valid.
    """
    ones = np.asarray(ones, dtype=float)
    if ones.ndim != 1 or ones.size == 0 or not np.isfinite(ones).all() or (ones < 0).any() or (ones > 1).any():
        raise BenchError("ones fractions must be a list of values from 0 to 1")
    if start < 0 or start + ones.size > total:
        raise BenchError(f"a window of {ones.size} codes from index {start} lies outside the range")
    lows = np.nonzero(ones <= low)[0]
    highs = np.nonzero(ones >= high)[0]
    if highs.size == 0:
        pick, flagged = ones.size - 1, True
    elif lows.size == 0:
        pick, flagged = 0, True
    else:
        pick, flagged = (int(lows[-1]) + int(highs[0])) // 2, False
    misses = []
    if start > 0 and ones[0] != 0:
        misses.append("first")
    if start + ones.size < total and ones[-1] != 1:
        misses.append("last")
    return start + pick, flagged, misses


# Deck

def trim_alters(side, variable):
    """Trim word of one StrongARM from a control variable holding the signed code."""
    return "\n".join([
        f"let sign_{side} = {variable} lt 0",
        f"let mag_{side} = abs({variable})",
        f"alter v_t{side}5 dc = sign_{side}",
        f"alter v_t{side}4 dc = floor(mag_{side}/16)",
        f"alter v_t{side}3 dc = floor(mag_{side}/8) - 2*floor(mag_{side}/16)",
        f"alter v_t{side}2 dc = floor(mag_{side}/4) - 2*floor(mag_{side}/8)",
        f"alter v_t{side}1 dc = floor(mag_{side}/2) - 2*floor(mag_{side}/4)",
        f"alter v_t{side}0 dc = mag_{side} - 2*floor(mag_{side}/2)",
    ])


def search_step(side):
    """Control lines after a decision of the search: seek up while the first code decides any
    ones, then scan down one code at a time; at the first code of all ones (or the end of the
    range) trim midway between the last code of 10% ones or fewer and the first of 90% or
    more, flagging a search that finds either end missing."""
    s = side
    return f"""
if state_{s} lt 2
  let nd_{s} = nd_{s} + 1
  let sum_{s} = sum_{s} + q_{s}
  if nd_{s} ge {DECISIONS}
    let ones_{s} = sum_{s}/{DECISIONS}
    let nd_{s} = 0
    let sum_{s} = 0
    let accept_{s} = 0
    if state_{s} = 0
      let state_{s} = 1
    else
      let accept_{s} = 1
    end
    if wn_{s} = 0
      if ones_{s} gt 0
        if code_{s} lt {SCAN[0]}
          let accept_{s} = 0
          let state_{s} = 0
          let code_{s} = code_{s} + {SEEK}
          if code_{s} gt {SCAN[0]}
            let code_{s} = {SCAN[0]}
          end
        end
      end
    end
    if accept_{s} = 1
      if wn_{s} = 0
        let wtop_{s} = code_{s}
      end
      let win_{s}[wn_{s}] = ones_{s}
      let wn_{s} = wn_{s} + 1
      echo "window {s} $&code_{s} $&ones_{s}"
      let finish_{s} = 0
      if ones_{s} ge {HIGH_ONES}
        let finish_{s} = 1
      end
      if code_{s} le {SCAN[-1]}
        let finish_{s} = 1
      end
      if finish_{s} = 1
        let state_{s} = 2
        let low_{s} = -1
        let high_{s} = -1
        let n = 0
        while n lt wn_{s}
          if win_{s}[n] le {LOW_ONES}
            let low_{s} = n
          end
          if win_{s}[n] ge {HIGH_ONES}
            if high_{s} lt 0
              let high_{s} = n
            end
          end
          let n = n + 1
        end
        let flag_{s} = 0
        let pick_{s} = floor((low_{s} + high_{s})/2)
        if low_{s} lt 0
          let pick_{s} = 0
          let flag_{s} = 1
        end
        if high_{s} lt 0
          let pick_{s} = wn_{s} - 1
          let flag_{s} = 1
        end
        let code_{s} = wtop_{s} - pick_{s}
      else
        let code_{s} = code_{s} - 1
      end
    end
  end
end
"""


def read_step(side, vhalf):
    """Control lines at a stop: read the decision made half a period ago, log it, feed it to
    the search or count it in the ramp."""
    s = side
    return f"""
let q_{s} = v(q{s})[length(time)-1] gt {vhalf:.4f}
echo "read {s} $&step $&applied_{s} $&lev_prev $&dir_prev $&q_{s}"
if dir_prev = 0
{search_step(s)}
end
if dir_prev = 1
  if stage = 1
    let run_{s} = (run_{s} + 1)*q_{s}
  end
end
if dir_prev = -1
  if stage = 2
    let run_{s} = (run_{s} + 1)*(1 - q_{s})
  end
end
"""


def control(vdd):
    vhalf = vdd / 2
    transfer = "\n".join(f"let transfer[{index}] = {value:.3f}" for index, value in enumerate(table_transfer()))
    amps = UA_PER_MV * 1e-6
    stop_s = FIRST_STOP_NS * 1e-9 + (MAX_PERIODS + 2) * PERIOD
    start = {}
    for s in "ab":
        start[s] = f"""
let idle0_{s} = 1000*held0_{s}
let top_{s} = {SCAN[-1]}
let n = 0
while n lt {CODES}
  if transfer[n] lt idle0_{s}
    let top_{s} = n - {SCAN[0]}
  end
  let n = n + 1
end
let code_{s} = top_{s} + {MARGIN}
if code_{s} gt {SCAN[0]}
  let code_{s} = {SCAN[0]}
end
let start_{s} = code_{s}
let state_{s} = 0
let nd_{s} = 0
let sum_{s} = 0
let wn_{s} = 0
let wtop_{s} = 0
let win_{s} = vector({CODES})*0
let run_{s} = 0
let trim_{s} = 0
let flag_{s} = 0
let applied_{s} = 0
"""
    return f"""
.control
let transfer = vector({CODES})
{transfer}
stop when time = {FIRST_STOP_NS}n
tran {STEP_CAP} {stop_s * 1e9:.3f}n
echo progress {FIRST_STOP_NS}
meas tran strobe0_a when v(clk_a)={vhalf:.4f} rise=last
meas tran strobe0_b when v(clk_b)={vhalf:.4f} rise=last
let held_a = v(xslc.hold_ap)-v(xslc.hold_an)
let held_b = v(xslc.hold_bp)-v(xslc.hold_bn)
meas tran held0_a find held_a at=strobe0_a
meas tran held0_b find held_b at=strobe0_b
{start["a"]}
{start["b"]}
let t0 = strobe0_a + {PERIOD:.6e}
let step = 0
let stage = 0
let lev_mv = 0
let lev_set = 0
let dir_set = 0
let lev_prev = 0
let dir_prev = 0
while step lt {MAX_PERIODS}
  let t_stop = t0 + step*{PERIOD:.6e}
  delete all
  stop when time = $&t_stop
  resume
  if step gt 0
{read_step("b", vhalf)}
  end
  let applied_b = code_b
{trim_alters("b", "code_b")}
  let t_stop = t0 + step*{PERIOD:.6e} + {LEVEL_AFTER_STROBE_PS * 1e-12:.6e}
  delete all
  stop when time = $&t_stop
  resume
  if stage = 0
    if state_a = 2
      if state_b = 2
        let stage = 1
        let lev_mv = {-RAMP_MV}
        let run_a = 0
        let run_b = 0
      end
    end
  else
    if stage = 1
      let turn = 0
      if run_a ge {SETTLED}
        if run_b ge {SETTLED}
          let turn = 1
        end
      end
      if lev_mv ge {RAMP_MV - RAMP_STEP_MV / 2}
        let turn = 1
      end
      if turn = 1
        let stage = 2
        let run_a = 0
        let run_b = 0
      else
        let lev_mv = lev_mv + {RAMP_STEP_MV}
      end
    else
      if stage = 2
        let turn = 0
        if run_a ge {SETTLED}
          if run_b ge {SETTLED}
            let turn = 1
          end
        end
        if lev_mv le {-RAMP_MV + RAMP_STEP_MV / 2}
          let turn = 1
        end
        if turn = 1
          let stage = 3
        else
          let lev_mv = lev_mv - {RAMP_STEP_MV}
        end
      end
    end
  end
  let lev_set = 0
  let dir_set = 0
  if stage = 1
    let lev_set = lev_mv
    let dir_set = 1
  end
  if stage = 2
    let lev_set = lev_mv
    let dir_set = -1
  end
  alter v_level dc = {amps:.6e}*lev_set
  let t_stop = t0 + step*{PERIOD:.6e} + {UI:.6e}
  delete all
  stop when time = $&t_stop
  resume
  if step gt 0
{read_step("a", vhalf)}
  end
  let applied_a = code_a
{trim_alters("a", "code_a")}
  let lev_prev = lev_set
  let dir_prev = dir_set
  if stage = 3
    break
  end
  let step = step + 1
end
let periods = step
echo "stage = $&stage"
echo "periods = $&periods"
echo "t0 = $&t0"
echo "start_a = $&start_a"
echo "start_b = $&start_b"
echo "idle0_a = $&idle0_a"
echo "idle0_b = $&idle0_b"
echo "trim_a = $&code_a"
echo "trim_b = $&code_b"
echo "flag_a = $&flag_a"
echo "flag_b = $&flag_b"
echo progress done
wrdata offset.txt v(clk_a) v(clk_b) v(xslc.hold_ap) v(xslc.hold_an) v(xslc.hold_bp) v(xslc.hold_bn) v(qa) v(qb) v(level) {" ".join(f"v({pin})" for pin in TRIM_PINS)}
rusage everything
.endc
"""


def offset_body(vdd):
    edge = CLOCK_EDGE_PS * 1e-3
    delay = (CLOCK_DELAY_PS * 1e-3 - edge / 2) % (UI * 1e9)
    width = UI * 1e9 / 2 - edge
    trims = "".join(f"v_{pin} src_{pin} 0 dc 0\n"
                    f"b_{pin} drive_{pin} 0 v=v(vdd_stim)*v(src_{pin})\n"
                    f"r_{pin} drive_{pin} {pin} {TRIM_OHM:g}\n" for pin in TRIM_PINS)
    return f"""
* supplies
vrx vdd_rx 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}

* forwarded clock after deskew
v_ck ck_unit 0 pulse(0 1 {delay:.4f}n {edge:.4f}n {edge:.4f}n {width:.4f}n {UI * 1e9:.4f}n)
b_ck ck_drive 0 v=v(vdd_stim)*v(ck_unit)
r_ck ck_drive ck {SOURCE_OHM:g}

* idle coils, drivers off
xch txp txn rxp rxn a1p a1n a2p a2n coils
rtx txp txn {IDLE_OHM}
ra1 a1p a1n {IDLE_OHM}
ra2 a2p a2n {IDLE_OHM}

* test current across the receive port, zero during the search
v_level level 0 dc 0
b_test rxn rxp i=v(level)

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
{trims}
* retimer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
{control(vdd)}
"""


# Measurements

READ = re.compile(r"^read ([ab]) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
WINDOW_LINE = re.compile(r"^window ([ab]) (\S+) (\S+)\s*$", re.M)


def parse_events(text):
    """Reads (side, step, code, level mV, direction, decision) and window codes (side, code,
    ones) in the order the run logged them; a garbled line fails."""
    events = []
    for line in text.splitlines():
        if line.startswith("read "):
            match = READ.match(line)
            if not match:
                raise BenchError(f"garbled read line {line!r}")
            side, *numbers = match.groups()
            step, code, level, direction, decided = _numbers(line, numbers)
            if direction not in (-1, 0, 1) or decided not in (0, 1) or not -31 <= code <= 31:
                raise BenchError(f"read line out of range {line!r}")
            events.append(("read", side, int(step), int(code), level, int(direction), int(decided)))
        elif line.startswith("window "):
            match = WINDOW_LINE.match(line)
            if not match:
                raise BenchError(f"garbled window line {line!r}")
            code, ones = _numbers(line, match.groups()[1:])
            events.append(("window", match.group(1), int(code), ones))
    return events


def _numbers(line, words):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise BenchError(f"garbled line {line!r}") from error
    if not np.isfinite(values).all():
        raise BenchError(f"garbled line {line!r}")
    return [int(round(value)) if abs(value - round(value)) < 1e-9 else value for value in values]


def code_of(bits):
    """Signed trim from sign and five magnitude bits."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 6 or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"trim word {bits} is not six bits")
    magnitude = int("".join(str(bit) for bit in bits[1:]), 2)
    return -magnitude if bits[0] else magnitude


def check_grid(strobe_times, grid, tolerance=STROBE_TOLERANCE_PS):
    """StrongARM strobes must sit on the grid within the tolerance, one a period."""
    strobe_times = np.asarray(strobe_times, dtype=float)
    inside = strobe_times[(strobe_times > grid[0] - PERIOD / 2) & (strobe_times < grid[-1] + PERIOD / 2)]
    if inside.size != len(grid):
        raise BenchError(f"{inside.size} strobes for {len(grid)} periods: the strobes left the grid")
    error = np.max(np.abs(inside - grid)) * 1e12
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


def window_of(events, side):
    """Codes of the window in the order scanned and their ones fractions, each checked
    against the side's last reads at that code."""
    reads, codes, ones = [], [], []
    for event in events:
        if event[1] != side:
            continue
        if event[0] == "read":
            if event[5] == 0:
                reads.append(event)
            continue
        _, _, code, fraction = event
        last = reads[-DECISIONS:]
        if len(last) < DECISIONS or any(read[3] != code for read in last):
            raise BenchError(f"StrongARM {side}: window code {code} without {DECISIONS} reads at it")
        if abs(np.mean([read[6] for read in last]) - fraction) > 1e-9:
            raise BenchError(f"StrongARM {side}: window code {code} reads {fraction} ones, its decisions "
                             f"{[read[6] for read in last]}")
        codes.append(code)
        ones.append(fraction)
    if not codes:
        raise BenchError(f"StrongARM {side}: the search read no window")
    if any(later != earlier - 1 for earlier, later in zip(codes, codes[1:])):
        raise BenchError(f"StrongARM {side}: window codes {codes} do not fall one at a time")
    return codes, ones


def analyse_side(side, events, wave, vdd, t0, periods):
    half = vdd / 2
    lag = 0.0 if side == "a" else UI
    strobes = edges(wave["time"], wave[f"clk_{side}"], half, rising=True)
    grid = t0 + np.arange(periods + 1) * PERIOD + lag - (PERIOD if side == "b" else 0.0)
    check_grid(strobes, grid[grid > t0 - PERIOD / 2] if side == "b" else grid)
    held_wave = wave[f"{side}_p"] - wave[f"{side}_n"]
    pins = [wave[f"t{side}{bit}"] for bit in range(5, -1, -1)]

    rows = []
    for event in events:
        if event[0] != "read" or event[1] != side:
            continue
        _, _, step, code, level, direction, decided = event
        # A decides at its strobe and is read half a period later; B's read is its strobe's next
        strobe = t0 + step * PERIOD if side == "a" else t0 + (step - 1) * PERIOD + UI
        read = strobe + UI
        if int(np.interp(read - 1e-12, wave["time"], wave[f"q{side}"]) > half) != decided:
            raise BenchError(f"StrongARM {side}: logged decision {decided} at {read * 1e9:.3f} ns differs "
                             "from the waveform")
        word = [int(np.interp(strobe, wave["time"], pin) > half) for pin in pins]
        if word != trim_bits(code):
            raise BenchError(f"StrongARM {side}: trim pins hold {code_of(word)} at {strobe * 1e9:.3f} ns, "
                             f"the search set {code}")
        rows.append((direction, level, float(np.interp(strobe, wave["time"], held_wave)) * 1e3, decided))
    if not rows:
        raise BenchError(f"StrongARM {side}: no decisions read")
    rows = np.array(rows, dtype=float)
    search = rows[rows[:, 0] == 0]
    if search.size == 0:
        raise BenchError(f"StrongARM {side}: no idle decisions")
    idle_mv = float(np.median(search[:, 2]))

    codes, ones = window_of(events, side)
    pick, flagged, misses = window_search(ones, SCAN.index(codes[0]))
    if misses:
        raise BenchError(f"StrongARM {side}: window {codes[0]} to {codes[-1]} reads {ones}, missing the "
                         f"step at its {' and '.join(misses)} end")

    up, down = rows[rows[:, 0] == 1], rows[rows[:, 0] == -1]
    if len(up) < 2 or len(down) < 2:
        raise BenchError(f"StrongARM {side}: ramp of {len(up)} rising and {len(down)} falling levels")
    if (np.diff(up[:, 1]) <= 0).any() or (np.diff(down[:, 1]) >= 0).any():
        raise BenchError(f"StrongARM {side}: logged ramp levels are not monotonic")
    delta_up, delta_down = up[:, 2] - idle_mv, down[:, 2] - idle_mv
    threshold, hysteresis = residual(delta_up, up[:, 3], delta_down, down[:, 3])
    delta = np.concatenate([delta_up, delta_down])
    return {"idle_mv": idle_mv, "trim": SCAN[pick], "flagged": flagged, "window": codes, "ones": ones,
            "threshold_mv": threshold, "hysteresis_mv": hysteresis,
            "span_mv": float(np.min(np.abs([delta.min(), delta.max()])))}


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
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            context = Context(os.environ.get("SIGNOFF_CORNER", "tt"), bench="offset")
        else:
            if args.seed is None or args.seed < 1:
                parser.error("a hand run needs --seed N (N at least 1)")
            context = Context("tt", folder=args.folder or ROOT / "build" / "offset" / f"seed{args.seed}",
                              bench="offset", schematic=args.schematic)
            context.header = mismatch_header(args.seed)
        limit_ns = FIRST_STOP_NS + (MAX_PERIODS + 2) * PERIOD * 1e9
        statistics = run_timed(context.deck(f"offset at {context.corner}", offset_body(context.vdd)),
                               context.folder, "offset", f"offset at {context.corner}", limit_ns)
        log_text = (context.folder / "offset.log").read_text()
        found = waves.read_log(context.folder / "offset.log",
                               ["stage", "periods", "t0", "start_a", "start_b", "idle0_a", "idle0_b",
                                "trim_a", "trim_b", "flag_a", "flag_b"])
        if int(found["stage"]) != 3:
            raise BenchError(f"the search and ramp did not end within {MAX_PERIODS} periods")
        events = parse_events(log_text)
        wave = waves.read_wrdata(context.folder / "offset.txt", VECTORS)
        periods = int(found["periods"])
        strobes = np.concatenate([edges(wave["time"], wave[f"clk_{side}"], context.vdd / 2) for side in "ab"])
        level = wave["level"]
        changes = np.nonzero(np.abs(np.diff(level)) > 0.1 * RAMP_STEP_MV * UA_PER_MV * 1e-6)[0]
        check_levels(wave["time"][changes + 1], strobes)
        sides = {side: analyse_side(side, events, wave, context.vdd, found["t0"], periods) for side in "ab"}
        for side, result in sides.items():
            if start_code(found[f"idle0_{side}"]) != int(found[f"start_{side}"]):
                raise BenchError(f"StrongARM {side}: the deck started at code {found[f'start_{side}']:.0f}, the "
                                 f"transfer gives {start_code(found[f'idle0_{side}'])}")
            if result["trim"] != int(found[f"trim_{side}"]) or result["flagged"] != bool(found[f"flag_{side}"]):
                raise BenchError(f"StrongARM {side}: the deck chose trim {found[f'trim_{side}']:.0f}, "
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
        say(f"StrongARM {side}: idle held {result['idle_mv']:.2f} mV, codes {result['window'][0]} to "
            f"{result['window'][-1]} read {result['ones']}, trim {result['trim']}, threshold "
            f"{result['threshold_mv'] if result['threshold_mv'] is not None else float('nan'):.2f} mV, "
            f"hysteresis {result['hysteresis_mv'] if result['hysteresis_mv'] is not None else float('nan'):.2f} mV")
    figures = {
        "residual_mv": worst_residual(sides["a"], sides["b"]),
        "trim_a": sides["a"]["trim"],
        "trim_b": sides["b"]["trim"],
        "idle_a_mv": sides["a"]["idle_mv"],
        "idle_b_mv": sides["b"]["idle_mv"],
        "flagged": int(sides["a"]["flagged"]) + int(sides["b"]["flagged"]),
        "periods": periods,
        "cpu_s": statistics["cpu_s"],
    }
    for side in "ab":
        for key in ("threshold_mv", "hysteresis_mv"):
            if sides[side][key] is not None:
                figures[f"{key.split('_')[0]}_{side}_mv"] = sides[side][key]
    print(measure.format_figures(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
