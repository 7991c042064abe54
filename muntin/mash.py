"""MASH 1-1-1 divider sequence, cycle for cycle as the RTL modulator gives it."""

from dataclasses import dataclass

import numpy as np

FRACTION_BITS = 24


@dataclass(frozen=True)
class State:
    """Registers of the modulator between two fdiv edges.

    p is the divider code that the last edge registered, N - 16.
    """

    acc1: int = 1
    acc2: int = 0
    acc3: int = 0
    carry2_d: int = 0
    carry3_d: int = 0
    carry3_dd: int = 0
    p: int | None = None


def fraction_word(channel):
    """Integer part and 24-bit fraction word of a channel."""
    integer = int(np.floor(channel))
    word = int(round((channel - integer) * (1 << FRACTION_BITS)))
    if word == 1 << FRACTION_BITS:
        integer, word = integer + 1, 0
    return integer, word


def _run(channel, cycles, state):
    integer, word = fraction_word(channel)
    modulus = 1 << FRACTION_BITS
    acc1, acc2, acc3 = state.acc1, state.acc2, state.acc3
    carry2_d, carry3_d, carry3_dd = state.carry2_d, state.carry3_d, state.carry3_dd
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

    last = int(moduli[-1]) - 16 if cycles else state.p
    return moduli, State(acc1, acc2, acc3, carry2_d, carry3_d, carry3_dd, last)


def mash111(channel, cycles, state=None):
    """Divider moduli from a state (the reset state by default), one per fdiv cycle."""
    return _run(channel, cycles, State() if state is None else state)[0]


def state_after(channel, cycles):
    """The registers after a number of fdiv edges from reset."""
    if cycles < 0:
        raise ValueError("the state is taken after no fdiv edge or more")
    return _run(channel, cycles, State())[1]


def accumulated_mean(moduli, channel):
    """Mean over a sequence of its accumulated quantisation, sum over j < k of N_j - channel, in cycles."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < 2:
        raise ValueError("the accumulated quantisation needs two moduli or more")
    return float(np.cumsum(moduli - channel)[:-1].sum() / moduli.size)


def wrapper_parameters(channel, state):
    """Parameters of the co-simulation wrapper whose first divider interval is the state's next modulus.

    The divider counts its first interval with the code that the wrapper
    starts with, so the registers are loaded one fdiv edge further on.
    """
    moduli, following = _run(channel, 1, state)
    if not 0 <= following.p <= 15:
        raise ValueError(f"the modulus {moduli[0]} lies outside the divider's 16 to 31")
    return {
        "P_START": following.p, "ACC1": following.acc1, "ACC2": following.acc2, "ACC3": following.acc3,
        "CARRY2_D": following.carry2_d, "CARRY3_D": following.carry3_d, "CARRY3_DD": following.carry3_dd,
    }
