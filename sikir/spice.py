"""Corner headers, deck assembly and ngspice runs for hand benches."""

import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sikir.limits.toml"
CONFIG = ROOT / "signoff" / "sikir.toml"
SPICE = ROOT / "spice"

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


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return list(config["library"]["cells"])


def leaf_netlist(cells=None):
    """Leaf blocks as signoff would hand them to a bench."""
    text = []
    for cell in (leaf_cells() if cells is None else cells):
        path = SPICE / f"{cell}.sp"
        if not path.is_file():
            raise SpiceError(f"missing block netlist {path}")
        text.append(path.read_text())
    return "\n".join(text)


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


def hand_deck(bench_path, corner_name, cells=None):
    """A bench deck with the corner's models and the leaf blocks, as signoff builds it."""
    head, _ = header(corner_name)
    bench = pathlib.Path(bench_path).read_text()
    title, _, body = bench.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{head}\n{leaf_netlist(cells)}\n{body}"


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m sikir.spice",
                                     description="Run a bench deck at one corner by hand.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--cells", nargs="*", default=None)
    args = parser.parse_args(argv)
    if not pathlib.Path(args.deck).is_file():
        parser.error(f"no deck at {args.deck}")
    folder = args.folder or ROOT / "build" / "hand" / f"{pathlib.Path(args.deck).stem}.{args.corner}"
    try:
        log = run(hand_deck(args.deck, args.corner, args.cells), folder)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
