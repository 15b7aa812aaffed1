import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(
    r"(?im)^\s*(error\b|.*fatal error|.*simulation\(s\) aborted|.*timestep too small|"
    r".*could not find|.*unknown subckt|.*unable to find definition)"
)


class SpiceError(RuntimeError):
    pass


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compact models beside a deck."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compiled models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def unique_subcircuits(text):
    """Keep the first definition of each subcircuit of a netlist that repeats them."""
    out, seen, keep = [], set(), True
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            keep = name not in seen
            seen.add(name)
            if keep:
                out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if keep:
                out.append(line)
            keep = True
            continue
        if keep:
            out.append(line)
    return "\n".join(out) + "\n"


def start(deck, folder, name):
    """Start a deck in batch mode in the background."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    handle = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, folder / f"{name}.log", name


def finish(started):
    """Wait for a deck started by start(); fail on a non-zero exit or an error line in the log."""
    process, handle, log, name = started
    status = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    bad = FAILURE.search(text)
    if status != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit status {status}"
        raise SpiceError(f"{name}: ngspice failed ({where}); see {log}")
    return text


def run(deck, folder, name):
    """Run a deck in batch mode; fail on a non-zero exit or an error line in the log."""
    return finish(start(deck, folder, name))


def read_columns(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def figures(text):
    """Figures printed as 'name = number' by a deck."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value}") from None
    return found
