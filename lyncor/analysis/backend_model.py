"""Back-end reference model"""

BITS = 15


def corrected(levels):
    """Majority of each bit and its two neighbours, with T0 high and T16 low."""
    if len(levels) != BITS:
        raise ValueError(f"{len(levels)} thermometer bits, expected {BITS}")
    padded = [True, *map(bool, levels), False]
    return [padded[k - 1] + padded[k] + padded[k + 1] >= 2 for k in range(1, BITS + 1)]


def one_hot(corrected_bits):
    """Hk = Ck xor C(k+1), with C16 low."""
    padded = [*corrected_bits, False]
    return [padded[k] != padded[k + 1] for k in range(BITS)]


def encode(hot):
    """Each output bit is the OR of the H whose index has that bit set."""
    return [any(hot[k - 1] for k in range(1, BITS + 1) if k >> bit & 1) for bit in range(4)]


def output_bits(levels):
    """D0 to D3 for thermometer bits T1 to T15."""
    return encode(one_hot(corrected(levels)))


def code(levels):
    return sum(bit << index for index, bit in enumerate(output_bits(levels)))


def thermometer(value):
    """Clean code: T1 to T(value) high."""
    if not 0 <= value <= BITS:
        raise ValueError(f"code {value} outside 0 to {BITS}")
    return tuple(k <= value for k in range(1, BITS + 1))


def flipped(value, bit):
    """Clean code with Tbit inverted."""
    levels = list(thermometer(value))
    levels[bit - 1] = not levels[bit - 1]
    return tuple(levels)
