"""One ngspice batch run, and the values that its deck echoes behind a mark."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# The kit's own start-up lines (libs.tech/combined/spinit). Without HSPICE compatibility ngspice
# evaluates some of the kit's model bins differently: an nfet_01v8 of 0.42 um at 0.18 um carries
# 7% less current at ss than signoff's runs, which use these lines.
KIT_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")

# lines of a bench's ngspice output that void its run
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|\bwarning\b|abort|timestep too small|singular|no such|unable to|"
                     r"cannot|can't|undefined|unknown|not found|could not|iteration limit|no convergence|"
                     r"transient op")


def joined_lines(text) -> list:
    """The lines of a SPICE text, each '+' continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def run(text, folder, deck, error) -> str:
    """Write the deck into folder, run ngspice on it with one thread and return what it printed,
    its standard output and then its standard error. Raises error when ngspice is missing or exits
    non-zero."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    environment = spice_environment(folder, ("set num_threads=1",))

    # The two streams are read apart: ngspice buffers its standard output into a pipe, and a model
    # warning on standard error would otherwise land in the middle of an echoed value.
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    printed = done.stdout + ("\n" if done.stdout and not done.stdout.endswith("\n") else "") + done.stderr
    (folder / "ngspice.log").write_text(printed)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    return printed


def spice_environment(folder, lines) -> dict:
    """The environment of an ngspice run in folder, which starts with the given lines and the kit's."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join((*lines, *KIT_INIT)) + "\n")
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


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


def check_log(text, log, error):
    """Fail on any line of ngspice's output that reports an error, a warning or a doubtful operating point."""
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise error(f"ngspice: {line.strip()[:200]} (see {log})")


def run_bench(deck, folder, name, spice_init, error) -> str:
    """Run a bench's deck as folder/name.sp with one ngspice process and return its standard output,
    which check_log must pass."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    # signoff points SPICE_USERINIT_DIR at its own start-up file, and a run by hand gets the same lines
    if "SPICE_USERINIT_DIR" in os.environ:
        environment = dict(os.environ, OMP_NUM_THREADS="1")
    else:
        environment = spice_environment(folder, spice_init)

    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    try:
        with log.open("w") as output, errors.open("w") as error_output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  stdout=output, stderr=error_output, stdin=subprocess.DEVNULL)
    except OSError as failure:
        raise error(f"ngspice cannot be started ({failure})") from None
    text = log.read_text()
    check_log(errors.read_text() + "\n" + text, log, error)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode} (see {log})")
    return text
