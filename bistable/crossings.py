"""Threshold crossings and the two criteria"""

from dataclasses import dataclass, field

import numpy as np

MEASUREMENT_VERSION = "1"

# a hold window opens at a crossing of its own limit, so the limit itself must count as inside
EDGE = 1e-6


class MeasurementError(Exception):
    pass


def crossings(time, values, level, rising=None):
    """Times at which VALUES crosses LEVEL, linearly interpolated, optionally one direction only."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value arrays of two points or more")
    below = values < 0
    change = np.nonzero(below[:-1] != below[1:])[0]
    if rising is True:
        change = change[below[change]]
    elif rising is False:
        change = change[~below[change]]
    v0 = values[change]
    v1 = values[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def first_crossing(time, values, level, rising, after=-np.inf):
    found = crossings(time, values, level, rising)
    found = found[found > after]
    return float(found[0]) if found.size else None


def extreme(time, values, start, end, high):
    """Largest (HIGH) or smallest value over [START, END], with the interpolated ends."""
    time = np.asarray(time)
    values = np.asarray(values)
    if end <= start:
        return None
    inside = (time > start) & (time < end)
    samples = np.concatenate(
        [values[inside], np.interp([start, end], time, values)]
    )
    return float(samples.max() if high else samples.min())


@dataclass(frozen=True)
class Hold:
    """The output holds a level until the next transition's launch, or to the end of the window."""

    high: bool
    start: float = None


@dataclass(frozen=True)
class Transition:
    """The output moves, launched by a crossing of LAUNCH in the given direction after AFTER."""

    rising: bool
    launch: str
    launch_rising: bool
    after: float
    reference: float = None


@dataclass
class Outcome:
    pass_fail: bool
    pushout: bool
    delays: list = field(default_factory=list)
    slews: list = field(default_factory=list)
    extremes: list = field(default_factory=list)
    final: float = None
    reasons: list = field(default_factory=list)

    def passes(self, criterion):
        return self.pass_fail if criterion == "pass_fail" else self.pushout


@dataclass(frozen=True)
class Levels:
    vdd: float
    output_rise: float
    output_fall: float
    input_rise: float
    input_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    pushout_pct: float
    glitch_pct: float

    @classmethod
    def from_thresholds(cls, thresholds, vdd, pushout_pct, glitch_pct):
        return cls(
            vdd=vdd,
            output_rise=thresholds.output_rise / 100 * vdd,
            output_fall=thresholds.output_fall / 100 * vdd,
            input_rise=thresholds.input_rise / 100 * vdd,
            input_fall=thresholds.input_fall / 100 * vdd,
            lower_rise=thresholds.lower_rise / 100 * vdd,
            upper_rise=thresholds.upper_rise / 100 * vdd,
            lower_fall=thresholds.lower_fall / 100 * vdd,
            upper_fall=thresholds.upper_fall / 100 * vdd,
            pushout_pct=pushout_pct,
            glitch_pct=glitch_pct,
        )

    def key(self):
        return (
            self.vdd, self.output_rise, self.output_fall, self.input_rise, self.input_fall,
            self.lower_rise, self.upper_rise, self.lower_fall, self.upper_fall,
            self.pushout_pct, self.glitch_pct, MEASUREMENT_VERSION,
        )


def output_slew(time, values, levels, rising, after):
    """Lower-to-upper (or upper-to-lower) time of the first output edge after AFTER."""
    if rising:
        low = first_crossing(time, values, levels.lower_rise, True, after)
        high = first_crossing(time, values, levels.upper_rise, True, after)
        return None if low is None or high is None else high - low
    high = first_crossing(time, values, levels.upper_fall, False, after)
    low = first_crossing(time, values, levels.lower_fall, False, after)
    return None if low is None or high is None else low - high


def observe(waves, output, expected, levels, end):
    """What judging OUTPUT takes from the waveforms: a list per segment of EXPECTED, and the final value.

    A hold gives the worst value of its pass-fail window and of its pushout window (None where a window has
    no start or is empty). A transition gives its launch, its crossing, its slew and the time at which it
    came within G of its rail (None where it never did). The lists hold only finite numbers and None, so
    that a cached observation is judged exactly as a fresh one.
    """
    time = waves["time"]
    values = waves[output]
    for name, vector in waves.items():
        if np.shape(vector) != np.shape(time):
            raise MeasurementError(f"{name} holds {np.size(vector)} points, the time axis {np.size(time)}")
    glitch = levels.glitch_pct / 100 * levels.vdd
    segments = []
    launches = {}

    # the launch of every transition, which also ends the hold before it
    for index, segment in enumerate(expected):
        if isinstance(segment, Transition):
            launch_level = levels.input_rise if segment.launch_rising else levels.input_fall
            launched = first_crossing(time, waves[segment.launch], launch_level, segment.launch_rising,
                                      segment.after)
            if launched is None:
                raise MeasurementError(f"launching pin {segment.launch} never crossed its threshold")
            launches[index] = launched

    cursor_pf = cursor_po = None
    for index, segment in enumerate(expected):
        if isinstance(segment, Hold):
            start_pf = segment.start if segment.start is not None else cursor_pf
            start_po = segment.start if segment.start is not None else cursor_po
            stop = launches.get(index + 1, end)
            worst_pf = None if start_pf is None else extreme(time, values, start_pf, stop, high=not segment.high)
            worst_po = None if start_po is None else extreme(time, values, start_po, stop, high=not segment.high)
            segments.append([worst_pf, worst_po])
            continue
        launched = launches[index]
        level = levels.output_rise if segment.rising else levels.output_fall
        crossed = first_crossing(time, values, level, segment.rising, launched)
        if crossed is None:
            segments.append([launched, None, None, None])
            cursor_pf = cursor_po = None
            continue
        slew = output_slew(time, values, levels, segment.rising, launched)
        rail = levels.vdd - glitch if segment.rising else glitch
        settled = first_crossing(time, values, rail, segment.rising, crossed)
        segments.append([launched, crossed, slew, settled])
        cursor_pf = crossed
        cursor_po = settled
    return {"segments": segments, "final": float(values[-1])}


def decide(observed, output, expected, levels, end):
    """Both criteria of OUTPUT from its observation, as `observe` gives it."""
    segments = observed["segments"]
    if len(segments) != len(expected):
        raise MeasurementError(f"{output}: observation of {len(segments)} segments for {len(expected)} expected")
    vdd = levels.vdd
    glitch = levels.glitch_pct / 100 * vdd
    outcome = Outcome(pass_fail=True, pushout=True)
    for index, (segment, figures) in enumerate(zip(expected, segments)):
        if isinstance(segment, Hold):
            worst_pf, worst_po = figures
            following = segments[index + 1] if index + 1 < len(segments) else None
            stop = following[0] if following is not None and isinstance(expected[index + 1], Transition) else end
            threshold = levels.output_rise if segment.high else levels.output_fall
            if worst_pf is not None and (worst_pf < threshold - EDGE if segment.high else worst_pf > threshold + EDGE):
                outcome.pass_fail = False
                outcome.reasons.append(f"pass_fail: {output} left its level before {stop:.4g}")
            if worst_po is not None:
                outcome.extremes.append(worst_po)
                if worst_po < vdd - glitch - EDGE if segment.high else worst_po > glitch + EDGE:
                    outcome.pushout = False
                    outcome.reasons.append(f"pushout: {output} glitched to {worst_po:.3f} V before {stop:.4g}")
            continue

        # a transition launched by its pin
        launched, crossed, slew, settled = figures
        if crossed is None:
            outcome.pass_fail = False
            outcome.pushout = False
            outcome.delays.append(None)
            outcome.slews.append(None)
            outcome.reasons.append(f"{output} never made its {'rise' if segment.rising else 'fall'}")
            continue
        delay = crossed - launched
        outcome.delays.append(delay)
        outcome.slews.append(slew)
        if segment.reference is not None and delay > (1 + levels.pushout_pct / 100) * segment.reference:
            outcome.pushout = False
            outcome.reasons.append(
                f"pushout: delay {delay * 1e12:.2f} ps over {1 + levels.pushout_pct / 100:g} x {segment.reference * 1e12:.2f} ps"
            )
        if settled is None:
            outcome.pushout = False
            outcome.reasons.append(f"pushout: {output} never came within the glitch limit of its rail")
    outcome.final = observed["final"]
    return outcome


def judge(waves, output, expected, levels, end):
    """Judge one output against its expected sequence of holds and transitions, both criteria."""
    return decide(observe(waves, output, expected, levels, end), output, expected, levels, end)
