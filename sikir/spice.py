"""Corner headers, deck assembly and ngspice runs for hand benches."""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sikir.limits.toml"
CONFIG = ROOT / "signoff" / "sikir.toml"
SPICE = ROOT / "spice"

# blocks above the leaf cells, which decks include when the leaf netlist does not hold them
PARENTS = ("ser_tree", "rx_slicer")

MOS_CORNER = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
DIODE_CORNER = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SpiceError(f"no ihp-sg13g2 models under {root}")
    return pathlib.Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


def header(corner_name):
    """The model lines that signoff writes for a corner, for hand runs."""
    table = corners()
    if corner_name not in table:
        raise SpiceError(f"unknown corner {corner_name!r}, expected one of {sorted(table)}")
    corner = table[corner_name]
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib {MOS_CORNER[process]}",
        f".lib {models}/cornerMOShv.lib {MOS_CORNER[process]}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib {DIODE_CORNER[process]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n", corner


def config(path=None):
    with open(path or CONFIG, "rb") as handle:
        return tomllib.load(handle)


def leaf_cells(path=None):
    """Cells of the lane's configuration: [library] cells, then any [[cell]] entry not among them."""
    found = config(path)
    names = list(found.get("library", {}).get("cells", []))
    names += [entry["name"] for entry in found.get("cell", []) if entry.get("name") not in names]
    return names


def cell_settings(name, path=None):
    """A cell's keys, its [[cell]] entry over [library], with {cell} and the [vars] entries filled in."""
    found = config(path)
    settings = {key: value for key, value in found.get("library", {}).items() if key != "cells"}
    for entry in found.get("cell", []):
        if entry.get("name") == name:
            settings.update(entry)
    names = sorted(found.get("vars", {}), key=len, reverse=True)

    def fill(value):
        if isinstance(value, list):
            return [fill(part) for part in value]
        if not isinstance(value, str):
            return value
        for key in names:
            value = value.replace(f"${key}", str(found["vars"][key]))
        return value.replace("{cell}", name)

    return {key: fill(value) for key, value in settings.items() if value not in ("", [], [""])}


def schematic_files(name, path=None, root=ROOT):
    """A cell's schematic files: its own block first, then the blocks under it."""
    files = cell_settings(name, path).get("schematic", f"spice/{name}.sp")
    return [root / file for file in ([files] if isinstance(files, str) else files)]


def drawn(name, path=None):
    """Whether the lane simulates the cell from its layout, as signoff does for these keys."""
    settings = cell_settings(name, path)
    if settings.get("netlist"):
        raise SpiceError(f"{name} names a given netlist, which hand runs do not read")
    return any(settings.get(key) for key in ("layout", "extracted", "parasitics"))


def extracted_netlist(name, path=None, root=ROOT):
    """The extracted netlist of a drawn cell, newer than its layout and schematic.

    The project's own extraction (extracted =) is made from Magic's by `make extract`, and
    must be newer than Magic's too.
    """
    settings = cell_settings(name, path)
    magic = root / "build" / "extracted" / f"{name}.spice"
    netlist = root / settings.get("extracted", magic.relative_to(root))
    configuration = pathlib.Path(path or CONFIG)
    if configuration.is_relative_to(root):
        configuration = configuration.relative_to(root)
    command = "make extract" if netlist != magic else f"signoff extract {configuration} {name}"
    if not netlist.is_file():
        raise SpiceError(f"{name} is drawn, and its extracted netlist {netlist} is missing: "
                         f"run `{command}` (or a bench with --schematic)")
    sources = schematic_files(name, path, root)
    if settings.get("layout"):
        layout = root / settings["layout"]
        if not layout.is_file():
            raise SpiceError(f"{name} is drawn, and its layout {layout} is missing")
        sources.append(layout)
    if netlist != magic:
        sources.append(magic)
    newer = [str(source) for source in sources if source.is_file() and source.stat().st_mtime > netlist.stat().st_mtime]
    if newer:
        raise SpiceError(f"the extracted netlist {netlist} is older than {', '.join(newer)}: run `{command}`")
    return netlist


def leaf_netlist(cells=None, schematic=False, path=None, root=ROOT):
    """Leaf blocks as signoff would hand them to a bench: extracted where drawn, else the schematic.

    Cells given by name that the configuration does not list are taken from spice/, as block
    benches use them.
    """
    listed = leaf_cells(path)
    files = []
    for cell in (listed if cells is None else cells):
        if cell not in listed:
            files.append(SPICE / f"{cell}.sp")
        elif drawn(cell, path) and not schematic:
            files.append(extracted_netlist(cell, path, root))
        else:
            files += schematic_files(cell, path, root)
    text = []
    for file in dict.fromkeys(files):
        if not file.is_file():
            raise SpiceError(f"missing block netlist {file}")
        text.append(file.read_text())
    return "\n".join(text)


def defines(netlist, name):
    """Whether a netlist text holds .subckt name."""
    return re.search(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(name)}(?:[ \t]|$)", netlist) is not None


def parent_includes(netlist, parents=PARENTS):
    """.include lines of the parents that the netlist does not hold already."""
    return "\n".join(f".include {SPICE / name}.sp" for name in parents if not defines(netlist, name))


def spiceinit(folder):
    """OSDI models and one thread, beside the deck."""
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "set num_threads=1",
        "set ngbehavior=hsa",
        f"osdi '{osdi}/psp103.osdi'",
        f"osdi '{osdi}/psp103_nqs.osdi'",
        f"osdi '{osdi}/r3_cmc.osdi'",
        f"osdi '{osdi}/mosvar.osdi'",
    ]
    # runs side by side in one folder: rewrite only a missing or different file
    path = pathlib.Path(folder) / ".spiceinit"
    text = "\n".join(lines) + "\n"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                                env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out after {timeout} s on {deck}") from error
    text = log.read_text() if log.exists() else ""
    failed = result.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text \
        or text.startswith("Error")
    if failed:
        tail = "\n".join(text.splitlines()[-30:])
        raise SpiceError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}\n{result.stderr[-2000:]}")
    return text


def instantiated(deck_text):
    """Subcircuit names that a deck instantiates outside its own .subckt definitions."""
    names, inside = set(), 0
    for line in deck_text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside += 1
        elif first == ".ends":
            inside = max(inside - 1, 0)
        elif first.startswith("x") and not inside:
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                names.add(nodes[-1].lower())
    return names


def hand_deck(bench_path, corner_name, cells=None, schematic=False):
    """A bench deck with the corner's models and the leaf blocks, as signoff builds it.

    A parent block that the deck instantiates is included when the leaf blocks do not hold it.
    """
    head, _ = header(corner_name)
    bench = pathlib.Path(bench_path).read_text()
    title, _, body = bench.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    netlist = leaf_netlist(cells, schematic)
    parents = [name for name in PARENTS if name in instantiated(body) and not defines(body, name)
               and f"{SPICE / name}.sp" not in body]
    return f"{title}\n{head}\n{netlist}\n{parent_includes(netlist, parents)}\n{body}"


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m sikir.spice",
                                     description="Run a bench deck at one corner by hand.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cells", nargs="*", default=None)
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted netlists")
    args = parser.parse_args(argv)
    if not pathlib.Path(args.deck).is_file():
        parser.error(f"no deck at {args.deck}")
    folder = args.folder or ROOT / "build" / "hand" / f"{pathlib.Path(args.deck).stem}.{args.corner}"
    try:
        log = run(hand_deck(args.deck, args.corner, args.cells, args.schematic), folder)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
