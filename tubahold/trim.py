"""Production offset trim: the tester's binary search of the five trim pins."""

import math
from dataclasses import dataclass, field

BITS = 5
MIDDLE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1


@dataclass
class TrimResult:
    code: int
    offset_before: float
    offset_after: float
    in_range: bool
    reads: list[tuple[int, float]] = field(default_factory=list)

    @property
    def note(self):
        if self.in_range:
            return f"code {self.code}"
        return f"offset beyond the trim range, or a DAC that does not raise the output: code {self.code} leaves {self.offset_after:+.3f}"


def search(read):
    """Trim code that brings read(code), the held offset, nearest zero.

    Raising the code raises the held output, so a negative read keeps the bit under trial.
    After the five trials the two codes around zero are compared and the smaller offset wins.
    """
    reads = []
    known = {}

    def measure(code):
        if code not in known:
            known[code] = read(code)
            reads.append((code, known[code]))
        return known[code]

    before = measure(MIDDLE)

    # BINARY SEARCH, MSB FIRST
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if measure(trial) < 0:
            code = trial

    # BETTER OF THE LAST TWO CODES
    candidates = [code] + ([code + 1] if code < TOP else [])
    best = min(candidates, key=lambda c: abs(measure(c)))

    # READ BACK AT THE CHOSEN CODE
    after = read(best)
    reads.append((best, after))

    # IN RANGE ONLY IF ZERO LIES BETWEEN THE LAST TWO CODES
    in_range = code < TOP and measure(code) < 0 <= measure(code + 1)
    return TrimResult(best, before, after, in_range, reads)


def step_per_code(reads):
    """Least-squares slope in mV per code through (code, offset) pairs of at least two codes."""
    points = [(float(code), float(value)) for code, value in reads]
    if not all(math.isfinite(code) and math.isfinite(value) for code, value in points):
        raise ValueError(f"non-finite read among {reads}")
    codes = {code for code, _ in points}
    if len(codes) < 2:
        raise ValueError(f"a step needs reads at two codes or more, got {sorted(codes)}")
    mean_code = sum(code for code, _ in points) / len(points)
    mean_value = sum(value for _, value in points) / len(points)
    spread = sum((code - mean_code) ** 2 for code, _ in points)
    return sum((code - mean_code) * (value - mean_value) for code, value in points) / spread


def larger_magnitude(offsets):
    """The offset of largest magnitude, as a magnitude."""
    values = [float(value) for value in offsets]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no finite offsets in {offsets}")
    return max(abs(value) for value in values)
