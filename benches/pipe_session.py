import os
import queue
import re
import subprocess
import threading
from pathlib import Path

import measure
from simulation import SimulationError, check_log

PROMPT = re.compile(r"^ngspice \d+ -> ")

# ngspice reports a command it does not know on one line and goes on with the next.
UNKNOWN_COMMAND = "no such command available"

ANALYSIS_TOTALS = dict(analysis="Total analysis time", transient="Transient analysis time",
                       points="Transient timepoints", iterations="Total iterations")


class PipeSession:
    """One ngspice process in pipe mode, which reads and expands its deck once and then takes batches of
    control lines, so that a bench can choose each batch from the waveforms of the last.

    Every batch ends with an echo of MARK and its number, and its output up to that line goes to the
    session's log and through check_log. A process that ends early, prints an error or meets an unknown
    command fails the batch. A thread drains ngspice's output all the time, so that a session left
    waiting while another one runs never blocks on a full pipe, and send and receive let two sessions
    run side by side.
    """

    MARK = "plevane_batch_done"

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(text.replace("{name}", name))
        self.log = open(self.folder / f"{name}.log", "w")
        self.job = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    errors="replace", bufsize=1)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._drain, daemon=True)
        self.reader.start()
        self.batches = 0
        self.received = 0

    def _drain(self):
        for line in self.job.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, lines):
        """Sends control lines and returns what ngspice printed for them, prompts taken off."""
        self.send(lines)
        return self.receive()

    def send(self, lines):
        """Sends control lines without waiting for them."""
        if self.job.poll() is not None:
            raise SimulationError(f"ngspice of {self.deck} has ended")
        if self.received != self.batches:
            raise SimulationError(f"batch {self.batches} of {self.deck} was sent and not received")
        self.batches += 1
        try:
            self.job.stdin.write("\n".join([*lines, f"echo {self.MARK}_{self.batches}", ""]))
            self.job.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice of {self.deck} has ended") from None

    def receive(self):
        """Waits for the batch last sent and returns what ngspice printed for it, prompts taken off."""
        mark = f"{self.MARK}_{self.batches}"
        self.received = self.batches
        output = []
        while True:
            line = self.lines.get()
            if line is None:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice of {self.deck} ended in batch {self.batches}")
            line = PROMPT.sub("", line.rstrip("\n"))
            if line.strip() == mark:
                break
            output.append(line + "\n")
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check_log(text, 0, f"{self.deck}, batch {self.batches}")
        unknown = [line.strip() for line in output if UNKNOWN_COMMAND in line]
        if unknown:
            raise SimulationError(f"ngspice failed on {self.deck}, batch {self.batches}: {unknown[:3]}")
        return text

    def analysis(self):
        """Totals of the session's analyses so far from ngspice's rusage: seconds of analysis (operating
        points and transients) and of transients, transient points and Newton iterations."""
        text = self.run(["rusage time trantime tranpoints totiter"])
        found = {}
        for key, label in ANALYSIS_TOTALS.items():
            match = re.search(rf"^{re.escape(label)}[^=]*= *(\S+)", text, re.MULTILINE)
            if match is None:
                raise SimulationError(f"ngspice's rusage of {self.deck} lacks {label!r}")
            found[key] = float(match.group(1))
        return found

    def read(self, run):
        """Waveform that a batch wrote to RUN.raw in the session's folder."""
        path = self.folder / f"{run}.raw"
        if not path.exists():
            raise SimulationError(f"ngspice wrote no waveform for run {run} of {self.deck}")
        return measure.read_raw(path)

    def cpu_seconds(self):
        """CPU time of the running process so far from /proc, or None where the system has no /proc."""
        try:
            fields = open(f"/proc/{self.job.pid}/stat").read().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return None

    def close(self):
        """Ends the process, checks its exit and what it printed after the last batch, and returns that
        text, which holds ngspice's rusage."""
        if self.job.poll() is None:
            try:
                self.job.stdin.write("rusage all\nset noaskquit\nquit\n")
                self.job.stdin.close()
            except BrokenPipeError:
                pass
        returncode = self.job.wait()
        self.reader.join()
        rest = []
        while (line := self.lines.get()) is not None:
            rest.append(PROMPT.sub("", line))
        text = "".join(rest)
        self.log.write(text)
        self.log.close()
        check_log(text, returncode, self.deck)
        return text

    def kill(self):
        """Stops ngspice after a failure elsewhere."""
        if self.job.poll() is None:
            self.job.kill()
        self.job.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False
