"""Running a command bench's own ngspice deck"""

import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

# ngspice goes on after a control-language error, so any such line voids the run
ERROR = re.compile(r"error|warning from checkvalid|no such", re.I)


def run_deck(folder, stem, text):
    """Write STEM.sp in the folder, run it in batch mode, keep STEM.log, and return its output."""
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = Path(folder) / f"{stem}.log"
    log.write_text(output)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed (exit {result.returncode}); see {log}"
                           + (f": {errors[0].strip()}" if errors else ""))
    return output
