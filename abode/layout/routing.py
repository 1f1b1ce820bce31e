import heapq
import math

from .geometry import Box, LayoutError, hline, via

class NoPath(LayoutError):
    def __init__(self, net):
        super().__init__(f"the bias router found no path for net {net}")
        self.net = net


# ROUTER

class Router:
    """Maze routing on a square grid over Metal2 (horizontal), Metal3 (vertical) and Metal4 (horizontal)."""

    LAYERS = ("metal2", "metal3", "metal4")
    PREFERRED = ("x", "y", "x")

    def __init__(self, sizes, area, origin):
        self.sizes = sizes
        self.area = area
        self.origin = origin
        self.pitch = sizes.grid
        self.shapes = {layer: [] for layer in self.LAYERS}
        self.columns = math.floor((area.x1 - origin[0]) / self.pitch)
        self.rows = math.floor((area.y1 - origin[1]) / self.pitch)
        self.first_column = math.ceil((area.x0 - origin[0]) / self.pitch)
        self.first_row = math.ceil((area.y0 - origin[1]) / self.pitch)

    def point(self, i, j):
        return self.origin[0] + i * self.pitch, self.origin[1] + j * self.pitch

    def add(self, layer, box, net):
        if layer in self.shapes:
            self.shapes[layer].append((box, net))

    def pad(self, i, j):
        x, y = self.point(i, j)
        half = self.sizes.pad // 2
        return Box(x - half, y - half, x + half, y + half)

    def clear(self, layer, box, net):
        for shape, owner in self.shapes[layer]:
            distance = box.gap(shape)
            if distance < self.sizes.space and (owner != net or distance > 0):
                return False
        return True

    def inside(self, i, j):
        return self.first_column <= i <= self.columns and self.first_row <= j <= self.rows

    def route(self, net, pins):
        """Join the pins (lists of (layer index, i, j)) of one net; returns the drawn pieces."""
        tree = set(pins[0])
        pieces = []
        for pin in pins[1:]:
            targets = set(pin)
            if targets & tree:
                tree |= targets
                continue
            path = self._search(net, tree, targets)
            if path is None:
                raise NoPath(net)
            pieces.append(path)
            tree |= set(path) | targets
            self._claim(net, path)
        return pieces

    def _claim(self, net, path):
        for (layer, i, j), (other, k, m) in zip(path, path[1:]):
            if layer == other:
                self.add(self.LAYERS[layer], self._segment(layer, i, j, k, m), net)
            else:
                self.add(self.LAYERS[layer], self.pad(i, j), net)
                self.add(self.LAYERS[other], self.pad(k, m), net)

    def _segment(self, layer, i, j, k, m):
        a, b = self.pad(i, j), self.pad(k, m)
        return Box(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))

    def _search(self, net, sources, targets):
        usable = {}

        def node_ok(node):
            if node not in usable:
                layer, i, j = node
                usable[node] = self.inside(i, j) and self.clear(self.LAYERS[layer], self.pad(i, j), net)
            return usable[node]

        def guess(node):
            return min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in targets)

        queue, best, parent = [], {}, {}
        for node in sources:
            state = (node, False)
            best[state] = 0
            heapq.heappush(queue, (guess(node), 0, state))
        while queue:
            _, cost, state = heapq.heappop(queue)
            if cost > best.get(state, math.inf):
                continue
            node, stacked = state
            if node in targets:
                path = [node]
                while state in parent:
                    state = parent[state]
                    path.append(state[0])
                return path[::-1]
            layer, i, j = node
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                step = 1 if (self.PREFERRED[layer] == "x") == (di != 0) else 4
                moves.append(((layer, i + di, j + dj), step, False))
            if not stacked:
                for other in (layer - 1, layer + 1):
                    if 0 <= other < len(self.LAYERS):
                        moves.append(((other, i, j), 3, True))
            for neighbour, step, by_via in moves:
                if neighbour not in targets and not node_ok(neighbour):
                    continue
                if not by_via:
                    segment = self._segment(layer, i, j, neighbour[1], neighbour[2])
                    if not self.clear(self.LAYERS[layer], segment, net):
                        continue
                next_state = (neighbour, by_via)
                total = cost + step
                if total < best.get(next_state, math.inf):
                    best[next_state] = total
                    parent[next_state] = state
                    heapq.heappush(queue, (total + guess(neighbour), total, next_state))
        return None

    def draw(self, canvas, pieces):
        sizes = self.sizes
        for path in pieces:
            for (layer, i, j), (other, k, m) in zip(path, path[1:]):
                if layer == other:
                    box = self._segment(layer, i, j, k, m)
                    canvas.box(f"{self.LAYERS[layer]}_drw", box.x0, box.y0, box.x1, box.y1)
                else:
                    x, y = self.point(i, j)
                    via(canvas, sizes, min(layer, other) + 2, x, y)


class Pins:
    def __init__(self, router):
        self.router = router
        self.nets = {}

    def add(self, net, box):
        """A Metal2 shape of net whose grid points become the net's pins."""
        router = self.router
        router.add("metal2", box, net)
        half = router.sizes.pad // 2

        def span(low, high, origin):
            return range(math.ceil((low + half - origin) / router.pitch), math.floor((high - half - origin) / router.pitch) + 1)

        nodes = [(0, i, j) for i in span(box.x0, box.x1, router.origin[0]) for j in span(box.y0, box.y1, router.origin[1])]
        if not nodes:
            raise LayoutError(f"a pin of net {net} covers no routing point")
        self.nets.setdefault(net, []).append(nodes)


def grid_strap(canvas, sizes, router, xs, y):
    """A Metal2 strap along grid row y over xs, stretched over at least two grid points."""
    half = sizes.pad // 2
    x0, x1 = min(xs), max(xs)
    first = router.origin[0] + math.floor((x0 - router.origin[0]) / router.pitch) * router.pitch
    last = router.origin[0] + math.ceil((x1 - router.origin[0]) / router.pitch) * router.pitch
    if last - first < router.pitch:
        last = first + router.pitch
    return hline(canvas, sizes, "metal2", first, last, y), (first - half, last + half)


def route_all(router, nets):
    """Route every net, moving a net that fails to the front and starting again."""
    base = {layer: list(shapes) for layer, shapes in router.shapes.items()}
    order = sorted(nets, key=lambda net: len(nets[net]))
    for _ in range(len(order) ** 2 + 1):
        router.shapes = {layer: list(shapes) for layer, shapes in base.items()}
        drawn = []
        try:
            for net in order:
                drawn.append(router.route(net, nets[net]))
            return [pieces for found in drawn for pieces in found]
        except NoPath as error:
            if order[0] == error.net:
                raise
            order.remove(error.net)
            order.insert(0, error.net)
    raise LayoutError("the bias router found no order in which every net fits")
