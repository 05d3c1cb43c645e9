"""The searches behind setup, hold and min_pulse_width: the smallest offset that passes, to 0.5 ps.

A search looks for the smallest offset (setup time, hold time or pulse width) at which one bench
passes, inside a bracket given in advance whose low end fails and high end passes.  All searches of
a cell and corner run in lock-step: each round, every open search proposes an offset or two, the
benches of the whole round run side by side (sequential.py), and each outcome narrows its bracket.
A round proposes (more offsets of each kind when few searches remain open: Search.proposals)
- the middle of the bracket (bisection), or
- two offsets RESOLUTION_S apart around an estimate of the boundary, once outcomes on both sides of
  it (or two passes below it) have measured the bench's metric near its limit (the CLK->Q push-out
  of a complete switch, or the glitch on Q): the metric grows about exponentially as the offset
  shrinks towards the boundary (metastability), so the estimate is log-linear in the offset.  An
  estimate that misses still leaves a bracket on one side of its two points; after two misses in a
  row, a bisection follows; or
- for a search whose low end is known and high end not yet, the low end plus a step that doubles
  every round (GALLOP_S first): it climbs to a pass in few rounds when the boundary is near.
An end of the given bracket is simulated only once the bracket has shrunk onto it.  A search is done
when both ends of its bracket have been simulated and lie at most RESOLUTION_S apart: its value is
the high end, the smallest offset that passed above the largest that failed (every offset simulated
above the value passed; near the boundary the benches carry some 0.3 ps of noise, and a pass below a
fail does not count).  A bracket that does not hold (its low end passes, or its high end fails) or a
search still open after MAX_ROUNDS rounds is an AuditError naming the search.

A table entry is the largest over several searches (side states, capture states): a Group.  Alike
searches (a family: Q starts and ends alike) differ little, so the first leads: once it is done with
value v, every other is simulated at v alone: one that passes is at most v and stops there; one that
fails searches on upwards from v (galloping).  Families search side by side; a search whose bracket
lies wholly at or below another's stops.
Everything here is pure Python on recorded outcomes; no simulation.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from ..errors import AuditError

RESOLUTION_S = 0.5e-12      # the bracket of a finished search is at most this wide
PUSHOUT = 1.1               # a bench that switches Q passes if Q crosses 50 % no later than 1.1 x the reference
BAND = 0.1                  # ... and ends within 10 % of the supply of its rail; one that holds Q never leaves it
MAX_ROUNDS = 30             # a search still open after this many rounds is an error
INFORMATIVE = 16.0          # outcomes whose metric lies within this factor of the limit feed the estimate,
EXTRAPOLATE = 4.0           # ... passes alone only within this factor below it
GALLOP_S = 1e-12            # the first step up from a known low end


def switch_passes(cross_s: float, limit_s: float, end_v: float, correct: int, volts: float) -> bool:
    """Q crossed 50 % towards `correct` at cross_s, no later than limit_s, and ends within BAND of its rail."""
    return cross_s <= limit_s and abs(end_v - correct * volts) <= BAND * volts


def stay_passes(deviation_v: float, volts: float) -> bool:
    """Q never left the BAND around its rail: its largest deviation from it is within BAND."""
    return deviation_v <= BAND * volts


@dataclass(frozen=True)
class Outcome:
    """What one bench at one offset gave: whether it passed, and its metric (the quantity the pass
    criterion bounds by the search's `limit`; None where the bench measured nothing finite)."""
    offset: float
    passed: bool
    metric: float | None = None


@dataclass
class Search:
    """The smallest passing offset between floor (fails) and ceiling (passes), seconds; the limit of
    its metric; what it has seen.  `name` says which cell, pin, edge, state and corner it serves."""
    name: str
    floor: float
    ceiling: float
    limit: float
    low: float = 0.0         # the bracket now
    high: float = 0.0
    low_seen: bool = False
    high_seen: bool = False
    outcomes: list = field(default_factory=list)
    rounds: int = 0
    missed: int = 0          # estimate rounds in a row that left the bracket wider than 2 RESOLUTION_S
    estimated: bool = False  # the last round proposed around an estimate
    gallop: float = 0.0      # the next step up from the low end (0: not galloping)
    stopped: bool = False    # cannot be its group's largest: no more rounds

    def __post_init__(self):
        self.low, self.high = self.floor, self.ceiling

    @property
    def done(self) -> bool:
        return self.stopped or (self.low_seen and self.high_seen and self.high - self.low <= RESOLUTION_S)

    @property
    def value(self) -> float:
        return self.high

    def estimate(self) -> float | None:
        """The offset at which the metric reaches its limit, log-linear between the informative outcome
        nearest the limit on each side of it, or beyond the two nearest below it (passes within
        EXTRAPOLATE of the limit); None without them or if it falls outside the bracket."""
        near = [o for o in self.outcomes if o.metric is not None
                and self.limit / INFORMATIVE <= o.metric <= self.limit * INFORMATIVE]
        below = sorted([o for o in near if o.metric <= self.limit], key=lambda o: -o.metric)
        above = sorted([o for o in near if o.metric > self.limit], key=lambda o: o.metric)
        pair = below[:1] + above[:1] if above else [o for o in below if o.metric >= self.limit / EXTRAPOLATE][:2]
        if len(pair) < 2:
            return None
        (x1, m1), (x2, m2) = ((o.offset, math.log(o.metric)) for o in pair)
        if x1 == x2 or (m2 - m1) / (x2 - x1) >= 0:      # the metric must fall as the offset grows
            return None
        estimate = x1 + (math.log(self.limit) - m1) * (x2 - x1) / (m2 - m1)
        return estimate if self.low < estimate < self.high else None

    def proposals(self, points: int = 1) -> list[float]:
        """The offsets to simulate next round (none when done); `points` > 1 when few searches remain
        open: more offsets a round, fewer rounds (a round costs ngspice's start-up, some 3 s)."""
        self.estimated = False
        if self.done:
            return []
        width = self.high - self.low
        if width <= RESOLUTION_S:                     # shrunk onto an end not yet simulated
            return [end for end, seen in ((self.low, self.low_seen), (self.high, self.high_seen)) if not seen]
        sections = min(points, int(np.ceil(width / RESOLUTION_S)) - 1)
        if self.gallop and self.low_seen and not self.high_seen:
            steps = [self.gallop * 2 ** k for k in range(sections)]
            self.gallop = 2 * steps[-1]
            return sorted({min(self.low + step, self.low + width / 2) for step in steps})
        estimate = self.estimate() if self.missed < 2 and width > 2 * RESOLUTION_S else None
        if estimate is None:
            return [self.low + width * k / (sections + 1) for k in range(1, sections + 1)]
        self.estimated = True
        half = RESOLUTION_S / 2
        centre = min(max(estimate, self.low + half * 1.01), self.high - half * 1.01)
        spread = [centre + sign * half * 4 ** k for k in range((max(points, 2) + 1) // 2) for sign in (-1, 1)]
        return sorted({x for x in spread if self.low < x < self.high})
    def record(self, outcomes: list):
        """Narrow the bracket by one round's outcomes: its low end is the largest offset that failed,
        its high end the smallest that passed above it."""
        self.rounds += 1
        self.outcomes += outcomes
        for o in outcomes:
            if o.offset == self.floor and o.passed or o.offset == self.ceiling and not o.passed:
                end = "low" if o.passed else "high"
                raise AuditError(f"{self.name}: the bracket {self.floor * 1e12:.2f}..{self.ceiling * 1e12:.2f} ps "
                                 f"does not hold: its {end} end {'passes' if o.passed else 'fails'}")
        fails = [o.offset for o in self.outcomes if not o.passed]
        self.low, self.low_seen = (max(fails), True) if fails else (self.floor, False)
        above = [o.offset for o in self.outcomes if o.passed and o.offset > self.low]
        self.high, self.high_seen = (min(above), True) if above else (self.ceiling, False)
        if self.estimated:
            self.missed = self.missed + 1 if self.high - self.low > 2 * RESOLUTION_S else 0
        else:
            self.missed = 0
        if not self.done and self.rounds >= MAX_ROUNDS:
            raise AuditError(f"{self.name}: bracket still {self.low * 1e12:.2f}..{self.high * 1e12:.2f} ps "
                             f"after {MAX_ROUNDS} rounds")


@dataclass
class Group:
    """A table entry: the largest value over its searches.  Searches of one family (alike: the same
    q0 and correct value) follow the family's first, the leader: once it is done (or stopped), each is
    simulated at the leader's high end alone; one that passes there is at most that and stops; one
    that fails searches on from it, galloping up.  Families search side by side, and any search whose
    high end (a pass) lies at or below another's low end (a fail) stops: it cannot be the largest."""
    searches: list
    families: list = field(default_factory=list)   # the searches' family keys, in order
    checked: set = field(default_factory=set)      # followers simulated at their leader's high end

    def add(self, search: Search, family):
        self.searches.append(search)
        self.families.append(family)

    def leader(self, search: Search) -> Search:
        return self.searches[self.families.index(self.families[self.searches.index(search)])]

    def proposals(self, points: int = 1) -> list[tuple]:
        """[(search, offset)] for the next round (`points`: see Search.proposals)."""
        out = []
        for s in self.searches:
            leader = self.leader(s)
            if s is leader or id(s) in self.checked:
                out += [(s, x) for x in s.proposals(points)]
            elif leader.done:
                self.checked.add(id(s))
                out.append((s, leader.high))
        return out

    def record(self, search: Search, outcomes: list):
        """A search's outcomes; a follower that fails at its leader's high end gallops upwards from it."""
        leader = self.leader(search)
        check = leader is not search and not search.outcomes
        search.record(outcomes)
        if check:
            if search.high_seen and search.high <= leader.high:
                search.stopped = True
            else:
                search.gallop = GALLOP_S
        self.prune()

    def prune(self):
        lows = [s.low for s in self.searches if s.low_seen]
        for s in self.searches:
            if s.high_seen and not s.done and any(low >= s.high for low in lows):
                s.stopped = True

    @property
    def open(self) -> int:
        """Searches that will propose next round."""
        return sum(not s.done for s in self.searches)

    @property
    def done(self) -> bool:
        return all(s.done for s in self.searches) and \
            all(id(s) in self.checked for s in self.searches if self.leader(s) is not s)

    @property
    def value(self) -> float:
        return max(s.value for s in self.searches if not s.stopped)
