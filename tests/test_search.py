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


def warm(centre, half_width=1.5 * PS, widen_count=6):
    return Bracket.around("D setup_rising pushout", "pushout", centre, half_width, RESOLUTION, widen_count, 40)


@pytest.mark.parametrize("boundary, second", [(70.93 * PS, 69.5 * PS), (71.07 * PS, 72.5 * PS)])
def test_warm_bracket_probes_its_prediction_then_one_end(boundary, second):
    search = warm(71.0 * PS)
    probed = drive(search, boundary)
    assert probed[:2] == [71.0 * PS, pytest.approx(second)]
    assert search.state == "done" and search.widened == 0
    assert boundary <= search.value < boundary + RESOLUTION
    # a 1.5 ps half of the bracket takes four halvings to pass below 0.1 ps
    assert len(probed) == 6


@pytest.mark.parametrize("miss", [30 * PS, -30 * PS])
def test_warm_bracket_30_ps_off(miss):
    boundary = 123.456 * PS
    search = warm(boundary + miss)
    probed = drive(search, boundary)
    assert search.state == "done"
    assert boundary <= search.value < boundary + RESOLUTION
    print(f"prediction {miss / PS:+.0f} ps off: {len(probed)} probes, {search.widened} widenings")


@pytest.mark.parametrize("widen_count, state", [(6, "failed"), (8, "done")])
def test_warm_bracket_100_ps_off(widen_count, state):
    # dfrtp_4 recovery_rising at RESET_B 0.5 ns, CLK 0.5 ns: predicted about -111 ps from the corners,
    # solved at -211.7 ps
    boundary = -211.7 * PS
    search = warm(-111.0 * PS, widen_count=widen_count)
    drive(search, boundary)
    assert search.state == state
    if state == "done":
        assert boundary <= search.value < boundary + RESOLUTION
        assert search.widened == 7
    else:
        assert "after widening 6 times" in search.why


def test_learned_outcomes_narrow_the_bracket_in_either_order():
    for order in ((10 * PS, 14 * PS, 12 * PS, 13 * PS), (13 * PS, 12 * PS, 14 * PS, 10 * PS)):
        search = bracket()
        for offset in order:
            search.learn(offset, offset >= 12.5 * PS)
        probed = drive(search, 12.5 * PS)
        # the ends are never probed, the search starts from the fail at 12 ps and the pass at 13 ps
        assert LOW not in probed and HIGH not in probed
        assert all(12 * PS < offset < 13 * PS for offset in probed)
        assert 12.5 * PS <= search.value < 12.6 * PS


def test_learned_outcome_bounds_a_widening():
    # the prediction is 40 ps high, and another search already saw a fail at 80.2 ps
    search = warm(120 * PS)
    search.learn(80.2 * PS, False)
    probed = drive(search, 80.3 * PS)
    assert search.state == "done" and 80.3 * PS <= search.value < 80.4 * PS
    assert all(offset > 80.2 * PS for offset in probed)
    print(f"{len(probed)} probes with the learned bound")


def test_contradicting_learned_outcomes_are_left_unused():
    # a learned pass below an own fail must not end the search
    search = bracket(low=0.0, high=10 * PS)
    search.record(0.0, False)
    search.record(10 * PS, True)
    search.record(5 * PS, False)
    search.learn(4 * PS, True)
    assert search.outcomes() == {0.0: False, 10 * PS: True, 5 * PS: False}
    drive(search, 7.77 * PS)
    assert search.state == "done" and 7.77 * PS <= search.value < 7.87 * PS


def test_own_outcomes_win_over_learned_ones():
    search = bracket()
    search.learn(HIGH, False)
    search.record(HIGH, True)
    search.learn(HIGH, False)
    assert search.known[HIGH] is True and HIGH not in search.learned
