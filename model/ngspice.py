"""ngspice runs and their logs"""

import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def check(text, name):
    """Fail on an error, a vector that was not made, or an operating point that fell back to a transient."""
    if re.search(r"^\s*Error", text, re.M):
        raise SpiceError(f"ngspice reported an error in {name}")
    if "Warning from checkvalid" in text:
        raise SpiceError(f"{name} asked for a vector that ngspice did not make")
    # ngspice falls back to a transient operating point silently, which leaves the
    # slow nodes wherever its short ramp ended
    if "Transient op started" in text:
        raise SpiceError(f"the operating point of {name} did not converge")


def run(deck):
    """Run one deck in batch mode in its own folder and return its checked log."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"no deck {deck}")
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error}") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    check(text, deck.name)
    return text


def value(text, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise SpiceError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError as error:
        raise SpiceError(f"cannot read {name} = {found[-1]}") from error


def steps(text, *names):
    """Every 'step a = 1 b = 2' line of a log, as tuples in the order of names."""
    pattern = r"^step " + r" ".join(rf"{re.escape(n)} = (\S+)" for n in names) + r"\s*$"
    rows = []
    for match in re.finditer(pattern, text, re.M):
        try:
            rows.append(tuple(float(field) for field in match.groups()))
        except ValueError as error:
            raise SpiceError(f"cannot read step line {match.group(0)!r}") from error
    if not rows:
        raise SpiceError("no step lines in the log")
    return rows
