"""Batched bisection of constraint values"""

from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Bracket:
    """Bisection of one offset at which a probe turns from failing (low) to passing (high).

    A cold bracket probes both of its ends first. A warm bracket, made by `around`, probes its
    prediction first and then only the end on the side that outcome points to.
    """

    label: str
    criterion: str
    low: float
    high: float
    resolution: float
    widen_count: int
    max_rounds: int
    known: dict = field(default_factory=dict)
    learned: dict = field(default_factory=dict)
    rounds: int = 0
    widened: int = 0
    step: float = None
    state: str = "open"
    probes: int = 0
    centre: float = None

    @classmethod
    def around(cls, label, criterion, centre, half_width, resolution, widen_count, max_rounds):
        return cls(label=label, criterion=criterion, low=centre - half_width, high=centre + half_width,
                   resolution=resolution, widen_count=widen_count, max_rounds=max_rounds, centre=centre)

    def record(self, offset, passed):
        self.known[offset] = bool(passed)
        self.learned.pop(offset, None)
        self.probes += 1

    def learn(self, offset, passed):
        """An outcome at OFFSET seen by another search of the same point and side state."""
        if offset not in self.known:
            self.learned[offset] = bool(passed)

    def outcomes(self):
        """Own outcomes, with the learned ones unless they contradict them.

        Near a boundary clock-to-Q is not monotone at the 0.05 ps scale, so another search's outcome
        can disagree with this one's; such learned outcomes are left unused rather than failing the search.
        """
        merged = dict(self.learned)
        merged.update(self.known)
        if _monotone(merged):
            return merged
        return dict(self.known)

    def pending(self):
        """Offsets to probe in the next round."""
        if self.state != "open":
            return []
        self._narrow()
        seen = self.outcomes()
        if self.centre is not None:
            return [] if self.centre in seen else [self.centre]
        if self.formed():
            if self.high - self.low < self.resolution:
                return []
            wanted = [0.5 * (self.low + self.high)]
        else:
            wanted = [self.low, self.high]
        return [offset for offset in wanted if offset not in seen]

    def formed(self):
        seen = self.outcomes()
        return seen.get(self.low) is False and seen.get(self.high) is True

    def _narrow(self):
        """Move the ends inward onto outcomes that lie between them."""
        seen = self.outcomes()
        fails = [offset for offset, passed in seen.items() if not passed and self.low <= offset < self.high]
        passes = [offset for offset, passed in seen.items() if passed and self.low < offset <= self.high]
        if fails:
            self.low = max(fails)
        if passes:
            self.high = min(passes)
        if self.centre is not None and not self.low <= self.centre <= self.high:
            self.centre = None

    def advance(self):
        """Move the bracket after a round's outcomes are recorded."""
        if self.state != "open":
            return
        self.rounds += 1
        seen = self.outcomes()

        # a warm bracket keeps the half on the side its prediction's outcome points to
        if self.centre is not None:
            passed = seen.get(self.centre)
            if passed is None:
                raise SearchError(f"{self.label}: the prediction was not probed")
            if passed:
                self.high = self.centre
            else:
                self.low = self.centre
            self.centre = None
            self._finish()
            return

        self._narrow()
        low_outcome = seen.get(self.low)
        high_outcome = seen.get(self.high)
        if low_outcome is None or high_outcome is None:
            raise SearchError(f"{self.label}: bracket ends were not probed")
        if low_outcome is True and high_outcome is False:
            self.fail(f"passes at the low end {self.low * 1e12:.1f} ps and fails at the high end "
                      f"{self.high * 1e12:.1f} ps")
            return
        if not self.formed():
            self._widen(seen, low_outcome)
            return
        self._finish()

    def _widen(self, seen, low_outcome):
        """Move past the end on the wrong side, by doubling steps, unless a known outcome already bounds it."""
        if self.widened >= self.widen_count:
            self.fail(self._outcomes())
            return
        if self.step is None:
            self.step = self.high - self.low
        fails = [offset for offset, passed in seen.items() if not passed]
        passes = [offset for offset, passed in seen.items() if passed]
        if low_outcome is True:
            self.high = min(passes)
            below = [offset for offset in fails if offset < self.high]
            if below:
                self.low = max(below)
                return
            self.low = self.high - self.step
        else:
            self.low = max(fails)
            above = [offset for offset in passes if offset > self.low]
            if above:
                self.high = min(above)
                return
            self.high = self.low + self.step
        self.step *= 2
        self.widened += 1

    def _finish(self):
        self._narrow()
        if self.formed() and self.high - self.low < self.resolution:
            self.state = "done"
        elif self.rounds >= self.max_rounds:
            self.fail(f"still {1e12 * (self.high - self.low):.3f} ps wide after {self.rounds} rounds")

    def fail(self, why):
        self.state = "failed"
        self.why = why

    def _outcomes(self):
        seen = ", ".join(
            f"{offset * 1e12:.1f} ps {'pass' if passed else 'fail'}" for offset, passed in sorted(self.outcomes().items())
        )
        return f"no bracket formed after widening {self.widened} times; outcomes {seen}"

    @property
    def value(self):
        if self.state != "done":
            raise SearchError(f"{self.label}: no value, search is {self.state}")
        return self.high


def _monotone(outcomes):
    fails = [offset for offset, passed in outcomes.items() if not passed]
    passes = [offset for offset, passed in outcomes.items() if passed]
    return not fails or not passes or max(fails) < min(passes)
