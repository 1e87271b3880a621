# ------------------------------------------------------------------------------
# spice.py  Corner headers and batch ngspice runs
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# process, vdd, temperature, resistors, capacitors
CORNERS = {
    "tt":   ("tt", 1.80,  27, "typical", "typical"),
    "slow": ("ss", 1.71, 125, "high",    "high"),
    "fast": ("ff", 1.89, -40, "low",     "low"),
    "slow_cold": ("ss", 1.71, -40, "high", "high"),
    "fast_hot":  ("ff", 1.71, 125, "low",  "low"),
    # Passives against transistors, run outside sign-off
    "slow_passives_low":  ("ss", 1.71, 125, "low",  "low"),
    "fast_passives_high": ("ff", 1.89, -40, "high", "high"),
}

# hsa keeps the kit's nf and w meaning; one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def header_text(corner, temp=None, vdd=None):
    """Model includes, temperature and vdd for a named corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, corner_vdd, corner_temp, res, cap = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    vdd = corner_vdd if vdd is None else vdd
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{PARAMETER_NAMES[res]}.spice",
        f".include {KIT}/continuous/parameters_cap_{PARAMETER_NAMES[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def signoff_run():
    """True inside a signoff command bench."""
    return bool(os.environ.get("SIGNOFF_HEADER"))


def corner_header(rundir, corner=None, temp=None, vdd=None):
    """Header path: signoff's own in a signoff run, else one written for the corner."""
    if signoff_run() and temp is None and vdd is None:
        return Path(os.environ["SIGNOFF_HEADER"])
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    path = Path(rundir).resolve() / f"header_{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header_text(corner, temp, vdd))
    return path


def corner_vdd(corner=None):
    if signoff_run():
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner or "tt"][1]


def cells_netlist(rundir, names=None):
    """Cell subcircuits: signoff's netlist in a signoff run, else cells/*.sp."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    if names is None:
        names = sorted(p.stem for p in (ROOT / "cells").glob("kc_*.sp") if p.stem != "kc_loop")
    path = Path(rundir).resolve() / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* cells\n" + "".join((ROOT / "cells" / f"{n}.sp").read_text() + "\n" for n in names))
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, rundir, name="run"):
    """Run a deck in batch mode in rundir and return its log; raise on any error."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck_path = rundir / f"{name}.sp"
    deck_path.write_text(deck)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    log_path = rundir / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=rundir,
                                stdout=log, stderr=subprocess.STDOUT, env=env)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {deck_path} (exit {result.returncode}): "
                              + "; ".join(bad[:3]))
    return text


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: the scale and one column per name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def measures(log):
    """Values of .meas lines in a log; a failed measure raises."""
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and not line.startswith(" "):
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError:
                continue
        if "failed" in line.lower() and "meas" in line.lower():
            raise SimulationError(f"measure failed: {line.strip()}")
    return values
