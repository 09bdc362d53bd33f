"""The checkerboard pattern: its accesses, the expected data, and how a run is judged."""
from dataclasses import dataclass

ROWS, COLUMNS, BITS = 16, 16, 4
WORDS = 16


@dataclass(frozen=True)
class Access:
    write: bool
    address: int
    data: int      # written, or expected on a read

    @property
    def row(self):
        return self.address >> 2

    @property
    def column(self):
        return self.address & 3


def addresses():
    """16 words, one in each row, cycling through the four column selects."""
    return [(row << 2) | (row & 3) for row in range(WORDS)]


def checkerboard(address):
    """0xA on even rows, 0x5 on odd rows: every bit flips from one word to the next."""
    return 0xA if (address >> 2) % 2 == 0 else 0x5


def accesses():
    words = addresses()
    first = [checkerboard(a) for a in words]
    second = [d ^ 0xF for d in first]
    return ([Access(True, a, d) for a, d in zip(words, first)]
            + [Access(False, a, d) for a, d in zip(words, first)]
            + [Access(True, a, d) for a, d in zip(words, second)]
            + [Access(False, a, d) for a, d in zip(words, second)])


def cell_of(address, bit):
    """Physical (row, column) of one bit of one word."""
    return address >> 2, 4 * bit + (address & 3)


def initial_cells():
    """Start state: pattern words hold the inverse of their first write, so every write flips its cell;
    the other 48 words hold a fixed mix of both values."""
    state = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            state[row, column] = (row * 7 + column * 3) % 5 % 2
    for address in addresses():
        for bit in range(BITS):
            state[cell_of(address, bit)] = 1 - (checkerboard(address) >> bit & 1)
    return state


def cells_before(stop):
    """Expected cell states before access number stop (stop = len(accesses()) gives the end)."""
    state = initial_cells()
    for access in accesses()[:stop]:
        if access.write:
            for bit in range(BITS):
                state[cell_of(access.address, bit)] = access.data >> bit & 1
    return state


def final_cells():
    return cells_before(len(accesses()))


def segments(count):
    """The accesses cut into count runs of consecutive accesses, as (first, stop) index pairs."""
    total = len(accesses())
    if count < 1 or total % count:
        raise ValueError(f"{total} accesses do not split into {count} equal segments")
    size = total // count
    return [(k * size, (k + 1) * size) for k in range(count)]


def lead_in(first):
    """Index that a segment starting at access first runs from: one access earlier when both it
    and the one before are reads, so that the read before sets Q and the first read's access time
    can be taken. That leading read is run, not judged: the segment before judges it."""
    sequence = accesses()
    if 0 < first < len(sequence) and not sequence[first].write and not sequence[first - 1].write:
        return first - 1
    return first


def toggling_reads():
    """Indices of reads whose every output bit differs from the read before, so Q must move."""
    previous, found = None, []
    for index, access in enumerate(accesses()):
        if access.write:
            continue
        if previous is not None and access.data ^ previous == 0xF:
            found.append(index)
        previous = access.data
    return found


def timed_reads(first, stop):
    """Toggling reads of accesses first to stop - 1 whose previous read runs in the same deck
    (its lead-in read included), so Q starts from known data and must move."""
    reads = [i for i, a in enumerate(accesses()) if not a.write]
    previous = {later: earlier for earlier, later in zip(reads, reads[1:])}
    lead = lead_in(first)
    return [i for i in toggling_reads() if first <= i < stop and lead <= previous[i]]


def fails(read_levels, cell_levels, vdd):
    """Count wrong bits. read_levels[i][bit] is Q's voltage after read i; cell_levels[(row, column)]
    is v(q) - v(qb) at the end. A missing entry raises."""
    return segment_fails(0, len(accesses()), read_levels, cell_levels, vdd)


def segment_fails(first, stop, read_levels, cell_levels, vdd):
    """Wrong bits in accesses first to stop - 1: every read of the segment, then every cell
    against its expected state at the segment's end. A missing entry raises."""
    half, count = vdd / 2, 0
    for index in range(first, stop):
        access = accesses()[index]
        if access.write:
            continue
        for bit in range(BITS):
            got = 1 if read_levels[index][bit] > half else 0
            count += got != (access.data >> bit & 1)
    expected = cells_before(stop)
    if set(cell_levels) != set(expected):
        raise ValueError("cell levels do not cover the array")
    for key, want in expected.items():
        got = 1 if cell_levels[key] > 0 else 0
        count += got != want
    return count


def worst_access(times):
    """Largest access time of a dict {read index: seconds}; empty raises."""
    if not times:
        raise ValueError("no access time was measured")
    return max(times.values())
