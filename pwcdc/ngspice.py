# ============================================================================
# ngspice.py           interactive ngspice session over a pipe
# ============================================================================

import os
import subprocess
from pathlib import Path

from .waveform import read_wrdata


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode. The circuit is parsed once, so a
    mismatch sample drawn at parse time is kept across alterparam and reset."""

    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = Path(folder).resolve()
        self.log = open(self.folder / log_name, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(Path(deck).resolve())], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            env=dict(os.environ, TERM="dumb"))
        self.command("set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        """Send lines, wait for them to finish and return what was printed.
        Any ngspice error fails the session."""
        self.count += 1
        marker = f"pwcdc_done_{self.count}"
        for line in lines + (f"echo {marker}",):
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()

        text = "".join(output)
        for bad in ("Error", "error:", "Timestep too small", "singular matrix", "doAnalyses",
                    "No such file", "No circuit loaded"):
            if bad in text:
                raise SimulationError(f"ngspice reported {bad!r} during: {'; '.join(lines)}")
        return text

    def tran(self, params, step, stop, vectors, name, temp=None):
        """Set parameters (and the temperature, which reset restores), rerun
        the transient and return the waveform."""
        lines = [f"alterparam {key}={value}" for key, value in params.items()]
        lines.append("reset")
        if temp is not None:
            lines.append(f"option temp={temp}")
        lines += [f"tran {step} {stop}", f"wrdata {name}.data {' '.join(vectors)}"]
        self.command(*lines)
        return read_wrdata(self.folder / f"{name}.data")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
