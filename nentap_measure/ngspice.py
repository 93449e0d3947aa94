import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def run_batch(deck, folder, problems, timeout=600):
    """Run a deck in batch mode and return its log; problems(log) lists the lines that void it."""
    folder = Path(folder)
    log_path = folder / (Path(deck).stem + ".log")
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not run: {error}") from error
    log = run.stdout + run.stderr
    log_path.write_text(log)

    if run.returncode != 0:
        raise SimulationError(f"ngspice exited with {run.returncode}, see {log_path}")
    found = problems(log)
    if found:
        raise SimulationError(f"ngspice reported a failure, see {log_path}: {found[0].strip()}")
    return log


def command_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in os.environ:
            raise SimulationError(f"{name} is not set")
        paths.append(Path(os.environ[name]))
    return paths
