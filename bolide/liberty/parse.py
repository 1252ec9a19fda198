"""Small Liberty reader (groups, simple and complex attributes) for tests and checks.

Group(type, args, attrs: {name: [values]}, groups: [Group]). Numbers in tables come
back as lists of floats via Group.table(name).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    type: str
    args: list[str]
    attrs: dict[str, list] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, type_: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.type == type_ and (name is None or (g.args and g.args[0] == name))]

    def one(self, attr: str):
        v = self.attrs.get(attr)
        return v[0] if v else None

    def numbers(self, attr: str) -> list[list[float]]:
        """'values' / 'index_1': list of rows of floats."""
        v = self.attrs.get(attr)
        if not v:
            return []
        return [[float(x) for x in s.split(",")] for s in v[0]]


def _unq(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOK.findall(text)
    pos = 0

    def parse_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs.setdefault(name, []).append(" ".join(val))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    parse_body(child)
                    g.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")

    root = Group("root", [])
    parse_body(root)
    return root.groups[0]


def timing_tables(lib: Group) -> dict[tuple, list[list[float]]]:
    """{(cell, pin, related_pin, timing_type, table): values} for every timing table."""
    out = {}
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for tab in t.groups:
                    key = (cell.args[0], pin.args[0], t.one("related_pin"), t.one("timing_type"), tab.type)
                    out[key] = tab.numbers("values")
    return out


def scalars(lib: Group) -> dict[tuple, float]:
    """Pin capacitances and leakage values, keyed by cell and pin/when."""
    out = {}
    for cell in lib.sub("cell"):
        c = cell.args[0]
        out[(c, "cell_leakage_power")] = float(cell.one("cell_leakage_power"))
        for lp in cell.sub("leakage_power"):
            out[(c, "leak", lp.one("when"))] = float(lp.one("value"))
        for pin in cell.sub("pin"):
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.one(a) is not None:
                    out[(c, pin.args[0], a)] = float(pin.one(a))
    return out
