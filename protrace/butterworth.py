import math
import numbers

ORDER = 3
CORNER_HZ = 600e3
ALTERNATE_CHANNEL_HZ = 4e6


def _check_frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number of hertz, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def rejection_db(order, corner_hz, frequency_hz):
    """rejection -20 log10 |H| of an order-n Butterworth low-pass, 3.01 dB at the corner"""
    if isinstance(order, bool) or not isinstance(order, numbers.Integral):
        raise ValueError(f"order must be an integer, got {order!r}")
    if order <= 0:
        raise ValueError(f"order must be positive, got {order}")
    _check_frequency("corner_hz", corner_hz)
    _check_frequency("frequency_hz", frequency_hz)

    # 10 log10(1 + exp(x)) with x = 2n ln(f/fc), kept finite for high orders far past the corner
    exponent = 2 * order * math.log(frequency_hz / corner_hz)
    if exponent > 0:
        natural = exponent + math.log1p(math.exp(-exponent))
    else:
        natural = math.log1p(math.exp(exponent))
    return 10 * natural / math.log(10)


def main():
    value = rejection_db(ORDER, CORNER_HZ, ALTERNATE_CHANNEL_HZ)
    print(f"rejection_4mhz_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
