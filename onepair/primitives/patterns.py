"""Unit strings for matched arrays: ratios, interdigitation and centroids."""

import string

STYLES = ("ABBA", "ABAB")
LETTERS = string.ascii_uppercase


class PatternError(ValueError):
    pass


def parse_ratio(text):
    """'1:4' or (1, 4) to a tuple of positive integers."""
    if isinstance(text, str):
        parts = text.split(":")
        if len(parts) < 2:
            raise PatternError(f"ratio '{text}' needs two or more entries separated by ':'")
        values = []
        for part in parts:
            part = part.strip()
            if not part.isdigit():
                raise PatternError(f"ratio '{text}' has an entry '{part}' that is not a positive integer")
            values.append(int(part))
    else:
        values = list(text)
        if len(values) < 2:
            raise PatternError(f"ratio {tuple(values)} needs two or more entries")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, int):
                raise PatternError(f"ratio {tuple(values)} has an entry {value!r} that is not a positive integer")
    for value in values:
        if value <= 0:
            raise PatternError(f"ratio {':'.join(map(str, values))} has an entry {value} that is not a positive integer")
    if len(values) > len(LETTERS):
        raise PatternError(f"ratio has {len(values)} entries, more than {len(LETTERS)}")
    return tuple(values)


def symmetric_counts(ratio):
    """Unit counts for a mirror-symmetric row: doubled when more than one count is odd."""
    odd = sum(1 for value in ratio if value % 2)
    return tuple(2 * value for value in ratio) if odd > 1 else tuple(ratio)


def _spread(counts, length, offset):
    """Interleave letters evenly over `length` places.

    Each unit k of a letter with c units wants the place (k + offset) * length / c.
    Ties go to the letter with more units, then to the earlier letter.
    """
    wanted = []
    for index, count in enumerate(counts):
        for k in range(count):
            wanted.append(((k + offset) * length / count, -count, index))
    wanted.sort()
    return "".join(LETTERS[index] for _, _, index in wanted)


def unit_string(ratio, style="ABBA"):
    """The one-row unit string for a ratio, in the ABBA (mirror-symmetric) or ABAB style."""
    ratio = parse_ratio(ratio)
    if style == "ABAB":
        return _spread(ratio, sum(ratio), 0.5)
    if style != "ABBA":
        raise PatternError(f"unknown style '{style}' (known: {', '.join(STYLES)})")
    counts = symmetric_counts(ratio)
    half = [count // 2 for count in counts]
    middle = "".join(LETTERS[index] for index, count in enumerate(counts) if count % 2)
    # the outer edge is place 0 and the centre is the last place of the half
    left = _spread(half, sum(half), 1.0) if sum(half) else ""
    return left + middle + left[::-1]


def rows(pattern):
    parts = pattern.split("/")
    if any(not part for part in parts):
        raise PatternError(f"pattern '{pattern}' has an empty row")
    if len({len(part) for part in parts}) != 1:
        raise PatternError(f"pattern '{pattern}' has rows of unequal length")
    return parts


def counts(pattern):
    result = {}
    for letter in pattern.replace("/", ""):
        result[letter] = result.get(letter, 0) + 1
    return result


def centroids(pattern):
    """Centroid of each letter's units, in unit pitches (x along a row, y across rows)."""
    sums = {}
    for y, row in enumerate(rows(pattern)):
        for x, letter in enumerate(row):
            total = sums.setdefault(letter, [0, 0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {letter: (sx / n, sy / n) for letter, (sx, sy, n) in sums.items()}


def resolve(ratio, pattern="ABBA"):
    """The unit string for a ratio and a style or explicit string, checked against the ratio.

    An explicit string must use the letters A, B, ... for the ratio's entries, and its counts
    must be one whole multiple of the ratio.
    """
    ratio = parse_ratio(ratio)
    if pattern in STYLES:
        return unit_string(ratio, pattern)
    allowed = set(LETTERS[: len(ratio)]) | {"/"}
    stray = sorted(set(pattern) - allowed)
    if stray:
        raise PatternError(f"pattern '{pattern}' has letters {''.join(stray)} outside {LETTERS[0]}..{LETTERS[len(ratio) - 1]} for ratio {':'.join(map(str, ratio))}")
    rows(pattern)
    found = counts(pattern)
    got = tuple(found.get(LETTERS[index], 0) for index in range(len(ratio)))
    factor = got[0] // ratio[0] if ratio[0] else 0
    if factor < 1 or any(g != factor * value for g, value in zip(got, ratio)):
        raise PatternError(f"pattern '{pattern}' has counts {':'.join(map(str, got))}, which disagree with ratio {':'.join(map(str, ratio))}")
    return pattern
