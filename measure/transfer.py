# =============================================================================
# transfer.py : per-cycle charge model of the biquad network
# =============================================================================

import numpy as np

SOURCES = ("vin", "q1", "q2", "v1", "v2")


def denominator(caps, z1):
    a = caps["c_f1"] + caps["c_d"]
    b = caps["c_f1"]
    return (a - b * z1) * caps["c_f2"] * (1 - z1) + caps["c_fb"] * caps["c_12"] * z1


def from_input(caps, frequency, rate):
    z1 = np.exp(-2j * np.pi * np.asarray(frequency) / rate)
    return caps["c_in"] * caps["c_12"] * z1 / denominator(caps, z1)


def x_side(caps):
    """Capacitance on each x node besides its own feedback, in the on phase."""
    return caps["c_in"] + caps["c_fb"] + caps["c_dc_x1"], caps["c_12"] + caps["c_dc_x2"]


def impulse_responses(caps, count=512):
    """Output samples V2(n) for a unit impulse at n = 0 of each source.

    vin is the input, q1 and q2 are charges put on x1 and x2, v1 and v2 the
    op-amps' input voltages at their sampling instants. With x held at v
    instead of ground, the capacitors beside the feedback carry the charge
    C_x v away and the output sample is off by v as well:

        a V1(n)    = S1(n) + (a + C_x1) v1(n)
        S1(n)      = b V1(n-1) - C_F1 v1(n-1) + C_IN vin(n) - C_FB V2(n) + q1(n)
        C_F2 V2(n) = S2(n) + (C_F2 + C_x2) v2(n)
        S2(n)      = C_F2 V2(n-1) - C_F2 v2(n-1) + C_12 V1(n-1) + q2(n)
    """
    a = caps["c_f1"] + caps["c_d"]
    b = caps["c_f1"]
    c_x1, c_x2 = x_side(caps)
    responses = {}
    for source in SOURCES:
        drive = {name: np.zeros(count) for name in SOURCES}
        drive[source][0] = 1.0
        v1_out = np.zeros(count)
        v2_out = np.zeros(count)
        for n in range(count):
            previous1 = v1_out[n - 1] if n else 0.0
            previous2 = v2_out[n - 1] if n else 0.0
            noise1 = drive["v1"][n - 1] if n else 0.0
            noise2 = drive["v2"][n - 1] if n else 0.0
            s2 = (caps["c_f2"] * previous2 - caps["c_f2"] * noise2 + caps["c_12"] * previous1
                  + drive["q2"][n])
            v2_out[n] = (s2 + (caps["c_f2"] + c_x2) * drive["v2"][n]) / caps["c_f2"]
            s1 = (b * previous1 - b * noise1 + caps["c_in"] * drive["vin"][n]
                  - caps["c_fb"] * v2_out[n] + drive["q1"][n])
            v1_out[n] = (s1 + (a + c_x1) * drive["v1"][n]) / a
        responses[source] = v2_out
    return responses


def gain(impulse, frequency, rate):
    index = np.arange(len(impulse))
    return np.exp(-2j * np.pi * np.outer(np.atleast_1d(frequency) / rate, index)) @ impulse
