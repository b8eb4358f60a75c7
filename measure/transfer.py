"""The ideal transfer of the channel and the errors against it."""

FULL_SCALE = 1.6
CODES = 1024
LSB = FULL_SCALE / CODES
CLOCK = 5e-9


def ideal_code(vin):
    """Code of a differential input on the ideal transfer, clipped to 0..1023."""
    code = int((vin / LSB + CODES / 2) // 1)
    return min(max(code, 0), CODES - 1)


def code_errors(conversions):
    return [conversion.word - ideal_code(conversion.vin) for conversion in conversions]


def largest_error(conversions):
    """The error of largest magnitude, with its sign."""
    return max(code_errors(conversions), key=abs)


def valid_periods(conversions, clock=CLOCK):
    """Spacing of successive dvalid pulses in clock cycles."""
    times = [conversion.time for conversion in conversions]
    return [(later - earlier) / clock for earlier, later in zip(times, times[1:])]


def worst_period(conversions, cycles=20, clock=CLOCK):
    """The dvalid spacing furthest from the nominal one, rounded to a whole cycle."""
    periods = valid_periods(conversions, clock)
    if not periods:
        return None
    return round(max(periods, key=lambda period: abs(period - cycles)))
