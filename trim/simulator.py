# ==============================================================================
# simulator.py    One ngspice process driven point by point
# ==============================================================================

import os
import re
import subprocess

from .procedure import Reading

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE       = re.compile(rf"^(\w+)[ \t]*=[ \t]*({NUMBER})[ \t]*$", re.M)
ITERATIONS  = re.compile(r"Total iterations = (\d+)")


# The deck's thermometer: 1 mA into 1 kOhm with tc1 = 0.01 from 27 C
THERMOMETER_TOLERANCE = 0.01


class SimulatorError(Exception):
    pass


def thermometer(volts):
    return 27 + (volts - 1) / 0.01


def read_values(text, names, where):
    """The printed 'name = number' values, every one of names present."""
    found = dict((name, float(value)) for name, value in VALUE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulatorError(f"{where}: {', '.join(missing)} not printed")
    return found


class Simulator:
    """ngspice in pipe mode, paused after every point of a dc sweep of vcount.

    Sources are altered between points, so each point starts from the solution
    of the one before. Nothing is reset or parsed again, because a reset draws
    the mismatch of the sample anew.
    """

    def __init__(self, folder, deck):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.points_log = open(os.path.join(folder, "points.txt"), "w")
        self.points_log.write("# analysis point iterations label\n")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.analyses = 0
        self.point = 0
        self.inner = 0
        self.passes = 1
        self.iterations = 0
        self.cpu_s = None
        self.command(["set numdgt=15", "save inp inn outp outn count thermo",
                      "stop when v(count) > -1"])

    # --------------------------------------------------------------------------
    # Pipe
    # --------------------------------------------------------------------------

    def command(self, lines):
        """Send lines, return what ngspice printed up to the echoed mark."""
        self.marks += 1
        mark = f"@@mark {self.marks}"
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulatorError(f"ngspice ended before '{lines[0]}' ({self.folder}/run.log)")

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulatorError(f"ngspice ended during '{lines[-1]}' ({self.folder}/run.log)")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        return text

    # --------------------------------------------------------------------------
    # Points
    # --------------------------------------------------------------------------

    def start(self, temperature, length, alters, label, then=None):
        """A new sweep of length points at this temperature, its first point solved.

        With then, a second pass of the same length follows at that temperature,
        reached from the last point of the first.
        """
        sweep = f"dc vcount 0 {length - 1} 1"
        if then is not None and then != temperature:
            sweep += f" temp {temperature:.6g} {then:.6g} {then - temperature:.6g}"
            self.passes = 2
        else:
            self.passes = 1
        self.command([f"option temp={temperature:.6g}", *alters, sweep])
        self.analyses += 1
        self.point = 0
        self.inner = length
        self.note(label)

    def step(self, alters, label, temperature):
        """Alter, solve the next point and read it, checking its temperature."""
        if self.point + 1 >= self.inner * self.passes:
            raise SimulatorError(f"analysis {self.analyses} has no point left for {label}")
        self.command([*alters, "resume"])
        self.point += 1

        # Index and count are read back, because a sweep that ngspice gave up on
        # stops growing and would hand out its last point again
        text = self.command([
            "let trim_n = length(v(count)) - 1",
            "let trim_count = v(count)[trim_n]",
            "let trim_thermo = v(thermo)[trim_n]",
            "let trim_vid = v(inp)[trim_n] - v(inn)[trim_n]",
            "let trim_vod = v(outp)[trim_n] - v(outn)[trim_n]",
            "print trim_n trim_count trim_thermo trim_vid trim_vod",
        ])
        found = read_values(text, ("trim_n", "trim_count", "trim_thermo", "trim_vid", "trim_vod"),
                            f"analysis {self.analyses}, point {self.point} "
                            f"({self.folder}/run.log)")
        if abs(found["trim_n"] - self.point) > 1e-6 \
                or abs(found["trim_count"] - self.point % self.inner) > 1e-6:
            raise SimulatorError(f"analysis {self.analyses} stopped at point {found['trim_n']:g} "
                               f"before {label} ({self.folder}/run.log)")
        simulated = thermometer(found["trim_thermo"])
        if abs(simulated - temperature) > THERMOMETER_TOLERANCE:
            raise SimulatorError(f"{label} simulated at {simulated:.3f} C, not {temperature:g} C "
                               f"({self.folder}/run.log)")
        self.note(label)
        return Reading(found["trim_vid"], found["trim_vod"])

    def note(self, label):
        text = self.command(["rusage totiter"])
        counts = ITERATIONS.findall(text)
        if not counts:
            raise SimulatorError(f"iteration count not printed ({self.folder}/run.log)")
        total = int(counts[-1])
        self.points_log.write(f"{self.analyses} {self.point} {total - self.iterations} {label}\n")
        self.iterations = total

    def kill(self):
        self.process.kill()
        self.process.wait()
        self.log.close()
        self.points_log.close()

    def close(self):
        """Quit ngspice; its CPU time in seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.points_log.close()
        self.cpu_s = usage.ru_utime + usage.ru_stime
        if self.process.returncode != 0:
            raise SimulatorError(f"ngspice exited with {self.process.returncode} "
                               f"({self.folder}/run.log)")
        return self.cpu_s
