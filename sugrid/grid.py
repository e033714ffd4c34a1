"""Two-dimensional unit orders, as lists of rows from the top row down."""


class GridError(ValueError):
    pass


def shape(count):
    """The most nearly square grid of exactly count positions, never taller than wide."""
    rows = max(rows for rows in range(1, int(count**0.5) + 1) if count % rows == 0)
    return rows, count // rows


def offsets(rows, columns):
    """Every position as (row, column) with its offset from the centre, in doubled units."""
    return {(row, column): (2 * row - (rows - 1), 2 * column - (columns - 1)) for row in range(rows) for column in range(columns)}


def common_centroid(first, first_count, second, second_count):
    """first_count units of first and second_count of second on one grid, both centred on its middle.

    A group of odd count takes the centre, the rest of first takes the point-symmetric
    pairs nearest the centre, and second fills what is left.
    """
    total = first_count + second_count
    rows, columns = shape(total)
    if total % 2 == 0 and first_count % 2:
        raise GridError(f"{total} positions leave no centre, so both counts must be even")
    places = offsets(rows, columns)
    chosen = set()
    remaining = first_count
    if first_count % 2:
        chosen.add(((rows - 1) // 2, (columns - 1) // 2))
        remaining -= 1
    pairs = sorted(
        (position for position, (y, x) in places.items() if (y, x) > (0, 0)),
        key=lambda position: (places[position][0] ** 2 + places[position][1] ** 2, position),
    )
    for row, column in pairs[: remaining // 2]:
        chosen |= {(row, column), (rows - 1 - row, columns - 1 - column)}
    return [[first if (row, column) in chosen else second for column in range(columns)] for row in range(rows)]


def plain(first, first_count, second, second_count):
    """first then second, row by row, on the most nearly square grid."""
    rows, columns = shape(first_count + second_count)
    names = [first] * first_count + [second] * second_count
    return [names[row * columns:(row + 1) * columns] for row in range(rows)]


def centroid(order, name):
    """Mean (row, column) of the positions of name."""
    places = [(row, column) for row, line in enumerate(order) for column, value in enumerate(line) if value == name]
    if not places:
        raise GridError(f"{name} is at no position")
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)
