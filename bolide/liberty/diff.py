"""Entry-by-entry comparison of two Liberty libraries (the regeneration check, `bolide
libdiff`).

Every group and attribute a Liberty reader uses is an entry with a path: the library's
own attributes and templates, each cell's area and leakage (per `when`), each pin's
direction, function, clock, capacitances and limits, each timing group (keyed by
related_pin, timing_type and when; its timing_sense, and every other attribute, is an
entry of its own), each internal_power group (related_pin, when), every table's template,
index values and values (row by row, so a deleted row or column is a difference), and the
ff / latch / statetable groups. A path present on one side only is a difference, and so is
an entry whose text or numbers differ beyond the tolerance of its kind (KINDS).

Tolerances are the characterizer's resolution, measured by regenerating the library
(reports/liberty_reproduction.md):
- delay, transition, energy, capacitance, leakage: relative, per kind, about twice the
  largest change that a last-bit perturbation of the simulation produced (a regeneration
  on a clean clone with glibc's baseline x86-64 maths, as on another machine of this kind,
  and a regeneration from another element order of the extracted netlist): the delay
  decks' adaptive time step turns such a perturbation into up to 1.02 % on a transition;
  a regeneration on this machine is bit-identical;
- setup/hold and min pulse width: one final sweep bracket, which is CONSTR_REL of the
  entry or the sweep's floor, and at most its coarsest bracket (char.py): a sweep point
  classified the other way moves the entry by at most one bracket;
- index values, area, limits and text: exact (the kit's axes, the LEF, the spec).
Every relative tolerance is below 1 - 1/1.05 (4.76 %), so x1.05 on any entry but a 0 is
a difference; setup/hold and pulse-width entries within 20 floors of 0 are the exception
(unresolved(), reports/liberty_resolution.md).
"""
from __future__ import annotations

from dataclasses import dataclass

from bolide.errors import BolideError
from bolide.liberty.char import CONSTR_REL, MPW_COARSEST, MPW_RES, SH_COARSEST, SH_RES
from bolide.liberty.parse import Group

INF = float("inf")
# kind -> (relative, absolute floor, absolute cap; in the file's units): a difference is
# accepted up to min(cap, max(floor, relative x the larger magnitude)); None = exact text.
# Largest relative change measured (reports/liberty_reproduction.md): delay 0.22 %,
# transition 1.02 %, energy 0.91 %, capacitance 0.50 %, leakage 0.0005 % (the 6-digit
# printing alone moves a number by up to 0.001 %).
KINDS: dict[str, tuple[float, float, float] | None] = {
    "delay": (0.005, 0.0, INF),
    "transition": (0.025, 0.0, INF),
    "energy": (0.02, 0.0, INF),
    "capacitance": (0.01, 0.0, INF),
    "leakage": (0.00002, 0.0, INF),
    "setup/hold": (CONSTR_REL, SH_RES * 1e9, SH_COARSEST * 1e9),
    "pulse width": (CONSTR_REL, MPW_RES * 1e9, MPW_COARSEST * 1e9),
    "index": (0.0, 0.0, INF),
    "area": (0.0, 0.0, INF),
    "limit": (0.0, 0.0, INF),
    "text": None,
}

_TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
               "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}
_SCALAR_KIND = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
                "fall_capacitance": "capacitance", "cell_leakage_power": "leakage",
                "area": "area", "max_capacitance": "limit", "min_capacitance": "limit",
                "max_transition": "limit"}
# groups told apart by attributes rather than by their (empty) arguments
_KEY_ATTRS = {"timing": ("related_pin", "timing_type", "when"),
              "internal_power": ("related_pin", "when"), "leakage_power": ("when",)}


@dataclass(frozen=True)
class Difference:
    path: tuple[str, ...]
    kind: str
    old: object
    new: object

    def __str__(self) -> str:
        return f"{' / '.join(self.path)} [{self.kind}]: {_show(self.old)} -> {_show(self.new)}"


def _show(v) -> str:
    if v is None:
        return "(absent)"
    if isinstance(v, tuple):
        return "(" + ", ".join(_show(x) for x in v[:8]) + (", ..." if len(v) > 8 else "") + ")"
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def within(kind: str, a: float, b: float) -> bool:
    """The verdict on one number of `kind`: old `a` and new `b` agree."""
    rel, floor, cap = KINDS[kind]
    return abs(a - b) <= min(cap, max(floor, rel * max(abs(a), abs(b)))) * (1 + 1e-9)


def _group_id(g: Group) -> str:
    keys = _KEY_ATTRS.get(g.type)
    if keys:
        return f"{g.type}(" + ", ".join(f"{k}={g.one(k)}" for k in keys if g.one(k) is not None) + ")"
    return f"{g.type}({', '.join(g.args)})"


def _kind(attr: str, group: Group, parent: Group | None) -> str:
    if attr in ("index_1", "index_2", "index_3"):
        return "index"
    if attr == "values":
        if group.type in _TABLE_KIND:
            return _TABLE_KIND[group.type]
        tt = (parent.one("timing_type") or "") if parent is not None else ""
        if group.type in ("rise_constraint", "fall_constraint"):
            return "pulse width" if tt == "min_pulse_width" else "setup/hold"
        return "text"
    if attr == "value" and group.type == "leakage_power":
        return "leakage"
    return _SCALAR_KIND.get(attr, "text")


def entries(g: Group, path: tuple[str, ...] = (), parent: Group | None = None) -> dict[tuple, tuple[str, object]]:
    """{path: (kind, value)} for every attribute of `g` and its subgroups; a group itself is
    an entry (kind 'group'), so an empty group missing on one side is seen too. Numbers
    of a numeric kind are floats (tables: a tuple of rows), text is the attribute's text."""
    out: dict[tuple, tuple[str, object]] = {path: ("group", "")} if path else {}
    for attr, vals in g.attrs.items():
        for n, v in enumerate(vals):
            p = path + ((attr if len(vals) == 1 else f"{attr}#{n + 1}"),)
            kind = _kind(attr, g, parent)
            if kind == "text":
                out[p] = ("text", ", ".join(v) if isinstance(v, list) else v)
                continue
            try:
                if isinstance(v, list):  # complex attribute: rows of comma-separated numbers
                    rows = tuple(tuple(float(x) for x in s.split(",")) for s in v)
                    for r, row in enumerate(rows):
                        out[p + (f"row {r}",)] = (kind, row)
                    out[p + ("rows",)] = ("text", str(len(rows)))
                else:
                    out[p] = (kind, float(v))
            except ValueError:
                raise BolideError(f"{' / '.join(p)}: not a number: {v!r}") from None
    seen: dict[str, int] = {}
    for sub in g.groups:
        gid = _group_id(sub)
        seen[gid] = seen.get(gid, 0) + 1
        if seen[gid] > 1:
            gid = f"{gid}#{seen[gid]}"
        out.update(entries(sub, path + (gid,), g))
    return out


def _cell_scope(lib: Group, cells: list[str] | None) -> Group:
    """The library with only `cells` (all when None)."""
    if cells is None:
        return lib
    return Group(lib.type, lib.args, lib.attrs, [g for g in lib.groups if g.type != "cell" or g.args[0] in cells])


def differences(old: Group, new: Group, cells: list[str] | None = None) -> list[Difference]:
    """Every difference between `old` and `new` (library entries, and the cells `cells`,
    all cells when None), in file order of `old`, then paths only `new` has."""
    eo = entries(_cell_scope(old, cells), (f"library({', '.join(old.args)})",))
    en = entries(_cell_scope(new, cells), (f"library({', '.join(old.args)})",))
    bad = []
    for p, (kind, a) in eo.items():
        if p not in en:
            bad.append(Difference(p, kind, a, None))
            continue
        kb, b = en[p]
        if kb != kind:
            bad.append(Difference(p, f"{kind}/{kb}", a, b))
        elif KINDS.get(kind) is None or kind == "group":
            if a != b:
                bad.append(Difference(p, kind, a, b))
        elif isinstance(a, tuple):
            if len(a) != len(b) or not all(within(kind, x, y) for x, y in zip(a, b)):
                bad.append(Difference(p, kind, a, b))
        elif not within(kind, a, b):
            bad.append(Difference(p, kind, a, b))
    bad += [Difference(p, kind, None, b) for p, (kind, b) in en.items() if p not in eo]
    # a group on one side only is one difference, not one per entry inside it
    gone = {d.path for d in bad if d.kind == "group" and (d.old is None or d.new is None)}
    return [d for d in bad if not any(d.path[:k] in gone for k in range(1, len(d.path)))]


def number_entries(lib: Group) -> list[tuple[tuple, str, float]]:
    """(path, kind, value) of every single number of a numeric kind (table entries one by one)."""
    out = []
    for p, (kind, v) in entries(lib).items():
        if kind in ("group", "text") or KINDS.get(kind) is None:
            continue
        if isinstance(v, tuple):
            out += [(p + (f"[{j}]",), kind, x) for j, x in enumerate(v)]
        else:
            out.append((p, kind, v))
    return out


def unresolved(lib: Group, factor: float = 1.05) -> list[tuple[tuple, str, float]]:
    """Entries whose change by `factor` the tolerance of their kind cannot see (x1.05 of a
    setup/hold entry within one floor bracket of it, or of a 0)."""
    return [(p, k, v) for p, k, v in number_entries(lib) if within(k, v, v * factor)]


@dataclass
class KindStat:
    numbers: int = 0       # numbers compared (paths on both sides)
    changed: int = 0       # numbers not bit-equal
    largest_abs: float = 0.0
    largest_rel: float = 0.0
    beyond: int = 0        # numbers beyond the kind's tolerance


def largest(old: Group, new: Group, cells: list[str] | None = None) -> dict[str, KindStat]:
    """Per numeric kind: how many numbers were compared, how many changed at all, the
    largest absolute and relative change (relative to the larger magnitude) and how many
    lie beyond the tolerance. Paths present on one side only are not numbers here (see
    differences())."""
    eo = entries(_cell_scope(old, cells))
    en = entries(_cell_scope(new, cells))
    out = {k: KindStat() for k, v in KINDS.items() if v is not None}
    for p, (kind, a) in eo.items():
        if kind not in out or p not in en or en[p][0] != kind:
            continue
        b = en[p][1]
        pairs = zip(a, b) if isinstance(a, tuple) else [(a, b)]
        for x, y in pairs:
            s = out[kind]
            s.numbers += 1
            if x != y:
                s.changed += 1
                d = abs(x - y)
                s.largest_abs = max(s.largest_abs, d)
                s.largest_rel = max(s.largest_rel, d / max(abs(x), abs(y)))
            if not within(kind, x, y):
                s.beyond += 1
    return out


def tolerance_text(kind: str) -> str:
    rel, floor, cap = KINDS[kind]
    if rel == 0 and floor == 0:
        return "exact"
    if floor == 0:
        return f"{rel * 100:g} %"
    return f"{rel * 100:g} % or {floor * 1000:.3g} ps, at most {cap * 1000:.3g} ps"


def resolution_report(libs: dict[str, Group]) -> str:
    """reports/liberty_resolution.md: every entry of the libraries (by corner) whose change
    by x1.05 lies within the tolerance of its kind."""
    rows = [(c, " / ".join(p), k, f"{v:g}") for c, lib in libs.items() for p, k, v in unresolved(lib)]
    floors = ", ".join(f"{k} {KINDS[k][1] * 1000:.3g} ps" for k in ("setup/hold", "pulse width"))
    out = ["# Liberty entries below the characterizer's resolution", "",
           "Entries of lib/liberty whose change by x1.05 the regeneration check cannot see: a",
           f"setup/hold or pulse-width entry within 20 floor brackets of zero ({floors}; one",
           "bracket is what a sweep point classified the other way moves an entry by), or a 0.",
           f"Written by `bolide resolution`; {len(rows)} entries.", "",
           "| corner | entry | kind | value |", "|---|---|---|---|"]
    out += [f"| {c} | {p} | {k} | {v} |" for c, p, k, v in rows]
    return "\n".join(out) + "\n"
