"""Finger orders of matched groups, as lists of device names from left to right."""

import string


class OrderError(ValueError):
    pass


def centroid(pattern, names, fingers):
    """Repeat a common-centroid pattern such as ABBA until each device has its fingers.

    Letter A stands for names[0], B for names[1], and so on.
    """
    letters = string.ascii_uppercase[: len(names)]
    if not pattern or set(pattern) != set(letters):
        raise OrderError(f"pattern {pattern!r} must use exactly the letters {letters} for {len(names)} devices")
    centre = (len(pattern) - 1) / 2
    counts = {}
    for letter in letters:
        places = [index for index, value in enumerate(pattern) if value == letter]
        if abs(sum(places) / len(places) - centre) > 1e-9:
            raise OrderError(f"pattern {pattern!r} is not common-centroid: {letter} is off centre")
        counts[letter] = len(places)
    if len(set(counts.values())) != 1:
        raise OrderError(f"pattern {pattern!r} gives the devices unequal finger counts")
    per_pattern = counts[letters[0]]
    if fingers <= 0 or fingers % per_pattern:
        raise OrderError(
            f"pattern {pattern!r} needs a finger count that is a positive multiple of {per_pattern}, got {fingers}"
        )
    repeated = pattern * (fingers // per_pattern)
    return [names[letters.index(letter)] for letter in repeated]


def spread(first, first_count, second, second_count):
    """first and second units spread evenly along one line."""
    total = first_count + second_count
    units = []
    for index in range(total):
        if (index + 1) * second_count // total > index * second_count // total:
            units.append(second)
        else:
            units.append(first)
    return units


def mirrors(groups, interdigitate, cascodes=(), fingers=2, cascode_fingers=2):
    """Mirrors in one row, each group (output, reference, output units, reference units).

    Every unit becomes fingers fingers, half of them in each mirrored half of the row, so
    every device keeps its centroid in the middle. Each cascode device takes cascode_fingers
    fingers, half at each end. Both counts must be even.
    """
    for name, count in (("fingers", fingers), ("cascode_fingers", cascode_fingers)):
        if not isinstance(count, int) or count <= 0 or count % 2:
            raise OrderError(f"{name} of a mirror row must be a positive even number, got {count!r}")
    if interdigitate:
        lines = [spread(output, out_units, reference, ref_units) for output, reference, out_units, ref_units in groups]
        half = [line[index] for index in range(max(map(len, lines))) for line in lines if index < len(line)]
        row = (half + half[::-1]) * (fingers // 2)
    else:
        row = []
        for output, reference, out_units, ref_units in groups:
            row += [output] * (fingers * out_units) + [reference] * (fingers * ref_units)
    ends = list(cascodes) * (cascode_fingers // 2)
    return ends + row + ends[::-1]


def is_common_centroid(row, tolerance=1e-9):
    centre = (len(row) - 1) / 2
    for name in set(row):
        places = [index for index, value in enumerate(row) if value == name]
        if abs(sum(places) / len(places) - centre) > tolerance:
            return False
    return True


def matched_groups(row, size):
    """Devices centred on the row, one group for each finger size given by size(name).

    A group of one device is dropped, since there is nothing to match it with.
    """
    centre = (len(row) - 1) / 2
    groups = {}
    for name in dict.fromkeys(row):
        places = [index for index, value in enumerate(row) if value == name]
        if abs(sum(places) / len(places) - centre) < 1e-9:
            groups.setdefault(size(name), []).append(name)
    return [group for group in groups.values() if len(group) > 1]
