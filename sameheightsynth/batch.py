"""One ngspice batch run, and the values that its deck echoes behind a mark."""

from __future__ import annotations

import math
import os
import shutil
import subprocess
from pathlib import Path


def run(text, folder, deck, error) -> str:
    """Write the deck into folder, run ngspice on it with one thread and return what it printed.
    Raises error when ngspice is missing or exits non-zero."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    return done.stdout


def marked_values(text, mark, names, trouble, error) -> dict:
    """Every name echoed as 'mark name value', exactly once and as a finite number. Any line that
    the trouble pattern matches, an unknown or repeated name and a missing one raise error."""
    errors = [line.strip() for line in text.splitlines() if trouble.search(line)]
    if errors:
        raise error("ngspice reported: " + "; ".join(errors[:4]))
    expected = set(names)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != mark:
            continue
        if len(words) != 3:
            raise error(f"ngspice line '{line.strip()}' holds no value")
        name, value = words[1], words[2]
        if name not in expected:
            raise error(f"ngspice printed an unknown value '{name}'")
        if name in found:
            raise error(f"ngspice printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise error(f"ngspice value {name} = '{value}' is not a number") from None
        if not math.isfinite(number):
            raise error(f"ngspice value {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise error(f"ngspice printed no {shown}")
    return found
