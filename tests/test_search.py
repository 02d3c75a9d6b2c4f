"""Bisection bracket tests"""

import pytest

from bistable.search import Bracket, SearchError

PS = 1e-12
RESOLUTION = 0.1 * PS
LOW, HIGH = -800 * PS, 1200 * PS


def bracket(low=LOW, high=HIGH, widen_count=3, max_rounds=20, known=None):
    return Bracket(label="D setup_rising pushout", criterion="pushout", low=low, high=high, resolution=RESOLUTION,
                   widen_count=widen_count, max_rounds=max_rounds, known=dict(known or {}))


def drive(search, boundary):
    """Run SEARCH against an outcome that passes at and above BOUNDARY; return every probed offset."""
    probed = []
    for _ in range(100):
        if search.state != "open":
            break
        for offset in search.pending():
            probed.append(offset)
            search.record(offset, offset >= boundary)
        search.advance()
    return probed


@pytest.mark.parametrize("boundary", [-523.37 * PS, 0.0, 17.04 * PS, 1199.95 * PS])
def test_converges_on_passing_side(boundary):
    search = bracket()
    drive(search, boundary)
    assert search.state == "done"
    assert boundary <= search.value < boundary + RESOLUTION
    assert search.known[search.value] is True
    assert search.widened == 0


@pytest.mark.parametrize("boundary, first_end", [(LOW - 0.3 * PS, LOW - 2000 * PS), (HIGH + 0.3 * PS, HIGH + 2000 * PS)])
def test_widens_past_either_end(boundary, first_end):
    # the first widening adds one bracket width beyond the failing end, so the searched span doubles
    search = bracket()
    probed = drive(search, boundary)
    assert probed[:3] == [LOW, HIGH, pytest.approx(first_end)]
    assert search.state == "done"
    assert search.widened == 1
    assert boundary <= search.value < boundary + RESOLUTION


def test_fails_past_widening_limit():
    search = bracket(widen_count=2)
    probed = drive(search, -20000 * PS)
    assert search.state == "failed"
    assert "after widening 2 times" in search.why
    for offset in probed:
        assert f"{offset / PS:.1f} ps pass" in search.why
    with pytest.raises(SearchError, match="D setup_rising pushout: no value, search is failed"):
        search.value


def test_fails_past_round_limit():
    search = bracket(max_rounds=6)
    drive(search, 123.456 * PS)
    assert search.state == "failed"
    assert search.rounds == 6
    assert "after 6 rounds" in search.why


def test_fails_when_outcome_runs_backwards():
    search = bracket()
    for _ in range(100):
        if search.state != "open":
            break
        for offset in search.pending():
            search.record(offset, offset < 0)
        search.advance()
    assert search.state == "failed"
    assert "passes at the low end -800.0 ps and fails at the high end 1200.0 ps" in search.why


def test_narrow_bracket_stops_at_once():
    search = bracket(low=10 * PS, high=10.05 * PS)
    probed = drive(search, 10.02 * PS)
    assert probed == [10 * PS, 10.05 * PS]
    assert search.rounds == 1
    assert search.value == 10.05 * PS


def test_known_outcomes_not_probed_again():
    known = {HIGH: True, 200 * PS: True}
    search = bracket(known=known)
    assert search.pending() == [LOW]
    probed = drive(search, 150.5 * PS)
    assert HIGH not in probed and 200 * PS not in probed
    assert len(probed) == len(set(probed)) == search.probes
    assert 150.5 * PS <= search.value < 150.5 * PS + RESOLUTION
