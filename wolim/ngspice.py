"""Batch ngspice runs for the command benches."""

import os
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Lines in an ngspice log that void a run even when it exits 0
FATAL_MARKERS = (
    "error",
    "timestep too small",
    "run simulation(s) aborted",
    "simulation interrupted",
    "no such vector",
    "could not find a valid modelname",
    "unknown subckt",
)

# Lines that contain a marker word but report nothing wrong
BENIGN_MARKERS = (
    "errors found: 0",
)


class SimulationError(RuntimeError):
    pass


def spiceinit_text():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.exists():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    models = pdk / "libs.tech" / "ngspice" / "models"
    lines.append(f"setcs sourcepath = ( $sourcepath {models} {ROOT} )")
    return "\n".join(lines) + "\n"


def check_log(text, name):
    for line in text.splitlines():
        low = line.lower()
        if any(b in low for b in BENIGN_MARKERS):
            continue
        if any(m in low for m in FATAL_MARKERS):
            raise SimulationError(f"{name}: {line.strip()}")


def run(deck, folder, name):
    """Write DECK as FOLDER/NAME.cir, run ngspice in batch there and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    cir = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    cir.write_text(deck)
    env = dict(os.environ)
    env.setdefault("PDK", "ihp-sg13g2")
    proc = subprocess.run(
        ["ngspice", "-b", cir.name, "-o", log.name],
        cwd=folder, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    text = log.read_text() if log.exists() else ""
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}\n{proc.stdout[-2000:]}")
    if not text:
        raise SimulationError(f"{name}: ngspice wrote no log")
    check_log(text + proc.stdout, name)
    return text


def read_wrdata(path, names):
    """Read a wrdata file holding one (x, y) column pair per vector, in the order of NAMES."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    # ngspice repeats a time point at some breakpoints; keep the later sample
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: the first column runs backwards")
    data = data[np.append(step > 0, True)]
    out = {"x": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def include(text):
    """A header or netlist that signoff hands over, as a path or as deck text."""
    if "\n" not in text.strip() and not text.lstrip().startswith("."):
        return f".include {text.strip()}"
    return text


def netlist_text(value):
    """The text of a netlist that signoff hands over as a path or as deck text."""
    if "\n" not in value.strip() and not value.lstrip().startswith("."):
        return pathlib.Path(value.strip()).read_text()
    return value


def extracted_cells(netlist_text):
    """Cells that the netlist carries as extracted from their layout, by the comment lines before each."""
    cells = []
    comments = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            comments.append(line.lower())
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and any("extracted" in c for c in comments):
            cells.append(words[1])
        comments = []
    return cells


def view(netlist_text):
    """The view a run simulates: the schematic, with any extracted cells named."""
    cells = extracted_cells(netlist_text)
    return "schematic" + (f", extracted {' '.join(cells)}" if cells else "")


def bench_env():
    """The corner's header, cell netlist and run folder that signoff hands a command bench."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }
