"""Bitstream density of DOUT, sampled at the rising edges of CLK."""
import math

import numpy

WARMUP = 16
CYCLES = 64


class MeasureError(Exception):
    """The waveform can't give the figure."""


def read_wrdata(path, columns):
    """ngspice wrdata output with `columns` vectors: time and one array each."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * columns} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    # ngspice can write a breakpoint twice at the same time; the later point stands
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise MeasureError(f"time in {path} goes backwards")
    data = data[numpy.append(steps > 0, True)]
    if data.shape[0] < 10:
        raise MeasureError(f"{path} has {data.shape[0]} distinct time points")
    time = data[:, 0]
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def rising_edges(time, clock, threshold):
    """Times at which `clock` crosses `threshold` upwards, interpolated."""
    above = clock > threshold
    steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - clock[steps]) / (clock[steps + 1] - clock[steps])
    return time[steps] + share * (time[steps + 1] - time[steps])


def sample_bits(time, clock, dout, vdd, start=0.0):
    """DOUT at each rising CLK edge after `start`, as 0 and 1."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > start]
    levels = numpy.interp(edges, time, dout)
    if numpy.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasureError("DOUT is between the rails at a sampling edge")
    return (levels > vdd / 2).astype(int)


def triangular_weights(count=CYCLES):
    """sinc^2 weights, the convolution of two boxcars of count/2."""
    half = count // 2
    weights = numpy.array([min(index + 1, count - index) for index in range(count)], dtype=float)
    if count != 2 * half:
        raise ValueError("the count must be even")
    return weights / weights.sum()


def density(bits, warmup=WARMUP, count=CYCLES):
    """sinc^2-weighted fraction of ones over `count` bits after `warmup`."""
    bits = numpy.asarray(bits)
    if bits.size < warmup + count:
        raise MeasureError(f"{bits.size} bits, fewer than {warmup} of warm-up and {count} to weigh")
    return float(numpy.dot(triangular_weights(count), bits[warmup:warmup + count]))


def ideal_density(vin):
    """Fraction of ones for a DC input of `vin` of full scale."""
    if not math.isfinite(vin) or abs(vin) > 1:
        raise MeasureError(f"input {vin} is outside full scale")
    return (1 + vin) / 2
