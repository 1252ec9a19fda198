"""Small Liberty reader (groups, simple and complex attributes) for tests and checks.

Group(type, args, attrs: {name: [values]}, groups: [Group]). Numbers in tables come
back as lists of floats via Group.numbers(name).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from bolide.errors import BolideError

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
    """The library group of a Liberty text. A simple attribute is `name : value ;` with one
    value (a quoted string counts as one); anything else (a missing `;`, `:` or `}`, an
    unbalanced brace, text after the library group) is a BolideError naming the token."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks = _TOK.findall(text)
    pos = 0

    def fail(what: str):
        near = " ".join(toks[max(0, pos - 2):pos + 3])
        raise BolideError(f"Liberty parse error: {what} at token {pos} (near: {near[:80]})")

    def tok(k: int = 0) -> str:
        if pos + k >= len(toks):
            fail("unexpected end of text")
        return toks[pos + k]

    def parse_body(g: Group, top: bool):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                if top:
                    fail("'}' without an open group")
                pos += 1
                return
            if t in "{}();:,":
                fail(f"unexpected {t!r}")
            name = t
            pos += 1
            if tok() == ":":
                pos += 1
                val = tok()
                if val in "{}();:,":
                    fail(f"attribute {name} has no value")
                pos += 1
                if tok() != ";":
                    fail(f"attribute {name}: expected ';' after one value")
                pos += 1
                g.attrs.setdefault(name, []).append(_unq(val))
            elif tok() == "(":
                pos += 1
                args = []
                while tok() != ")":
                    if tok() in "{}(;:":
                        fail(f"{name}(...): unexpected {tok()!r}")
                    if tok() != ",":
                        args.append(_unq(tok()))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    parse_body(child, False)
                    g.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                fail(f"{name}: expected ':' or '('")
        if not top:
            fail(f"group {g.type}({', '.join(g.args)}) not closed")

    root = Group("root", [])
    parse_body(root, True)
    if len(root.groups) != 1 or root.attrs:
        raise BolideError("Liberty parse error: the text must hold exactly one library group")
    return root.groups[0]
