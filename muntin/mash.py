"""MASH 1-1-1 divider sequence, cycle for cycle as the RTL modulator gives it."""

import numpy as np

FRACTION_BITS = 24


def fraction_word(channel):
    """Integer part and 24-bit fraction word of a channel."""
    integer = int(np.floor(channel))
    word = int(round((channel - integer) * (1 << FRACTION_BITS)))
    if word == 1 << FRACTION_BITS:
        integer, word = integer + 1, 0
    return integer, word


def mash111(channel, cycles):
    """Divider moduli from the modulator's reset state, one per fdiv cycle."""
    integer, word = fraction_word(channel)
    modulus = 1 << FRACTION_BITS
    acc1, acc2, acc3 = 1, 0, 0
    carry2_d = carry3_d = carry3_dd = 0
    moduli = np.empty(cycles, dtype=int)

    for n in range(cycles):
        acc1 += word
        carry1, acc1 = divmod(acc1, modulus)
        acc2 += acc1
        carry2, acc2 = divmod(acc2, modulus)
        acc3 += acc2
        carry3, acc3 = divmod(acc3, modulus)
        moduli[n] = integer + carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd
        carry2_d = carry2
        carry3_dd, carry3_d = carry3_d, carry3

    return moduli
