import os
import re
import shutil
import subprocess
from pathlib import Path

KIT_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# The kit's own start-up settings, with one thread for every run.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Any of these in a log means that some analysis did not give an answer.
# The transient operating point is ngspice's last fallback after gmin and
# source stepping; it reports success while leaving floating nodes wrong.
FAILURES = re.compile(
    r"error|abort|transient op|timestep too small|singular matrix|no convergence|"
    r"iteration limit|could not find a valid modelname|unknown (model|subckt)",
    re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; the sky130A models are needed")
    path = Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise SpiceError(f"no kit model library at {path}")
    return path


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURES.search(line)]


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder and return its log.

    Fails on a missing simulator, a non-zero exit and on any line of the log
    that says an analysis did not converge.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = failures(log)
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or "\n".join(log.splitlines()[-10:])
        raise SpiceError(f"ngspice failed on {path} (exit {result.returncode})\n{detail}")
    return log


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SpiceError(f"{text!r} is not a finite number")
    return value
