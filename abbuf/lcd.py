"""Selection ratio of a multiplexed segment LCD and its optimum bias.

With N COM lines and bias 1/a, a selected pixel sees sqrt((a^2 + N - 1)/N) and a non-selected one
sqrt(((a - 2)^2 + N - 1)/N) in units of VLCD/a, so the ratio of rms voltages depends on a and N only.
Its maximum over a lies at a = sqrt(N) + 1, which we also find numerically as a check.
"""

import argparse
import math
import sys

from scipy.optimize import minimize_scalar


def _check(duty, bias):
    if not (isinstance(duty, int) and duty >= 1):
        raise ValueError(f"duty N must be a whole number of COM lines, not {duty!r}")
    if not (isinstance(bias, (int, float)) and math.isfinite(bias) and bias > 1):
        raise ValueError(f"bias a must be a number above 1, not {bias!r}")


def selected_rms(duty, bias):
    """Rms voltage on a selected pixel, in units of VLCD."""
    _check(duty, bias)
    return math.sqrt((bias**2 + duty - 1) / duty) / bias


def nonselected_rms(duty, bias):
    """Rms voltage on a non-selected pixel, in units of VLCD."""
    _check(duty, bias)
    return math.sqrt(((bias - 2) ** 2 + duty - 1) / duty) / bias


def ratio(duty, bias):
    """Von/Voff for N = duty and a = bias."""
    return selected_rms(duty, bias) / nonselected_rms(duty, bias)


def optimum_bias(duty):
    _check(duty, 2.0)
    return math.sqrt(duty) + 1


def optimum_bias_numeric(duty):
    _check(duty, 2.0)
    found = minimize_scalar(lambda bias: -ratio(duty, bias), bounds=(1.01, 4 * math.sqrt(duty) + 4), method="bounded",
                            options={"xatol": 1e-9})
    if not found.success:
        raise RuntimeError(f"no maximum of the ratio found for N = {duty}")
    return found.x


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abbuf.lcd", description="selection ratio and optimum bias")
    parser.add_argument("--duty", type=int, required=True, help="N, the number of COM lines")
    parser.add_argument("--bias", type=float, help="a, for bias 1/a (default: the optimum)")
    arguments = parser.parse_args(argv)
    try:
        best = optimum_bias(arguments.duty)
        bias = arguments.bias if arguments.bias is not None else best
        print(f"ratio = {ratio(arguments.duty, bias):.4f}")
        print(f"optimum_bias = {best:.4f}")
        print(f"optimum_bias_numeric = {optimum_bias_numeric(arguments.duty):.4f}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
