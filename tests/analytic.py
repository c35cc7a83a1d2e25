# Analytic loop figures for the tests
import math


def two_pole_margin(gain, pole_first, pole_second):
    """Crossover in Hz and phase margin in degrees of gain/((1+s/p1)(1+s/p2))."""
    a = 1 / (pole_first * pole_second) ** 2
    b = 1 / pole_first ** 2 + 1 / pole_second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = math.atan(crossover / pole_first) + math.atan(crossover / pole_second)
    return crossover, 180 - math.degrees(lag)
