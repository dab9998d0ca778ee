"""A PATH with chosen tools taken away: a folder of links to every other program on the current PATH."""
import os
from pathlib import Path


def path_without(folder: Path, drop: set[str]) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not d or not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            src = os.path.join(d, name)
            dst = folder / name
            if name in drop or dst.exists() or not os.access(src, os.X_OK) or os.path.isdir(src):
                continue
            os.symlink(src, dst)
    return str(folder)
