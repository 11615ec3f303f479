"""A Metal1 router for one cell, on a sparse grid of the cell's own lines.

Vertical lines run through the diffusion contact columns, the gates and the pin columns, horizontal ones on the
cell's tracks and half tracks. Each net is routed as a tree, terminal by terminal, with Dijkstra's algorithm and a
cost for each bend, and every wire segment keeps M1.b from the Metal1 of other nets. A gap under M1.b between two
shapes of one net is filled afterwards, so that no notch is left. A terminal is a set of nodes with the shape that
reaching one of them adds (a poly contact's pad, a pin bar), so the router also chooses where each poly contact
and pin goes.
"""

import dataclasses
import heapq
import math

from .geometry import LayoutError, snap


@dataclasses.dataclass
class Terminal:
    name: str
    nodes: dict  # (x, y): [shapes that reaching this node adds, as (layer, box)]
    whole: bool = False  # every node is already connected, as along a rail
    extra: dict = dataclasses.field(default_factory=dict)  # (x, y): the cost of ending there


@dataclasses.dataclass
class Net:
    name: str
    terminals: list


def gap(a, b):
    """Euclidean distance between two boxes, zero where they touch or overlap."""
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def segment(u, v, half):
    """The Metal1 box of a wire from u to v, half its width wide on either side of the line."""
    (x1, y1), (x2, y2) = u, v
    return (snap(min(x1, x2) - half), snap(min(y1, y2) - half), snap(max(x1, x2) + half), snap(max(y1, y2) + half))


MOST_NOTCHES = 50  # fills of one net
COLUMN = 0.5  # um, the width of the columns in which clear() looks up the metal


class Router:
    def __init__(self, xs, ys, space, half, lanes=(), poly=(), poly_space=0.0, cut_space=0.0):
        """xs and ys are the grid lines, half is half the wire width; lanes holds (x, y1, y2, net): only net may run
        along x between y1 and y2. poly holds (box, net) of the GatPoly already drawn, which a terminal's GatPoly
        keeps poly_space from unless it joins a shape of its own net. A terminal's Cont keeps cut_space from every
        Cont that terminals have added, of any net."""
        self.xs, self.ys, self.space, self.half = sorted(set(xs)), sorted(set(ys)), space, half
        self.metal = []  # (box, net)
        self.lanes = list(lanes)
        self.added = []  # (net, layer, box) of pads, bars and contacts
        self.poly, self.poly_space = list(poly), poly_space
        self.cuts, self.cut_space = [], cut_space

    def clear(self, box, net):
        """Whether a new box keeps M1.b from every other net.

        This is gap() written out for the inner loop of path(), over the metal of the columns that the box spans.
        A box that is M1.b away along x or y alone is clear without the corner distance, which is the same test
        as gap() >= M1.b, since gap() is never less than either.
        """
        columns = self._columns()
        x1, y1, x2, y2 = box
        least = self.space - 1e-9
        for column in range(math.floor(x1 / COLUMN), math.floor(x2 / COLUMN) + 1):
            for (a1, b1, a2, b2), owner in columns.get(column, ()):
                if owner == net:
                    continue
                dx = x1 - a2
                if a1 - x2 > dx:
                    dx = a1 - x2
                if dx >= least:
                    continue
                dy = y1 - b2
                if b1 - y2 > dy:
                    dy = b1 - y2
                if dy >= least:
                    continue
                if math.hypot(dx if dx > 0.0 else 0.0, dy if dy > 0.0 else 0.0) < least:
                    return False
        return True

    def _columns(self):
        """{column: [(box, net)]}: the metal in columns COLUMN um wide, each entry in every column that it comes
        within M1.b of. It is made again whenever self.metal no longer holds the entries that it was made from,
        and grows with entries appended to them."""
        metal = self.metal
        seen, columns = getattr(self, "_indexed", (None, None))
        if seen is not None and len(metal) == len(seen) and metal == seen:
            return columns
        if seen is None or len(metal) < len(seen) or metal[:len(seen)] != seen:
            seen, columns = [], {}
        reach = self.space + 1e-6
        for entry in metal[len(seen):]:
            (a1, _, a2, _), _ = entry
            for column in range(math.floor((a1 - reach) / COLUMN), math.floor((a2 + reach) / COLUMN) + 1):
                columns.setdefault(column, []).append(entry)
        seen = list(metal)
        self._indexed = (seen, columns)
        return columns

    def fill(self, net):
        """Fill each gap under M1.b between two facing shapes of a net, so that no notch is left.

        Raises LayoutError where a filler would come too near another net.
        """
        for filled in range(MOST_NOTCHES + 1):
            own = [box for box, owner in self.metal if owner == net]
            found = None
            for a, b in ((a, b) for n, a in enumerate(own) for b in own[n + 1:]):
                distance = gap(a, b)
                facing = (a[0] < b[2] - 1e-9 and b[0] < a[2] - 1e-9) or (a[1] < b[3] - 1e-9 and b[1] < a[3] - 1e-9)
                if 1e-9 < distance < self.space - 1e-9 and facing and not _covered(_between(a, b), own):
                    found = _between(a, b)
                    break
            if found is None:
                return
            if filled == MOST_NOTCHES:
                break
            if not self.clear(found, net):
                raise LayoutError(f"net {net}: a notch at ({found[0]:.3f}, {found[1]:.3f}) cannot be filled")
            self.metal.append((found, net))
        raise LayoutError(f"net {net}: its notches do not close after {MOST_NOTCHES} fills")

    def fits(self, net, shapes):
        """Whether the Metal1 of a terminal node's shapes keeps M1.b from every other net, and its GatPoly keeps
        poly_space from all other poly. A poly shape of the same net may touch it, but not come nearer than
        poly_space without touching, which would leave a notch."""
        if not all(self.clear(box, net) for layer, box in shapes if layer == "Metal1"):
            return False
        for layer, box in shapes:
            if layer == "Cont" and any(gap(box, other) < self.cut_space - 1e-9 for other in self.cuts):
                return False
            if layer != "GatPoly":
                continue
            for other, owner in self.poly:
                distance = gap(box, other)
                if distance < self.poly_space - 1e-9 and (owner != net or distance > 1e-9):
                    return False
        return True

    def lane_free(self, net, node, after):
        if node[0] != after[0]:
            return True
        low, high = sorted((node[1], after[1]))
        return not any(x == node[0] and owner != net and low < y2 - 1e-9 and y1 < high - 1e-9 for x, y1, y2, owner in self.lanes)

    def neighbours(self, node):
        x, y = node
        i, j = self.xs.index(x), self.ys.index(y)
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if 0 <= i + di < len(self.xs) and 0 <= j + dj < len(self.ys):
                yield (self.xs[i + di], self.ys[j + dj]), (di, dj)

    def path(self, net, sources, targets, extra=None):
        """(cost, steps) of the cheapest path from any source node to a target node whose shapes are clear, or None.

        extra gives a target node a cost of its own, added when the path ends there.
        """
        bend, extra = 0.4, extra or {}
        queue, best, came, order = [], {}, {}, 0
        for node in sorted(sources):
            heapq.heappush(queue, (0.0, order, node, None, None, False))
        while queue:
            cost, _, node, direction, parent, finished = heapq.heappop(queue)
            if finished:
                steps, state = [], (node, direction)
                while state is not None:
                    steps.append(state[0])
                    state = came[state]
                return cost, steps[::-1]
            if (node, direction) in best:
                continue
            best[(node, direction)] = cost
            came[(node, direction)] = parent
            if node in targets and self.fits(net, targets[node]):
                order += 1
                heapq.heappush(queue, (cost + extra.get(node, 0.0), order, node, direction, parent, True))
            for after, way in self.neighbours(node):
                if (after, way) in best:
                    continue
                box = segment(node, after, self.half)
                if not self.lane_free(net, node, after) or not self.clear(box, net):
                    continue
                step = abs(after[0] - node[0]) + abs(after[1] - node[1]) + (bend if direction not in (None, way) else 0)
                order += 1
                heapq.heappush(queue, (cost + step, order, after, way, (node, direction), False))
        return None

    def route(self, net):
        """Connect every terminal of a net and fill its notches; raises LayoutError naming what cannot be done."""
        self._route(net)
        self.fill(net.name)

    def _route(self, net):
        tree, left = set(), list(net.terminals)
        whole = [terminal for terminal in left if terminal.whole]
        if whole:
            for terminal in whole:
                left.remove(terminal)
                tree |= set(terminal.nodes)
            self._connect(net, tree, left)
            return
        # the first terminal's shapes are checked here, since the path starts on them
        first = left.pop(0)
        sources = {node for node, shapes in first.nodes.items() if self.fits(net.name, shapes)}
        if not sources:
            raise LayoutError(f"net {net.name}: {first.name} has no node whose shapes keep clear of the other nets")
        if not left:
            node = min(sources)
            self._take(net.name, [node], first, node)
            return
        second = left.pop(0)
        # The second terminal's node is checked against the first one's shapes too, which the search does not
        # see, so a node that clashes with them is left out and the search runs again.
        targets = dict(second.nodes)
        while True:
            found = self.path(net.name, sources, targets, second.extra)
            if found is None:
                raise LayoutError(f"net {net.name}: no free way from {first.name} to {second.name}")
            steps = found[1]
            kept = len(self.metal), len(self.poly), len(self.cuts), len(self.added)
            self._take(net.name, steps, first, steps[0])
            if self.fits(net.name, second.nodes[steps[-1]]):
                break
            del self.metal[kept[0]:], self.poly[kept[1]:], self.cuts[kept[2]:], self.added[kept[3]:]
            del targets[steps[-1]]
        self._take(net.name, [], second, steps[-1])
        tree |= set(steps)
        self._connect(net, tree, left)

    def _connect(self, net, tree, left):
        """Join each terminal that is left to the tree, the cheapest first, and the earlier of two that cost the same."""
        while left:
            found = None
            for terminal in left:
                way = self.path(net.name, tree, terminal.nodes, terminal.extra)
                if way is not None and (found is None or way[0] < found[1] - 1e-9):
                    found = (terminal, *way)
            if found is None:
                raise LayoutError(f"net {net.name}: no free way to {left[0].name}")
            terminal, _, steps = found
            left.remove(terminal)
            self._take(net.name, steps, terminal, steps[-1])
            tree |= set(steps)

    def _take(self, net, steps, terminal, node):
        for u, v in zip(steps, steps[1:]):
            self.metal.append((segment(u, v, self.half), net))
        if len(steps) == 1:
            self.metal.append((segment(steps[0], steps[0], self.half), net))
        for layer, box in terminal.nodes[node]:
            if layer == "Metal1":
                self.metal.append((box, net))
            elif layer == "GatPoly":
                self.poly.append((box, net))
            elif layer == "Cont":
                self.cuts.append(box)
            self.added.append((net, layer, box))



def _between(a, b):
    """The box that spans the gap between two boxes that do not touch."""
    xs = sorted((a[0], a[2], b[0], b[2]))
    ys = sorted((a[1], a[3], b[1], b[3]))
    x1, x2 = (max(a[0], b[0]), min(a[2], b[2])) if a[0] < b[2] and b[0] < a[2] else (xs[1], xs[2])
    y1, y2 = (max(a[1], b[1]), min(a[3], b[3])) if a[1] < b[3] and b[1] < a[3] else (ys[1], ys[2])
    return x1, y1, x2, y2


def _covered(region, shapes):
    """Whether the shapes together cover the region."""
    pieces = [region]
    for shape in shapes:
        left = []
        for x1, y1, x2, y2 in pieces:
            if not (shape[0] < x2 - 1e-9 and x1 < shape[2] - 1e-9 and shape[1] < y2 - 1e-9 and y1 < shape[3] - 1e-9):
                left.append((x1, y1, x2, y2))
                continue
            if x1 < shape[0] - 1e-9:
                left.append((x1, y1, shape[0], y2))
            if shape[2] < x2 - 1e-9:
                left.append((shape[2], y1, x2, y2))
            inner_x1, inner_x2 = max(x1, shape[0]), min(x2, shape[2])
            if y1 < shape[1] - 1e-9:
                left.append((inner_x1, y1, inner_x2, shape[1]))
            if shape[3] < y2 - 1e-9:
                left.append((inner_x1, shape[3], inner_x2, y2))
        pieces = left
        if not pieces:
            return True
    return not pieces
