"""The commit that a recorded result names."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit_label():
    """HEAD's short hash, with a note when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")
