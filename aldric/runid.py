# ==========================================================================
# runid.py  run identifier for models, Liberty and reports
# ==========================================================================

import shlex
import subprocess
import sys

from .cells import ROOT

SEED = 1


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        # Committed reports are outputs of runs, so rewriting one does not mark the sources.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":(exclude)reports"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted"
    return head + ("+changes" if dirty else "")


def run_id(corners, command=None) -> dict:
    if command is None:
        command = "aldric " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    return {"commit": commit(), "command": command, "corners": list(corners), "seed": SEED}


def run_text(identifier: dict) -> str:
    return (f"commit {identifier['commit']}, command '{identifier['command']}', "
            f"corners {','.join(identifier['corners'])}, seed {identifier['seed']}")
