import numpy as np

PERIOD = 127


class AlignmentError(ValueError):
    pass


def prbs7(count, start=0):
    """Bits of x^7 + x^6 + 1 from the all-ones state, beginning at bit `start` of the period."""
    state = 0x7F
    period = np.empty(PERIOD, dtype=np.int8)
    for n in range(PERIOD):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        period[n] = bit
    return period[(np.arange(count) + start) % PERIOD]


def _bits(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what} must be a non-empty list of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def align(received, pattern):
    """Offset into the repeating pattern that best matches the received stream, and its error count."""
    received = _bits(received, "received stream")
    pattern = _bits(pattern, "pattern")
    if received.size < 2 * 7:
        raise AlignmentError(f"{received.size} bits are too few to align on a PRBS7 pattern")
    index = np.arange(received.size)
    errors = np.array([np.count_nonzero(received != pattern[(index + offset) % pattern.size])
                       for offset in range(pattern.size)])
    offset = int(np.argmin(errors))

    # a stream matching no offset better than a quarter of its bits is not aligned
    if errors[offset] > received.size / 4:
        raise AlignmentError(f"no alignment found, the best offset {offset} leaves {errors[offset]} of {received.size} "
                             "bits wrong")
    return offset, int(errors[offset])


def prbs_errors(received, pattern):
    return align(received, pattern)[1]


def prbs_bits(received):
    return int(_bits(received, "received stream").size)
