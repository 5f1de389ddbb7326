"""Input sequences built from a cell's Spec (no cell named here).

Every builder returns a bench.Point plus the times of the events the
measurement reads.  Times are in seconds; ``ramp`` is the full 0-100 % ramp
(20-80 % slew x RAMP_PER_SLEW).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .bench import RAMP_PER_SLEW, Point, Wave
from .spec import DEFAULT_SETTLE, Arc, Spec

R_EST = 25e3          # ohm: pessimistic output resistance, sizes the waiting times
SETTLE = DEFAULT_SETTLE   # s: minimum wait after an event (a cell may state a longer one)
DEFAULT_RAMP = 0.05e-9 * RAMP_PER_SLEW   # ramp of pins that only set up a state


def gap(ramp: float, load: float, settle: float = SETTLE) -> float:
    """Wait after an input ramp: the cell's settle time (Spec.settle), both
    ramps and three time constants of the load through R_EST."""
    return settle + 2 * ramp + 3 * R_EST * load


def tmax(ramp: float) -> float:
    return min(10e-12, max(2e-12, ramp / 10))


@dataclass
class Event:
    t: float            # start of the related pin's ramp
    ramp: float
    rising_in: bool
    out_rising: bool    # direction the output takes
    window: float       # time until the next event


class Seq:
    """Builder of a sequence of input changes, each followed by a wait."""

    def __init__(self, inputs: list[str], init: dict[str, int], t0: float = 0.2e-9):
        self.w = {p: Wave(init.get(p, 0)) for p in inputs}
        self.t = t0

    def val(self, p: str) -> int:
        return self.w[p].last

    def set(self, p: str, v: int, ramp: float = DEFAULT_RAMP, wait: float = SETTLE) -> float:
        """Ramp p to v now (no-op if already v); returns the ramp start."""
        t = self.t
        if self.val(p) != v:
            self.w[p].at(t, ramp, v)
            self.t = t + ramp + wait
        return t

    def wait(self, dt: float):
        self.t += dt


def capture(spec: Spec, s: Seq, iq: int, load: float = 0.0):
    """Store iq in a sequential cell, leaving the clock/enable inactive.

    The clock stays active, and the sequence waits after it returns, for
    gap(DEFAULT_RAMP, load): in a cell whose output node is itself a storage
    node (the NAND SR latch of a sense-amplifier flop drives Q directly) the
    value is written only while the clock is active, and through the output
    load that takes as long as the output transition.  A fixed SETTLE here
    returned the clock before Q had flipped at large loads (ss), the latch
    restored the old value and the measured edge then had nothing to move."""
    c, d, a = spec.clock, spec.data, spec.clock_active
    g = max(gap(DEFAULT_RAMP, load, spec.settle), spec.clock_hold)
    s.set(c, 1 - a)
    s.set(d, iq)
    s.set(c, a, wait=g)
    s.set(c, 1 - a, wait=g)


def arc_point(spec: Spec, arc: Arc, slew: float, load: float) -> tuple[Point, list[Event]]:
    """Two measured events on ``arc``: the output rises once and falls once."""
    ramp = slew * RAMP_PER_SLEW
    g = gap(ramp, load, spec.settle)
    loads = {o: (load if o == arc.output else 0.0) for o in spec.outputs}
    events: list[Event] = []
    if arc.timing_type == "three_state_enable":
        s, events = _enable_events(spec, arc, ramp, g)
    elif arc.timing_type == "combinational":
        init = dict(arc.side)
        init[arc.related] = 0
        s = Seq(spec.all_inputs, init, t0=0.5e-9)
        if spec.sequential:      # a transparent latch: settle its state first
            s.wait(SETTLE)
        for v in (1, 0):
            before = _out(spec, arc, {**arc.side, arc.related: 1 - v})
            after = _out(spec, arc, {**arc.side, arc.related: v})
            t = s.set(arc.related, v, ramp, g)
            events.append(Event(t, ramp, v == 1, after > before, g))
    else:
        s = Seq(spec.all_inputs, {spec.clock: 1 - spec.clock_active, spec.data: 0})
        capture(spec, s, 0, load)
        for iq in (1, 0):
            s.set(spec.data, iq)
            a = spec.clock_active
            # the clock stays active for the output transition, and at least
            # for the cell's stated clock_hold (a pulsed flop's output stage
            # is clocked: it finishes only while the clock is active)
            ga = max(g, spec.clock_hold)
            t = s.set(spec.clock, a, ramp, ga)
            out_rises = spec.output_value(arc.output, iq) == 1
            events.append(Event(t, ramp, a == 1, out_rises, ga))
            s.set(spec.clock, 1 - a, ramp, SETTLE)
    return Point(s.w, loads, s.t + 0.1e-9, tmax(ramp)), events


def _enable_events(spec: Spec, arc: Arc, ramp: float, g: float) -> tuple["Seq", list[Event]]:
    """three_state_enable arc: for each output value v, drive the output to
    !v, float it, set the other inputs for v, then move ``arc.related`` to
    its enabling value: the output goes from !v (held on its capacitance) to v."""
    from .spec import evaluate
    a, o = arc.related, arc.output
    ts = spec.three_state[o]
    others = [p for p in spec.inputs if p != a]
    side_for: dict[int, dict] = {}
    en = None
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        f0, f1 = evaluate(ts, {**side, a: 0}), evaluate(ts, {**side, a: 1})
        if f0 == f1:
            continue
        e = 1 if f0 else 0                    # value of a that drives the output
        if en is None:
            en = e
        if e != en:
            continue
        y = evaluate(spec.functions[o], {**side, a: e})
        side_for.setdefault(y, side)
    if set(side_for) != {0, 1}:
        raise ValueError(f"{spec.cell}: {a} enables {o} but the output cannot be set both ways")
    s = Seq(spec.inputs, {**side_for[0], a: en}, t0=0.5e-9)
    events = []
    for v in (1, 0):
        for p, x in side_for[1 - v].items():   # drive !v
            s.set(p, x)
        s.set(a, en)
        s.wait(SETTLE)
        s.set(a, 1 - en)                        # float the output, holding !v
        for p, x in side_for[v].items():
            s.set(p, x)
        t = s.set(a, en, ramp, g)
        events.append(Event(t, ramp, en == 1, v == 1, g))
    return s, events


def _out(spec: Spec, arc: Arc, vals: dict[str, int]) -> int:
    from .spec import evaluate
    if spec.kind == "comb":
        return evaluate(spec.functions[arc.output], vals)
    # transparent latch: IQ = data
    return spec.output_value(arc.output, vals[spec.data])


def quiet_toggle(spec: Spec, pin: str, slew: float, power_only: bool = False
                 ) -> list[tuple[Point, list[Event], dict]]:
    """Points where ``pin`` rises then falls and no output moves (for input
    capacitance and input internal power); one per usable state of the
    other pins.  Returns (point, [rise event, fall event], state).
    A pin with more than MAX_QUIET_STATES usable states gets a fixed sample
    of that many; with ``power_only`` (the slews where only the pin's
    internal power is read, not its capacitance) every fourth of them
    (POWER_QUIET_STATES)."""
    ramp = slew * RAMP_PER_SLEW
    g = gap(ramp, 0.0, spec.settle) + 1e-9
    loads = {o: 0.0 for o in spec.outputs}
    out = []
    cases = []   # (initial values, iq or None, state label)
    sampled = False
    if spec.kind == "pass":
        a, b, on = spec.switch
        others = [p for p in spec.inputs if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            quiet = (side[a] == side[b]) if pin == on else (side[on] == 0)
            if quiet:      # control with equal tracks; a track with the switch open
                cases.append((side, None, dict(side)))
    elif spec.kind == "comb":
        others = [p for p in spec.inputs if p != pin]
        quiet = lambda side: all(_quiet(spec, o, side, pin) for o in spec.outputs)  # noqa: E731
        if len(others) > ENUMERATE_MAX_INPUTS:
            sides = _draw_states(others, MAX_QUIET_STATES, quiet, f"{spec.cell} pin {pin}")
            sampled = True
        else:
            sides = [s for s in (dict(zip(others, v))
                                 for v in itertools.product((0, 1), repeat=len(others)))
                     if quiet(s)]
        cases += [(side, None, dict(side)) for side in sides]
    elif pin == spec.clock:
        # the clock toggles with data equal to the stored value: nothing changes
        for iq in (0, 1):
            cases.append(({spec.data: iq}, iq, {spec.data: iq, "IQ": iq}))
    else:
        # data moves while the storage is opaque (ff: at both clock levels)
        levels = [1 - spec.clock_active] + ([spec.clock_active] if spec.kind == "ff" else [])
        for c in levels:
            for iq in (0, 1):
                cases.append(({spec.clock: c}, iq, {spec.clock: c, "IQ": iq}))
    if len(cases) > MAX_QUIET_STATES:
        # a wide cell (rmux8_2: 1024 states per data pin): a fixed pseudo-random
        # sample (seed 0, the same on every run); the pin's capacitance and
        # power are the sample mean, as cell_leakage_power is
        import numpy as np
        pick = np.random.default_rng(0).choice(len(cases), MAX_QUIET_STATES, replace=False)
        cases = [cases[i] for i in sorted(pick)]
        sampled = True
    if sampled and power_only:
        cases = cases[::MAX_QUIET_STATES // POWER_QUIET_STATES]
    for side, iq, state in cases:
        if iq is None:
            # a tri-state output starts driven, so that it holds its value
            # when the pin floats it (no output transition in the window)
            en = _driving_value(spec, side, pin)
            s = Seq(spec.inputs, {**side, pin: en}, t0=0.5e-9)
            if en == 1:
                s.wait(SETTLE)
                s.set(pin, 0)
        else:
            s = Seq(spec.all_inputs, {spec.clock: 1 - spec.clock_active, spec.data: 0})
            capture(spec, s, iq)
            for p, v in side.items():
                s.set(p, v)
            s.set(pin, 0)
        s.wait(0.5e-9)
        ev = []
        for v in (1, 0):
            t = s.set(pin, v, ramp, g)
            ev.append(Event(t, ramp, v == 1, False, g))
        out.append((Point(s.w, loads, s.t + 0.1e-9, tmax(ramp)), ev, state))
    return out


def _quiet(spec: Spec, o: str, side: dict[str, int], pin: str) -> bool:
    """Does ``o`` keep its value while ``pin`` toggles (a floating output
    keeps the value it was last driven to)?"""
    v0, v1 = {**side, pin: 0}, {**side, pin: 1}
    d0, d1 = spec.driven(o, v0), spec.driven(o, v1)
    if d0 and d1:
        return _out(spec, _A(o), v0) == _out(spec, _A(o), v1)
    if not d0 and not d1:
        return True
    # driven on one side only: the driven value is held while floating
    return True


def _driving_value(spec: Spec, side: dict[str, int], pin: str) -> int:
    """Start value of ``pin`` in a quiet toggle: one at which every tri-state
    output is driven (0 when there is no tri-state output)."""
    for v in (0, 1):
        if all(spec.driven(o, {**side, pin: v}) for o in spec.outputs):
            return v
    return 0


def _A(o):
    return Arc("", o, "combinational", "")


MAX_LEAKAGE_STATES = 64     # every state up to 6 inputs (the kit's mux4 lists 64)
MAX_QUIET_STATES = 32       # per pin: every state of the other pins up to 6 inputs
POWER_QUIET_STATES = 8     # per pin of a sampled cell, at the slews read for power only
ENUMERATE_MAX_INPUTS = 12   # above: states are drawn at random, not listed (lut4_1: 2^20)


def _draw_states(pins: list[str], n: int, keep, what: str) -> list[dict[str, int]]:
    """``n`` distinct states of ``pins`` accepted by ``keep``, drawn uniformly
    at random (seed 0: the same on every run), in lexicographic order: for a
    cell too wide to list its states (2^20 for lut4_1).  An error if the
    acceptable states are too rare to find."""
    import numpy as np
    rng = np.random.default_rng(0)
    got: dict[tuple, dict[str, int]] = {}
    for _ in range(1000 * n):
        v = tuple(int(x) for x in rng.integers(0, 2, len(pins)))
        if v in got:
            continue
        st = dict(zip(pins, v))
        if keep(st):
            got[v] = st
            if len(got) == n:
                return [got[k] for k in sorted(got)]
    raise ValueError(f"{what}: found only {len(got)} of {n} usable states in {1000 * n} draws")


def leakage_states(spec: Spec) -> list[dict[str, int]]:
    """Every state (inputs, plus IQ for a sequential cell) the cell can sit
    in; a cell with more than MAX_LEAKAGE_STATES of them (rmux8_2 has 2048)
    gets a fixed pseudo-random sample of that many (seed 0, the same on every
    run), so its cell_leakage_power is the sample mean."""
    if not spec.sequential and spec.kind != "pass" and len(spec.inputs) > ENUMERATE_MAX_INPUTS:
        return _draw_states(spec.inputs, MAX_LEAKAGE_STATES, lambda s: True, spec.cell)
    states = _all_leakage_states(spec)
    if len(states) <= MAX_LEAKAGE_STATES:
        return states
    import numpy as np
    pick = np.random.default_rng(0).choice(len(states), MAX_LEAKAGE_STATES, replace=False)
    return [states[i] for i in sorted(pick)]


def _all_leakage_states(spec: Spec) -> list[dict[str, int]]:
    import itertools
    states = []
    for vals in itertools.product((0, 1), repeat=len(spec.inputs)):
        st = dict(zip(spec.inputs, vals))
        if spec.kind == "pass":      # a closed switch between unequal tracks is not a state
            a, b, on = spec.switch
            if st[on] == 0 or st[a] == st[b]:
                states.append(st)
            continue
        if not spec.sequential:
            states.append(st)
            continue
        for iq in (0, 1):
            if spec.kind == "latch" and st[spec.clock] == spec.clock_active and st[spec.data] != iq:
                continue
            states.append({**st, "IQ": iq})
    return states


LEAKAGE_SETTLE = 1.0      # s: a floating stack node decays over microseconds to milliseconds
LEAKAGE_GMIN = 1e-15      # S: ngspice's default 1e-12 across every junction exceeds the leakage


def leakage_point(spec: Spec, state: dict[str, int], settle: float = LEAKAGE_SETTLE
                  ) -> tuple[Point, float]:
    """Set the state, wait ``settle`` (1 s: internal nodes between off
    transistors settle through leakage only; after the last input event the
    steps grow to settle/100, so the wait costs a few hundred steps), with
    gmin LEAKAGE_GMIN; returns the point and the start of the averaging
    window (the last tenth of the wait)."""
    loads = {o: 0.0 for o in spec.outputs}
    if spec.sequential:
        # store IQ, then the clock to its level (an edge to the active level
        # takes IQ once more; a pulsed flop's window closes within
        # clock_hold), and only then the data: set before a clock edge, the
        # data would be taken and the state would not be the one named
        s = Seq(spec.all_inputs, {spec.clock: 1 - spec.clock_active, spec.data: 0})
        capture(spec, s, state["IQ"])
        s.set(spec.clock, state[spec.clock],
              wait=max(gap(DEFAULT_RAMP, 0.0, spec.settle), spec.clock_hold))
        s.set(spec.data, state[spec.data])
    else:
        s = Seq(spec.inputs, {p: state[p] for p in spec.inputs})
    s.wait(settle)
    return Point(s.w, loads, s.t, settle / 100, gmin=LEAKAGE_GMIN), s.t - settle / 10


def when(spec: Spec, state: dict[str, int]) -> str:
    """Liberty 'when' string of a state, over input and output pins."""
    vals = {p: state[p] for p in spec.inputs}
    if spec.sequential:
        vals.update({o: spec.output_value(o, state["IQ"]) for o in spec.outputs})
    else:
        from .spec import evaluate
        vals.update({o: evaluate(spec.functions[o], state) for o in spec.outputs
                     if spec.driven(o, state)})
    return "&".join(("" if v else "!") + p for p, v in vals.items())
