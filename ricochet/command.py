"""Shared steps of the command benches"""

import os
import re
import subprocess
import sys


def environment(*names):
    """Values of the SIGNOFF_ variables that a command bench needs."""
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise ValueError(f"environment not set: {', '.join(missing)}")
    return [os.environ[name] for name in names]


def run_ngspice(deck, folder, log):
    """Run a deck in batch mode, keep its output in log and return its stdout."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if failed(result.returncode, result.stdout + result.stderr):
        raise ValueError(f"ngspice failed, see {log}")
    return result.stdout


def failed(returncode, output):
    """Whether an ngspice run failed: a non-zero exit or any error line, which signoff also treats as void."""
    return returncode != 0 or re.search(r"(?i)\berror\b", output) is not None


def run(tag, main):
    """Exit with main's status, or with 1 and a one-line reason."""
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        sys.exit(1)
