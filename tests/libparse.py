"""A small Liberty reader for the tests, written apart from the writer
(iris_weave.views.liberty) so the checks do not share its code."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)      # simple attributes (last wins)
    complex: dict = field(default_factory=dict)    # name -> list of arg lists
    groups: list = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        g = self.sub(kind, name)
        assert len(g) == 1, f"expected one {kind} {name or ''} in {self.kind} {self.args}, got {len(g)}"
        return g[0]

    def floats(self, name: str) -> list[list[float]]:
        rows = self.complex[name][0]
        return [[float(x) for x in r.split(",")] for r in rows]


def _tokens(text: str):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"cannot read Liberty at offset {pos}: {text[pos:pos+40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok is None:
            continue
        yield tok


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group):
        nonlocal i
        while toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":
                i += 1
                val = []
                while toks[i] != ";":
                    val.append(unq(toks[i]))
                    i += 1
                i += 1
                g.attrs[name] = " ".join(val)
            elif toks[i] == "(":
                i += 1
                args = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        args.append(unq(toks[i]))
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    child = Group(name, args)
                    group_body(child)
                    g.groups.append(child)
                else:
                    if toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"unexpected token {toks[i]!r} after {name!r}")
        i += 1

    assert toks[0] == "library"
    i = 1
    assert toks[i] == "("
    args = []
    i += 1
    while toks[i] != ")":
        args.append(unq(toks[i]))
        i += 1
    i += 2  # ) {
    lib = Group("library", args)
    group_body(lib)
    return lib


def bilinear(x_idx, y_idx, table, x, y) -> float:
    """Bilinear interpolation inside the table (x: index_1 rows, y: index_2 columns)."""
    i = max(k for k in range(len(x_idx) - 1) if x_idx[k] <= x)
    j = max(k for k in range(len(y_idx) - 1) if y_idx[k] <= y)
    tx = (x - x_idx[i]) / (x_idx[i + 1] - x_idx[i])
    ty = (y - y_idx[j]) / (y_idx[j + 1] - y_idx[j])
    v00, v01 = table[i][j], table[i][j + 1]
    v10, v11 = table[i + 1][j], table[i + 1][j + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty
            + v10 * tx * (1 - ty) + v11 * tx * ty)
