import klayout.db as db

GRID = 5                      # manufacturing grid, nm


def fill(low, high, size, space, enclosure):
    """Lower edges of the cuts of one row that fit between low and high, centred on the grid."""
    room = high - low - 2 * enclosure - size
    if room < 0:
        return []
    count = room // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2
    start -= start % GRID
    return [start + k * (size + space) for k in range(count)]


def at_least(box, size):
    """The box grown about its centre to at least size in each direction."""
    grow_x = max(0, size - box.width())
    grow_y = max(0, size - box.height())
    grow_x += grow_x % (2 * GRID)
    grow_y += grow_y % (2 * GRID)
    return db.Box(box.left - grow_x // 2, box.bottom - grow_y // 2,
                  box.right + grow_x // 2, box.top + grow_y // 2)
