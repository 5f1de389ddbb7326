"""Setup, hold and minimum pulse width of sequential cells.

Each constraint is the smallest offset that *passes*, found by a k-section
search (bisection generalised to K interior candidates per round, so that a
round's candidates of every search of a cell run in one batch of ngspice
jobs): ROUNDS rounds of K candidates shrink the start bracket by (K+1)^ROUNDS.
With K = 1 this is plain bisection, one
simulation per search per round.  A candidate passes if the output reaches its new value with a push-out of at
most PUSHOUT over the reference (the same sequence with a generous offset),
measured from the 50 % point of the clock/enable edge (ff; latch setup: from
the 50 % point of the data edge, since a transparent latch passes data),
and holds the right value at the end of the run.  A latch's hold check has
no output transition: it passes if the output never moves more than
GLITCH x vdd away from the value it held.

Offsets follow Liberty: setup = data 50 % before clock 50 %, hold = data
50 % after clock 50 %; min pulse width = 50 %-to-50 % width.

Minimum pulse width (SPEC.md section 4): of a flop, the clock's level(s)
that capture a 1; of a latch, the enable's active level writing 1 over a
stored 0 and 0 over a stored 1, the larger of the two (``min_pulse_widths``);
a cell whose write fights a keeper (``Spec.write_margin``) states it
MPW_MARGIN times wider, so that its write-margin Monte Carlo (SPEC.md
section 3) passes at the stated width.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from .bench import RAMP_PER_SLEW, Point, Run
from .spec import Spec
from .stimuli import DEFAULT_RAMP, SETTLE, Seq, capture, tmax

PUSHOUT = 0.10
GLITCH = 0.10
K = 1                 # candidates per round: plain bisection
ROUNDS = 11           # bracket / 2^11: 2 ps on the +-2 ns setup/hold bracket
POST = 2e-9
TMAX = 10e-12         # s: max time step of the constraint runs
LOAD = 5e-15          # F on the outputs while measuring constraints
RANGE = (-2e-9, 2e-9)  # setup/hold search bracket
PW_RANGE = (0.0, 3e-9)  # min pulse width bracket (lower end: the ramp time)
PW_SLEW = 0.01e-9       # 20-80 % slew of the clock in the pulse-width runs
MPW_MARGIN = 1.5        # pulse width stated / found, for a write that fights a keeper (SPEC.md section 4)


@dataclass
class Search:
    key: tuple                          # (type, constrained dir, rel slew, con slew) etc.
    make: Callable[[float], tuple[Point, Callable[[Run, float | None], tuple[bool, float]]]]
    lo: float
    hi: float
    ref_offset: float
    ref: float | None = None            # reference delay
    result: float | None = None


def _th(spec: Spec, o: str, iq: int) -> int:
    return spec.output_value(o, iq)


def _judge_transition(spec: Spec, start_pin: str, start_rising: bool, iq_new: int):
    """Pass: every output crosses 50 % to its new value after the start pin's
    50 % crossing, within (1+PUSHOUT) x reference, and ends there."""
    def judge(run: Run, ref: float | None, t_after: float) -> tuple[bool, float]:
        ts = run.cross(start_pin, 0.5, start_rising, t_after)
        worst = 0.0
        for o in spec.outputs:
            v = _th(spec, o, iq_new)
            to = run.cross(o, 0.5, v == 1, ts if ts is not None else t_after)
            end = run.v[o][-1] / run.vdd
            if ts is None or to is None or (v == 1 and end < 0.9) or (v == 0 and end > 0.1):
                return False, float("inf")
            worst = max(worst, to - ts)
        return (ref is None or worst <= (1 + PUSHOUT) * ref), worst
    return judge


def _judge_hold_level(spec: Spec, iq_old: int):
    def judge(run: Run, ref, t_after: float) -> tuple[bool, float]:
        dev = 0.0
        m = run.t >= t_after
        for o in spec.outputs:
            v = _th(spec, o, iq_old) * run.vdd
            dev = max(dev, float(abs(run.v[o][m] - v).max()) / run.vdd)
        return dev <= GLITCH, dev
    return judge


def setup_hold_searches(spec: Spec, slews_rel: list[float], slews_con: list[float]) -> list[Search]:
    out = []
    a = spec.clock_active
    loads = {o: LOAD for o in spec.outputs}
    for kind in ("setup", "hold"):
        for d_rise in (True, False):
            for sr in slews_rel:
                for sc in slews_con:
                    out.append(_sh(spec, kind, d_rise, sr, sc, loads, a))
    return out


def _sh(spec, kind, d_rise, sr, sc, loads, a):
    rr, rc = sr * RAMP_PER_SLEW, sc * RAMP_PER_SLEW
    c, d = spec.clock, spec.data
    latch = spec.kind == "latch"
    # the sampling edge: ff: to the active level; latch: to the inactive level
    samp = (1 - a) if latch else a
    new = 1 if d_rise else 0
    old = 1 - new

    def make(off: float):
        s = Seq(spec.all_inputs, {c: 1 - a, d: 0})
        if latch:
            s.set(d, old)
            s.set(c, a)                       # transparent, output = old
            s.wait(SETTLE)
        else:
            # store the opposite of what will be captured
            capture(spec, s, old if kind == "setup" else new)
            s.set(d, old if kind == "setup" else (1 - new))
        t_edge = s.t + RANGE[1] + rc / 2 + rr / 2 + 0.3e-9   # ramp start of the sampling edge
        tc50 = t_edge + rr / 2
        td50 = tc50 - off if kind == "setup" else tc50 + off
        # the data edge (setup: d old->new before; hold: d goes to its 'new'
        # value after the edge, the value held being its opposite)
        s.w[d].at(td50 - rc / 2, rc, new)
        s.w[c].at(t_edge, rr, samp)
        end = max(t_edge + rr, td50 + rc / 2) + POST
        pt = Point(s.w, loads, end, TMAX)
        # order the ramps of d and c by time (the bench demands time order)
        for p in (c, d):
            s.w[p].ramps.sort(key=lambda r: r[0])
        if kind == "setup":
            if latch:
                judge = _judge_transition(spec, d, d_rise, new)
                t_after = td50 - rc
            else:
                judge = _judge_transition(spec, c, samp == 1, new)
                t_after = t_edge - 1e-12
        else:
            if latch:
                judge = _judge_hold_level(spec, old)
                t_after = s.t
            else:
                held = 1 - new            # the value sampled
                judge = _judge_transition(spec, c, samp == 1, held)
                t_after = t_edge - 1e-12
        return pt, (lambda run, ref: judge(run, ref, t_after))

    ref = 2.5e-9
    return Search((kind, "rise" if d_rise else "fall", sr, sc), make, RANGE[0], RANGE[1], ref)


def pulse_searches(spec: Spec) -> list[Search]:
    """Minimum pulse width of the clock (ff: both levels) / enable (active level)."""
    a = spec.clock_active
    c, d = spec.clock, spec.data
    loads = {o: LOAD for o in spec.outputs}
    r = PW_SLEW * RAMP_PER_SLEW
    out = []
    levels = [(a, 1)] + ([(1 - a, 1)] if spec.kind == "ff" else [(a, 0)])
    for lvl, new in levels:
        def make(w: float, lvl=lvl, new=new):
            s = Seq(spec.all_inputs, {c: 1 - a, d: 1 - new})
            capture(spec, s, 1 - new)
            if lvl == a:
                s.set(d, new)
                t0 = s.t
                s.w[c].at(t0, r, a)
                s.w[c].at(t0 + w, r, 1 - a)     # 50 %-to-50 % width w
                start_pin_rising = a == 1
                t_after = t0 - 1e-12
            else:
                s.set(c, a)                      # captures 0 again (d = 0)
                s.set(d, 1)
                t0 = s.t
                s.w[c].at(t0, r, 1 - a)
                s.w[c].at(t0 + w, r, a)          # the edge that must capture 1
                start_pin_rising = a == 1
                t_after = t0 + w - 1e-12
            end = t0 + w + r + POST
            judge = _judge_transition(spec, c, start_pin_rising, new)
            return (Point(s.w, loads, end, TMAX),
                    lambda run, ref: judge(run, ref, t_after))
        out.append(Search(("min_pulse_width", "high" if lvl == 1 else "low", new), make,
                          r, PW_RANGE[1], 2.5e-9))
    return out


def min_pulse_widths(spec: Spec, searches: list[Search]) -> dict[str, float]:
    """{level: width in s} from solved pulse searches: the larger over the
    values written at one level, times MPW_MARGIN for a write that fights a
    keeper (SPEC.md section 4)."""
    out: dict[str, float] = {}
    for s in searches:
        if s.result is None:
            raise RuntimeError(f"pulse width search {s.key} has no result")
        lvl = s.key[1]
        out[lvl] = max(out.get(lvl, 0.0), s.result)
    k = MPW_MARGIN if spec.write_margin else 1.0
    return {lvl: v * k for lvl, v in out.items()}


def solve(searches: list[Search], run_points: Callable[[list[Point]], list[Run]]) -> None:
    """Reference runs, then ROUNDS rounds of K candidates per search."""
    pts, judges = [], []
    for s in searches:
        p, j = s.make(s.ref_offset)
        pts.append(p)
        judges.append(j)
    for s, run, j in zip(searches, run_points(pts), judges):
        ok, val = j(run, None)
        if not ok or val == float("inf"):
            raise RuntimeError(f"constraint {s.key}: reference run fails")
        s.ref = val
    for rnd in range(ROUNDS):
        pts, where = [], []
        for k, s in enumerate(searches):
            cands = [s.lo + (s.hi - s.lo) * (i + 1) / (K + 1) for i in range(K)]
            if rnd == 0:
                cands = [s.lo] + cands + [s.hi]
            for c in cands:
                p, j = s.make(c)
                pts.append(p)
                where.append((k, c, j))
        runs = run_points(pts)
        res: dict[int, list[tuple[float, bool]]] = {}
        for (k, c, j), run in zip(where, runs):
            ok, _ = j(run, searches[k].ref)
            res.setdefault(k, []).append((c, ok))
        for k, s in enumerate(searches):
            r = sorted(res[k])
            if rnd == 0:
                if not r[-1][1]:
                    raise RuntimeError(f"constraint {s.key}: fails even at {s.hi:.3g} s")
                if r[0][1]:
                    raise RuntimeError(f"constraint {s.key}: passes already at {s.lo:.3g} s; "
                                       "widen the search bracket")
            else:
                r = [(s.lo, False)] + r + [(s.hi, True)]
            # smallest candidate from which every larger candidate passes
            i = len(r) - 1
            while i > 0 and r[i - 1][1]:
                i -= 1
            s.hi, s.lo = r[i][0], r[i - 1][0]
    for s in searches:
        s.result = s.hi
