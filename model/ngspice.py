"""ngspice runs of the model flow: the kit's paths, the compiled model and one runner for every deck."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "patra.osdi"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
TIMEOUT = 600

# ngspice only warns of a card parameter that a model does not know and runs on with its default
PROBLEM = re.compile(r"^\s*(error|fatal)\b|unrecognized parameter|model issue|simulation\(s\) aborted", re.IGNORECASE)
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    """A deck that ngspice did not run cleanly."""


def log_problems(text):
    """Lines of an ngspice log that void the run: errors, aborts and model cards that were not taken whole."""
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line)]


def run(deck, timeout=TIMEOUT):
    """Runs the deck in its own folder and returns ngspice's output and the CPU time it took, in seconds.

    The log is written beside the deck. A deck that does not hold ngspice to one thread is refused.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    if not ONE_THREAD.search(deck.read_text(errors="replace")):
        raise RunError(f"{deck}: does not set num_threads=1")
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                errors="replace", timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck}: did not finish within {timeout:g} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    log.write_text(output)
    problems = log_problems(output)
    if result.returncode != 0 or problems:
        detail = " / ".join(problems[:3]) if problems else f"exit status {result.returncode}"
        raise RunError(f"{deck.name} failed ({detail}); see {log}")
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
