"""The commit that a generated file names."""

import subprocess
from pathlib import Path


def commit(root: Path, output: str) -> str:
    """The checked-out commit, marked when the tree holds changes other than the output itself.

    output is a git pathspec of the generator's own files, so a fresh one does not count."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  f":(exclude){output}"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"git cannot name the commit: {error}") from None
    return f"{head} with uncommitted changes" if changed else head
