import datetime
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import ROOT

NO_WORK_TREE = "not a git work tree"


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def work_tree():
    """(commit, uncommitted changes) of the tree that a run reads.

    A copy outside git, as the build tests make, has no commit: it reads as NO_WORK_TREE, with
    changes, because nothing ties such a tree to a commit."""
    if shutil.which("git") is None:
        return NO_WORK_TREE, True
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or top.returncode != 0 or top.stdout.strip() != str(ROOT):
        return NO_WORK_TREE, True
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    return head.stdout.strip(), status.returncode != 0 or bool(status.stdout.strip())


def run_stamp():
    commit, changed = work_tree()
    return {"date": now(), "commit": commit, "uncommitted_changes": changed}


def describe(stamp):
    """One line for a report: the date and the tree of a run."""
    if stamp["commit"] == NO_WORK_TREE:
        return f"on {stamp['date']}, in a tree outside git"
    changes = ", with uncommitted changes" if stamp["uncommitted_changes"] else ""
    return f"on {stamp['date']} from commit {stamp['commit']}{changes}"


def read_build_record(path, error):
    """The date and tree of the build that a committed record (lib/sarto_<template>/build.toml)
    names; raises error when the record is missing or garbled."""
    try:
        record = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no build record") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise error(f"{path}: garbled build record ({failure})") from None
    kinds = {"date": str, "commit": str, "uncommitted_changes": bool}
    wrong = [key for key, kind in kinds.items() if not isinstance(record.get(key), kind)]
    if wrong:
        raise error(f"{path}: garbled build record (no {', '.join(wrong)})")
    return {key: record[key] for key in kinds}
