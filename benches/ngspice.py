import math
import re
import subprocess

# lines of a batch log that void a run even when ngspice exits with 0
PROBLEMS = re.compile(r"^.*(?:\berror\b|\bfatal\b|aborted|doAnalyses|singular|timestep too small).*$",
                      re.MULTILINE | re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def prepare(folder, root=None):
    """Writes the run folder's .spiceinit with signoff's settings.

    With a root, a relative .include in a deck also finds files from the project's root.
    """
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    if root is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    """Runs a deck in batch mode from folder/NAME.sp into folder/NAME.log and returns the log.

    A non-zero exit raises. The log's problems are left to check(), since a bench may first
    want to give a reason of its own that the same run also logs.
    """
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(text)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log = log_path.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on {name}, see {log_path}")
    return log


def check(log, name):
    problems = PROBLEMS.findall(log)
    if problems:
        raise SimulationError(f"ngspice reported '{problems[0].strip()}' on {name}")


def simulate(folder, name, text):
    log = run(folder, name, text)
    check(log, name)
    return log


def read_columns(path, width):
    """Rows of numbers from a wrdata file, each of the given width and all finite."""
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SimulationError(f"unparsed line in {path.name}: {line!r}") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"expected {width} finite numbers in {path.name}, read {line!r}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path.name} is empty")
    return rows
