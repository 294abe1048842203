"""Bounded bisection for the threshold of a monotonic pass/fail check."""

import math
from dataclasses import dataclass
from numbers import Real


@dataclass(frozen=True)
class Result:
    value: float
    bound: str | None
    failing: float | None
    working: float | None
    calls: int
    works_above: bool
    resolution: float | None = None
    out_of_steps: bool = False
    unit: str = ""

    def quantity(self, text):
        return f"{text} {self.unit}" if self.unit else text

    def __str__(self):
        if self.bound == "works":
            side = "down to the floor" if self.works_above else "up to the ceiling"
            return f"works {side}, {self.quantity(f'{self.value:.3f}')} (a bound)"
        if self.bound == "fails":
            side = "up to the ceiling" if self.works_above else "down to the floor"
            return f"fails {side}, {self.quantity(f'{self.value:.3f}')} (a bound)"

        # enough places to tell the two ends of the interval apart
        width = abs(self.working - self.failing)
        places = max(3, 1 - math.floor(math.log10(width)))
        low, high = sorted((self.failing, self.working))
        text = f"{self.quantity(f'{self.value:.{places}f}')} (between {low:.{places}f} and {high:.{places}f})"
        if self.out_of_steps:
            text += (f", out of steps: {self.quantity(f'{width:.{places}f}')} wide, "
                     f"{self.quantity(f'{self.resolution:g}')} asked for")
        return text


def real(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def search(works, low, high, steps, works_above=True, resolution=None, unit=""):
    """Bisect works(x) between low and high in exactly `steps` steps after checking both ends."""
    low, high = real("low", low), real("high", high)
    if low >= high:
        raise ValueError(f"low {low:g} is not below high {high:g}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps must be a whole number of at least 1, not {steps!r}")
    if resolution is not None:
        resolution = real("resolution", resolution)
        if resolution <= 0:
            raise ValueError(f"resolution must be above zero, not {resolution:g}")
    if not isinstance(works_above, bool):
        raise ValueError(f"works_above must be True or False, not {works_above!r}")

    calls = 0

    def judge(x):
        nonlocal calls
        calls += 1
        verdict = works(x)
        if not isinstance(verdict, bool):
            raise TypeError(f"works({x:g}) gave {verdict!r}, not True or False")
        return verdict

    # both ends first
    failing, working = (low, high) if works_above else (high, low)
    ends = judge(failing), judge(working)
    common = dict(works_above=works_above, resolution=resolution, unit=unit)
    if ends == (True, True):
        return Result(failing, "works", None, failing, calls, **common)
    if ends == (False, False):
        return Result(working, "fails", working, None, calls, **common)
    if ends == (True, False):
        raise ValueError(f"works at {failing:g} but not at {working:g}, the opposite of works_above={works_above}")

    # Trials sit on the grid low + k (high - low) / 2**steps rather than on repeated midpoints, so that a
    # threshold exactly one step from an end is found there and not one step off through rounding.
    full = 2 ** steps
    failing_index, working_index = (0, full) if works_above else (full, 0)
    for _ in range(steps):
        index = (failing_index + working_index) // 2
        middle = low + (high - low) * index / full
        if judge(middle):
            working_index, working = index, middle
        else:
            failing_index, failing = index, middle
    short = resolution is not None and abs(working - failing) > resolution
    return Result(working, None, failing, working, calls, out_of_steps=short, **common)
