# ------------------------------------------------------------------------------
# sim/session.py  interactive ngspice session over a pipe
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

MAX_REPLY_LINES = 200000

# Lines that void a run. ngspice keeps going after most of these, so the
# session stops at the first one instead of trusting later figures.
FAILURE = re.compile(
    r"\berror\b|aborted|timestep too small|singular matrix|no circuit loaded|"
    r"unknown subckt|could not find|cannot|fatal|no such vector|not converge",
    re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, fed command batches one at a time."""

    def __init__(self, deck, folder, log):
        command = ["ngspice", "-p", str(deck)]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        self.log = log
        self.batches = 0
        self.process = subprocess.Popen(
            command, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run([])

    def run(self, commands):
        """Send commands, wait for them to finish and return what ngspice printed."""
        self.batches += 1
        marker = f"@@batch{self.batches}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice ended early") from None

        reply = []
        for _ in range(MAX_REPLY_LINES):
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended early, see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            reply.append(line.rstrip("\n"))
        else:
            raise SimulationError(f"ngspice printed more than {MAX_REPLY_LINES} lines")

        failures = [line for line in reply if FAILURE.search(line)]
        if failures:
            raise SimulationError(f"ngspice: {failures[0].strip()}")
        return reply

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.flush()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def analysis_temperatures(reply):
    return [float(match.group(1)) for line in reply for match in [TEMPERATURE.search(line)] if match]


def confirm_temperature(reply, temp, what, analyses=1):
    """Fail unless reply holds exactly `analyses` analyses, each at temp.

    A reset restores the deck's own temperature, so every run checks it.
    """
    temperatures = analysis_temperatures(reply)
    if len(temperatures) != analyses or any(abs(value - temp) > 1e-6 for value in temperatures):
        raise SimulationError(f"{what}: ran at {temperatures} C, not {analyses} analyses at {temp} C")
