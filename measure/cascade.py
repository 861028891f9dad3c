"""The cascade's output Y from both stages' streams, as the decimator forms it."""
import numpy

from .density import MeasureError

# 1/c, the digital gain on stage 2's second difference; c = Cy3/Cd3 = 1/4 makes it a shift by two bits
INVERSE_C = 4


def combine(first, second, inverse_c=INVERSE_C):
    """Y[n] = y1[n-1] + (1/c) (y2[n] - 2 y2[n-1] + y2[n-2]) for two streams of -1 and +1 of equal length.

    Y starts at the third bit of the streams, so it holds two samples fewer.
    """
    streams = []
    for name, stream in (("first", first), ("second", second)):
        values = numpy.asarray(stream, dtype=float)
        if values.ndim != 1 or values.size < 3:
            raise MeasureError(f"the {name} stage's stream holds {values.size} bits, fewer than 3")
        if not numpy.all((values == 1) | (values == -1)):
            raise MeasureError(f"the {name} stage's stream holds values other than -1 and +1")
        streams.append(values)
    y1, y2 = streams
    if y1.size != y2.size:
        raise MeasureError(f"the streams hold {y1.size} and {y2.size} bits")
    return y1[1:-1] + inverse_c * (y2[2:] - 2 * y2[1:-1] + y2[:-2])
