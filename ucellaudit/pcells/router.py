"""A small maze router for the wiring inside a cell: li1 and met1, joined by mcon vias.

A cell's devices, gate contacts and pins are placed by hand; their li1 shapes, named by net, are the
terminals (met1-only shapes named "NET:access" are keep-outs that only NET may cross).  Each net's
terminals are joined one by one to its growing tree by A* on a GRID um grid, a via costing VIA_COST
steps.  A wire centre may lie only outside the other nets' drawn shapes grown by spacing plus half the
wire width, and a path meets a shape along a whole side (never at a corner, which would leave a neck),
so a route keeps the kit's rules by construction.  Nets that want the same room are settled by
negotiated congestion (PathFinder); same-net gaps and necks left at the joins are filled at the end.
Everything is deterministic: the nets in the order given, ties broken by grid position.
"""
import heapq
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ..errors import AuditError
from ..tech import T

GRID = 0.02                    # router grid (um); every wire centre lies on it
VIA_COST = 15                  # one via costs as much as 0.3 um of wire
ROUNDS = 80
PRESENT_COST = 2.0             # first round: a step into another net's wire costs this many steps more
PRESENT_GROWTH = 1.3
HISTORY_COST = 1.0             # added, per round, where two nets collided
LAYERS = ("li1", "met1")
INFINITE = float("inf")


@dataclass(frozen=True)
class Rules:
    """Wire width, spacing to other nets and to the cell edge, per routing layer (um)."""
    width: float
    space: float
    edge: float


RULES = {"li1": Rules(T.LI1_WIDTH, T.LI1_SPACE, T.EDGE_LI1),
         "met1": Rules(T.MET1_WIRE, T.MET1_SPACE, T.MET1_SPACE / 2)}
VIA_PAD = T.MCON + 2 * T.MET1_MCON_ENC_END      # met1 square over an mcon: m1.5 on every side


@dataclass
class CellNets:
    """What a cell hands the router: its outline and the drawn shapes of every net, per layer."""
    width: float
    height: float
    shapes: dict = field(default_factory=dict)       # net -> {layer: db.Region (dbu)}

    def add(self, net, layer, region):
        self.shapes.setdefault(net, {}).setdefault(layer, db.Region()).insert(region)


class _Grid:
    """The routing grid of one cell: index <-> micrometres, raster of regions."""

    def __init__(self, width, height, dbu):
        self.step = round(GRID / dbu)
        self.nx, self.ny = int(width / GRID) + 1, int(height / GRID) + 1
        self.dbu = dbu

    def raster(self, region):
        """Boolean array: grid points lying inside `region` (boundary included)."""
        mask = np.zeros((self.nx, self.ny), dtype=bool)
        for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = polygon.bbox()
            x0, y0 = -(-box.left // self.step), -(-box.bottom // self.step)
            x1, y1 = box.right // self.step, box.top // self.step
            if x1 >= x0 and y1 >= y0:
                mask[max(x0, 0):min(x1, self.nx - 1) + 1, max(y0, 0):min(y1, self.ny - 1) + 1] = True
        return mask

    def point(self, i, j):
        return i * self.step, j * self.step


def _um(value, dbu):
    return round(value / dbu)


def _square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


def route(cell_nets: CellNets, order, dbu=0.001):
    """Wire every net of `order` (net names) to connect all its li1 shapes.

    Negotiated congestion (PathFinder): every round rips up and re-routes each net, other nets' wires
    costing PRESENT_COST (growing each round) and HISTORY_COST for each earlier round they collided
    there; the drawn shapes of other nets always block.  Returns {net: {"li1", "met1", "mcon": Region}}
    of new wiring (dbu) once no two nets' wires break a spacing rule; a cell that does not settle within
    ROUNDS rounds is an AuditError naming the nets still in conflict.
    """
    grid = _Grid(cell_nets.width, cell_nets.height, dbu)
    order = [net for net in order if cell_nets.shapes[net]["li1"].merged().count() > 1]
    fixed = {net: _blockage(grid, cell_nets.shapes, net, cell_nets) for net in order}
    history = [np.zeros((grid.nx, grid.ny)) for _ in range(3)]        # li1, met1, via
    routes = {}
    for round_ in range(ROUNDS):
        present = PRESENT_COST * PRESENT_GROWTH ** round_
        for net in order:
            soft = _soft(grid, routes, net, dbu)
            penalty = [history[k] + present * soft[k] for k in range(3)]
            routes[net] = _route_net(grid, cell_nets.shapes[net]["li1"], fixed[net], penalty, net, dbu)
        clashes = {net: _clashes(grid, routes, net, dbu) for net in order}
        if not any(mask.any() for masks in clashes.values() for mask in masks):
            return _finish(cell_nets, routes, dbu)
        for masks in clashes.values():
            for k in range(3):
                history[k] += HISTORY_COST * masks[k]
    stuck = sorted(net for net, masks in clashes.items() if any(m.any() for m in masks))
    raise AuditError(f"router: nets {', '.join(stuck)} still collide after {ROUNDS} rounds")


def _route_net(grid, terminals, fixed, penalty, net, dbu):
    """One net: its terminals joined one by one to the growing tree; returns (drawn, vias, path points)."""
    blocked, via_ok = fixed
    terminals = list(terminals.merged().each())
    connected = {layer: db.Region() for layer in LAYERS}
    connected["li1"].insert(terminals[0])
    new = {layer: db.Region() for layer in LAYERS}
    new_vias, points = db.Region(), []
    for terminal in terminals[1:]:
        if not (db.Region(terminal) & connected["li1"]).is_empty():
            continue
        path = _search(grid, blocked, via_ok, penalty, db.Region(terminal), connected)
        if path is None:
            raise AuditError(f"router: no way for net {net} to reach {terminal.bbox().to_dtype(dbu)}")
        drawn, drilled = _shapes_of(grid, path, dbu)
        for layer in LAYERS:
            connected[layer] += drawn[layer]
            new[layer] += drawn[layer]
        connected["li1"].insert(terminal)
        new_vias += drilled
        points += path
    return {"li1": new["li1"].merged(), "met1": new["met1"].merged(), "mcon": new_vias, "points": points}


def _soft(grid, routes, net, dbu):
    """Where other nets' current wires make a wire centre (li1, met1) or a via of `net` collide."""
    regions = {"li1": db.Region(), "met1": db.Region(), "mcon": db.Region()}
    for other, wires in routes.items():
        if other != net:
            for layer in regions:
                regions[layer] += wires[layer]
    li1 = grid.raster(regions["li1"].sized(_um(T.LI1_SPACE + T.LI1_WIDTH / 2, dbu) - 1))
    met1 = grid.raster(regions["met1"].sized(_um(T.MET1_SPACE + T.MET1_WIRE / 2, dbu) - 1))
    via = li1 | grid.raster(regions["met1"].sized(_um(T.MET1_SPACE + VIA_PAD / 2, dbu) - 1)) \
        | grid.raster(regions["mcon"].sized(_um(T.MCON_SPACE + T.MCON / 2, dbu) - 1))
    return [li1.astype(float), met1.astype(float), via.astype(float)]


def _clashes(grid, routes, net, dbu):
    """Path points of `net` that collide with other nets' wires, per li1, met1 and via."""
    soft = _soft(grid, routes, net, dbu)
    masks = [np.zeros((grid.nx, grid.ny), dtype=bool) for _ in range(3)]
    path = routes[net]["points"]
    for prev, (k, i, j) in zip([None] + path[:-1], path):
        if soft[k][i, j]:
            masks[k][i, j] = True
        if prev is not None and prev[0] != k and soft[2][i, j]:
            masks[2][i, j] = True
    return masks


def _finish(cell_nets, routes, dbu):
    """Each net's wires merged with its drawn shapes, with same-net gaps narrower than the spacing closed
    (no notches) and joins narrower than the width filled (no necks)."""
    wires = {}
    for net, wire in routes.items():
        out = {}
        for layer in LAYERS:
            rule = RULES[layer]
            width, space = _um(rule.width, dbu), _um(rule.space, dbu)
            region = (cell_nets.shapes[net].get(layer, db.Region()) + wire[layer]).merged()
            region = region.sized(space // 2).sized(-(space // 2))
            for _ in range(2):
                fill = db.Region()
                for pair in region.width_check(width).each():
                    box = pair.bbox()
                    grow_x, grow_y = max(0, width - box.width()) // 2 + 1, max(0, width - box.height()) // 2 + 1
                    fill.insert(_on_grid(box.enlarged(grow_x if box.width() < box.height() else 0,
                                                      grow_y if box.height() <= box.width() else 0), dbu))
                for pair in region.notch_check(space).each():
                    fill.insert(_on_grid(pair.bbox(), dbu))
                if fill.is_empty():
                    break
                region = (region + fill).merged()
            out[layer] = region
        out["mcon"] = wire["mcon"]
        wires[net] = out
    return wires


def _on_grid(box, dbu):
    """`box` grown outwards onto the manufacturing grid."""
    g = _um(T.GRID, dbu)
    return db.Box(box.left // g * g, box.bottom // g * g, -(-box.right // g) * g, -(-box.top // g) * g)


def _blockage(grid, shapes, net, cell_nets):
    """Where the drawn shapes of other nets forbid a wire centre of `net` (per layer), and where a via may go."""
    dbu = grid.dbu
    blocked = []
    for layer in LAYERS:
        rule = RULES[layer]
        half = _um(rule.width / 2, dbu)
        others = db.Region()
        for other, layers in shapes.items():
            if other.split(":")[0] != net:           # a pin's keep-out ("NET:access") holds off other nets
                others += layers.get(layer, db.Region())
        mask = grid.raster(others.sized(_um(rule.space, dbu) + half - 1))
        edge = _um(rule.edge, dbu) + half
        inside = db.Region(db.Box(edge, 0, _um(cell_nets.width, dbu) - edge, _um(cell_nets.height, dbu)))
        mask |= ~grid.raster(inside)
        blocked.append(mask)
    pad = _um(VIA_PAD / 2, dbu)
    met1_others = db.Region()
    for other, layers in shapes.items():
        if other.split(":")[0] != net:
            met1_others += layers.get("met1", db.Region())
    via_ok = ~blocked[0] & ~grid.raster(met1_others.sized(_um(T.MET1_SPACE, dbu) + pad - 1))
    edge = _um(RULES["met1"].edge, dbu) + pad
    via_ok &= grid.raster(db.Region(db.Box(edge, edge, _um(cell_nets.width, dbu) - edge,
                                           _um(cell_nets.height, dbu) - edge)))
    return blocked, via_ok


def _landing(grid, region, half):
    """Wire centres whose square (half-width `half`) meets `region` along a whole side: inside one of
    its boxes across x or across y.  A square caught at a corner would join it through a neck."""
    inside = db.Region()
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = polygon.bbox()
        for box in (db.Box(b.left + half, b.bottom - half, b.right - half, b.top + half),
                    db.Box(b.left - half, b.bottom + half, b.right + half, b.top - half)):
            if box.width() >= 0 and box.height() >= 0 and box.left <= box.right and box.bottom <= box.top:
                inside.insert(box)
    return grid.raster(inside)


def _search(grid, blocked, via_ok, penalty, source, connected):
    """A* from the li1 points touching `source` to any point touching the connected tree."""
    dbu = grid.dbu
    half = {layer: _um(RULES[layer].width / 2, dbu) for layer in LAYERS}
    start = _landing(grid, source, half["li1"]) & ~blocked[0]
    goal = [_landing(grid, connected[layer], half[layer]) & ~blocked[k] for k, layer in enumerate(LAYERS)]
    if not start.any() or not any(g.any() for g in goal):
        return None
    targets = np.argwhere(goal[0] | goal[1])
    tx0, ty0 = targets.min(axis=0)
    tx1, ty1 = targets.max(axis=0)

    def estimate(i, j):
        return max(tx0 - i, 0, i - tx1) + max(ty0 - j, 0, j - ty1)

    cost = {}
    came = {}
    heap = []
    for i, j in np.argwhere(start):
        node = (0, int(i), int(j))
        cost[node] = 0
        heapq.heappush(heap, (estimate(i, j), 0, node))
    while heap:
        _, g, node = heapq.heappop(heap)
        if g > cost.get(node, INFINITE):
            continue
        k, i, j = node
        if goal[k][i, j]:
            path = [node]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        steps = [((k, i + di, j + dj), 1 + penalty[k][i + di, j + dj])
                 for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))
                 if 0 <= i + di < grid.nx and 0 <= j + dj < grid.ny and not blocked[k][i + di, j + dj]]
        if via_ok[i, j]:
            steps.append(((1 - k, i, j), VIA_COST + penalty[2][i, j]))
        for nxt, step in steps:
            total = g + step
            if total < cost.get(nxt, INFINITE):
                cost[nxt] = total
                came[nxt] = node
                heapq.heappush(heap, (total + estimate(nxt[1], nxt[2]), total, nxt))
    return None


def _shapes_of(grid, path, dbu):
    """Rectangles of a path: straight runs at the wire width of their layer, mcons and pads at vias."""
    drawn = {layer: db.Region() for layer in LAYERS}
    drilled = db.Region()
    run = [path[0]]
    for node in path[1:] + [None]:
        if node is not None and node[0] == run[0][0]:
            run.append(node)
            continue
        layer = LAYERS[run[0][0]]
        half = _um(RULES[layer].width / 2, dbu)
        points = [grid.point(i, j) for _, i, j in run]
        for a, b in zip(points, points[1:] or points):
            drawn[layer].insert(db.Box(min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                                       max(a[0], b[0]) + half, max(a[1], b[1]) + half))
        if node is not None:
            x, y = grid.point(node[1], node[2])
            drilled.insert(_square(x, y, _um(T.MCON / 2, dbu)))
            drawn["met1"].insert(_square(x, y, _um(VIA_PAD / 2, dbu)))
            drawn["li1"].insert(_square(x, y, _um(T.LI1_WIDTH / 2, dbu)))
            run = [node]
    return {layer: region.merged() for layer, region in drawn.items()}, drilled
