import os
import re
import subprocess
import threading
import time
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|could not find|"
                   r"too (few|many) parameters|is not a valid", re.I | re.M)
TIMES = "ngspice_times.txt"
_written = threading.Lock()


class SimulationError(Exception):
    pass


def own_usage(process, minutes, name):
    """Waits for process and returns (exit status, CPU seconds of that process alone). A process
    still running after minutes is killed and raises."""
    expired = threading.Event()
    guard = threading.Lock()
    reaped = False

    def expire():
        with guard:
            if not reaped:
                expired.set()
                process.kill()

    timer = threading.Timer(minutes * 60, expire)
    timer.start()
    try:
        # wait without reaping first, so that the timer can never signal a reused process id
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with guard:
            reaped = True
            _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes:g} minutes")
    return process.returncode, usage.ru_utime + usage.ru_stime


def record(folder, name, cpu, wall):
    with _written, open(Path(folder) / TIMES, "a") as handle:
        handle.write(f"{name} {cpu:.3f} {wall:.3f}\n")


def recorded(folder):
    """Runs written to the folder's times file, as {name: (CPU seconds, wall seconds)}."""
    path = Path(folder) / TIMES
    out = {}
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise SimulationError(f"{path} was not written") from None
    for line in lines:
        words = line.split()
        try:
            name, cpu, wall = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise SimulationError(f"{path}: unreadable line {line!r}") from None
        if len(words) != 3:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        out[name] = (cpu, wall)
    return out


def run(deck_text, folder, name, minutes=30):
    """Runs one ngspice deck in batch mode in folder; returns (log text, CPU seconds of that run
    alone), and appends the run's CPU and wall seconds to the folder's times file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except OSError as error:
            raise SimulationError(f"{name}: ngspice did not start: {error}") from None
        code, cpu = own_usage(process, minutes, name)
    wall = time.monotonic() - start
    record(folder, name, cpu, wall)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}; see {log}")
    bad = [match.group(0).strip() for match in ERROR.finditer(text)]
    if bad:
        raise SimulationError(f"{name}: ngspice reported '{bad[0]}'; see {log}")
    return text, cpu


def measures(text, names):
    """Values of .meas results in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not match or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", text):
            raise SimulationError(f"the measure {name} found nothing")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"the measure {name} printed {match.group(1)!r}") from None
    return found
