"""Column placement of fingers over two diffusion rows.

Each column carries one gate signal, with at most one nfet finger below and one
pfet finger above it. Pairing is by gate signal: a gate with three pfet fingers
and one nfet finger gets three columns, two with poly over the pull-up only.
Within a block of related stages, a search over the remaining fingers of both
rows finds the orders of least computed width, sharing diffusion wherever the
facing terminals are on one net, and the blocks are then ordered as units.
"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from functools import lru_cache
import itertools

import networkx

from .folder import Finger
from .geometry import snap_up

ROWS = ("nfet", "pfet")


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    finger: Finger
    left: str
    right: str


@dataclass(frozen=True)
class Column:
    gate: str
    nfet: Slot | None
    pfet: Slot | None

    def slot(self, row: str) -> Slot | None:
        return self.nfet if row == "nfet" else self.pfet


@dataclass(frozen=True)
class Gap:
    """What lies between two neighbouring columns in one row."""
    kind: str            # contacted, shared, break, open
    net: str | None      # the shared net, for contacted and shared


@dataclass
class Placement:
    columns: list
    gaps: dict           # row -> list of Gap, one per neighbouring pair
    xs: list             # gate centres, nm
    pads: list           # PadGroup
    width: int           # nm, whole sites
    content: int         # nm, before rounding to sites
    wiring: int          # estimated wiring, nm
    site: int            # nm

    @property
    def sites(self) -> int:
        return self.width // self.site

    @property
    def split_gates(self) -> int:
        """Poly pads beyond one per gate net: each extra one needs a route through the pad band."""
        return len(self.pads) - len({group.net for group in self.pads})


@dataclass
class PadGroup:
    """Neighbouring columns of one gate net joined by a poly bar in the npc band."""
    net: str
    first: int
    last: int
    x: int = 0           # licon centre
    x0: int = 0          # poly extent in the band
    x1: int = 0


def halves(length: int) -> tuple:
    """Left and right half of a gate line about its centre, each on the 5 nm grid."""
    left = length // 2 // 5 * 5
    return left, length - left


def band_halves(column: Column) -> tuple:
    """Half-widths of a column's poly in the pad band, where the parts of both rows meet."""
    parts = [halves(slot.finger.l) for slot in (column.nfet, column.pfet) if slot is not None]
    return max(left for left, _ in parts), max(right for _, right in parts)


def row_graph(fingers) -> networkx.MultiGraph:
    graph = networkx.MultiGraph()
    for finger in fingers:
        graph.add_edge(finger.drain, finger.source, key=finger.name, gate=finger.gate)
    return graph


def least_paths(fingers) -> int:
    """Fewest diffusion islands a row can have: an Euler path per component, or one per odd pair."""
    graph = row_graph(fingers)
    total = 0
    for component in networkx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total


def net_usage(fingers, ports) -> Counter:
    """Terminals on each net; a net with exactly two diffusion terminals and nothing else needs no contact."""
    usage = Counter()
    for finger in fingers:
        usage[finger.drain] += 1
        usage[finger.source] += 1
        usage[finger.gate] += 1
    for port in ports:
        usage[port] += 1
    return usage


def gap_between(left: Slot | None, right: Slot | None, usage) -> Gap:
    if left is None or right is None:
        return Gap("open", None)
    if left.right != right.left:
        return Gap("break", None)
    if usage[left.right] == 2:
        return Gap("shared", left.right)
    return Gap("contacted", left.right)


def gap_pitch(gap: Gap, tech, row: str, left: Column, right: Column) -> int:
    """Gate centre to gate centre across one row's gap, from the two gate lines that face it.

    A column with no finger in the row faces the gap with its poly in the pad band."""
    left_slot, right_slot = left.slot(row), right.slot(row)
    facing_left = halves(left_slot.finger.l)[1] if left_slot else band_halves(left)[1]
    facing_right = halves(right_slot.finger.l)[0] if right_slot else band_halves(right)[0]
    rule = {"contacted": tech.contacted_pitch, "shared": tech.shared_pitch,
            "break": tech.break_pitch, "open": tech.open_pitch}[gap.kind]
    pitch = rule(facing_left, facing_right)
    if gap.kind in ("contacted", "shared") and left_slot.finger.w != right_slot.finger.w:
        # the diffusion steps where the widths differ: the short gate keeps poly.4 to the
        # taller part, and the tall gate keeps the poly.7 overhang beside its full width
        pitch = max(pitch, tech.stepped_pitch(facing_left, facing_right))
    return pitch


class Search:
    def __init__(self, fingers, ports, tech, usage=None):
        self.tech = tech
        self.fingers = {row: [f for f in fingers if f.kind == row] for row in ROWS}
        self.usage = usage if usage is not None else net_usage(fingers, ports)
        self.gates = sorted({f.gate for f in fingers})

    def options(self, row, remaining, gate):
        """Distinct ways to put one remaining finger of this gate in the row: (index, left, right)."""
        seen = set()
        for index in remaining:
            finger = self.fingers[row][index]
            if finger.gate != gate:
                continue
            for left, right in ((finger.drain, finger.source), (finger.source, finger.drain)):
                key = (finger.device, finger.w, left, right)
                if key not in seen:
                    seen.add(key)
                    yield index, left, right

    def choices(self, n_left, p_left):
        for gate in self.gates:
            n_opts = list(self.options("nfet", n_left, gate)) or [None]
            p_opts = list(self.options("pfet", p_left, gate)) or [None]
            if n_opts == [None] and p_opts == [None]:
                continue
            for n_opt in n_opts:
                for p_opt in p_opts:
                    yield gate, n_opt, p_opt

    def slot(self, row, option):
        if option is None:
            return None
        index, left, right = option
        return Slot(self.fingers[row][index], left, right)

    def step_cost(self, previous: Column | None, column: Column) -> int:
        if previous is None:
            return 0
        pitch = 0
        for row in ROWS:
            gap = gap_between(previous.slot(row), column.slot(row), self.usage)
            pitch = max(pitch, gap_pitch(gap, self.tech, row, previous, column))
        return pitch

    def run(self, limit=64, slack=0):
        """Column orders whose pitch sum is within slack of the least, up to limit of them."""
        n_all = frozenset(range(len(self.fingers["nfet"])))
        p_all = frozenset(range(len(self.fingers["pfet"])))

        @lru_cache(maxsize=None)
        def best(n_left, p_left, last):
            if not n_left and not p_left:
                return 0
            result = None
            for gate, n_opt, p_opt in self.choices(n_left, p_left):
                column = Column(gate, self.slot("nfet", n_opt), self.slot("pfet", p_opt))
                cost = self.step_cost(last, column) + best(
                    n_left - {n_opt[0]} if n_opt else n_left,
                    p_left - {p_opt[0]} if p_opt else p_left, column)
                if result is None or cost < result:
                    result = cost
            return result

        target = best(n_all, p_all, None)
        found = []

        def walk(n_left, p_left, last, sequence, spent):
            if len(found) >= limit:
                return
            if not n_left and not p_left:
                found.append(list(sequence))
                return
            for gate, n_opt, p_opt in self.choices(n_left, p_left):
                column = Column(gate, self.slot("nfet", n_opt), self.slot("pfet", p_opt))
                n_next = n_left - {n_opt[0]} if n_opt else n_left
                p_next = p_left - {p_opt[0]} if p_opt else p_left
                cost = spent + self.step_cost(last, column)
                if cost + best(n_next, p_next, column) <= target + slack:
                    sequence.append(column)
                    walk(n_next, p_next, column, sequence, cost)
                    sequence.pop()

        walk(n_all, p_all, None, [], 0)
        return found


POWER_NETS = ("VGND", "VPWR")
ORDERS_PER_STAGE = 8
# the exact search takes about 0.1 s for 10 fingers and 4 s for 16
BLOCK_FINGERS = 12
# orders laid out and ranked by wiring, for each one handed on
POOL = 16


def stages(fingers) -> list:
    """Channel-connected groups of fingers (or devices): joined through any diffusion net but the rails."""
    graph = networkx.Graph()
    for finger in fingers:
        graph.add_node(finger.name)
        for net in (finger.drain, finger.source):
            if net not in POWER_NETS:
                graph.add_edge(finger.name, ("net", net))
    by_name = {finger.name: finger for finger in fingers}
    groups = []
    for component in networkx.connected_components(graph):
        names = [node for node in component if not isinstance(node, tuple)]
        if names:
            groups.append([by_name[name] for name in sorted(names)])
    groups.sort(key=lambda group: min(finger.name for finger in group))
    return groups


def blocks(fingers, most=BLOCK_FINGERS) -> list:
    """Stages merged into blocks small enough for the exact search, most related first.

    Two stages are related by each gate net they share and, twice as strongly, by each net
    that one drives into the other's gates, since merging them keeps that net inside a block."""
    groups = stages(fingers)

    def nets(group):
        return {finger.gate for finger in group}, {net for finger in group for net in (finger.drain, finger.source)}

    while True:
        best = None
        for i, j in itertools.combinations(range(len(groups)), 2):
            if len(groups[i]) + len(groups[j]) > most:
                continue
            gates_i, diffusion_i = nets(groups[i])
            gates_j, diffusion_j = nets(groups[j])
            score = len(gates_i & gates_j) + 2 * len((diffusion_i - set(POWER_NETS)) & gates_j) \
                + 2 * len((diffusion_j - set(POWER_NETS)) & gates_i)
            if score and (best is None or score > best[0]):
                best = (score, i, j)
        if best is None:
            return groups
        _, i, j = best
        groups[i] = groups[i] + groups[j]
        del groups[j]


def mirrored(order) -> tuple:
    def flip(slot):
        return None if slot is None else Slot(slot.finger, slot.right, slot.left)
    return tuple(Column(column.gate, flip(column.nfet), flip(column.pfet)) for column in reversed(order))


class BlockSearch:
    """Orders of whole stages, each stage one of a few least-pitch orders of its own.

    The exact search over single columns grows with the product over gates of their finger
    subsets (a compare slice has about 150,000 states), so the cell is first cut into
    channel-connected stages, each placed exactly, and the stages are then ordered as blocks."""

    def __init__(self, fingers, ports, tech, per_stage=ORDERS_PER_STAGE):
        self.tech = tech
        self.usage = net_usage(fingers, ports)
        self.cost = Search(fingers, ports, tech, self.usage).step_cost
        # a stage order a little longer than its least can still win at its ends, where it
        # shares diffusion with its neighbour instead of breaking
        slack = tech.break_slack
        self.variants = []
        groups = blocks(fingers)
        per_block = max(per_stage, 4 * per_stage // len(groups))
        for group in groups:
            search = Search(group, ports, tech, self.usage)
            by_ends = {}
            least = search.run(16 * per_block)
            for order in least + search.run(16 * per_block, slack=slack):
                for candidate in (tuple(order), mirrored(order)):
                    ends = (candidate[0], candidate[-1])
                    kept = by_ends.setdefault(ends, [])
                    if candidate not in kept:
                        kept.append(candidate)
            orders = sorted((order for kept in by_ends.values() for order in kept[:2]), key=self.inner)
            self.variants.append(orders[:per_block])

    def inner(self, order) -> int:
        return sum(self.cost(a, b) for a, b in zip(order, order[1:]))

    def run(self, limit=64, slack=0):
        count = len(self.variants)
        inner = [[self.inner(order) for order in orders] for orders in self.variants]
        junction = {}

        def join(last, stage, variant):
            if last is None:
                return 0
            key = (last, stage, variant)
            if key not in junction:
                junction[key] = self.cost(self.variants[last[0]][last[1]][-1],
                                          self.variants[stage][variant][0])
            return junction[key]

        @lru_cache(maxsize=None)
        def best(done, last):
            if done == (1 << count) - 1:
                return 0
            result = None
            for stage in range(count):
                if done >> stage & 1:
                    continue
                for variant in range(len(self.variants[stage])):
                    cost = join(last, stage, variant) + inner[stage][variant] + best(done | 1 << stage, (stage, variant))
                    if result is None or cost < result:
                        result = cost
            return result

        target = best(0, None)
        found = []

        def walk(done, last, sequence, spent):
            if len(found) >= limit:
                return
            if done == (1 << count) - 1:
                found.append([column for stage, variant in sequence for column in self.variants[stage][variant]])
                return
            for stage in range(count):
                if done >> stage & 1:
                    continue
                for variant in range(len(self.variants[stage])):
                    cost = spent + join(last, stage, variant) + inner[stage][variant]
                    if cost + best(done | 1 << stage, (stage, variant)) <= target + slack:
                        sequence.append((stage, variant))
                        walk(done | 1 << stage, (stage, variant), sequence, cost)
                        sequence.pop()

        walk(0, None, [], 0)
        return found


def pad_window(column: Column, pad_w: int) -> tuple:
    """Pad centre offsets from a gate centre at which the pad and the gate line cover one another."""
    left, right = band_halves(column)
    half = pad_w // 2
    return min(right - half, half - left), max(right - half, half - left)


def place_pads(columns, xs, tech):
    """Poly pads in the npc band, each as far left as its neighbours allow; returns groups and the pushed gate centres."""
    pad_w, _ = tech.pad_size
    groups = []
    for index, column in enumerate(columns):
        if groups and groups[-1].net == column.gate and groups[-1].last == index - 1:
            groups[-1].last = index
        else:
            groups.append(PadGroup(column.gate, index, index))

    xs = list(xs)
    previous_x1 = None
    for group in groups:
        first, last = columns[group.first], columns[group.last]
        if previous_x1 is not None:
            least_line = previous_x1 + tech.poly_space + band_halves(first)[0]
            if xs[group.first] < least_line:
                shift = least_line - xs[group.first]
                for index in range(group.first, len(xs)):
                    xs[index] += shift
        lowest = xs[group.first] + pad_window(first, pad_w)[0]
        if previous_x1 is not None:
            lowest = max(lowest, previous_x1 + tech.poly_space + pad_w // 2)
        highest = xs[group.last] + pad_window(last, pad_w)[1]
        if lowest > highest:
            shift = lowest - highest
            for index in range(group.first, len(xs)):
                xs[index] += shift
            highest = xs[group.last] + pad_window(last, pad_w)[1]
        group.x = lowest
        group.x0 = min(xs[group.first] - band_halves(first)[0], group.x - pad_w // 2)
        group.x1 = max(xs[group.last] + band_halves(last)[1], group.x + pad_w // 2)
        previous_x1 = group.x1

    centre_pads(groups, columns, xs, tech)
    return groups, xs


def centre_pads(groups, columns, xs, tech):
    """Move each pad towards the middle of its gates, as far as its neighbours allow.

    The leftmost positions set the width; pads pushed hard left would close the li1
    channels beside the gates, so the router gets them back here. The last pad stays."""
    pad_w, _ = tech.pad_size

    def extent(group, x):
        return (min(xs[group.first] - band_halves(columns[group.first])[0], x - pad_w // 2),
                max(xs[group.last] + band_halves(columns[group.last])[1], x + pad_w // 2))

    upper = [0] * len(groups)
    upper[-1] = groups[-1].x
    for index in range(len(groups) - 2, -1, -1):
        group = groups[index]
        following_x0 = extent(groups[index + 1], upper[index + 1])[0]
        upper[index] = min(xs[group.last] + pad_window(columns[group.last], pad_w)[1],
                           following_x0 - tech.poly_space - pad_w // 2)

    previous_x1 = None
    for index, group in enumerate(groups):
        lowest = xs[group.first] + pad_window(columns[group.first], pad_w)[0]
        if previous_x1 is not None:
            lowest = max(lowest, previous_x1 + tech.poly_space + pad_w // 2)
        wanted = (xs[group.first] + xs[group.last]) // 2 // 5 * 5
        group.x = max(lowest, min(wanted, upper[index]))
        group.x0, group.x1 = extent(group, group.x)
        previous_x1 = group.x1


def estimate_wiring(columns, gaps, xs) -> int:
    """Half-perimeter in x of every net over its gates and contacted diffusion."""
    spots = {}
    for index, column in enumerate(columns):
        spots.setdefault(column.gate, []).append(xs[index])
    for row, row_gaps in gaps.items():
        for index, gap in enumerate(row_gaps):
            if gap.kind == "contacted":
                spots.setdefault(gap.net, []).append((xs[index] + xs[index + 1]) // 2)
    return sum(max(points) - min(points) for points in spots.values())


def lay_out(columns, usage, tech, ports) -> Placement:
    gaps = {row: [gap_between(a.slot(row), b.slot(row), usage) for a, b in zip(columns, columns[1:])]
            for row in ROWS}

    def margin(column, side):
        # the diffusion end and half of difftap.3 where the row reaches the edge, and half of
        # poly.2 beside the poly in the pad band
        found = [tech.open_edge(band_halves(column)[side])]
        for row in ROWS:
            slot = column.slot(row)
            if slot is not None:
                found.append(tech.edge_margin(halves(slot.finger.l)[side]))
        return max(found)

    first = margin(columns[0], 0)
    xs = [first]
    for index in range(1, len(columns)):
        pitch = max(gap_pitch(gaps[row][index - 1], tech, row, columns[index - 1], columns[index]) for row in ROWS)
        xs.append(xs[-1] + pitch)
    pads, xs = place_pads(columns, xs, tech)

    last = margin(columns[-1], 1)
    content = max(xs[-1] + last, pads[-1].x1 + snap_up(tech.poly_space // 2))
    width = -(-content // tech.site) * tech.site
    slack = (width - content) // 2 // 5 * 5
    xs = [x + slack for x in xs]
    for group in pads:
        group.x += slack
        group.x0 += slack
        group.x1 += slack
    return Placement(columns, gaps, xs, pads, width, content, estimate_wiring(columns, gaps, xs), tech.site)


def place(fingers, ports, tech, limit=64) -> list:
    """Candidate placements, best first: fewest sites, fewest split gates, then least estimated wiring."""
    if not fingers:
        raise PlaceError("no devices to place")
    search = BlockSearch(fingers, ports, tech)
    orders = search.run(limit)
    # orders a little longer than the least still fit the same whole sites, and may route better
    least = lay_out(orders[0], search.usage, tech, ports) if orders else None
    if least is not None:
        more = search.run(POOL * limit, slack=least.width - least.content + 2 * tech.site)
        known = {tuple(order) for order in orders}
        orders += [order for order in more if tuple(order) not in known]
    if not orders:
        raise PlaceError("no column order found")
    placements = [lay_out(order, search.usage, tech, ports) for order in orders]
    placements.sort(key=lambda p: (p.width, p.split_gates, p.wiring, p.content))
    return placements[:4 * limit]
