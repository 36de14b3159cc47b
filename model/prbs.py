import numpy as np

PREAMBLE = (0, 0, 0, 0, 0, 1, 1, 0)


class PrbsError(ValueError):
    pass


def prbs7(seed=0x7F, length=127):
    """PRBS7 of x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7], seed bit 6 the oldest."""
    if not 0 < seed < 0x80:
        raise PrbsError(f"seed {seed:#x} is not a nonzero 7-bit value")
    if length < 1:
        raise PrbsError(f"length {length} is not positive")

    state = seed
    bits = np.empty(length, dtype=np.int8)
    for n in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def burst(payload):
    payload = np.asarray(payload)
    if payload.ndim != 1 or payload.size == 0:
        raise PrbsError("payload is not a nonempty sequence of bits")
    if not np.all((payload == 0) | (payload == 1)):
        raise PrbsError("payload holds a value other than 0 or 1")
    return np.concatenate([np.array(PREAMBLE, dtype=np.int8), payload.astype(np.int8)])
