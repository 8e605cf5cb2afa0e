"""The commit that a generated report was made at."""

import subprocess
from pathlib import Path

# reports and models that are committed, under the repository's root
COMMITTED = ("reports", "models")


class RevisionError(RuntimeError):
    pass


def git(*words, where="."):
    try:
        found = subprocess.run(["git", *words], capture_output=True, text=True, check=True, timeout=60, cwd=where)
    except (OSError, subprocess.SubprocessError):
        return None
    return found.stdout.strip()


def committed_output(path, root):
    """Whether `path` lies in one of the repository's committed folders."""
    path = Path(path).resolve()
    return any(path.is_relative_to(Path(root).resolve() / folder) for folder in COMMITTED)


def commit(*outputs, where="."):
    """Short hash of HEAD for a report's stamp.

    A report that is committed (under reports/ or models/) names the commit that holds its inputs,
    so it is written only from a clean tree. Call this before the run writes anything. Elsewhere a
    dirty tree is stamped as such.
    """
    root = git("rev-parse", "--show-toplevel", where=where)
    head = git("rev-parse", "--short", "HEAD", where=where) if root else None
    into_repository = [path for path in outputs if root and committed_output(path, root)]
    if head is None:
        if any(committed_output(path, Path(where).resolve()) for path in outputs):
            raise RevisionError(f"{outputs[0]}: a committed report needs a git commit to name, and there is none")
        return "no git commit"

    changes = git("status", "--porcelain", where=where)
    if changes is None:
        raise RevisionError("git status failed, so the tree cannot be told clean")
    if changes and into_repository:
        first = changes.splitlines()[0].strip()
        raise RevisionError(
            f"{into_repository[0]}: a committed report is written only from a clean tree, and this one has changes ({first})"
        )
    return head + (" with uncommitted changes" if changes else "")
