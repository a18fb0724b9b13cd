import os
import re
import resource
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|could not find|"
                   r"too (few|many) parameters|is not a valid", re.I | re.M)


class SimulationError(Exception):
    pass


def run(deck_text, folder, name, minutes=30):
    """Runs one ngspice deck in batch mode in folder; returns (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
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
