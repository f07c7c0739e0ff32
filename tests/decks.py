"""Bench deck copies in plain ngspice."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

# Plain ngspice runs at once, each on one thread
CORES = 4

# Lines of an ngspice log that void a run: any that speaks of an error, but a figure whose name holds the word
FAILURE = re.compile(r"(?im)^(?!\s*\w+\s*=\s*[-+\d.eE]+\s*$).*error|simulation\(s\) aborted|timestep too small")


def printed(log, name):
    """The value that ngspice printed once as 'name = value' in a log, as a float."""
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise ValueError(f"{name} is printed {len(lines)} times in the log; expected once")
    text = lines[0].split("=", 1)[1].strip()
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} is '{text}', not a number") from None


def replace_line(lines, pattern, new):
    """The lines with the one line that matches pattern rewritten by re.sub."""
    found = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of the deck match '{pattern}'; expected one")
    lines = list(lines)
    lines[found[0]] = re.sub(pattern, new, lines[found[0]])
    return lines


def run_decks(decks, folder, sample, spice, failing=()):
    """Logs of plain ngspice runs of {name: deck text}, each in its own folder beside the sample's cells.

    A run that exits non-zero, prints an error line or stops its transient fails, unless its name is in failing.
    """

    def one(item):
        name, text = item
        place = folder / name
        place.mkdir(parents=True)
        shutil.copy(spice / ".spiceinit", place / ".spiceinit")
        shutil.copy(sample / "cells.spice", place / "cells.spice")
        (place / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (place / "run.log").write_text(log)
        print(f"ran {name}: exit {result.returncode}", flush=True)
        if name not in failing and (result.returncode != 0 or FAILURE.search(log)):
            raise RuntimeError(f"ngspice failed on {name}, see {place / 'run.log'}")
        return name, log

    print(f"running {len(decks)} decks in plain ngspice, {CORES} at a time", flush=True)
    with ThreadPoolExecutor(CORES) as pool:
        return dict(pool.map(one, decks.items()))
