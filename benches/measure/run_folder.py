# ==============================================================================
# run_folder.py
# Per-file measurement over a bench's run folder
# ==============================================================================
"""The run folder is the script's argument or, as a post step of signoff,
SIGNOFF_DIR. Each file PREFIX*.txt in it is measured, in name order."""

import os
import sys
from pathlib import Path


def measure_each(argv, prefix, measure, failure):
    """Return (exit code, [(file suffix, result)]). Errors of type failure are reported, not raised."""
    script = Path(argv[0]).name
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if len(argv) > 2 or not str(folder) or not folder.is_dir():
        print(f"usage: {script} FOLDER (or SIGNOFF_DIR set to the run folder)", file=sys.stderr)
        return 2, []
    files = sorted(folder.glob(f"{prefix}*.txt"))
    if not files:
        print(f"error: no {prefix}*.txt in {folder}", file=sys.stderr)
        return 1, []
    try:
        return 0, [(path.stem[len(prefix):], measure(path)) for path in files]
    except failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 1, []
