"""MASH 1-1-1 divider sequence, cycle for cycle as the pipelined RTL modulator gives it."""

from dataclasses import asdict, dataclass

import numpy as np

FRACTION_BITS = 24
LATENCY = 3
MODULUS_LOW = 16
MODULUS_HIGH = 31


@dataclass(frozen=True)
class State:
    """Registers of the modulator between two fdiv edges.

    The defaults are the reset values. The integer's own delay registers
    are not held here, because they carry the channel's integer throughout,
    as they do after a reset with RESET_P at the integer less 16. early is
    the part of the cancellation sum that the third stage forms a cycle
    ahead, with 3 added, and p is the divider code that the last edge
    registered, N - 16.
    """

    acc1: int = 1
    acc2: int = 0
    acc3: int = 0
    carry1: int = 0
    carry1_d: int = 0
    carry2: int = 0
    carry2_d: int = 0
    carry3: int = 0
    carry3_d: int = 0
    early: int = 3
    enable_d: int = 0
    enable_dd: int = 0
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
    carry1, carry1_d = state.carry1, state.carry1_d
    carry2, carry2_d = state.carry2, state.carry2_d
    carry3, carry3_d = state.carry3, state.carry3_d
    early, enable_d, enable_dd = state.early, state.enable_d, state.enable_dd
    moduli = np.empty(cycles, dtype=int)

    # every register takes its next value from the present ones of the
    # others, so the stages are stepped from the output back
    for n in range(cycles):
        # the newest carry added to the early sum, and saturation
        moduli[n] = min(max(integer + early + carry3 - 3, MODULUS_LOW), MODULUS_HIGH)

        # third accumulator and the early sum, with its bias of 3
        if enable_dd:
            early = carry1_d + carry2 + (1 - carry2_d) + 2 * (1 - carry3) + carry3_d
            carry3_d, carry2_d = carry3, carry2
            carry3, acc3 = divmod(acc3 + acc2, modulus)
        else:
            early, acc3, carry3, carry3_d, carry2_d = 3, 0, 0, 0, 0

        # second accumulator
        if enable_d:
            carry1_d = carry1
            carry2, acc2 = divmod(acc2 + acc1, modulus)
        else:
            acc2 = carry2 = carry1_d = 0

        # first accumulator, always running here
        carry1, acc1 = divmod(acc1 + word, modulus)
        enable_dd, enable_d = enable_d, 1

    last = int(moduli[-1]) - 16 if cycles else state.p
    return moduli, State(acc1, acc2, acc3, carry1, carry1_d, carry2, carry2_d, carry3, carry3_d, early,
                         enable_d, enable_dd, last)


def mash111(channel, cycles, state=None):
    """Divider moduli from a state (the reset state by default), one per fdiv cycle.

    From reset the first LATENCY moduli are the pipeline's fill, the
    channel's integer.
    """
    return _run(channel, cycles, State() if state is None else state)[0]


def sequence(channel, cycles):
    """The channel's moduli from the first cycle past the pipeline's fill."""
    return mash111(channel, LATENCY + cycles)[LATENCY:]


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
    integer, _ = fraction_word(channel)
    if not MODULUS_LOW <= integer <= MODULUS_HIGH:
        raise ValueError(f"the channel's integer {integer} lies outside the divider's 16 to 31")
    following = _run(channel, 1, state)[1]
    registers = asdict(following)
    registers["p_start"] = registers.pop("p")
    return {name.upper(): value for name, value in registers.items()}
