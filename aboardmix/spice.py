# ==============================================================================
# spice.py   ngspice runs of the command benches
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError

# A failed operating point silently becomes a transient one, so its notes
# count as failures too.
FAILURES = re.compile(r"^error|transient op|source stepping failed|iteration limit|"
                      r"non-convergence|convergence problems|timestep too small", re.I | re.M)


def signoff_environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise MeasurementError(f"signoff environment incomplete ({error})") from None


def simulate(folder, name, text):
    """Write NAME.sp in the folder, run it in batch mode and keep NAME.log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    found = FAILURES.search(log)
    if result.returncode != 0 or found:
        reason = f" ({found.group(0).strip()})" if found else ""
        raise MeasurementError(f"ngspice failed on {name}.sp{reason}; see {name}.log")
