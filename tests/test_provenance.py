"""Tests of the generated files' provenance line."""

import subprocess

import pytest

import provenance


def git(folder, *args):
    subprocess.run(["git", *args], cwd=folder, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin"})


def test_names_the_commit_and_a_change(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-qm", "one")
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=tmp_path,
                            capture_output=True, text=True).stdout.strip()
    assert provenance.made_by("make sweep", tmp_path) == f"make sweep on commit {commit}"
    (tmp_path / "a.txt").write_text("two\n")
    assert provenance.revision(tmp_path) == f"{commit}+changes"


def test_a_folder_with_no_commit_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no git commit"):
        provenance.revision(tmp_path)
