"""The one list of unmet figures, reports/unmet.md: one row per target the library does not
meet today (target, measured value, command that measures it).

A test that checks a target asks `problem(row_id, met, measured)`: a row whose target is now
met is stale, a missed target without a row is unreported; both are failures. `make test`
prints the list after the test summary, and `make release` refuses while it holds a row.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from bolide.errors import BolideError

LIST = Path(__file__).resolve().parents[1] / "reports" / "unmet.md"
COLUMNS = ("id", "target", "measured", "command")


@dataclass(frozen=True)
class Row:
    id: str
    target: str
    measured: str
    command: str


def rows(path: Path = LIST) -> dict[str, Row]:
    """The rows of the list's table, by id (the header and separator lines are not rows)."""
    path = Path(path)
    if not path.is_file():
        raise BolideError(f"unmet list not found: {path}")
    out: dict[str, Row] = {}
    header = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = tuple(c.lower() for c in cells)
            if header != COLUMNS:
                raise BolideError(f"{path.name}:{n}: table columns must be {' | '.join(COLUMNS)}")
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(COLUMNS) or not all(cells):
            raise BolideError(f"{path.name}:{n}: a row needs a non-empty {', '.join(COLUMNS)}")
        if cells[0] in out:
            raise BolideError(f"{path.name}:{n}: row id {cells[0]!r} twice")
        out[cells[0]] = Row(*cells)
    return out


def problem(row_id: str, met: bool, measured: str, path: Path = LIST) -> str | None:
    """None when the list agrees with the check; else what is wrong, in one line."""
    have = row_id in rows(path)
    if met and have:
        return f"stale row {row_id!r} in {Path(path).name}: the target is met now ({measured}); remove the row"
    if not met and not have:
        return f"target {row_id!r} missed ({measured}) and not in {Path(path).name}: add a row"
    return None


def table(path: Path = LIST) -> str:
    """The list as a short plain table for a terminal."""
    rs = list(rows(path).values())
    if not rs:
        return "unmet figures: none\n"
    lines = [f"unmet figures: {len(rs)} (reports/unmet.md)"]
    for r in rs:
        lines += [f"- {r.id}: {r.target}", f"    measured: {r.measured}", f"    command:  {r.command}"]
    return "\n".join(lines) + "\n"
