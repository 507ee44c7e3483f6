"""Bracket scan and bisection"""

import math
from dataclasses import dataclass, field


class BracketError(RuntimeError):
    pass


@dataclass
class Search:
    """A pass-fail search where every offset above the boundary passes."""

    outcome: object
    resolution: float = 0.5e-12
    max_steps: int = 14
    trials: list = field(default_factory=list)

    def passes(self, offset):
        for tried, result in self.trials:
            if tried == offset:
                return result
        result = bool(self.outcome(offset))
        self.trials.append((offset, result))
        return result

    def scan(self, start, step):
        """Scan outward from `start`, doubling the step, until the outcome changes."""
        if step <= 0:
            raise BracketError("scan step must be positive, not %g" % step)
        first = self.passes(start)
        direction = -1 if first else 1
        previous = start
        for k in range(self.max_steps):
            offset = start + direction * step * 2 ** k
            if self.passes(offset) != first:
                return (offset, previous) if first else (previous, offset)
            previous = offset
        raise BracketError(
            "no change of outcome from %.4g to %.4g s in %d steps (outcome %s throughout)"
            % (start, previous, self.max_steps, "pass" if first else "fail"))

    def around(self, guess, step, floor=None):
        """Bracket of one step either side of a neighbour's value, widened until it holds.

        A `floor` is known to fail and is never passed below.
        """
        if step <= 0:
            raise BracketError("scan step must be positive, not %g" % step)
        if floor is not None:
            guess = max(guess, floor)
        low, high = guess - step, guess + step
        if floor is not None:
            low = max(low, floor)
        low_passes = self.passes(low)
        high_passes = self.passes(high)
        for k in range(self.max_steps):
            if not low_passes and high_passes:
                return low, high
            if low_passes:
                high, high_passes = low, True
                low = guess - step * 2 ** (k + 1)
                if floor is not None:
                    low = max(low, floor)
                low_passes = self.passes(low)
            else:
                low, low_passes = high, False
                high = guess + step * 2 ** (k + 1)
                high_passes = self.passes(high)
        if not low_passes and high_passes:
            return low, high
        raise BracketError("no bracket around %.4g s within %d steps" % (guess, self.max_steps))

    def bisect(self, low, high):
        """Halve a checked bracket (low fails, high passes) down to the resolution."""
        if not high > low:
            raise BracketError("bracket end %.4g is not above %.4g" % (high, low))
        halvings = max(0, math.ceil(math.log2((high - low) / self.resolution)))
        for _ in range(halvings):
            middle = 0.5 * (low + high)
            if self.passes(middle):
                high = middle
            else:
                low = middle
        return high


def boundary(outcome, start, step, resolution=0.5e-12, guess=None, floor=None, max_steps=14):
    """Smallest passing offset within `resolution`, and the list of trials.

    With a `floor` (a pulse width's full ramp) nothing below it is tried, and the floor is
    returned when it passes.
    """
    search = Search(outcome, resolution, max_steps)
    if floor is not None:
        if search.passes(floor):
            return floor, search.trials
        if guess is not None:
            low, high = search.around(guess, step, floor)
        else:
            low, high = search.scan(floor, step)
    elif guess is not None:
        low, high = search.around(guess, step)
    else:
        low, high = search.scan(start, step)
    return search.bisect(low, high), search.trials
