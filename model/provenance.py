"""Where a generated file comes from: the command and the commit it ran on."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def revision(root=ROOT):
    """The checkout's short commit, with '+changes' when the tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"no git commit to name the generated file by: {error}") from None
    if not commit:
        raise RuntimeError("git gave no commit to name the generated file by")
    return commit + ("+changes" if changed.strip() else "")


def made_by(command, root=ROOT):
    """One line naming the command and the commit, for a CSV header or a plot's title."""
    return f"{command} on commit {revision(root)}"
