"""Synthetic detector pulses shared by the measurement tests."""


def trapezoid(t, start, charge_fc):
    """Charge pulse of the benches: 20 ns base, 5 ns edges, flat top of 10 ns."""
    top = charge_fc * 1e-15 / 15e-9
    if start <= t < start + 5e-9:
        return top * (t - start) / 5e-9
    if start + 5e-9 <= t < start + 15e-9:
        return top
    if start + 15e-9 <= t < start + 20e-9:
        return top * (start + 20e-9 - t) / 5e-9
    return 0.0
