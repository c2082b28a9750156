# ----------------------------------------------------------------------------
# spice.py: ngspice runs and their output
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise SpiceError(f"no sky130A kit under {root}")
    return kit


def run(deck, folder, root=None):
    """Run one deck in batch mode, one thread, and return its log. With a
    root, relative .include paths of the deck resolve from there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
    if root is not None:
        init += f"setcs sourcepath = ( $sourcepath '{Path(root).resolve()}' )\n"
    (folder / ".spiceinit").write_text(init)
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    for line in log.splitlines():
        if line.startswith("Error") or "fatal" in line.lower():
            raise SpiceError(f"{folder}: {line.strip()}")
    return log


def figures(log):
    """Every 'name = number' line of a log; a garbled value is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            found[name] = float(text)
        except ValueError:
            raise SpiceError(f"unreadable value for {name}: {text!r}") from None
    return found


def table(path, columns):
    """Read a wrdata file, keeping every other column (ngspice repeats the scale)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing ngspice output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"garbled ngspice output {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SpiceError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns")
    values = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        values[name] = data[:, 2 * index + 1]
    if not all(np.all(np.isfinite(v)) for v in values.values()):
        raise SpiceError(f"{path} holds a value that is not finite")
    return values
