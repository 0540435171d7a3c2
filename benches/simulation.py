import os
import queue
import resource
import subprocess
import threading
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


class Session:
    """One ngspice process in pipe mode, which reads and expands its deck once and then takes control
    lines batch by batch, so that a bench can choose its next run from the last one's waveform.

    Every batch ends with an echo of a mark, and its output up to the mark goes to NAME.log and is checked
    as a batch log is. A thread drains ngspice's output all the time, so that a session left waiting while
    another runs never blocks on a full pipe.
    """

    MARK = "plevane_batch_done"

    def __init__(self, folder, name, text):
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(text.replace("{name}", name))
        self.log = open(folder / f"{name}.log", "w")
        self.job = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._drain, daemon=True)
        self.reader.start()
        self.batches = 0

    def _drain(self):
        for line in self.job.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, lines):
        """Sends control lines and returns ngspice's output to them."""
        self.send(lines)
        return self.receive()

    def send(self, lines):
        """Sends control lines without waiting for them."""
        self.batches += 1
        try:
            self.job.stdin.write("\n".join([*lines, f"echo {self.MARK}_{self.batches}", ""]))
            self.job.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice left the session {self.deck} early") from None

    def receive(self):
        """Waits for the last batch sent and returns ngspice's output to it."""
        mark = f"{self.MARK}_{self.batches}"
        output = []
        while True:
            line = self.lines.get()
            if line is None:
                self.log.flush()
                raise SimulationError(f"ngspice left the session {self.deck} early")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        self.log.flush()
        check_log("".join(output), 0, self.deck)
        return output

    def close(self):
        """Ends the session and checks ngspice's exit."""
        output = self.run(["rusage all"])
        try:
            self.job.stdin.write("quit\n")
            self.job.stdin.close()
        except BrokenPipeError:
            pass
        returncode = self.job.wait()
        self.reader.join()
        rest = []
        while (line := self.lines.get()) is not None:
            rest.append(line)
        self.log.write("".join(rest))
        self.log.close()
        check_log("".join(rest), returncode, self.deck)
        return output

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, from /proc, or nan where that cannot be read."""
        try:
            fields = Path(f"/proc/{self.job.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return float("nan")

    def kill(self):
        """Stops ngspice after a failure elsewhere."""
        if self.job.poll() is None:
            self.job.kill()
            self.job.wait()
        if not self.log.closed:
            self.log.close()


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# FIGURES

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
