"""Helpers that damage copies of files for tests; the product is never changed."""
from pathlib import Path


def damaged_copy(src: Path, dst: Path, old: str, new: str) -> Path:
    """Copy `src` to `dst` with `old` replaced by `new` exactly once (a deliberate test bug)."""
    text = src.read_text()
    assert text.count(old) == 1, f"damage target {old!r} not found once in {src}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text.replace(old, new))
    return dst
