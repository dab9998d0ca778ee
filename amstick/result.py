"""One result record for every gate and every graded check: what ran, on what, with what outcome.

Reads nothing; writes nothing itself (the main job writes its records as JSON beside its Markdown report, the
grader as the score sheet's JSON). Status is one of STATUSES: `pass`; `fail` (the check ran and found
problems); `error` (the check could not run: a missing tool, file or report section, a crash; never a pass);
`listed miss` (a failing check whose failure stands on the unmet list, UNMET.md); `not run` (with the reason
in details).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

STATUSES = ("pass", "fail", "error", "listed miss", "not run")


@dataclass
class Record:
    gate: str
    cell: str
    status: str
    details: list[str] = field(default_factory=list)
    corner: str | None = None
    log: str | None = None

    def __post_init__(self):
        if self.status not in STATUSES:
            raise ValueError(f"status {self.status!r} is not one of {STATUSES}")
        self.details = [str(d) for d in self.details]

    @property
    def ok(self) -> bool:
        return self.status == "pass"

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_problems(cls, gate: str, cell: str, problems, corner: str | None = None, log=None) -> "Record":
        problems = list(problems)
        return cls(gate, cell, "fail" if problems else "pass", problems, corner, str(log) if log else None)


def md_cell(text: str, limit: int = 300) -> str:
    """Text made safe for one cell of a Markdown table: pipes escaped, line breaks folded."""
    return str(text).replace("\\", "\\\\").replace("|", "\\|").replace("\n", " ")[:limit]
