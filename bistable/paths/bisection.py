"""Bisection of the capture offsets"""

from dataclasses import dataclass

from ..search import Bracket
from .common import BRACKET, BracketError, PathError


@dataclass
class Side:
    """One offset search of a data edge.

    A side that passes at low offsets is searched on the negated offset, because a Bracket fails low and
    passes high.
    """

    kind: str
    passes_low: bool
    bracket: Bracket

    def offset(self, position):
        # subtract from +0.0, so that a zero end gives +0.0 and the deck states 0.000 ps rather than -0.000 ps
        return 0.0 - position if self.passes_low else position

    @property
    def value(self):
        return self.offset(self.bracket.value)


def open_side(kind, edge, passes_low, search_config, ends=BRACKET):
    low, high = (-ends[1], -ends[0]) if passes_low else ends
    bracket = Bracket(label=f"{kind} side, {edge} data", criterion="pushout", low=low, high=high,
                      resolution=search_config.resolution, widen_count=search_config.widen_count,
                      max_rounds=search_config.max_rounds)
    return Side(kind, passes_low, bracket)


def failure(side):
    """Why a side's search failed, with every outcome it saw by offset."""
    outcomes = sorted((side.offset(position), passed) for position, passed in side.bracket.outcomes().items())
    seen = ", ".join(f"{offset * 1e12:.1f} ps {'pass' if passed else 'fail'}" for offset, passed in outcomes)
    negated = " (searched on the negated offset)" if side.passes_low else ""

    # drop the bracket's own list of outcomes, which is by searched position
    why = side.bracket.why.partition("; outcomes ")[0]
    return f"{side.bracket.label}: {why}{negated}; outcomes by offset {seen or 'none'}"


def search(sides, evaluate):
    """Run every side's search together, one batch of probes per round; returns each side's offset by label."""
    while any(side.bracket.state == "open" for side in sides):
        asked = [(side, position) for side in sides for position in side.bracket.pending()]
        if asked:
            passed = evaluate([(side, side.offset(position)) for side, position in asked])
            if len(passed) != len(asked):
                raise PathError(f"{len(passed)} outcomes returned for {len(asked)} probes")
            for (side, position), outcome in zip(asked, passed):
                side.bracket.record(position, outcome)
        for side in sides:
            side.bracket.advance()
            if side.bracket.state == "failed":
                raise BracketError(failure(side))
    return {side.bracket.label: side.value for side in sides}
