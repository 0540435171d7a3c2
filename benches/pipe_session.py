import os
import re
import subprocess

from simulation import SimulationError, check_log

PROMPT = re.compile(r"^ngspice \d+ -> ")


class PipeSession:
    """One ngspice process in pipe mode, which reads and expands its deck once and then takes batches of
    control lines, so that a bench can choose each batch from the waveforms of the last.

    Every batch ends with an echo of MARK, and its output up to that line goes to the session's log and
    through check_log. A process that ends early or prints an error fails the batch.
    """

    MARK = "plevane_batch_done"

    def __init__(self, folder, name, text):
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(text.replace("{name}", name))
        self.log = open(folder / f"{name}.log", "w")
        self.job = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=folder, stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    errors="replace", bufsize=1)
        self.batches = 0

    def run(self, lines):
        """Sends control lines and returns what ngspice printed for them, prompts taken off."""
        if self.job.poll() is not None:
            raise SimulationError(f"ngspice of {self.deck} has ended")
        self.batches += 1
        try:
            self.job.stdin.write("\n".join(list(lines) + [f"echo {self.MARK}", ""]))
            self.job.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice of {self.deck} has ended") from None
        output = []
        while True:
            line = self.job.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice of {self.deck} ended in batch {self.batches}")
            line = PROMPT.sub("", line.rstrip("\n"))
            if line.strip() == self.MARK:
                break
            output.append(line + "\n")
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check_log(text, 0, f"{self.deck}, batch {self.batches}")
        return text

    def cpu_seconds(self):
        """CPU time of the running process so far from /proc, or None where the system has no /proc."""
        try:
            fields = open(f"/proc/{self.job.pid}/stat").read().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return None

    def close(self):
        """Ends the process and checks its exit and what it printed after the last batch."""
        if self.job.poll() is None:
            try:
                self.job.stdin.write("rusage all\nquit\n")
                self.job.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.job.stdout.read()
        self.job.wait()
        self.log.write(rest)
        self.log.close()
        check_log(rest, self.job.returncode, self.deck)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
            return False
        if self.job.poll() is None:
            self.job.kill()
        self.job.wait()
        self.log.close()
        return False
