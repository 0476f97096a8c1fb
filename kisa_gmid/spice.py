import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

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


def read_raw(path, what="raw file", flags="real"):
    """Vectors of an ASCII raw file of one plot, by name.

    flags names the plot that the caller expects: "real", or "complex" for
    an AC plot, whose vectors come back complex, frequency included.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no {what} at {path}")
    lines = path.read_text().splitlines()
    try:
        header = {}
        index = 0
        while not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        if header.get("Flags") != flags:
            raise SpiceError(f"{path} is not a {flags} plot")
        names = [lines[index + 1 + number].split()[1] for number in range(count)]
        index += 1 + count
        if not lines[index].startswith("Values:"):
            raise ValueError("no Values line")
        words = " ".join(lines[index + 1:]).split()
    except (IndexError, KeyError, ValueError) as error:
        raise SpiceError(f"{path} is not an ASCII raw file: {error}") from None
    if len(words) != points * (count + 1):
        raise SpiceError(f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
    # each point starts with its index, a plain number also in a complex plot
    parse = complex_number if flags == "complex" else number
    try:
        values = np.array([number(word) if position % (count + 1) == 0 else parse(word)
                           for position, word in enumerate(words)]).reshape(points, count + 1)
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise SpiceError(f"{path} has its points out of order")
    return {name: values[:, 1 + index] for index, name in enumerate(names)}


def complex_number(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise SpiceError(f"{text!r} is not a complex number")
    return complex(number(parts[0]), number(parts[1]))
