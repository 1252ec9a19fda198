"""The regeneration check's comparison (bolide/liberty/diff.py) on damaged copies of the
committed Liberty: every kind of entry just past its tolerance (up and down) fails and
just inside passes; text attributes, groups removed or added and garbled lines fail; for
each cell, one corner's single entry off fails while the other corners agree; x1.05 on
every entry of a kind is seen wherever the characterizer resolves it, and the entries it
does not resolve are the ones on the unmet list; the faults of the regeneration check's
own review (tests/cases/liberty_faults.csv) are each caught."""
from __future__ import annotations

import copy
import csv
import functools
import re
from pathlib import Path

import pytest

from bolide.cells import NAMES
from bolide.errors import BolideError
from bolide.liberty import diff
from bolide.liberty.diff import KINDS, differences, number_entries, unresolved, within
from bolide.liberty.parse import Group, parse
from bolide.liberty.writer import lib_filename
from bolide.unmet import problem

ROOT = Path(__file__).resolve().parents[1]
LIBDIR = ROOT / "lib" / "liberty"
CORNERS = ["tt", "ss", "ff"]
NUMERIC = [k for k, v in KINDS.items() if v is not None]
RESOLUTION_REPORT = ROOT / "reports" / "liberty_resolution.md"
REPRO_REPORT = ROOT / "reports" / "liberty_reproduction.md"
FAULTS = ROOT / "tests" / "cases" / "liberty_faults.csv"


@functools.lru_cache(maxsize=None)
def _parsed(corner: str) -> Group:
    return parse((LIBDIR / lib_filename(corner)).read_text())


def _lib(corner: str) -> Group:
    """A fresh copy of the committed library of `corner`, free to damage."""
    return copy.deepcopy(_parsed(corner))


def _walk(lib: Group, path: tuple) -> tuple[Group, str]:
    """The group holding the attribute at `path` (an entries() path without the library
    element) and the attribute's name."""
    g = lib
    for gid in path:
        if gid.startswith(("row ", "[")) or gid == "rows":
            break
        subs = [s for s in g.groups if diff._group_id(s) == gid.split("#")[0]]
        if not subs:
            return g, gid
        g = subs[int(gid.split("#")[1]) - 1 if "#" in gid else 0]
    return g, path[len(_group_path(path))]


def _group_path(path: tuple) -> tuple:
    """The leading group ids of an entries() path (everything before the attribute)."""
    out = []
    for p in path:
        if "(" in p:
            out.append(p)
        else:
            break
    return tuple(out)


def _set_number(lib: Group, path: tuple, value: float) -> None:
    """Set the single number at `path` (from number_entries(lib)) to `value`."""
    g, attr = _walk(lib, path)
    rest = path[len(_group_path(path)) + 1:]
    if rest and rest[0].startswith("row "):
        r, j = int(rest[0][4:]), int(rest[1][1:-1])
        rows = [s.split(",") for s in g.attrs[attr][0]]
        rows[r][j] = repr(value)
        g.attrs[attr][0] = [",".join(x) for x in rows]
    else:
        g.attrs[attr][0] = repr(value)


def _limit(kind: str, v: float, away: bool) -> float:
    """The largest change of `v` that the kind's tolerance accepts, moving away from zero
    (`away`) or towards it."""
    rel, floor, cap = KINDS[kind]
    a = abs(v)
    return min(cap, max(floor, rel * a / (1 - rel) if away else rel * a))


def _first(lib: Group, kind: str, positive: bool = True) -> tuple[tuple, float]:
    """The first entry of `kind` (file order) that x1.05 is resolved on, positive."""
    unres = {p for p, _, _ in unresolved(lib)}
    for p, k, v in number_entries(lib):
        if k == kind and p not in unres and (v > 0 if positive else v < 0):
            return p, v
    raise AssertionError(f"no {kind} entry")


# --------------------------------------------------------------- the verdict on one number
@pytest.mark.parametrize("kind", NUMERIC)
def test_within_uses_the_larger_magnitude_in_both_orders(kind):
    """within() takes the tolerance of the larger of the two magnitudes, whichever side it
    is on: a pair that the larger magnitude accepts and the smaller would reject passes in
    both orders, and a pair beyond it fails in both orders."""
    rel, floor, cap = KINDS[kind]
    if rel == 0:
        assert within(kind, 2.0, 2.0) and not within(kind, 2.0, 2.0 * (1 + 1e-7))
        assert not within(kind, 2.0 * (1 + 1e-7), 2.0)
        return
    a = max(1.0, 40 * floor)            # far above the floor: the relative term decides
    if a * rel > cap:
        a = cap / rel * 0.9                 # below the cap too
    f = (1 + 1 / (1 - rel)) / 2         # between rel*min (f = 1) and rel*max (f = 1/(1-rel))
    b = a * (1 + rel * f)
    assert abs(b - a) > rel * a and abs(b - a) <= rel * b
    assert within(kind, a, b) and within(kind, b, a)
    c = a * (1 + rel / (1 - rel) * 1.01)
    assert not within(kind, a, c) and not within(kind, c, a)
    assert within(kind, -a, -b) and within(kind, -b, -a) and not within(kind, -a, -c)


@pytest.mark.parametrize("kind", ["setup/hold", "pulse width"])
def test_within_floor_and_cap_of_constraints(kind):
    """Below 20 floors a constraint entry is judged to one floor bracket, above cap/rel to
    one coarsest bracket, both signs and both orders."""
    rel, floor, cap = KINDS[kind]
    for v in (0.0, floor, -3 * floor):
        assert within(kind, v, v + 0.99 * floor) and within(kind, v + 0.99 * floor, v)
        assert not within(kind, v, v + 1.01 * floor) and not within(kind, v - 1.01 * floor, v)
    for v in (2 * cap / rel, -3 * cap / rel):
        assert within(kind, v, v + 0.99 * cap) and within(kind, v + 0.99 * cap, v)
        assert not within(kind, v, v + 1.01 * cap) and not within(kind, v + 1.01 * cap, v)


# --------------------------------------------------------------- damaged copies per kind
@pytest.mark.parametrize("corner", CORNERS)
def test_an_untouched_copy_has_no_difference(corner):
    assert differences(_parsed(corner), _lib(corner)) == []


@pytest.mark.parametrize("away", [True, False], ids=["away-from-zero", "towards-zero"])
@pytest.mark.parametrize("kind", NUMERIC)
def test_just_past_fails_just_inside_passes(kind, away):
    """One entry of the kind moved just past its tolerance fails, just inside passes, up
    and down (away from zero and towards it); the rest of the library agrees."""
    old = _parsed("tt")
    p, v = _first(old, kind)
    lim = _limit(kind, v, away)
    sign = 1 if away else -1
    for f, ok in ((1.01, False), (0.99, True)):
        new = _lib("tt")
        step = lim * f if lim > 0 else (abs(v) * 1e-6 if not ok else 0.0)
        _set_number(new, p, v + sign * step)
        bad = differences(old, new)
        if ok:
            assert bad == [], f"{kind} {'+' if away else '-'}{f} x tolerance: {bad[:2]}"
        else:
            assert len(bad) == 1 and bad[0].kind == kind, f"{kind} just past: {bad[:3]}"


TEXT_EDITS = [  # (cell, group path below the cell, attribute, new text)
    ("ferst_latch_1", ("pin(Q)", "timing(related_pin=D, timing_type=combinational)"), "timing_sense",
     "negative_unate"),
    ("hpst_latch_1", ("pin(Q)",), "function", "!IQ"),
    ("hpst_latch_1", ("pin(CLK)",), "direction", "output"),
    ("tspc_dff_1", ("pin(CLK)",), "clock", "false"),
    ("dmp23_1", ("pin(MC)",), "direction", "inout"),
    ("tspc_div2_1", (), "dont_use", "true"),
]


def _cell(lib: Group, name: str) -> Group:
    return lib.sub("cell", name)[0]


def _sub(g: Group, gids: tuple) -> Group:
    for gid in gids:
        g = next(s for s in g.groups if diff._group_id(s) == gid)
    return g


@pytest.mark.parametrize("case", range(len(TEXT_EDITS)))
def test_a_changed_or_added_text_attribute_fails(case):
    cell, gids, attr, text = TEXT_EDITS[case]
    new = _lib("tt")
    g = _sub(_cell(new, cell), gids)
    g.attrs[attr] = [text]
    bad = differences(_parsed("tt"), new)
    assert len(bad) == 1 and bad[0].path[-1] == attr, bad[:3]


def test_every_text_attribute_kind_is_compared():
    """timing_type, related_pin and when change the timing group's identity: the old
    group is missing and a new one appears (two differences); a template name is an
    entry of its own."""
    for attr, text in (("timing_type", "setup_falling"), ("related_pin", "CLKF")):
        new = _lib("tt")
        g = _sub(_cell(new, "hpst_latch_1"), ("pin(D)", "timing(related_pin=CLK, timing_type=setup_rising)"))
        g.attrs[attr] = [text]
        bad = differences(_parsed("tt"), new)
        assert len(bad) == 2 and {d.old is None for d in bad} == {True, False}, (attr, bad)
    new = _lib("tt")
    lp = _cell(new, "hpst_latch_1").sub("leakage_power")[0]
    lp.attrs["when"] = ["!" + lp.one("when")]
    assert len(differences(_parsed("tt"), new)) == 2
    new = _lib("tt")
    tab = _sub(_cell(new, "hpst_latch_1"), ("pin(Q)", "timing(related_pin=D, timing_type=combinational)")).groups[0]
    tab.args = ["POWER_7x7ds1"]
    assert differences(_parsed("tt"), new), "template name"


def test_a_group_removed_or_added_fails():
    old = _parsed("tt")
    for what in ("timing", "internal_power", "leakage_power", "ff", "statetable", "cell_rise"):
        for op in ("remove", "add"):
            new = _lib("tt")
            holder = None
            for c in new.sub("cell"):
                for g in [c] + c.groups + [t for p in c.sub("pin") for t in p.groups]:
                    if any(s.type == what for s in g.groups):
                        holder = g
                        break
                if holder:
                    break
            assert holder is not None, what
            k = next(i for i, s in enumerate(holder.groups) if s.type == what)
            if op == "remove":
                del holder.groups[k]
            else:
                holder.groups.append(copy.deepcopy(holder.groups[k]))
            assert differences(old, new), f"{what} {op}d"


def test_a_table_row_or_column_removed_or_an_axis_scaled_fails():
    old = _parsed("tt")
    tab = lambda lib: _sub(_cell(lib, "dice_latch_1"), ("pin(Q)", "timing(related_pin=D, timing_type=combinational)")).groups[0]
    new = _lib("tt")
    del tab(new).attrs["values"][0][3]
    assert differences(old, new), "row deleted"
    new = _lib("tt")
    t = tab(new)
    t.attrs["values"][0] = [",".join(s.split(",")[:-1]) for s in t.attrs["values"][0]]
    assert differences(old, new), "column deleted"
    new = _lib("tt")
    t = tab(new)
    t.attrs["index_1"][0] = [", ".join(repr(2 * float(x)) for x in t.attrs["index_1"][0][0].split(","))]
    assert differences(old, new), "index_1 x2"


GARBLE = [  # (regex on the committed text, replacement): each makes one line unreadable
    (r"(cell_leakage_power : [0-9.e+-]+);", r"\1"),          # a missing ';'
    (r"values \(", "valuse ("),                             # a misspelt attribute name
    (r'"(0\.0186), ', r'"\1.3, '),                          # a number with two points
    (r"(\n    }\n)(  }\n  cell \(celem2clk_1\))", r"\2"),   # a '}' removed
    (r"direction : \"input\";", "direction : ;"),           # a value removed
]


@pytest.mark.parametrize("case", range(len(GARBLE)))
def test_a_garbled_line_fails(case):
    pat, rep = GARBLE[case]
    text = (LIBDIR / lib_filename("tt")).read_text()
    garbled, n = re.subn(pat, rep, text, count=1)
    assert n == 1, f"pattern {pat!r} not in the committed file"
    try:
        bad = differences(_parsed("tt"), parse(garbled))
    except BolideError as e:
        assert str(e) and "\n" not in str(e)
        return
    assert bad, f"garble {pat!r} not seen"


# --------------------------------------------------------------- one corner, one entry
@pytest.mark.parametrize("cell", NAMES)
def test_one_corner_one_entry_off(cell):
    """One number of the cell, at one corner (the cell's index mod 3), moved just past its
    tolerance: that corner's comparison finds exactly that entry, the other two agree."""
    i = NAMES.index(cell)
    bad_corner = CORNERS[i % 3]
    for corner in CORNERS:
        old = _parsed(corner)
        new = _lib(corner)
        if corner == bad_corner:
            cell_g = Group("library", old.args, {}, [_cell(old, cell)])
            unres = {p for p, _, _ in unresolved(cell_g)}
            nums = [(p, k, v) for p, k, v in number_entries(cell_g) if p not in unres and v != 0]
            p, k, v = nums[(7 * i + 3) % len(nums)]
            step = _limit(k, v, True) * 1.01 or abs(v) * 1e-6   # exact kinds: the 6th digit
            _set_number(new, p, v + (1 if v > 0 else -1) * step)
            bad = differences(old, new)
            want = p[:-1] if p[-1].startswith("[") else p
            assert len(bad) == 1 and bad[0].path[1:] == want, f"{cell} {corner} {p}: {bad[:3]}"
        else:
            assert differences(old, new) == []


# --------------------------------------------------------------- x1.05 on every entry
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", NUMERIC)
def test_x105_on_every_entry_of_a_kind(kind, corner):
    """Every resolved entry of the kind, x1.05 at once in one copy: each table row or
    scalar holding one is a difference; the unresolved ones are listed (next test)."""
    old = _parsed(corner)
    new = _lib(corner)
    unres = {p for p, _, _ in unresolved(old)}
    want = set()
    for p, k, v in number_entries(old):
        if k == kind:
            _set_number(new, p, v * 1.05)
            if p not in unres:
                want.add(p[:-1] if p[-1].startswith("[") else p)
    got = {d.path[1:] for d in differences(old, new)}
    assert got == want, f"{kind} {corner}: {len(want - got)} rows not seen, {len(got - want)} unexpected"


def _resolution_rows() -> list[tuple[str, str, str, str]]:
    """(corner, entry, kind, value) rows of reports/liberty_resolution.md."""
    if not RESOLUTION_REPORT.is_file():
        raise BolideError(f"missing {RESOLUTION_REPORT.name}")
    out = []
    for ln in RESOLUTION_REPORT.read_text().splitlines():
        if ln.startswith("| ") and not ln.startswith(("| corner", "|---")):
            c = [x.strip() for x in ln.strip().strip("|").split("|")]
            if len(c) != 4:
                raise BolideError(f"{RESOLUTION_REPORT.name}: bad row {ln!r}")
            out.append(tuple(c))
    return out


def test_unresolved_entries_are_listed():
    """The entries whose x1.05 no tolerance can see (a setup/hold or pulse-width entry
    below 20 floor brackets, or a 0) are exactly the rows of reports/liberty_resolution.md,
    and the unmet list carries them while there is one."""
    now = [(c, " / ".join(p), k, f"{v:g}") for c in CORNERS for p, k, v in unresolved(_parsed(c))]
    listed = _resolution_rows()
    assert sorted(now) == sorted(listed), \
        f"{len(set(now) - set(listed))} unlisted, {len(set(listed) - set(now))} listed but resolved: " \
        f"run `bolide libdiff --resolution` and update {RESOLUTION_REPORT.name}"
    msg = problem("liberty_resolution", not now, f"{len(now)} entries")
    assert msg is None, msg


# --------------------------------------------------------------- the review's faults
def _fault_rows() -> list[dict]:
    lines = [ln for ln in FAULTS.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    return list(csv.DictReader(lines))


def _apply_fault(lib: Group, r: dict) -> None:
    """Apply one row of tests/cases/liberty_faults.csv to a parsed library."""
    c = _cell(lib, r["cell"])
    gids = tuple(x.replace("; ", ", ") for x in r["group"].split(" / ") if x)
    g = _sub(c, gids) if gids else c
    op, arg = r["edit"], r["arg"]
    if op == "scale":            # arg: attr[i][j] x factor, or attr x factor
        m = re.fullmatch(r"(\w+)(?:\[(\d+)\]\[(\d+)\])?\s*x\s*([0-9.]+)", arg)
        attr, i, j, f = m.group(1), m.group(2), m.group(3), float(m.group(4))
        if i is None:
            if isinstance(g.attrs[attr][0], list):
                g.attrs[attr][0] = [", ".join(repr(float(x) * f) for x in s.split(",")) for s in g.attrs[attr][0]]
            else:
                g.attrs[attr][0] = repr(float(g.attrs[attr][0]) * f)
        else:
            rows = [s.split(",") for s in g.attrs[attr][0]]
            rows[int(i)][int(j)] = repr(float(rows[int(i)][int(j)]) * f)
            g.attrs[attr][0] = [",".join(x) for x in rows]
    elif op == "add":            # arg: attr[i][j] + ns
        m = re.fullmatch(r"(\w+)\[(\d+)\]\[(\d+)\]\s*\+\s*([0-9.]+)", arg)
        attr, i, j, d = m.group(1), int(m.group(2)), int(m.group(3)), float(m.group(4))
        rows = [s.split(",") for s in g.attrs[attr][0]]
        rows[i][j] = repr(float(rows[i][j]) + d)
        g.attrs[attr][0] = [",".join(x) for x in rows]
    elif op == "set":            # arg: attr = text
        attr, text = (x.strip() for x in arg.split("=", 1))
        g.attrs[attr] = [text]
    elif op in ("swap", "swap_tables"):  # two subgroups (type or id): their attributes
        a, b = (x.strip().replace("; ", ", ") for x in arg.split("<->"))  # or their tables swap
        ga = next(s for s in g.groups if s.type == a or diff._group_id(s) == a)
        gb = next(s for s in g.groups if s.type == b or diff._group_id(s) == b)
        if op == "swap":
            ga.attrs, gb.attrs = gb.attrs, ga.attrs
        else:
            ga.groups, gb.groups = gb.groups, ga.groups
    elif op == "delete_row":     # arg: attr row index
        attr, i = arg.split()
        del g.attrs[attr][0][int(i)]
    else:
        raise ValueError(f"unknown edit {op!r}")


@pytest.mark.parametrize("row", _fault_rows(), ids=lambda r: r["fault"])
def test_review_fault_is_caught(row):
    old = _parsed(row["corner"])
    new = _lib(row["corner"])
    _apply_fault(new, row)
    assert differences(old, new), f"{row['fault']} not caught"


def _text_attributes() -> dict[str, tuple]:
    """Every text attribute name of the committed tt library, with its first path."""
    out: dict[str, tuple] = {}
    for p, (k, _) in diff.entries(_parsed("tt")).items():
        name = p[-1].split("#")[0]
        if k == "text" and name != "rows":
            out.setdefault(name, p)
    return out


@pytest.mark.parametrize("attr", sorted(_text_attributes()))
def test_each_text_attribute_changed_fails(attr):
    """Each text attribute of the library (units, thresholds, operating conditions,
    template variables, when, direction, function, clock, timing_sense, timing_type,
    related_pin, the latch/ff/statetable attributes ...), changed at its first
    occurrence, is a difference; the unchanged copy is none."""
    p = _text_attributes()[attr]
    new = _lib("tt")
    g, name = _walk(new, p)
    v = g.attrs[name][0]
    g.attrs[name][0] = (v + ["x"]) if isinstance(v, list) else v + "x"
    bad = differences(_parsed("tt"), new)
    assert bad, f"{' / '.join(p)} changed, not seen"
    gp = _group_path(p)[:-1] if attr in ("when", "related_pin", "timing_type") else _group_path(p)
    assert all(d.path[1:len(gp) + 1] == gp for d in bad), bad[:2]   # seen where it was changed


def test_tolerances_cover_the_measured_reproduction():
    """reports/liberty_reproduction.md: one row per numeric kind, stating the tolerance the
    comparison uses (diff.tolerance_text) and how many numbers two regenerations on clean
    clones put beyond it (0 for every kind)."""
    if not REPRO_REPORT.is_file():
        raise BolideError(f"missing {REPRO_REPORT.name}")
    rows = {}
    for ln in REPRO_REPORT.read_text().splitlines():
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if ln.startswith("| ") and c[0] in KINDS:
            rows[c[0]] = c
    assert sorted(rows) == sorted(NUMERIC), f"kinds in {REPRO_REPORT.name}: {sorted(rows)}"
    for k, c in rows.items():
        assert c[-1] == diff.tolerance_text(k), f"{k}: report says {c[-1]!r}, diff.py {diff.tolerance_text(k)!r}"
        assert c[-2] == "0", f"{k}: {c[-2]} numbers beyond the tolerance in the reproduction"


@pytest.mark.parametrize("order", ["small-first", "large-first"])
@pytest.mark.parametrize("swap", [False, True], ids=["old-new", "new-old"])
def test_largest_reports_the_greater_change_in_both_orders(order, swap):
    """diff.largest (the largest change per kind that `bolide libdiff` and the reproduction
    report give) on two delay entries moved 0.1 % and 0.3 %, in either file order and with
    old and new exchanged: 0.3 %, and two numbers changed."""
    old = _parsed("tt")
    new = _lib("tt")
    nums = [(p, v) for p, k, v in number_entries(old) if k == "delay"][:2]
    facs = (1.001, 1.003) if order == "small-first" else (1.003, 1.001)
    for (p, v), f in zip(nums, facs):
        _set_number(new, p, v * f)
    a, b = (new, old) if swap else (old, new)
    s = diff.largest(a, b)["delay"]
    assert s.changed == 2 and s.beyond == 0
    assert s.largest_rel == pytest.approx(0.003 / 1.003, rel=1e-3), s


def test_a_missing_or_garbled_report_fails(tmp_path, monkeypatch):
    """The report checks fail on their input removed or with a row cut short."""
    mod = __import__(__name__)
    res_text, rep_text = RESOLUTION_REPORT.read_text(), REPRO_REPORT.read_text()
    for attr, test in (("RESOLUTION_REPORT", _resolution_rows),
                       ("REPRO_REPORT", test_tolerances_cover_the_measured_reproduction)):
        monkeypatch.setattr(mod, attr, tmp_path / "absent.md")
        with pytest.raises(BolideError, match="missing"):
            test()
    bad = tmp_path / "garbled.md"
    bad.write_text(res_text.replace(" | setup/hold | ", " | ", 1))
    monkeypatch.setattr(mod, "RESOLUTION_REPORT", bad)
    with pytest.raises(BolideError, match="bad row"):
        _resolution_rows()
    rep = tmp_path / "repro.md"
    rep.write_text("\n".join(ln for ln in rep_text.splitlines() if not ln.startswith("| energy |")))
    monkeypatch.setattr(mod, "REPRO_REPORT", rep)
    with pytest.raises(AssertionError, match="kinds in"):
        test_tolerances_cover_the_measured_reproduction()
