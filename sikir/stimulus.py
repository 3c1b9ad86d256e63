"""Bench clocks and parallel data for the transmit serialiser and driver."""

import math

UI_NS = 0.625
WORD = 8
WORD_NS = WORD * UI_NS

# Each divided clock lags the faster one by a divider delay, so a stage's inputs
# change well after the edge on which the next stage switches its select.
CLOCK_LAG_PS = 100.0

# Parallel data after the rising ck200 edge that launches it (flop and wire).
DATA_DELAY_PS = 300.0

# Clock to d of ser_mux2_hs, from the PRBS7 run of the transistor tree at tt
# (benches/blocks/ser_tree.sp, 48 bits, no errors).
MUX_DELAY_NS = 0.186

# ser_tree wiring: each mux sends its first input first.
TREE = {
    "d": ("stream_a", "stream_b"),
    "stream_a": ("stream_p", "stream_q"),
    "stream_b": ("stream_r", "stream_s"),
    "stream_p": ("d0", "d4"),
    "stream_q": ("d2", "d6"),
    "stream_r": ("d1", "d5"),
    "stream_s": ("d3", "d7"),
}

INPUTS = tuple(f"d{index}" for index in reversed(range(WORD)))

# name, period in ns, lag behind I in ps, inverted
CLOCKS = (
    ("ck800", 1.25, 0.0, False),
    ("ck800b", 1.25, 0.0, True),
    ("ck400", 2.5, CLOCK_LAG_PS, False),
    ("ck400b", 2.5, CLOCK_LAG_PS, True),
    ("ck200", 5.0, 2 * CLOCK_LAG_PS, False),
    ("ck200b", 5.0, 2 * CLOCK_LAG_PS, True),
    ("ck0", 1.25, 0.0, False),
    ("ck90", 1.25, 1e3 * UI_NS / 2, False),
)


def serial_order(tree=TREE, node="d"):
    """Input names in the order the tree sends them within one word."""
    if node not in tree:
        return [node]
    first, second = (serial_order(tree, child) for child in tree[node])
    if len(first) != len(second):
        raise ValueError(f"unbalanced mux tree at {node}")
    order = []
    for early, late in zip(first, second):
        order += [early, late]
    return order


def check_bits(bits):
    values = list(bits)
    if not values:
        raise ValueError("no bits to send")
    for index, bit in enumerate(values):
        if isinstance(bit, bool) or bit in (0, 1):
            continue
        raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    if len(values) % WORD:
        raise ValueError(f"{len(values)} bits is not a whole number of {WORD}-bit words")
    return [int(bit) for bit in values]


def to_streams(bits):
    """Serial bits to one list of word bits per tree input."""
    values = check_bits(bits)
    order = serial_order()
    streams = {name: [] for name in order}
    for start in range(0, len(values), WORD):
        for position, name in enumerate(order):
            streams[name].append(values[start + position])
    return streams


def to_serial(streams):
    """The inverse of to_streams."""
    order = serial_order()
    if set(streams) != set(order):
        raise ValueError(f"streams must be exactly {sorted(order)}")
    lengths = {len(streams[name]) for name in order}
    if len(lengths) != 1:
        raise ValueError("streams of unequal length")
    words = lengths.pop()
    return [int(streams[name][word]) for word in range(words) for name in order]


def serial_latency_ns():
    """Time from start_ns to the start of bit 0 at d, at tt.

    Bit k occupies d from start_ns + latency + k UI for one UI. The word launched
    with start_ns leaves the 2:1 stage seven UI later, plus the delay of that mux.
    """
    return 7 * UI_NS + MUX_DELAY_NS


def _number(value, name, low=0.0):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if value < low:
        raise ValueError(f"{name} must be at least {low}, got {value}")
    return float(value)


def clock_pulse(period_ns, rise_ns, edge_ns, inverted):
    """Unit clock, 50 % points of the rising edge at rise_ns and every period after."""
    delay = (rise_ns - edge_ns / 2) % period_ns
    width = period_ns / 2 - edge_ns
    low, high = (1, 0) if inverted else (0, 1)
    return (f"pulse({low} {high} {delay:.4f}n {edge_ns * 1e3:.1f}p {edge_ns * 1e3:.1f}p "
            f"{width:.4f}n {period_ns:.4f}n)")


def _pwl(levels, first_ns, step_ns, edge_ns):
    """Unit PWL that holds levels[k] from first_ns + k step, edges centred there."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        centre = first_ns + index * step_ns
        points.append((centre - edge_ns / 2, levels[index - 1]))
        points.append((centre + edge_ns / 2, levels[index]))
    words = [f"{time:.4f}n {level}" for time, level in points]
    lines = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def driven_source(name, unit, source_ohm, vdd_node):
    """Scale a unit source to the rail and feed the net through the source resistor."""
    if vdd_node is None:
        scale = f"e_stim_{name} stim_{name}_drive 0 stim_{name}_unit 0 {{vdd}}"
    else:
        scale = f"b_stim_{name} stim_{name}_drive 0 v=v({vdd_node})*v(stim_{name}_unit)"
    return (f"v_stim_{name} stim_{name}_unit 0 {unit}\n{scale}\n"
            f"r_stim_{name} stim_{name}_drive {name} {source_ohm:g}\n")


def tx_sources(bits, start_ns, edge_ps=35.0, source_ohm=100.0, vdd_node="vdd_tx"):
    """SPICE sources for ser_tree and tx_driver: d7..d0, the clocks, ck0 and ck90.

    start_ns is a rising edge of ck800 (I); the first word is launched on it and
    bit k of bits appears at d from start_ns + serial_latency_ns() + k UI.
    """
    values = check_bits(bits)
    start = _number(start_ns, "start_ns")
    edge = _number(edge_ps, "edge_ps") / 1e3
    if not 0 < edge < UI_NS / 4:
        raise ValueError(f"edge_ps must lie between 0 and {1e3 * UI_NS / 4:g}, got {edge_ps}")
    resistance = _number(source_ohm, "source_ohm")
    if resistance <= 0:
        raise ValueError("source_ohm must be positive")
    if vdd_node is not None and (not isinstance(vdd_node, str) or not vdd_node.strip()
                                 or any(character.isspace() for character in vdd_node)):
        raise ValueError(f"vdd_node must be a net name or None, got {vdd_node!r}")

    text = [f"* bench clocks, I at {start:g} ns, and {len(values)} bits of parallel data\n"]
    for name, period, lag_ps, inverted in CLOCKS:
        unit = clock_pulse(period, start + lag_ps / 1e3, edge, inverted)
        text.append(driven_source(name, unit, resistance, vdd_node))

    streams = to_streams(values)
    launch = start + 2 * CLOCK_LAG_PS / 1e3 + DATA_DELAY_PS / 1e3
    for name in INPUTS:
        unit = _pwl(streams[name], launch, WORD_NS, edge)
        text.append(driven_source(name, unit, resistance, vdd_node))
    return "".join(text)
