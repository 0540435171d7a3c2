import os
import resource
import subprocess
from pathlib import Path

import measure


class SimulationError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    try:
        return dict(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=int(os.environ.get("SIGNOFF_SEED", "0") or 0),
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"environment variable {missing} is not set; run through signoff") from None


# NGSPICE

ERROR_MARKS = ("error", "fatal")


def check_log(log_text, returncode, deck):
    # The kit's poly resistors raise "out of range for ^" in their body terms on some Newton iterations of
    # the operating point, which gmin stepping then completes; a failed run shows other lines as well.
    failed = [line for line in log_text.splitlines()
              if (line.lower().startswith(ERROR_MARKS) and "out of range for ^" not in line)
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {failed[:3] or returncode}")


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("{name}", name))
    log = open(folder / f"{name}.log", "w")
    job = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, log, job


def finish(folder, started, raw=True):
    name, log, job = started
    job.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    check_log(text, job.returncode, folder / f"{name}.sp")
    if not raw:
        return None
    path = folder / f"{name}.raw"
    if not path.exists():
        raise SimulationError(f"ngspice wrote no waveform for {folder / name}.sp")
    return measure.read_raw(path)


def run_all(folder, decks, parallel=2):
    """Runs {name: text} decks, parallel at a time, and returns their waveforms by name."""
    names = list(decks)
    waves = {}
    for first in range(0, len(names), parallel):
        batch = [start(folder, name, decks[name]) for name in names[first:first + parallel]]
        for started in batch:
            waves[started[0]] = finish(folder, started)
    return waves


def run_sessions(folder, sessions, parallel=2):
    """Runs {session: (text, [run names])}, parallel sessions at a time, and returns every run's
    waveform by its name."""
    names = list(sessions)
    for name in names:
        for run in sessions[name][1]:
            (folder / f"{run}.raw").unlink(missing_ok=True)
    waves = {}
    for first in range(0, len(names), parallel):
        batch = [start(folder, name, sessions[name][0]) for name in names[first:first + parallel]]
        for started in batch:
            finish(folder, started, raw=False)
            for run in sessions[started[0]][1]:
                path = folder / f"{run}.raw"
                if not path.exists():
                    raise SimulationError(f"ngspice wrote no waveform for run {run} of {folder / started[0]}.sp")
                waves[run] = measure.read_raw(path)
    return waves


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# FIGURES

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
