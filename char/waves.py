"""Measurements on sampled waveforms: crossings, settling and integrals."""

import bisect


class MeasureError(RuntimeError):
    pass


def window(times, start, stop):
    """Indices of the samples from the last one at or before start to the first one at or after stop."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({times[0] if times else 0:.4g} "
                           f"to {times[-1] if times else 0:.4g} s)")
    first = max(0, bisect.bisect_right(times, start) - 1)
    last = min(len(times) - 1, bisect.bisect_left(times, stop))
    return first, last


def value_at(times, values, when):
    if not times or not times[0] <= when <= times[-1]:
        raise MeasureError(f"no sample around {when:.4g} s")
    k = bisect.bisect_right(times, when) - 1
    if k >= len(times) - 1:
        return values[-1]
    share = (when - times[k]) / (times[k + 1] - times[k])
    return values[k] + share * (values[k + 1] - values[k])


def crossings(times, values, level, rising, start, stop):
    """Times at which the wave crosses level in the given direction between start and stop, by linear interpolation."""
    first, last = window(times, start, stop)
    found = []
    for k in range(first, last):
        low, high = (values[k], values[k + 1]) if rising else (-values[k], -values[k + 1])
        mark = level if rising else -level
        if low < mark <= high:
            found.append(times[k] + (mark - low) / (high - low) * (times[k + 1] - times[k]))
    return [time for time in found if start <= time <= stop]


def crossing(times, values, level, rising, start, stop, what):
    """The one crossing of level; none or several raise MeasureError."""
    found = crossings(times, values, level, rising, start, stop)
    if len(found) != 1:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{what}: {len(found)} {sense} crossings of {level:.4g} between {start:.4g} and {stop:.4g} s")
    return found[0]


def integral(times, values, start, stop):
    """Trapezoidal integral from start to stop, with the end samples interpolated."""
    first, last = window(times, start, stop)
    points = [(start, value_at(times, values, start))]
    points += [(times[k], values[k]) for k in range(first, last + 1) if start < times[k] < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def settled(times, values, target, tolerance, start, stop):
    """Whether the wave stays within tolerance of target over the last tenth of start to stop."""
    first, last = window(times, stop - 0.1 * (stop - start), stop)
    return all(abs(values[k] - target) <= tolerance for k in range(first + 1, last + 1))
