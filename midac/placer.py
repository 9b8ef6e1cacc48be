"""Array placer."""

import itertools
import math

import numpy as np

from midac import cap_array, study
from midac.shapes import LayoutError

ARRANGEMENTS = ("plain", "symmetric", "correlated", "centroid_correlated")
CORRELATION_BASE = 0.9
EXHAUSTIVE_LIMIT = 24
UNIT_LIMIT = 400
SPARE = cap_array.SPARE

# Equal correlations within this are ties, broken by the A positions
TIE = 1e-12
CHUNK = 65536

# Heuristic effort, by count; arrays over LARGE units take less to place in seconds
STARTS = 6
KICKS = 40
LARGE = 100
LARGE_STARTS = 2
LARGE_KICKS = 10
KICK_MOVES = 2
SEED = 20261222

# Command in a placement file's header
COMMAND = "build/venv/bin/midac"


def choose_grid(total, rows=None, columns=None):
    """Rows and columns: the given pair, or the fewest spare sites at most twice as wide as high, then the squarest."""
    if rows is not None or columns is not None:
        if rows is None or columns is None:
            raise LayoutError("give both --rows and --cols, or neither")
        for what, value in (("rows", rows), ("columns", columns)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise LayoutError(f"the grid's {what} must be a whole number of at least 1, not {value!r}")
        if rows * columns < total:
            raise LayoutError(f"a {rows}x{columns} grid holds {rows * columns} units, fewer than the {total} asked for")
        return rows, columns
    best = None
    for rows in range(1, total + 1):
        columns = max(rows, math.ceil(total / rows))
        if columns > 2 * rows:
            continue
        key = (rows * columns - total, columns - rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def check_counts(count_a, count_b):
    for what, value in (("N_A", count_a), ("N_B", count_b)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise LayoutError(f"{what} must be a whole number of units, not {value!r}")
        if value < 1:
            raise LayoutError(f"{what} must be at least 1, not {value}")
    if count_a + count_b > UNIT_LIMIT:
        raise LayoutError(f"{count_a + count_b} units is more than the placer's limit of {UNIT_LIMIT}")


def spare_sites(rows, columns, spares):
    """Sites left to dummies: the farthest from the centre, in point-mirrored pairs, then one more if odd."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(itertools.product(range(rows), range(columns)),
                   key=lambda site: (-math.dist(site, centre), site))
    taken = []
    for site in order:
        mirror = (rows - 1 - site[0], columns - 1 - site[1])
        if spares - len(taken) >= 2 and mirror != site and site not in taken:
            taken += [site, mirror]
    for site in order:
        if len(taken) < spares and site not in taken:
            taken.append(site)
    return set(taken)


class Field:
    """Active sites of a grid with their spatial correlation."""

    def __init__(self, rows, columns, count_a, count_b):
        self.rows, self.columns = rows, columns
        self.count_a, self.count_b = count_a, count_b
        self.spares = spare_sites(rows, columns, rows * columns - count_a - count_b)
        self.sites = [site for site in itertools.product(range(rows), range(columns)) if site not in self.spares]
        self.positions = np.array(self.sites, dtype=np.int64)
        distance = np.hypot(*(self.positions[:, None, :] - self.positions[None, :, :]).transpose(2, 0, 1))
        self.kernel = CORRELATION_BASE ** distance
        self.row_sums = self.kernel.sum(axis=1)
        self.total = self.kernel.sum()
        self.position_sum = self.positions.sum(axis=0)

    @property
    def count(self):
        return self.count_a + self.count_b

    def correlation(self, linked, within):
        """rho from S_AA (within) and the A row sums (linked = S_AA + S_AB)."""
        across = linked - within
        other = self.total - 2 * linked + within
        return across / np.sqrt(within * other)

    def offset(self, group_sum, group_count):
        """N * sum - n * sum_all, an integer vector that is zero exactly at a common centroid."""
        return self.count * group_sum - group_count * self.position_sum

    def score(self, a_indices):
        a_indices = np.asarray(a_indices)
        within = self.kernel[np.ix_(a_indices, a_indices)].sum()
        linked = self.row_sums[a_indices].sum()
        offset = self.offset(self.positions[a_indices].sum(axis=0), self.count_a)
        return float(self.correlation(linked, within)), int(offset @ offset)

    def matrix(self, a_indices):
        labels = {site: SPARE for site in self.spares} | {site: "B" for site in self.sites}
        for index in a_indices:
            labels[self.sites[index]] = "A"
        return ["".join(labels[(row, column)] for column in range(self.columns)) for row in range(self.rows)]


def read_sites(matrix):
    """A, B and spare sites of a matrix, read by the array generator's reader, which refuses what it cannot draw."""
    sites = {"A": [], "B": [], SPARE: []}
    for row, entries in enumerate(cap_array.read_matrix(matrix)):
        for column, label in enumerate(entries):
            sites[label].append((row, column))
    return sites


def figures(matrix):
    """Correlation, centroid distance in pitches and ratio error per unit gradient of a matrix."""
    sites = read_sites(matrix)
    a_units, b_units = np.array(sites["A"], float), np.array(sites["B"], float)

    def linked(first, second):
        distance = np.hypot(*(first[:, None, :] - second[None, :, :]).transpose(2, 0, 1))
        return (CORRELATION_BASE ** distance).sum()

    correlation = linked(a_units, b_units) / math.sqrt(linked(a_units, a_units) * linked(b_units, b_units))
    separation = a_units.mean(axis=0) - b_units.mean(axis=0)
    return {
        "correlation": float(correlation),
        "centroid_distance": float(np.hypot(*separation)),
        "ratio_error_per_gradient": ratio_error_per_gradient(sites),
    }


def ratio_error_per_gradient(sites):
    """Worst first-order ratio error for a gradient of one unit capacitance per pitch.

    Each unit is C_u (1 + g . (x, y)); the ratio's relative error is the difference of the mean unit of each
    capacitor, summed unit by unit along x and along y, and the worst direction takes their length.
    """
    slopes = []
    for axis in (0, 1):
        mean_a = sum(site[axis] for site in sites["A"]) / len(sites["A"])
        mean_b = sum(site[axis] for site in sites["B"]) / len(sites["B"])
        slopes.append(mean_a - mean_b)
    return float(math.hypot(*slopes))


# Arrangements by rule

def plain(field):
    """A units fill the first columns, top to bottom."""
    order = sorted(range(len(field.sites)), key=lambda index: (field.sites[index][1], field.sites[index][0]))
    return sorted(order[:field.count_a])


def symmetric(field):
    """A units in point-mirrored pairs nearest the centre; an odd one goes where the offset is least."""
    rows, columns = field.rows, field.columns
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    index_of = {site: index for index, site in enumerate(field.sites)}
    order = sorted(field.sites, key=lambda site: (math.dist(site, centre), site))
    chosen = []
    # Put an odd unit nearest the centre first, where no centre site can take it
    if field.count_a % 2 and not any(site == (rows - 1 - site[0], columns - 1 - site[1]) for site in field.sites):
        chosen.append(index_of[order[0]])
    for site in order:
        mirror = (rows - 1 - site[0], columns - 1 - site[1])
        needed = field.count_a - len(chosen)
        if index_of[site] in chosen or mirror not in index_of or index_of[mirror] in chosen:
            continue
        if mirror == site and needed % 2 == 1:
            chosen.append(index_of[site])
        elif mirror != site and needed >= 2:
            chosen += [index_of[site], index_of[mirror]]
    while len(chosen) < field.count_a:
        free = [index for index in range(len(field.sites)) if index not in chosen]
        chosen.append(min(free, key=lambda index: (field.score(chosen + [index])[1], field.sites[index])))
    return sorted(chosen)


# Exhaustive search

def combinations(field):
    """Chunks of every choice of the smaller group, as index arrays, with that group's count."""
    size = min(field.count_a, field.count_b)
    source = itertools.combinations(range(len(field.sites)), size)
    while True:
        chunk = np.fromiter(itertools.chain.from_iterable(itertools.islice(source, CHUNK)), dtype=np.int16)
        if chunk.size == 0:
            return
        yield chunk.reshape(-1, size), size


def a_indices(field, group, size):
    if field.count_a <= field.count_b:
        return sorted(int(index) for index in group)
    return sorted(set(range(len(field.sites))) - {int(index) for index in group})


def rank(correlation, offset_squared, centred):
    """Sort key, larger is better: least offset then highest correlation, or highest correlation off centroid."""
    return (-offset_squared if centred else int(offset_squared > 0), correlation)


def best_of(candidates, centred):
    """The best (A positions, correlation, offset squared); equal correlations go to the first A positions."""
    best = None
    for positions, correlation, squared in candidates:
        key = rank(correlation, squared, centred)
        if not centred and squared == 0:
            continue
        if best is None or key[0] > best[0][0] or (key[0] == best[0][0] and key[1] > best[0][1] + TIE):
            best = (key, sorted(positions))
        elif key[0] == best[0][0] and key[1] >= best[0][1] - TIE and sorted(positions) < best[1]:
            best = (max(key, best[0]), sorted(positions))
    return None if best is None else best[1]


def exhaustive(field, centred):
    """Best A positions over every arrangement on the grid."""
    winners = []
    for chunk, size in combinations(field):
        within = field.kernel[chunk[:, :, None], chunk[:, None, :]].sum(axis=(1, 2))
        linked = field.row_sums[chunk].sum(axis=1)
        correlation = field.correlation(linked, within)
        offset = field.offset(field.positions[chunk].sum(axis=1), size)
        squared = (offset * offset).sum(axis=1)
        keep = squared == squared.min() if centred else squared > 0
        if not keep.any():
            continue
        keep &= correlation >= correlation[keep].max() - TIE
        winners += [(a_indices(field, group, size), float(value), int(square))
                    for group, value, square in zip(chunk[keep], correlation[keep], squared[keep])]
    return best_of(winners, centred)


# Heuristic search

class Search:
    """Swap search from a set of A positions, keeping S_AA, the A row sums and the A position sum."""

    def __init__(self, field, chosen):
        self.field = field
        self.in_a = np.zeros(len(field.sites), bool)
        self.in_a[list(chosen)] = True
        self.refresh()

    def refresh(self):
        field = self.field
        self.from_a = field.kernel[:, self.in_a].sum(axis=1)
        self.within = self.from_a[self.in_a].sum()
        self.linked = field.row_sums[self.in_a].sum()
        self.offset = field.offset(field.positions[self.in_a].sum(axis=0), field.count_a)

    def current(self, centred):
        correlation = float(self.field.correlation(self.linked, self.within))
        return rank(correlation, int(self.offset @ self.offset), centred)

    def singles(self):
        """Every swap of an A with a B unit: the two index lists and the changes it makes."""
        field = self.field
        a_sites, b_sites = np.flatnonzero(self.in_a), np.flatnonzero(~self.in_a)
        out, into = np.repeat(a_sites, len(b_sites)), np.tile(b_sites, len(a_sites))
        within = 2 * (self.from_a[into] - self.from_a[out] - field.kernel[out, into] + 1)
        linked = field.row_sums[into] - field.row_sums[out]
        moved = field.count * (field.positions[into] - field.positions[out])
        return out, into, within, linked, moved

    def doubles(self, singles):
        """Pairs of swaps whose moves cancel, so that the centroid offset is kept."""
        out, into, within, linked, moved = singles
        code = moved[:, 0] * (4 * self.field.count * self.field.columns + 1) + moved[:, 1]
        order = np.argsort(code, kind="stable")
        low = np.searchsorted(code[order], -code, "left")
        high = np.searchsorted(code[order], -code, "right")
        counts = high - low
        first = np.repeat(np.arange(len(code)), counts)
        within_run = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
        second = order[np.repeat(low, counts) + within_run]
        keep = second > first
        first, second = first[keep], second[keep]
        valid = (out[first] != out[second]) & (into[first] != into[second])
        first, second = first[valid], second[valid]
        kernel = self.field.kernel
        cross = 2 * (kernel[into[second], into[first]] - kernel[into[second], out[first]]
                     - kernel[out[second], into[first]] + kernel[out[second], out[first]])
        return first, second, within[first] + within[second] + cross, linked[first] + linked[second]

    def apply(self, swaps):
        for out, into in swaps:
            self.in_a[out], self.in_a[into] = False, True
        self.refresh()

    def climb(self, centred):
        """Take the best improving single or double swap until none is left."""
        field = self.field
        while True:
            now = self.current(centred)
            out, into, within, linked, moved = singles = self.singles()
            correlation = field.correlation(self.linked + linked, self.within + within)
            offset = self.offset + moved
            squared = (offset * offset).sum(axis=1)
            primary = -squared if centred else (squared > 0).astype(int)
            best = int(np.argmax(np.where(primary == primary.max(), correlation, -np.inf)))
            key = rank(float(correlation[best]), int(squared[best]), centred)
            if key[0] > now[0] or (key[0] == now[0] and key[1] > now[1] + TIE):
                self.apply([(out[best], into[best])])
                continue
            first, second, within, linked = self.doubles(singles)
            if len(first):
                correlation = field.correlation(self.linked + linked, self.within + within)
                best = int(np.argmax(correlation))
                if correlation[best] > now[1] + TIE:
                    self.apply([(out[first[best]], into[first[best]]), (out[second[best]], into[second[best]])])
                    continue
            return now

    def kick(self, generator, centred, moves=KICK_MOVES):
        """Make random swaps, in pairs that keep the centroid offset when centred."""
        for _ in range(moves):
            singles = self.singles()
            if centred:
                first, second, _, _ = self.doubles(singles)
                if not len(first):
                    return
                pick = generator.integers(len(first))
                swaps = [(singles[0][first[pick]], singles[1][first[pick]]),
                         (singles[0][second[pick]], singles[1][second[pick]])]
            else:
                pick = generator.integers(len(singles[0]))
                swaps = [(singles[0][pick], singles[1][pick])]
            self.apply(swaps)


def heuristic(field, centred, starts=STARTS, kicks=KICKS, seed=SEED):
    """Iterated swap search from the symmetric and from random starts, with a fixed seed."""
    generator = np.random.default_rng(seed)
    found = []
    for start in range(starts):
        chosen = symmetric(field) if start == 0 else generator.choice(len(field.sites), size=field.count_a, replace=False)
        search = Search(field, chosen)
        key = search.climb(centred)
        state = search.in_a.copy()
        for _ in range(kicks):
            search.kick(generator, centred)
            trial = search.climb(centred)
            if trial[0] > key[0] or (trial[0] == key[0] and trial[1] >= key[1] - TIE):
                key, state = trial, search.in_a.copy()
            else:
                search.in_a = state.copy()
                search.refresh()
        found.append((list(np.flatnonzero(state)), *field.score(np.flatnonzero(state))))
    return best_of(found, centred)


# Placement

def place(count_a, count_b, rows=None, columns=None, search=None):
    """The four arrangements with their figures, and notes on what could not be met exactly."""
    check_counts(count_a, count_b)
    rows, columns = choose_grid(count_a + count_b, rows, columns)
    field = Field(rows, columns, count_a, count_b)
    search = search or ("exhaustive" if field.count <= EXHAUSTIVE_LIMIT else "heuristic")
    if search == "exhaustive":
        def find(centred):
            return exhaustive(field, centred)
    else:
        effort = (STARTS, KICKS) if field.count <= LARGE else (LARGE_STARTS, LARGE_KICKS)

        def find(centred):
            return heuristic(field, centred, *effort)
    chosen = {
        "plain": plain(field),
        "symmetric": symmetric(field),
        "correlated": find(centred=False),
        "centroid_correlated": find(centred=True),
    }
    notes = []
    if field.spares:
        spares = len(field.spares)
        notes.append(f"{spares} spare site{'s' if spares > 1 else ''} ({SPARE}) on the {rows}x{columns} grid "
                     f"{'become dummy units' if spares > 1 else 'becomes a dummy unit'}")
    arrangements = {}
    for name in ARRANGEMENTS:
        if chosen[name] is None:
            notes.append(f"{name}: every arrangement of {count_a} and {count_b} units on this grid has a common "
                         "centroid, so there is none off centroid")
            continue
        arrangements[name] = {"matrix": field.matrix(chosen[name])} | figures(field.matrix(chosen[name]))
    least = arrangements["centroid_correlated"]["centroid_distance"]
    if least > 0:
        found = "exists" if search == "exhaustive" else "was found by the heuristic search"
        notes.append(f"centroid_correlated: no exact common centroid {found} for {count_a} and {count_b} units on a "
                     f"{rows}x{columns} grid; its centroid distance of {least:.4f} pitches is the least found")
    distance = arrangements["symmetric"]["centroid_distance"]
    if distance > 0:
        notes.append(f"symmetric: its centroid distance is {distance:.4f} pitches" +
                     (", the least found" if distance <= least + 1e-12 else f", more than the least found, {least:.4f}"))
    return {"grid": [rows, columns], "search": search, "arrangements": arrangements, "notes": notes}


# Placement files

def format_placement(result, count_a, count_b):
    """Text of a placement file: a header, then each arrangement's figures and rows."""
    rows, columns = result["grid"]
    lines = [f"# Generated by `{COMMAND} place {count_a} {count_b} --rows {rows} --cols {columns} --out FILE`. "
             "Do not edit.",
             f"# {rows}x{columns} grid, {result['search']} search"]
    lines += [f"# note: {note}" for note in result["notes"]]
    for name, arrangement in result["arrangements"].items():
        lines += ["", f"arrangement {name}",
                  f"# correlation {arrangement['correlation']:.6f}, centroid distance "
                  f"{arrangement['centroid_distance']:.6f} pitches, ratio error per gradient "
                  f"{arrangement['ratio_error_per_gradient']:.6f}"]
        lines += arrangement["matrix"]
    return "\n".join(lines) + "\n"


def read_placement(path, name):
    """Rows of one arrangement from a placement file."""
    def header(line):
        fields = line.split()
        named = len(fields) == 2 and fields[0] == "arrangement" and fields[1] in ARRANGEMENTS
        return fields[1] if named else None

    found = study.read_blocks(path, "placement file", header, {"A", "B", SPARE})
    if name not in found:
        raise LayoutError(f"{path} has no arrangement {name}")
    read_sites(found[name])
    return found[name]
