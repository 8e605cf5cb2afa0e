"""The commit that a generated report was made at."""

import subprocess


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
