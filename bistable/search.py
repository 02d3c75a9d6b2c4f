"""Batched bisection of constraint values"""

from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Bracket:
    """Bisection of one offset at which a probe turns from failing (low) to passing (high)."""

    label: str
    criterion: str
    low: float
    high: float
    resolution: float
    widen_count: int
    max_rounds: int
    known: dict = field(default_factory=dict)
    rounds: int = 0
    widened: int = 0
    state: str = "open"
    probes: int = 0

    def pending(self):
        """Offsets to probe in the next round."""
        if self.state != "open":
            return []
        wanted = [self.low, self.high] if not self.formed() else [0.5 * (self.low + self.high)]
        return [offset for offset in wanted if offset not in self.known]

    def formed(self):
        return self.known.get(self.low) is False and self.known.get(self.high) is True

    def record(self, offset, passed):
        self.known[offset] = bool(passed)
        self.probes += 1

    def advance(self):
        """Move the bracket after a round's outcomes are recorded."""
        if self.state != "open":
            return
        self.rounds += 1
        low_outcome = self.known.get(self.low)
        high_outcome = self.known.get(self.high)
        if low_outcome is None or high_outcome is None:
            raise SearchError(f"{self.label}: bracket ends were not probed")

        # widen by doubling while an end is on the wrong side
        if not self.formed():
            if low_outcome is True and high_outcome is False:
                self.fail(f"passes at the low end {self.low * 1e12:.1f} ps and fails at the high end "
                          f"{self.high * 1e12:.1f} ps")
                return
            if self.widened >= self.widen_count:
                self.fail(self._outcomes())
                return
            # each widening moves the open end twice as far as the one before
            step = (self.high - self.low) * (2 if self.widened else 1)
            if low_outcome is True:
                self.high, self.low = self.low, self.low - step
            elif high_outcome is False:
                self.low, self.high = self.high, self.high + step
            self.widened += 1
            return

        # halve the bracket on its midpoint
        for offset, passed in list(self.known.items()):
            if self.low < offset < self.high:
                if passed:
                    self.high = offset
                else:
                    self.low = offset
        if self.high - self.low < self.resolution:
            self.state = "done"
        elif self.rounds >= self.max_rounds:
            self.fail(f"still {1e12 * (self.high - self.low):.3f} ps wide after {self.rounds} rounds")

    def fail(self, why):
        self.state = "failed"
        self.why = why

    def _outcomes(self):
        seen = ", ".join(
            f"{offset * 1e12:.1f} ps {'pass' if passed else 'fail'}" for offset, passed in sorted(self.known.items())
        )
        return f"no bracket formed after widening {self.widened} times; outcomes {seen}"

    @property
    def value(self):
        if self.state != "done":
            raise SearchError(f"{self.label}: no value, search is {self.state}")
        return self.high
