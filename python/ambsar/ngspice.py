"""An ngspice process in pipe mode, driven one command at a time.

A trim or transition search needs the converter's answer before it chooses the next input, and the mismatch
draw and the circuit's state must survive between steps, so the transient is stopped at each frame's end,
read, changed with alter and resumed.
"""
import re
import subprocess

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUMBER})\s*$")
_ERRORS = ("error", "fatal", "failed", "timestep too small", "singular matrix", "without convergence")


class SimulationError(RuntimeError):
    pass


class Session:
    def __init__(self, deck, log_path, program="ngspice"):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            [program, "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.count = 0
        self.command("set num_threads=1")
        self.command(f"source {deck}")

    def command(self, text, check=True):
        """Runs one command and returns what it printed; a line that reads like an error fails it."""
        self.count += 1
        mark = f"@@ambsar{self.count}@@"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise SimulationError(f"ngspice ended during: {text}")
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        self.log.flush()
        if check:
            # a transient stopped at its breakpoint while the event-driven logic was mid-step reports
            # 'too many iterations'; the breakpoint's own line tells the two apart
            paused = any("condition met" in line for line in lines)
            # one way of stepping to the operating point may fail before another completes it
            stepped = any("stepping completed" in line for line in lines)
            for line in lines:
                if paused and "without convergence" in line:
                    continue
                if stepped and "stepping failed" in line:
                    continue
                lowered = line.lower()
                if any(word in lowered for word in _ERRORS) and "@@" not in line:
                    raise SimulationError(f"{text}: {line.strip()}")
        return output

    def value(self, expression):
        """The last point of a vector expression, as a float."""
        name = "ambsar_probe"
        self.command(f"let {name} = {expression}")
        output = self.command(f"print {name}[length({name})-1]")
        for line in output.splitlines():
            match = _VALUE.match(line)
            if match:
                return float(match.group(2))
        raise SimulationError(f"no value for {expression}: {output.strip()!r}")

    def measure(self, text):
        """One transient measure, 'meas tran' followed by text, as a float; a failed measure fails here."""
        output = self.command(f"meas tran ambsar_measure {text}")
        for line in output.splitlines():
            if line.strip().startswith("ambsar_measure") and "=" in line:
                return float(line.split("=")[1].split()[0])
        raise SimulationError(f"no measure: {text}")

    def run_to(self, time):
        """Runs the transient on to time (seconds) and stops there."""
        self.command("delete all")
        self.command(f"stop when time > {time:.9e}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
