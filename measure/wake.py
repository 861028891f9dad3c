"""Cycle means of the loop's levels and the cycle from which they stay settled."""
import numpy

from .density import MeasureError


def cycle_means(time, values, start, period, count):
    """Mean of each waveform over `count` periods from `start`, one row a cycle and one column a waveform."""
    time = numpy.asarray(time, dtype=float)
    if count < 1 or start < time[0] or start + count * period > time[-1] + 1e-3 * period:
        raise MeasureError(f"{count} cycles from {start:g} s do not lie inside the record")
    edges = start + period * numpy.arange(count + 1)
    rows = []
    for begin, end in zip(edges[:-1], edges[1:]):
        grid = numpy.linspace(begin, end, 41)
        rows.append([numpy.trapezoid(numpy.interp(grid, time, value), grid) / period for value in values])
    means = numpy.array(rows)
    if not numpy.all(numpy.isfinite(means)):
        raise MeasureError("a cycle mean is not finite")
    return means


def settled_after(series, tolerance, last=16):
    """Index of the first cycle from which `series` stays within `tolerance` of its mean over the `last` cycles."""
    series = numpy.asarray(series, dtype=float)
    if series.size <= last or not numpy.all(numpy.isfinite(series)):
        raise MeasureError(f"{series.size} cycle means, not enough beyond the last {last}, or not finite")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")
    outside = numpy.nonzero(numpy.abs(series - series[-last:].mean()) > tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def running_mean(series, width):
    """Mean of each run of `width` consecutive values; element k covers values k to k + width - 1."""
    series = numpy.asarray(series, dtype=float)
    if width < 1 or series.size < width:
        raise MeasureError(f"{series.size} values can't give a running mean of {width}")
    return numpy.convolve(series, numpy.ones(width) / width, mode="valid")


def settled_cycle(series, band, width, last=64):
    """First cycle from which every mean of `width` consecutive cycles stays near the final value.

    The final value is the mean of the last `last` cycles, the stretch that must be steady. The band is widened
    by the ripple that the means keep inside that stretch, which the bit pattern leaves at a steady input, but
    by no more than the band itself. A stretch whose halves differ by more than the band is still moving, and
    gives the length of the series. Counted as in `settled_after`, one cycle past the end of the first window
    that stays inside.
    """
    series = numpy.asarray(series, dtype=float)
    if series.size < last + width or not numpy.all(numpy.isfinite(series)):
        raise MeasureError(f"{series.size} cycle means, fewer than {last} final ones and a window of {width}, "
                           "or not finite")
    if not band > 0:
        raise MeasureError(f"band {band} is not positive")
    stretch = series[-last:]
    if abs(stretch[:last // 2].mean() - stretch[last // 2:].mean()) > band:
        return series.size
    means = running_mean(series, width)
    final = stretch.mean()
    ripple = numpy.abs(means[series.size - last:] - final).max()
    outside = numpy.nonzero(numpy.abs(means - final) > band + min(ripple, band))[0]
    return width if outside.size == 0 else int(outside[-1]) + 1 + width
