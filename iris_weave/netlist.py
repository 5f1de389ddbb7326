"""Reading a cell's SPICE netlist for simulation.

Accepts the two forms met in this project:

* Magic ``ext2spice`` output (dimensions in micrometres, e.g. ``w=0.65``,
  optional ``.option scale=...``, parasitic ``C`` cards; with
  ``ext2spice subcircuit top on`` it is wrapped in ``.subckt``, otherwise
  the devices sit at top level);
* the kit's ``sky130_fd_sc_hd.spice`` (one big file, ``w=420000u`` which the
  models' own ``.option scale=1.0u`` turns into 0.42 um).

The sky130 model files set ``.option scale=1.0u``, so device dimensions must
reach ngspice as micrometre numbers.  A netlist that brings its own
``.option scale=S`` has its device dimensions rewritten into micrometres
(lengths x S/1e-6, areas x (S/1e-6)^2) and its option line dropped, so the
two scales never fight.  Files are read where they lie; only the selected
subcircuits are written to the bench's work folder.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A netlist that cannot be used; the message names the file and line."""


@dataclass
class Line:
    text: str      # logical line, continuations joined
    lineno: int    # first physical line (1-based)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lineno: int
    body: list[Line] = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subckts: dict[str, Subckt]
    top: list[Line]            # cards outside any .subckt
    scale: float | None        # value of .option scale, if the file sets one
    scale_lineno: int | None


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                  re.IGNORECASE)


def spice_number(tok: str) -> float | None:
    m = _NUM.match(tok.strip())
    if not m:
        return None
    v = float(m.group(1))
    if m.group(2):
        v *= _SUFFIX[m.group(2).lower()]
    return v


def _logical_lines(path: Path) -> list[Line]:
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read netlist: {e}") from None
    out: list[Line] = []
    for i, s in enumerate(raw, 1):
        st = s.strip()
        if not st or st.startswith("*"):
            continue
        # inline comments: '$' or ';' after a blank, and Magic's '**FLOATING' tag
        st = re.split(r"\s(?:[$;]|\*\*)", " " + st, maxsplit=1)[0].strip()
        if not st:
            continue
        if st.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{i}: continuation line '+' with nothing to continue")
            out[-1].text += " " + st[1:].strip()
        else:
            out.append(Line(st, i))
    return out


def read(path: str | Path) -> Netlist:
    path = Path(path)
    lines = _logical_lines(path)
    subckts: dict[str, Subckt] = {}
    top: list[Line] = []
    cur: Subckt | None = None
    scale = None
    scale_lineno = None
    for ln in lines:
        toks = ln.text.split()
        key = toks[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NetlistError(f"{path}:{ln.lineno}: nested .subckt (inside "
                                   f"{cur.name} from line {cur.lineno})")
            if len(toks) < 2:
                raise NetlistError(f"{path}:{ln.lineno}: .subckt without a name")
            ports = [t for t in toks[2:] if "=" not in t]
            cur = Subckt(toks[1], ports, ln.lineno)
            if toks[1] in subckts:
                raise NetlistError(f"{path}:{ln.lineno}: subckt {toks[1]} defined twice "
                                   f"(first at line {subckts[toks[1]].lineno})")
        elif key == ".ends":
            if cur is None:
                raise NetlistError(f"{path}:{ln.lineno}: .ends without .subckt")
            subckts[cur.name] = cur
            cur = None
        elif key in (".option", ".options"):
            m = re.search(r"\bscale\s*=\s*(\S+)", ln.text, re.IGNORECASE)
            if m:
                v = spice_number(m.group(1))
                if v is None or v <= 0:
                    raise NetlistError(f"{path}:{ln.lineno}: unreadable scale '{m.group(1)}'")
                scale, scale_lineno = v, ln.lineno
                rest = re.sub(r"\bscale\s*=\s*\S+", "", ln.text, flags=re.IGNORECASE).split()
                if len(rest) > 1:   # keep other options
                    (cur.body if cur else top).append(Line(" ".join(rest), ln.lineno))
            else:
                (cur.body if cur else top).append(ln)
        elif key == ".end":
            break
        elif key.startswith(".") and key not in (".param", ".global", ".include", ".lib"):
            # analysis / control cards do not belong in a cell netlist
            if cur is None:
                continue
            raise NetlistError(f"{path}:{ln.lineno}: unexpected card '{toks[0]}' inside "
                               f"subckt {cur.name}")
        else:
            (cur.body if cur else top).append(ln)
    if cur is not None:
        raise NetlistError(f"{path}:{cur.lineno}: .subckt {cur.name} has no .ends")
    return Netlist(path, subckts, top, scale, scale_lineno)


_DIM_LEN = {"w", "l", "pd", "ps"}
_DIM_AREA = {"ad", "as"}


def _rescale_card(ln: Line, factor: float, path: Path) -> str:
    toks = ln.text.split()
    if toks[0][0].lower() not in "xm":
        return ln.text
    out = []
    for t in toks:
        if "=" in t:
            k, v = t.split("=", 1)
            kl = k.lower()
            if kl in _DIM_LEN or kl in _DIM_AREA:
                num = spice_number(v)
                if num is None:
                    raise NetlistError(f"{path}:{ln.lineno}: cannot rescale {k}={v}")
                num *= factor if kl in _DIM_LEN else factor * factor
                t = f"{k}={num:.6g}"
        out.append(t)
    return " ".join(out)


def _instantiated(sub: Subckt) -> set[str]:
    names = set()
    for ln in sub.body:
        toks = ln.text.split()
        if toks[0][0].lower() == "x":
            pos = [t for t in toks[1:] if "=" not in t]
            if pos:
                names.add(pos[-1])
    return names


MODEL_SCALE = 1e-6   # the sky130 models set .option scale=1.0u


def subckt_text(nl: Netlist, cell: str, ports_if_flat: list[str] | None = None) -> tuple[str, Subckt]:
    """Text of subckt ``cell`` and every subckt of the file it instantiates.

    If the file has no subckt named ``cell`` but holds a flat (top-level)
    Magic extraction, it is wrapped in ``.subckt cell <ports_if_flat>``,
    provided every one of those ports appears as a node.
    """
    factor = (nl.scale / MODEL_SCALE) if nl.scale else None
    if cell not in nl.subckts:
        if nl.subckts or not nl.top or not ports_if_flat:
            have = ", ".join(sorted(nl.subckts)[:8]) or "none"
            raise NetlistError(f"{nl.path}:1: no '.subckt {cell}' in the netlist "
                               f"(subckts found: {have})")
        nodes = set()
        for ln in nl.top:
            toks = ln.text.split()
            if toks[0][0].lower() in "xmcr":
                nodes.update(t for t in toks[1:] if "=" not in t)
        missing = [p for p in ports_if_flat if p not in nodes]
        if missing:
            raise NetlistError(f"{nl.path}:1: flat netlist (no .subckt) lacks nodes for "
                               f"ports {missing}")
        sub = Subckt(cell, list(ports_if_flat), 1, list(nl.top))
        subs = {cell: sub}
    else:
        subs = nl.subckts
    order: list[str] = []
    todo = [cell]
    while todo:
        n = todo.pop()
        if n in order:
            continue
        order.append(n)
        todo.extend(c for c in _instantiated(subs[n]) if c in subs)
    parts = [f"* from {nl.path}" + (f" (scale {nl.scale:g} rewritten to um)" if factor else "")]
    for n in reversed(order):
        s = subs[n]
        parts.append(f".subckt {s.name} {' '.join(s.ports)}")
        for ln in s.body:
            parts.append(_rescale_card(ln, factor, nl.path) if factor else ln.text)
        parts.append(".ends")
    return "\n".join(parts) + "\n", subs[cell]
