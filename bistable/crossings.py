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


def judge(waves, output, expected, levels, end):
    """Judge one output against its expected sequence of holds and transitions, both criteria."""
    time = waves["time"]
    values = waves[output]
    for name, vector in waves.items():
        if np.shape(vector) != np.shape(time):
            raise MeasurementError(f"{name} holds {np.size(vector)} points, the time axis {np.size(time)}")
    vdd = levels.vdd
    glitch = levels.glitch_pct / 100 * vdd
    outcome = Outcome(pass_fail=True, pushout=True)

    # the window each hold covers ends at the launch of the next transition
    cursor_pf = cursor_po = None
    for index, segment in enumerate(expected):
        if isinstance(segment, Hold):
            start_pf = segment.start if segment.start is not None else cursor_pf
            start_po = segment.start if segment.start is not None else cursor_po
            stop = end
            following = expected[index + 1] if index + 1 < len(expected) else None
            if isinstance(following, Transition):
                launch_level = levels.input_rise if following.launch_rising else levels.input_fall
                stop = first_crossing(time, waves[following.launch], launch_level, following.launch_rising, following.after)
                if stop is None:
                    raise MeasurementError(f"launching pin {following.launch} never crossed its threshold")
            threshold = levels.output_rise if segment.high else levels.output_fall
            if start_pf is not None:
                worst = extreme(time, values, start_pf, stop, high=not segment.high)
                if worst is not None and (worst < threshold - EDGE if segment.high else worst > threshold + EDGE):
                    outcome.pass_fail = False
                    outcome.reasons.append(f"pass_fail: {output} left its level before {stop:.4g}")
            if start_po is not None:
                worst = extreme(time, values, start_po, stop, high=not segment.high)
                if worst is not None:
                    outcome.extremes.append(worst)
                    if worst < vdd - glitch - EDGE if segment.high else worst > glitch + EDGE:
                        outcome.pushout = False
                        outcome.reasons.append(f"pushout: {output} glitched to {worst:.3f} V before {stop:.4g}")
            continue

        # a transition launched by its pin
        launch_level = levels.input_rise if segment.launch_rising else levels.input_fall
        launched = first_crossing(time, waves[segment.launch], launch_level, segment.launch_rising, segment.after)
        if launched is None:
            raise MeasurementError(f"launching pin {segment.launch} never crossed its threshold")
        level = levels.output_rise if segment.rising else levels.output_fall
        crossed = first_crossing(time, values, level, segment.rising, launched)
        if crossed is None:
            outcome.pass_fail = False
            outcome.pushout = False
            outcome.delays.append(None)
            outcome.slews.append(None)
            outcome.reasons.append(f"{output} never made its {'rise' if segment.rising else 'fall'}")
            cursor_pf = cursor_po = None
            continue
        delay = crossed - launched
        outcome.delays.append(delay)
        outcome.slews.append(output_slew(time, values, levels, segment.rising, launched))
        cursor_pf = crossed
        if segment.reference is not None and delay > (1 + levels.pushout_pct / 100) * segment.reference:
            outcome.pushout = False
            outcome.reasons.append(
                f"pushout: delay {delay * 1e12:.2f} ps over {1 + levels.pushout_pct / 100:g} x {segment.reference * 1e12:.2f} ps"
            )
        # the following hold is judged once the output has come within G of its rail
        rail = vdd - glitch if segment.rising else glitch
        settled = first_crossing(time, values, rail, segment.rising, crossed)
        if settled is None:
            outcome.pushout = False
            outcome.reasons.append(f"pushout: {output} never came within the glitch limit of its rail")
        cursor_po = settled
    outcome.final = float(values[-1])
    return outcome
