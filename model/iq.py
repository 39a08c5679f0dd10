# =============================================================================
# iq.py              I/Q gain balance and offsets of the model
# =============================================================================
"""I/Q part of the front-end model.

Each mixer is measured with its quad held fully one way (state a) and then the
other (state b). A running LO spends half of each period in each state, so

    G    = (2/pi) * (|H_a| + |H_b|) / 2
    V_os = (V_a + V_b) / 2

with H the differential IF voltage over v(rf) and V the differential DC output.
"""

import dataclasses
import math

# fundamental of a hard-switched quad, one side band
SWITCHING_FACTOR = 2 / math.pi


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mixer:
    G: float        # conversion gain from v(rf) to the differential IF, V/V
    V_os: float     # differential DC output offset, V


# =============================================================================
# Equations
# =============================================================================

def conversion_gain(H_a, H_b):
    for magnitude in (H_a, H_b):
        if not (math.isfinite(magnitude) and magnitude > 0):
            raise ModelError(f"a static-LO transfer of {magnitude!r} is not a gain")
    return SWITCHING_FACTOR * 0.5 * (H_a + H_b)


def output_offset(V_a, V_b):
    if not (math.isfinite(V_a) and math.isfinite(V_b)):
        raise ModelError("a DC output is not a number")
    return 0.5 * (V_a + V_b)


def mixer(H_a, H_b, V_a, V_b):
    return Mixer(conversion_gain(H_a, H_b), output_offset(V_a, V_b))


def imbalance_db(G_I, G_Q):
    return 20 * math.log10(G_Q / G_I)


def worst_by_magnitude(values):
    """The value of largest magnitude; on a tie the first."""
    return max(values, key=abs)


# =============================================================================
# Figures
# =============================================================================

def figures(I, Q):
    return {
        "imbalance_db": imbalance_db(I.G, Q.G),
        "gain_i_db":    20 * math.log10(I.G),
        "gain_q_db":    20 * math.log10(Q.G),
        "offset_i_mv":  1e3 * I.V_os,
        "offset_q_mv":  1e3 * Q.V_os,
        "offset_mv":    1e3 * worst_by_magnitude([I.V_os, Q.V_os]),
    }
