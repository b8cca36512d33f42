"""ngspice runs."""

import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def run(deck, folder, expect=()):
    """Run one deck in batch mode on one thread and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors" not in line.lower():
            raise SpiceError(f"ngspice reported an error in {folder}: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{folder}: ngspice printed no value for {', '.join(missing)}")
    return figures


def corner_header(kit_path, process, res, cap, temp, vdd):
    """Model includes of one corner, in the order of the kit's own library sections."""
    continuous = f"{kit_path}/libs.tech/combined/continuous"
    names = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {continuous}/{name}.spice" for name in names]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)
