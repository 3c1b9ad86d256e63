"""Run context for command benches: corner models, leaf cells and run folder."""

import os
import pathlib
import re
import sys

import numpy as np

from sikir import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 625e-12

PARENTS = spice.PARENTS


class BenchError(RuntimeError):
    pass


def say(text):
    # signoff reads name = number from stderr too
    print(str(text).replace("=", " to "), file=sys.stderr, flush=True)


class Context:
    """Models, cells and run folder, from signoff or by hand."""

    def __init__(self, corner, folder=None, bench="lane", schematic=False):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        else:
            self.header, entry = spice.header(corner)
            self.netlist = spice.leaf_netlist(schematic=schematic)
            self.folder = pathlib.Path(folder or ROOT / "build" / bench / corner)
            self.corner = corner
            self.vdd = float(entry["vdd"])
            self.temp = float(entry["temp"])
        self.folder.mkdir(parents=True, exist_ok=True)
        # cells whose extracted layout the netlist holds
        self.extracted = re.findall(r"(?m)^\* (\S+), extracted by ", self.netlist)

    def deck(self, title, body, parents=PARENTS):
        """The corner's models, the leaf blocks, the parents that they do not hold, the coils and the body."""
        included = spice.parent_includes(self.netlist, parents)
        channel = f".include {ROOT / 'channel' / 'coils.sp'}"
        return f"* {title}\n{self.header}\n{self.netlist}\n{included}\n{channel}\n{body}\n.end\n"

    def view(self, cell):
        return "extracted" if cell in self.extracted else "schematic"


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def trim_bits(trim):
    """Signed trim: sign bit then five magnitude bits."""
    if not -31 <= trim <= 31:
        raise BenchError(f"trim {trim} outside -31..31")
    return [1 if trim < 0 else 0] + code_bits(abs(trim), 5)


def coarse_bits(coarse):
    """Signed coarse code of the preamplifier: sign bit then four magnitude bits."""
    if isinstance(coarse, bool) or not isinstance(coarse, (int, np.integer)) or not -15 <= coarse <= 15:
        raise BenchError(f"coarse code {coarse!r} outside -15..15")
    return [1 if coarse < 0 else 0] + code_bits(abs(coarse), 4)


def rail(bit, high, low="0"):
    return high if bit else low


def edges(time, signal, level, rising=True):
    """Crossing times of level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
