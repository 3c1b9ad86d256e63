#!/usr/bin/env python3
"""Sikir offset bench: coarse and fine offset searches on idle decisions and the residual offset at the StrongARM input."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, model, spice, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, coarse_bits, edges, say, trim_bits  # noqa: E402
from sikir.transmit import run_timed  # noqa: E402

PERIOD = 2 * UI

# Fine trim of each StrongARM and coarse cancellation in the preamplifier, sign and magnitude.
# Ones rise as either code falls, since a positive code raises the threshold; each search runs
# from its top code down.
CODES = 63
SCAN = tuple(range(31, -32, -1))
COARSE_CODES = 31
COARSE_SCAN = tuple(range(15, -16, -1))

# Decisions counted at each code, each StrongARM. The transient devices are noise-free, so the
# settled decisions at one code repeat, but the first one after a change of trim sign follows
# the idle bank's slow rise and can come out wrong. Two decisions make such a code read 50%,
# which the 10% and 90% rule passes over, as it passes over noise in the logic. The coarse search
# counts both StrongARMs' decisions together.
DECISIONS = 2
LOW_ONES = 0.10
HIGH_ONES = 0.90
# two ones fractions this close are equally far from half
TIE = 1e-9

# The run stops at every strobe, reads the decisions and sets the next words, as the register
# block does. The idle held values at the first stop and the committed transfer of each code
# give the code where ones should start; a search starts its margin above it and steps up by
# its seek while that first code decides any ones (the StrongARMs' own offsets, 9 mV rms, are
# not in the held value). From a code of no ones it scans down one code at a time to the first
# code of all ones or the end of its range. With decisions monotonic in code this picks what
# the whole scan picks, and the bench checks that the window it read opens on no ones and
# closes on all ones. The coarse search runs first with both fine codes at 0; each fine search
# then starts from its held value moved by the chosen coarse code.
MARGIN = 3
SEEK = 4
COARSE_MARGIN = 2
COARSE_SEEK = 3

# Transfers of the codes: the committed model table of the corner, whose trim run decides on
# the slicers' own held nodes behind their own preamplifiers; the table gives the offset that
# each code adds at the StrongARM input, so the threshold that it sets against the held value
# has the other sign
TABLE = ROOT / "tables" / "model_tt.json"


def table_transfer(path=TABLE, key="trim_mv", codes=CODES):
    """Thresholds of every code of one table key, from the most negative code up."""
    try:
        values = -np.asarray(model.load_table(path)[key], dtype=float)
    except (model.ModelError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no {key} transfer in {path}: {error}") from error
    if values.shape != (codes,) or not np.isfinite(values).all() or (np.diff(values) <= 0).any():
        raise BenchError(f"the {key} transfer in {path} must hold {codes} rising thresholds, "
                         f"codes {-(codes // 2)} to {codes // 2}")
    return tuple(float(value) for value in values)


def coarse_transfer(path=TABLE):
    return table_transfer(path, "coarse_mv", COARSE_CODES)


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
# Three strobes of each side at codes 0 whatever state the divider starts in: the first two
# held values of a side can lie 3 to 10 mV from the settled ones, which agree within 0.05 mV
FIRST_STOP_NS = 5.2
SETTLED_MV = 0.5
MAX_PERIODS = 150

# Residual: a differential test current across the receive port, stepped up from -RAMP_MV
# and then down, at the chosen codes; 6.2 uA gives about 1 mV at the StrongARM input at tt.
# Each way ends once both StrongARMs have decided their final value SETTLED times running,
# or at +-RAMP_MV.
RAMP_MV = 9.0
RAMP_STEP_MV = 1.5
UA_PER_MV = 6.2
SETTLED = 2
# a ramp with no flip must span more than the specification's 8 mV each way
LEAST_SPAN_MV = 8.5

# Idle coil: transmit port as the idle driver's damping, neighbours as the lane's idle lanes
IDLE_OHM = 500

STEP_CAP = "20p"

TRIM_PINS = [f"t{side}{bit}" for side in "ab" for bit in range(5, -1, -1)]
COARSE_PINS = [f"c{bit}" for bit in range(4, -1, -1)]
WAVE_NODES = (["clk_a", "clk_b", "xslc.hold_ap", "xslc.hold_an", "xslc.hold_bp", "xslc.hold_bn", "qa", "qb", "level"]
              + TRIM_PINS + COARSE_PINS)
VECTORS = ["clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n", "qa", "qb", "level"] + TRIM_PINS + COARSE_PINS


# Search

def _transfer(transfer, codes):
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (codes,) or not np.isfinite(transfer).all() or (np.diff(transfer) <= 0).any():
        raise BenchError(f"a transfer must hold {codes} rising thresholds, codes {-(codes // 2)} to {codes // 2}")
    return transfer


def predicted_index(idle_mv, transfer=None):
    """Search-order index of the first code expected to decide ones: the highest code whose
    threshold lies below the idle held value."""
    transfer = table_transfer() if transfer is None else transfer
    transfer = _transfer(transfer, COARSE_CODES if len(transfer) == COARSE_CODES else CODES)
    if not np.isfinite(idle_mv):
        raise BenchError("the idle held value is not a number")
    below = np.nonzero(transfer[::-1] < idle_mv)[0]
    return int(below[0]) if below.size else transfer.size - 1


def start_code(idle_mv, transfer=None, margin=MARGIN):
    """Code at which the search starts, margin codes above the predicted step."""
    transfer = table_transfer() if transfer is None else transfer
    top = len(transfer) // 2
    return min(top - predicted_index(idle_mv, transfer) + margin, top)


def _ones(ones, least):
    ones = np.asarray(ones, dtype=float)
    if ones.ndim != 1 or ones.size < least or not np.isfinite(ones).all() or (ones < 0).any() or (ones > 1).any():
        raise BenchError(f"ones fractions must be a list of at least {least} values from 0 to 1")
    return ones


def midway(ones, low, high):
    """Index midway between the last low code and the first high one. Where that falls between
    two codes, the one whose ones lie nearer half; on a tie the later in the search order, which
    is the lower code."""
    ones = _ones(ones, 1)
    if not (0 <= low < ones.size and 0 <= high < ones.size):
        raise BenchError(f"codes {low} and {high} lie outside a window of {ones.size}")
    first = (low + high) // 2
    if (low + high) % 2 == 0:
        return first
    return first if abs(ones[first] - 0.5) < abs(ones[first + 1] - 0.5) - TIE else first + 1


def _pick(ones, low, high):
    lows = np.nonzero(ones <= low)[0]
    highs = np.nonzero(ones >= high)[0]
    if highs.size == 0:
        return ones.size - 1, True
    if lows.size == 0:
        return 0, True
    return midway(ones, int(lows[-1]), int(highs[0])), False


def trim_search(ones, low=LOW_ONES, high=HIGH_ONES):
    """Index in the search order of the chosen code, and whether the search hit the end."""
    return _pick(_ones(ones, 2), low, high)


def window_search(ones, start, total=CODES, low=LOW_ONES, high=HIGH_ONES):
    """Search on a run of the search order from index start, in a range of total codes.

    Returns (index in the whole order, flagged, misses): misses lists the ends ("first",
    "last") that fail to hold no ones or all ones without meeting the end of the range; only
    an empty list gives the whole scan's answer, and the index and flag are then valid.
    """
    ones = _ones(ones, 1)
    if start < 0 or start + ones.size > total:
        raise BenchError(f"a window of {ones.size} codes from index {start} lies outside the range of {total}")
    pick, flagged = _pick(ones, low, high)
    misses = []
    if start > 0 and ones[0] != 0:
        misses.append("first")
    if start + ones.size < total and ones[-1] != 1:
        misses.append("last")
    return start + pick, flagged, misses


# Deck

def word_alters(name, variable, magnitude_bits):
    """Sign and magnitude word on the pins v_NAME* from a control variable holding the signed code."""
    lines = [f"let sign_{name} = {variable} lt 0",
             f"let mag_{name} = abs({variable})",
             f"alter v_{name}{magnitude_bits} dc = sign_{name}"]
    for bit in range(magnitude_bits - 1, -1, -1):
        lines.append(f"alter v_{name}{bit} dc = floor(mag_{name}/{2 ** bit}) - 2*floor(mag_{name}/{2 ** (bit + 1)})")
    return "\n".join(lines)


def trim_alters(side, variable):
    return word_alters(f"t{side}", variable, 5)


def choose_lines(name, top):
    """Control lines that pick from the window win_NAME of wn_NAME codes under wtop_NAME, as
    window_search does, into code_NAME and flag_NAME."""
    n = name
    return f"""
let low_{n} = -1
let high_{n} = -1
let n = 0
while n lt wn_{n}
  if win_{n}[n] le {LOW_ONES}
    let low_{n} = n
  end
  if win_{n}[n] ge {HIGH_ONES}
    if high_{n} lt 0
      let high_{n} = n
    end
  end
  let n = n + 1
end
let flag_{n} = 0
let pick_{n} = floor((low_{n} + high_{n})/2)
if low_{n} + high_{n} - 2*pick_{n} gt 0.5
  let nx = pick_{n} + 1
  let near_{n} = abs(win_{n}[pick_{n}] - 0.5)
  let far_{n} = abs(win_{n}[nx] - 0.5)
  if near_{n} ge far_{n} - {TIE}
    let pick_{n} = nx
  end
end
if low_{n} lt 0
  let pick_{n} = 0
  let flag_{n} = 1
end
if high_{n} lt 0
  let pick_{n} = wn_{n} - 1
  let flag_{n} = 1
end
let code_{n} = wtop_{n} - pick_{n}
"""


def window_lines(name, top, bottom, seek, discard):
    """Control lines after the decisions at one code are counted (ones_NAME): seek up while the
    first code decides any ones, then scan down one code at a time, and at the first code of all
    ones or the end of the range choose the code; discard re-reads the first code once."""
    n = name
    first = (f"""
if state_{n} = 0
  let state_{n} = 1
else
  let keep_{n} = 1
end""" if discard else f"""
let keep_{n} = 1""")
    return f"""
let value_{n} = code_{n}
let keep_{n} = 0
{first}
if wn_{n} = 0
  if ones_{n} gt 0
    if code_{n} lt {top}
      let keep_{n} = 0
      let state_{n} = 0
      let code_{n} = code_{n} + {seek}
      if code_{n} gt {top}
        let code_{n} = {top}
      end
    end
  end
end
echo "eval {n} $&value_{n} $&ones_{n} $&keep_{n}"
if keep_{n} = 1
  if wn_{n} = 0
    let wtop_{n} = code_{n}
  end
  let win_{n}[wn_{n}] = ones_{n}
  let wn_{n} = wn_{n} + 1
  let finish_{n} = 0
  if ones_{n} ge {HIGH_ONES}
    let finish_{n} = 1
  end
  if code_{n} le {bottom}
    let finish_{n} = 1
  end
  if finish_{n} = 1
    let state_{n} = 2
{choose_lines(n, top)}
  else
    let code_{n} = code_{n} - 1
  end
end
"""


def predict_lines(name, idle, table, codes, margin):
    """Control lines: start code_NAME margin codes above the highest code whose threshold in
    table lies below the held value idle, as start_code does."""
    n = name
    top = codes // 2
    return f"""
let code_{n} = {-top}
let m = 0
while m lt {codes}
  if {table}[m] lt {idle}
    let code_{n} = m - {top}
  end
  let m = m + 1
end
let code_{n} = code_{n} + {margin}
if code_{n} gt {top}
  let code_{n} = {top}
end
let start_{n} = code_{n}
let state_{n} = 0
let wn_{n} = 0
let wtop_{n} = 0
let win_{n} = vector({codes})*0
let flag_{n} = 0
"""


def fine_start(side):
    """Fine search of one StrongARM from its held value moved by the chosen coarse code."""
    s = side
    return f"""
let ci = code_c + {COARSE_SCAN[0]}
let idlec_{s} = idle0_{s} + coarse[ci]
{predict_lines(s, f"idlec_{s}", "transfer", CODES, MARGIN)}
let nd_{s} = 0
let sum_{s} = 0
"""


def read_step(side, vhalf):
    """Control lines at a stop: read the decision made half a period ago, log it with the words
    and level it was made at, and feed it to the coarse search, to the side's fine search or to
    the ramp. A search counts only decisions made at its own code."""
    s = side
    return f"""
let q_{s} = v(q{s})[length(time)-1] gt {vhalf:.4f}
echo "read {s} $&step $&applied_{s} $&coarse_prev $&lev_prev $&dir_prev $&q_{s}"
if dir_prev = 0
  if phase = 0
    if coarse_prev = code_c
      if nd_c{s} lt {DECISIONS}
        let nd_c{s} = nd_c{s} + 1
        let sum_c = sum_c + q_{s}
      end
      if nd_ca ge {DECISIONS}
        if nd_cb ge {DECISIONS}
          let ones_c = sum_c/{2 * DECISIONS}
          let nd_ca = 0
          let nd_cb = 0
          let sum_c = 0
{window_lines("c", COARSE_SCAN[0], COARSE_SCAN[-1], COARSE_SEEK, False)}
          if state_c = 2
            let phase = 1
{fine_start("a")}
{fine_start("b")}
          end
        end
      end
    end
  else
    if state_{s} lt 2
      if coarse_prev = code_c
        if applied_{s} = code_{s}
          let nd_{s} = nd_{s} + 1
          let sum_{s} = sum_{s} + q_{s}
          if nd_{s} ge {DECISIONS}
            let ones_{s} = sum_{s}/{DECISIONS}
            let nd_{s} = 0
            let sum_{s} = 0
{window_lines(s, SCAN[0], SCAN[-1], SEEK, True)}
          end
        end
      end
    end
  end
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


def control(vdd, fine=None, coarse=None):
    vhalf = vdd / 2
    fine = table_transfer() if fine is None else fine
    coarse = coarse_transfer() if coarse is None else coarse
    # thresholds for the start codes, and the offset each coarse code adds to the held value
    tables = "\n".join([f"let transfer = vector({CODES})", f"let coarse = vector({COARSE_CODES})"]
                       + [f"let transfer[{index}] = {value:.3f}" for index, value in enumerate(fine)]
                       + [f"let coarse[{index}] = {-value:.3f}" for index, value in enumerate(coarse)])
    amps = UA_PER_MV * 1e-6
    stop_s = FIRST_STOP_NS * 1e-9 + (MAX_PERIODS + 2) * PERIOD
    return f"""
.control
{tables}
let coarse_thresholds = -coarse
stop when time = {FIRST_STOP_NS}n
tran {STEP_CAP} {stop_s * 1e9:.3f}n
echo progress {FIRST_STOP_NS}
meas tran strobe0_a when v(clk_a)={vhalf:.4f} rise=last
meas tran strobe0_b when v(clk_b)={vhalf:.4f} rise=last
let held_a = v(xslc.hold_ap)-v(xslc.hold_an)
let held_b = v(xslc.hold_bp)-v(xslc.hold_bn)
meas tran held0_a find held_a at=strobe0_a
meas tran held0_b find held_b at=strobe0_b
let idle0_a = 1000*held0_a
let idle0_b = 1000*held0_b
let idle0_c = (idle0_a + idle0_b)/2
{predict_lines("c", "idle0_c", "coarse_thresholds", COARSE_CODES, COARSE_MARGIN)}
let nd_ca = 0
let nd_cb = 0
let sum_c = 0
let phase = 0
let code_a = 0
let code_b = 0
let state_a = 0
let state_b = 0
let start_a = 0
let start_b = 0
let flag_a = 0
let flag_b = 0
let applied_a = 0
let applied_b = 0
let coarse_set = 0
let coarse_prev = 0
let run_a = 0
let run_b = 0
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
    if phase = 1
      if state_a = 2
        if state_b = 2
          let stage = 1
          let lev_mv = {-RAMP_MV}
          let run_a = 0
          let run_b = 0
        end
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
  let coarse_set = code_c
{word_alters("c", "coarse_set", 4)}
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
  let coarse_prev = coarse_set
  if stage = 3
    break
  end
  let step = step + 1
end
let periods = step
echo "stage = $&stage"
echo "periods = $&periods"
echo "t0 = $&t0"
echo "start_coarse = $&start_c"
echo "start_a = $&start_a"
echo "start_b = $&start_b"
echo "idle0_a = $&idle0_a"
echo "idle0_b = $&idle0_b"
echo "coarse = $&code_c"
echo "trim_a = $&code_a"
echo "trim_b = $&code_b"
echo "flag_coarse = $&flag_c"
echo "flag_a = $&flag_a"
echo "flag_b = $&flag_b"
echo progress done
wrdata offset.txt {" ".join(f"v({vector})" for vector in WAVE_NODES)}
rusage everything
.endc
"""


def offset_body(vdd, table=TABLE):
    edge = CLOCK_EDGE_PS * 1e-3
    delay = (CLOCK_DELAY_PS * 1e-3 - edge / 2) % (UI * 1e9)
    width = UI * 1e9 / 2 - edge
    trims = "".join(f"v_{pin} src_{pin} 0 dc 0\n"
                    f"b_{pin} drive_{pin} 0 v=v(vdd_stim)*v(src_{pin})\n"
                    f"r_{pin} drive_{pin} {pin} {TRIM_OHM:g}\n" for pin in TRIM_PINS + COARSE_PINS)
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
xpre rxp rxn ampp ampn vbn vcm c4 c3 c2 c1 c0 vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 qa qb vbn vdd_rx 0 rx_slicer
xdiv ck i q vdd_rx 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_rx 0 rx_timing
xla qa qab vdd_rx 0 load_inverter
xlb qb qbb vdd_rx 0 load_inverter

* trim and coarse words from the register block
{trims}
* retimer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
{control(vdd, table_transfer(table), coarse_transfer(table))}
"""


# Measurements

READ = re.compile(r"^read ([ab]) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
EVAL = re.compile(r"^eval ([cab]) (\S+) (\S+) (\S+)\s*$")
SEARCHES = {"c": (COARSE_SCAN, "coarse"), "a": (SCAN, "StrongARM a"), "b": (SCAN, "StrongARM b")}


def parse_events(text):
    """Reads ("read", side, step, fine code, coarse code, level mV, direction, decision) and
    evaluations ("eval", search, code, ones, kept) in the order the run logged them, the
    coarse search as "c"; a garbled line fails."""
    events = []
    for line in text.splitlines():
        if line.startswith("read "):
            match = READ.match(line)
            if not match:
                raise BenchError(f"garbled read line {line!r}")
            side, *numbers = match.groups()
            step, fine, coarse, level, direction, decided = _numbers(line, numbers)
            if (direction not in (-1, 0, 1) or decided not in (0, 1) or fine not in SCAN
                    or coarse not in COARSE_SCAN or not isinstance(step, int)):
                raise BenchError(f"read line out of range {line!r}")
            events.append(("read", side, step, fine, coarse, level, direction, decided))
        elif line.startswith("eval "):
            match = EVAL.match(line)
            if not match:
                raise BenchError(f"garbled eval line {line!r}")
            name = match.group(1)
            code, ones, kept = _numbers(line, match.groups()[1:])
            if code not in SEARCHES[name][0] or not 0 <= ones <= 1 or kept not in (0, 1):
                raise BenchError(f"eval line out of range {line!r}")
            events.append(("eval", name, code, ones, kept))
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


def _counted(reads, side, decisions):
    own = [read for read in reads if read[1] == side][:decisions]
    if len(own) < decisions:
        return None
    return [read[7] for read in own]


def search_windows(events, decisions=DECISIONS):
    """Codes kept by the coarse search and by each fine search, in the order scanned, with their
    ones fractions, and the coarse code chosen.

    Each evaluation is checked against the idle decisions that it counted: the first of each
    StrongARM made at its code since the search's last evaluation, both StrongARMs at fine code 0
    for the coarse search, one StrongARM at the chosen coarse code after the coarse search for
    a fine search.
    """
    windows = {name: ([], []) for name in SEARCHES}
    since = {name: [] for name in SEARCHES}
    coarse = None
    for event in events:
        if event[0] == "read":
            if event[6] == 0:
                for name in SEARCHES:
                    since[name].append(event)
            continue
        _, name, code, ones, kept = event
        label = SEARCHES[name][1]
        if name == "c":
            if coarse is not None:
                raise BenchError(f"coarse code {code} evaluated after the coarse search ended")
            reads = [read for read in since["c"] if read[3] == 0 and read[4] == code]
            counted = [_counted(reads, side, decisions) for side in "ab"]
            total = 2 * decisions
        else:
            if coarse is None:
                raise BenchError(f"{label}: fine code {code} evaluated before the coarse search ended")
            reads = [read for read in since[name] if read[3] == code and read[4] == coarse]
            counted = [_counted(reads, name, decisions)]
            total = decisions
        if any(item is None for item in counted):
            raise BenchError(f"{label}: code {code} evaluated without {decisions} decisions of each StrongARM at it")
        decided = [bit for item in counted for bit in item]
        if abs(sum(decided) / total - ones) > 1e-9:
            raise BenchError(f"{label}: code {code} reads {ones} ones, its decisions {decided}")
        since[name] = []
        if kept:
            windows[name][0].append(code)
            windows[name][1].append(ones)
        if name == "c" and windows["c"][0] and (ones >= HIGH_ONES or code == COARSE_SCAN[-1]) and kept:
            coarse = _chosen(*windows["c"], COARSE_SCAN, label)[0]
            for other in "ab":
                since[other] = []
    for name, (codes, _) in windows.items():
        if not codes:
            raise BenchError(f"{SEARCHES[name][1]}: the search kept no code")
        if any(later != earlier - 1 for earlier, later in zip(codes, codes[1:])):
            raise BenchError(f"{SEARCHES[name][1]}: window codes {codes} do not fall one at a time")
    return windows, coarse


def _chosen(codes, ones, order, label):
    pick, flagged, misses = window_search(ones, order.index(codes[0]), total=len(order))
    if misses:
        raise BenchError(f"{label}: window {codes[0]} to {codes[-1]} reads {ones}, missing the step at its "
                         f"{' and '.join(misses)} end")
    return order[pick], flagged


def window_of(events, side):
    """Codes of one fine search's window in the order scanned and their ones fractions."""
    return search_windows(events)[0][side]


def held_at_codes_0(wave, side, vdd, stop, logged_mv):
    """Held value (mV) of one side at its last strobe before the first stop, where every code is 0,
    checked against the one before it and against the value that the deck logged."""
    strobes = edges(wave["time"], wave[f"clk_{side}"], vdd / 2, rising=True)
    strobes = strobes[strobes < stop]
    if strobes.size < 2:
        raise BenchError(f"StrongARM {side}: {strobes.size} strobes before the first stop, not two")
    held = np.interp(strobes[-2:], wave["time"], wave[f"{side}_p"] - wave[f"{side}_n"]) * 1e3
    if abs(held[1] - held[0]) > SETTLED_MV:
        raise BenchError(f"StrongARM {side}: held {held[0]:.2f} then {held[1]:.2f} mV at codes 0, not settled")
    if abs(held[1] - logged_mv) > 0.05:
        raise BenchError(f"StrongARM {side}: the deck read {logged_mv:.3f} mV at codes 0, the waveform {held[1]:.3f}")
    return float(held[1])


def coarse_of(bits):
    """Signed coarse code from sign and four magnitude bits."""
    bits = [int(bit) for bit in bits]
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"coarse word {bits} is not five bits")
    magnitude = int("".join(str(bit) for bit in bits[1:]), 2)
    return -magnitude if bits[0] else magnitude



def analyse_side(side, events, wave, vdd, t0, periods, windows, coarse):
    half = vdd / 2
    lag = 0.0 if side == "a" else UI
    strobes = edges(wave["time"], wave[f"clk_{side}"], half, rising=True)
    grid = t0 + np.arange(periods + 1) * PERIOD + lag - (PERIOD if side == "b" else 0.0)
    check_grid(strobes, grid[grid > t0 - PERIOD / 2] if side == "b" else grid)
    held_wave = wave[f"{side}_p"] - wave[f"{side}_n"]
    pins = [wave[f"t{side}{bit}"] for bit in range(5, -1, -1)]
    coarse_pins = [wave[pin] for pin in COARSE_PINS]

    rows = []
    for event in events:
        if event[0] != "read" or event[1] != side:
            continue
        _, _, step, fine, coarse_code, level, direction, decided = event
        # A decides at its strobe and is read half a period later; B's read is its strobe's next
        strobe = t0 + step * PERIOD if side == "a" else t0 + (step - 1) * PERIOD + UI
        read = strobe + UI
        if int(np.interp(read - 1e-12, wave["time"], wave[f"q{side}"]) > half) != decided:
            raise BenchError(f"StrongARM {side}: logged decision {decided} at {read * 1e9:.3f} ns differs "
                             "from the waveform")
        word = [int(np.interp(strobe, wave["time"], pin) > half) for pin in pins]
        if word != trim_bits(fine):
            raise BenchError(f"StrongARM {side}: trim pins hold {code_of(word)} at {strobe * 1e9:.3f} ns, "
                             f"the search set {fine}")
        word = [int(np.interp(strobe, wave["time"], pin) > half) for pin in coarse_pins]
        if word != coarse_bits(coarse_code):
            raise BenchError(f"StrongARM {side}: coarse pins hold {coarse_of(word)} at {strobe * 1e9:.3f} ns, "
                             f"the log gives {coarse_code}")
        held = float(np.interp(strobe, wave["time"], held_wave)) * 1e3
        rows.append((direction, level, held, decided, coarse_code == coarse, fine))
    if not rows:
        raise BenchError(f"StrongARM {side}: no decisions read")
    rows = np.array(rows, dtype=float)
    codes, ones = windows[side]
    trim, flagged = _chosen(codes, ones, SCAN, f"StrongARM {side}")

    # held values at zero input: the chosen codes, and the chosen coarse code at fine code 0; a
    # trim that charges the held node moves it with the fine code
    idle = (rows[:, 0] == 0) & (rows[:, 4] == 1)
    chosen = rows[idle & (rows[:, 5] == trim)]
    coarse_only = rows[idle & (rows[:, 5] == 0)]
    if chosen.size == 0 or coarse_only.size == 0:
        raise BenchError(f"StrongARM {side}: no idle decisions at coarse code {coarse} and fine code "
                         f"{trim if chosen.size == 0 else 0}")
    idle_mv = float(np.median(chosen[:, 2]))
    coarse_held_mv = float(np.median(coarse_only[:, 2]))

    ramp = rows[rows[:, 4] == 1]
    up, down = ramp[ramp[:, 0] == 1], ramp[ramp[:, 0] == -1]
    if len(up) < 2 or len(down) < 2 or len(up) + len(down) != np.count_nonzero(rows[:, 0] != 0):
        raise BenchError(f"StrongARM {side}: ramp of {len(up)} rising and {len(down)} falling levels "
                         "at the chosen coarse code")
    if (np.diff(up[:, 1]) <= 0).any() or (np.diff(down[:, 1]) >= 0).any():
        raise BenchError(f"StrongARM {side}: logged ramp levels are not monotonic")
    delta_up, delta_down = up[:, 2] - idle_mv, down[:, 2] - idle_mv
    threshold, hysteresis = residual(delta_up, up[:, 3], delta_down, down[:, 3])
    delta = np.concatenate([delta_up, delta_down])
    return {"idle_mv": idle_mv, "coarse_held_mv": coarse_held_mv, "trim": trim, "flagged": flagged,
            "window": codes, "ones": ones,
            "threshold_mv": threshold, "hysteresis_mv": hysteresis,
            "span_mv": float(np.min(np.abs([delta.min(), delta.max()])))}


def offset_before(held_mv, coarse_held_mv, threshold_mv, trim, transfer):
    """Offset at the StrongARM input before cancellation (mV): the held value at coarse and fine
    code 0 less the StrongARM's threshold there. The ramp gives the threshold at the chosen codes
    against the held value there; the committed transfer takes the chosen fine code back to 0,
    and the held value at the chosen coarse code and fine code 0 takes the coarse code back,
    whether a fine code moves the threshold or charges the held node."""
    transfer = _transfer(transfer, CODES)
    if threshold_mv is None:
        return None
    if not np.isfinite((held_mv, coarse_held_mv, threshold_mv)).all():
        raise BenchError("a held value or a threshold is not a number")
    zero = CODES // 2
    return float(held_mv - coarse_held_mv - threshold_mv + transfer[zero + trim] - transfer[zero])


def worst_residual(*sides, least_span=LEAST_SPAN_MV):
    """Largest residual magnitude; a side with no flip in the ramp counts the ramp's span, which
    must then reach past the specification's 8 mV."""
    magnitudes = []
    for side in sides:
        if side["threshold_mv"] is not None:
            magnitudes.append(abs(side["threshold_mv"]))
        elif side["span_mv"] < least_span:
            raise BenchError(f"no flip within a ramp of +-{side['span_mv']:.1f} mV, short of +-{least_span:g} mV")
        else:
            magnitudes.append(side["span_mv"])
    return measure.worst(magnitudes, key="max")[0]


def mismatch_header(seed):
    """Typical corner with the kit's mismatch models, as signoff writes a sample's header."""
    text, _ = spice.header("tt")
    for lib in ("mos_tt", "res_typ", "cap_typ", "hbt_typ"):
        text = re.sub(rf"(\.lib \S+ {lib})$", r"\1_mismatch", text, flags=re.MULTILINE)
    return text.replace(".option seed=1", f".option seed={seed}").replace("* tt", f"* tt sample {seed}", 1)


def main(argv):
    parser = argparse.ArgumentParser(description="Coarse and fine offset searches and the residual offset of one "
                                                 "mismatch sample.")
    parser.add_argument("--seed", type=int, default=None, help="hand run: mismatch sample at tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    parser.add_argument("--table", default=None, help="model table for the start codes (default: the committed tt table)")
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
        table = pathlib.Path(args.table) if args.table else TABLE
        fine, coarse_table = table_transfer(table), coarse_transfer(table)
        limit_ns = FIRST_STOP_NS + (MAX_PERIODS + 2) * PERIOD * 1e9
        statistics = run_timed(context.deck(f"offset at {context.corner}", offset_body(context.vdd, table)),
                               context.folder, "offset", f"offset at {context.corner}", limit_ns)
        log_text = (context.folder / "offset.log").read_text()
        found = waves.read_log(context.folder / "offset.log",
                               ["stage", "periods", "t0", "start_coarse", "start_a", "start_b", "idle0_a", "idle0_b",
                                "coarse", "trim_a", "trim_b", "flag_coarse", "flag_a", "flag_b"])
        if int(found["stage"]) != 3:
            raise BenchError(f"the searches and ramp did not end within {MAX_PERIODS} periods")
        events = parse_events(log_text)
        windows, coarse = search_windows(events)
        coarse_code, coarse_flagged = _chosen(*windows["c"], COARSE_SCAN, "coarse")
        if coarse_code != int(found["coarse"]) or coarse_flagged != bool(found["flag_coarse"]):
            raise BenchError(f"the deck chose coarse code {found['coarse']:.0f}, the decisions give {coarse_code}")
        predicted = start_code((found["idle0_a"] + found["idle0_b"]) / 2, coarse_table, COARSE_MARGIN)
        if predicted != int(found["start_coarse"]):
            raise BenchError(f"the deck started the coarse search at {found['start_coarse']:.0f}, the transfer "
                             f"gives {predicted}")
        wave = waves.read_wrdata(context.folder / "offset.txt", VECTORS)
        periods = int(found["periods"])
        strobes = np.concatenate([edges(wave["time"], wave[f"clk_{side}"], context.vdd / 2) for side in "ab"])
        level = wave["level"]
        changes = np.nonzero(np.abs(np.diff(level)) > 0.1 * RAMP_STEP_MV * UA_PER_MV * 1e-6)[0]
        check_levels(wave["time"][changes + 1], strobes)
        for pin in COARSE_PINS:
            check_levels(edges(wave["time"], wave[pin], context.vdd / 2, rising=True), strobes)
            check_levels(edges(wave["time"], wave[pin], context.vdd / 2, rising=False), strobes)
        sides = {side: analyse_side(side, events, wave, context.vdd, found["t0"], periods, windows, coarse)
                 for side in "ab"}
        shift = -coarse_table[COARSE_SCAN[::-1].index(coarse)]
        for side, result in sides.items():
            predicted = start_code(found[f"idle0_{side}"] + shift, fine, MARGIN)
            if predicted != int(found[f"start_{side}"]):
                raise BenchError(f"StrongARM {side}: the deck started at code {found[f'start_{side}']:.0f}, the "
                                 f"transfer gives {predicted}")
            if result["trim"] != int(found[f"trim_{side}"]) or result["flagged"] != bool(found[f"flag_{side}"]):
                raise BenchError(f"StrongARM {side}: the deck chose trim {found[f'trim_{side}']:.0f}, "
                                 f"the decisions give {result['trim']}")
            result["held_mv"] = held_at_codes_0(wave, side, context.vdd, FIRST_STOP_NS * 1e-9,
                                                found[f"idle0_{side}"])
            result["offset_mv"] = offset_before(result["held_mv"], result["coarse_held_mv"], result["threshold_mv"],
                                                result["trim"], fine)
            if result["flagged"]:
                say(f"StrongARM {side}: fine search reached the end of the range")
            if result["threshold_mv"] is None:
                say(f"StrongARM {side}: no flip within the ramp of +-{result['span_mv']:.1f} mV, "
                    f"so the residual is at least that")
        if coarse_flagged:
            say("coarse search reached the end of the range")
        residual_mv = worst_residual(sides["a"], sides["b"])
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError, ValueError) as error:
        say(f"offset bench failed: {error}")
        return 1
    say(f"coarse: codes {windows['c'][0][0]} to {windows['c'][0][-1]} read {windows['c'][1]}, code {coarse}")
    for side in "ab":
        result = sides[side]
        say(f"StrongARM {side}: held {result['held_mv']:.2f} mV at codes 0, {result['idle_mv']:.2f} mV at coarse "
            f"{coarse}, codes {result['window'][0]} to {result['window'][-1]} read {result['ones']}, trim "
            f"{result['trim']}, threshold "
            f"{result['threshold_mv'] if result['threshold_mv'] is not None else float('nan'):.2f} mV, "
            f"hysteresis {result['hysteresis_mv'] if result['hysteresis_mv'] is not None else float('nan'):.2f} mV")
    figures = {
        "residual_mv": residual_mv,
        "coarse": coarse,
        "trim_a": sides["a"]["trim"],
        "trim_b": sides["b"]["trim"],
        "held_a_mv": sides["a"]["held_mv"],
        "held_b_mv": sides["b"]["held_mv"],
        "idle_a_mv": sides["a"]["idle_mv"],
        "idle_b_mv": sides["b"]["idle_mv"],
        "flagged": int(coarse_flagged) + int(sides["a"]["flagged"]) + int(sides["b"]["flagged"]),
        "flag_coarse": int(coarse_flagged),
        "flag_a": int(sides["a"]["flagged"]),
        "flag_b": int(sides["b"]["flagged"]),
        "periods": periods,
        "cpu_s": statistics["cpu_s"],
    }
    for side in "ab":
        if sides[side]["offset_mv"] is not None:
            figures[f"offset_{side}_mv"] = sides[side]["offset_mv"]
        for key in ("threshold_mv", "hysteresis_mv"):
            if sides[side][key] is not None:
                figures[f"{key.split('_')[0]}_{side}_mv"] = sides[side][key]
    print(measure.format_figures(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
