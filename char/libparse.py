"""A small strict Liberty reader for the Verilog model writer.

Returns a tree of groups: {"type", "args", "attrs", "complex", "groups"}.
Anything it cannot read is an error (never a silent skip).
"""
import re

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibError(Exception):
    pass


def tokens(text):
    pos = 0
    out = []
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibError("cannot read Liberty at offset %d" % pos)
        tok = m.group(0)
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        out.append(tok)
    return out


def unquote(t):
    return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t


def parse(text):
    toks = tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(expect=None):
        t = peek()
        if t is None:
            raise LibError("Liberty ends early")
        if expect is not None and t != expect:
            raise LibError("expected %r, found %r" % (expect, t))
        pos[0] += 1
        return t

    def statement(parent):
        name = take()
        t = take()
        if t == ":":
            val = []
            while peek() != ";":
                val.append(take())
            take(";")
            parent["attrs"].append((name, " ".join(unquote(v) for v in val)))
            return
        if t != "(":
            raise LibError("expected ':' or '(' after %r, found %r" % (name, t))
        args = []
        while peek() != ")":
            a = take()
            if a != ",":
                args.append(unquote(a))
        take(")")
        if peek() == "{":
            take("{")
            g = {"type": name, "args": args, "attrs": [], "complex": [], "groups": []}
            while peek() != "}":
                statement(g)
            take("}")
            parent["groups"].append(g)
        else:
            take(";")
            parent["complex"].append((name, args))

    root = {"type": "", "args": [], "attrs": [], "complex": [], "groups": []}
    statement(root)
    if peek() is not None:
        raise LibError("text after the library group: %r" % peek())
    if len(root["groups"]) != 1 or root["groups"][0]["type"] != "library":
        raise LibError("no library group")
    return root["groups"][0]


def attr(g, name):
    vals = [v for n, v in g["attrs"] if n == name]
    if len(vals) != 1:
        raise LibError("group %s(%s): %d attributes %s" % (g["type"], ",".join(g["args"]),
                                                           len(vals), name))
    return vals[0]


def groups(g, typ):
    return [x for x in g["groups"] if x["type"] == typ]


def numbers(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """index_1, index_2 (or None) and the values as rows."""
    idx = {}
    vals = None
    for name, args in g["complex"]:
        if name in ("index_1", "index_2"):
            idx[name] = numbers(" ".join(args))
        elif name == "values":
            vals = [numbers(a) for a in args]
    if vals is None or "index_1" not in idx:
        raise LibError("table %s has no index_1 or values" % g["type"])
    return idx["index_1"], idx.get("index_2"), vals


def lookup(g, x1, x2=None):
    """The table entry at index values x1 (and x2), which must be points
    of the table's indices."""
    i1, i2, vals = table(g)
    if x1 not in i1:
        raise LibError("%g is not a point of index_1 %s" % (x1, i1))
    r = i1.index(x1)
    if i2 is None:
        return vals[0][r]
    if x2 not in i2:
        raise LibError("%g is not a point of index_2 %s" % (x2, i2))
    return vals[r][i2.index(x2)]


def pins(cell):
    """Every pin group of a cell, including those inside bus groups."""
    out = list(groups(cell, "pin"))
    for b in groups(cell, "bus"):
        out += groups(b, "pin")
    return out
