import shutil
import subprocess
import sys

import pytest

from amesize import revision
from amesize.revision import RevisionError


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def copy(repo, tmp_path):
    """The working tree's files in a repository of their own, committed, so that a test may dirty it."""
    folder = tmp_path / "copy"
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=repo, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        if (repo / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(repo / name, folder / name)
    git(folder, "init", "-q")
    git(folder, "add", "-A")
    git(folder, "-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "copy")
    return folder


def test_clean_tree_names_the_commit(copy):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=copy, capture_output=True, text=True, check=True).stdout.strip()
    assert revision.commit(copy / "reports" / "derivation.md", where=copy) == head


@pytest.mark.parametrize("change", ["edit", "untracked"])
def test_dirty_tree_refuses_a_committed_report(copy, change):
    if change == "edit":
        with open(copy / "benches" / "dc.sp", "a") as deck:
            deck.write("* one line more\n")
    else:
        shutil.copy(copy / "benches" / "dc.sp", copy / "benches" / "dc_copy.sp")
    for report in (copy / "reports" / "derivation.md", copy / "models" / "lvt_fit.json"):
        with pytest.raises(RevisionError, match="written only from a clean tree"):
            revision.commit(copy / "build" / "scratch.md", report, where=copy)


def test_dirty_tree_stamps_a_report_outside_the_committed_folders(copy):
    with open(copy / "benches" / "dc.sp", "a") as deck:
        deck.write("* one line more\n")
    assert revision.commit(copy / "build" / "derive" / "derivation.md", where=copy).endswith(" with uncommitted changes")


def test_no_repository(tmp_path):
    assert revision.commit(tmp_path / "build" / "report.md", where=tmp_path) == "no git commit"
    with pytest.raises(RevisionError, match="needs a git commit"):
        revision.commit(tmp_path / "reports" / "report.md", where=tmp_path)


# the command line of a report writer on a dirty copy
def test_derive_refuses_to_write_its_report_on_a_dirty_tree(copy):
    with open(copy / "designs" / "derive_points.toml", "a") as points:
        points.write("\n")
    done = subprocess.run(
        [sys.executable, "-m", "amesize.cli", "derive", "designs/ldo_10ma.toml", "--report", "reports/derivation.md"],
        cwd=copy, capture_output=True, text=True, timeout=600,
    )
    assert done.returncode == 1
    assert "written only from a clean tree" in done.stderr
    assert subprocess.run(["git", "diff", "--quiet", "--", "reports"], cwd=copy).returncode == 0
