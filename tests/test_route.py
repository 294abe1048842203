import random
import tomllib
from pathlib import Path

import pytest

from errorguard import route as router
from errorguard.route import Channel, Level, Piece, Trunk, Unrouted, route

CASES = Path(__file__).resolve().parent / "cases" / "route"


def _channel(columns, names, blocked=()):
    levels = tuple(Level(name, not name.startswith("r")) for name in names)
    return Channel(columns, levels, frozenset(blocked))


def _trunks(count):
    return tuple(Level(f"t{index}", True) for index in range(count))


def _landed(routing, channel):
    """Blocked positions under a trunk, a Metal1 branch or a jumper's via."""
    positions = [(trunk.level, column) for trunk in routing.trunks for column in range(trunk.first, trunk.last + 1)]
    for piece in routing.pieces:
        levels = range(piece.low, piece.high + 1) if piece.layer == 1 else (piece.low, piece.high)
        positions += [(level, piece.column) for level in levels]
    return sorted(set(positions) & channel.blocked)


def _hopped(routing, channel):
    """Blocked positions that a jumper passes over."""
    return {(level, piece.column) for piece in routing.pieces if piece.layer == 2
            for level in range(piece.low + 1, piece.high)} & channel.blocked


def _check(routing, channel, bottom, top):
    top_row = len(channel.levels)
    assert _landed(routing, channel) == []
    metal1 = {}
    for trunk in routing.trunks:
        for column in range(trunk.first, trunk.last + 1):
            assert metal1.setdefault((column, trunk.level), trunk.net) == trunk.net
    for piece in routing.pieces:
        if piece.layer == 1:
            for level in range(piece.low, piece.high + 1):
                assert metal1.setdefault((piece.column, level), piece.net) == piece.net

    for net in set(bottom.values()) | set(top.values()):
        terminals = [(c, -1) for c, n in bottom.items() if n == net]
        terminals += [(c, top_row) for c, n in top.items() if n == net]
        parent = {}

        def find(node):
            while parent.setdefault(node, node) != node:
                node = parent[node]
            return node

        def join(a, b):
            parent[find(a)] = find(b)

        for trunk in routing.trunks:
            if trunk.net == net:
                for column in range(trunk.first, trunk.last):
                    join((column, trunk.level), (column + 1, trunk.level))
        for piece in routing.pieces:
            if piece.net == net:
                steps = list(range(piece.low, piece.high + 1))
                if piece.layer == 2:
                    steps = [piece.low, piece.high]
                for a, b in zip(steps, steps[1:]):
                    join((piece.column, a), (piece.column, b))
        assert len({find(terminal) for terminal in terminals}) == 1, net


def _mirror(channel, terminals):
    return {channel.columns - 1 - column: net for column, net in terminals.items()}


def _images(channel, bottom, top):
    """The channel as given, mirrored left to right, and mirrored top to bottom."""
    last = len(channel.levels) - 1
    across = Channel(channel.columns, channel.levels,
                     frozenset((level, channel.columns - 1 - column) for level, column in channel.blocked))
    upside = Channel(channel.columns, channel.levels[::-1],
                     frozenset((last - level, column) for level, column in channel.blocked))
    return [(channel, bottom, top), (across, _mirror(channel, bottom), _mirror(channel, top)), (upside, top, bottom)]


def _routes(channel, bottom, top):
    try:
        routing = route(channel, bottom, top)
    except Unrouted:
        return None
    _check(routing, channel, bottom, top)
    return routing


def _load(name):
    channels = {}
    for case in tomllib.loads((CASES / name).read_text())["channel"]:
        bottom = {int(column): net for column, net in case["bottom"].items()}
        top = {int(column): net for column, net in case["top"].items()}
        blocked = frozenset(tuple(position) for position in case.get("blocked", []))
        channels[case["name"]] = Channel(case["columns"], _trunks(case["levels"]), blocked), bottom, top
    return channels


def _draw(rng, blocking=0.02):
    columns = rng.randint(3, 7)
    levels = tuple(
        Level(f"t{index}", True) if rng.random() < 0.9 else Level(f"r{index}", False)
        for index in range(rng.randint(2, 4))
    )
    names = "ABCDE"[: rng.randint(2, 5)]
    bottom = {column: rng.choice(names) for column in range(columns) if rng.random() < 0.8}
    top = {column: rng.choice(names) for column in range(columns) if rng.random() < 0.8}
    blocked = frozenset(
        (level, column)
        for level in range(len(levels))
        for column in range(columns)
        if rng.random() < blocking
    )
    return Channel(columns, levels, blocked), bottom, top


def test_branch_jumps_crossed_trunk():
    """A's top branch hops B's trunk in Metal2."""
    channel = Channel(4, _trunks(3))
    bottom, top = {0: "A", 3: "B"}, {1: "B", 2: "A"}
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("A", 0, 0, 2), Trunk("B", 1, 1, 3))
    assert [piece for piece in routing.pieces if piece.layer == 2] == [Piece("A", 2, 0, 2, 2)]
    _check(routing, channel, bottom, top)


def test_dogleg_breaks_cycle():
    """A is split at column 1 so B fits between its pieces."""
    channel = Channel(3, _trunks(3))
    bottom, top = {0: "A", 1: "A", 2: "B"}, {0: "B", 2: "A"}
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("A", 0, 0, 1), Trunk("A", 2, 1, 2), Trunk("B", 1, 0, 2))
    assert Piece("A", 1, 0, 2, 2) in routing.pieces
    _check(routing, channel, bottom, top)


def test_crossed_pair_unrouted():
    """Two nets swapping sides at adjacent columns cannot be routed."""
    with pytest.raises(Unrouted, match=r"^unrouted: A, B$"):
        route(Channel(2, _trunks(4)), {0: "A", 1: "B"}, {0: "B", 1: "A"})


def test_crossed_pair_with_free_column():
    """A dogleg on the empty column between them routes the pair."""
    channel = Channel(3, _trunks(4))
    bottom, top = {0: "A", 2: "B"}, {0: "B", 2: "A"}
    _check(route(channel, bottom, top), channel, bottom, top)


def test_dogleg_per_free_column():
    """Two crossed pairs take a free column each; with one of them filled the second pair is refused."""
    bottom, top = {0: "A", 2: "B", 3: "C", 5: "D"}, {0: "B", 2: "A", 3: "D", 5: "C"}
    channel = Channel(6, _trunks(6))
    routing = route(channel, bottom, top)
    assert Piece("A", 1, 0, 2, 2) in routing.pieces and Piece("C", 4, 0, 2, 2) in routing.pieces
    _check(routing, channel, bottom, top)
    with pytest.raises(Unrouted, match=r"^unrouted: C, D$"):
        route(channel, {**bottom, 4: "E"}, {**top, 4: "E"})


def test_trunk_limit():
    """Three overlapping trunks route on three levels and fail on two."""
    bottom, top = {0: "A", 1: "B", 2: "C"}, {3: "A", 4: "B", 5: "C"}
    channel = Channel(6, _trunks(3))
    _check(route(channel, bottom, top), channel, bottom, top)
    with pytest.raises(Unrouted, match=r"^unrouted: C$"):
        route(Channel(6, _trunks(2)), bottom, top)


def test_blocked_position():
    """A block on the only trunk level leaves A unrouted."""
    bottom, top = {0: "A"}, {2: "A"}
    with pytest.raises(Unrouted, match=r"^unrouted: A$"):
        route(Channel(3, _trunks(1), frozenset({(0, 1)})), bottom, top)
    routing = route(Channel(3, _trunks(2), frozenset({(0, 1)})), bottom, top)
    assert routing.trunks == (Trunk("A", 1, 0, 2),)


def test_adjacent_vias_unrouted():
    """Jumper vias of B and T one level apart on column 2 are refused."""
    bottom = {0: "Z", 2: "B", 3: "Z", 4: "T"}
    top = {0: "B", 1: "W", 2: "T", 4: "W"}
    with pytest.raises(Unrouted, match=r"^unrouted: B, T$"):
        route(Channel(5, _trunks(4)), bottom, top)


def test_order_independent():
    """Insertion order of terminals does not change the routing."""
    bottom = {0: "LONG", 1: "S", 3: "M", 5: "S2", 7: "X"}
    top = {2: "S", 4: "M", 6: "S2", 7: "X", 8: "LONG", 9: "M"}
    channel = Channel(10, _trunks(4))
    forward = route(channel, bottom, top)
    backward = route(channel, dict(reversed(bottom.items())), dict(reversed(top.items())))
    assert forward == backward
    _check(forward, channel, bottom, top)


def test_inverter():
    """Y takes the lowest level and straight A hops it once."""
    channel = _channel(5, ["t6", "t7", "r8", "t9", "t10", "t11", "r12", "t13", "t14"])
    bottom, top = {2: "A", 3: "Y"}, {1: "Y", 2: "A"}
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("Y", 0, 1, 3),)
    pieces = [piece for piece in routing.pieces if piece.net == "A"]
    assert pieces == [Piece("A", 2, -1, 1, 2), Piece("A", 2, 1, 9, 1)]
    _check(routing, channel, bottom, top)


@pytest.mark.parametrize(
    "bottom, top",
    [({5: "A"}, {0: "A"}), ({-1: "A"}, {0: "A"}), ({0: ""}, {1: "B"}), ({0: "A"}, {"1": "A"})],
)
def test_garbled_input(bottom, top):
    """Columns outside the channel and empty names are rejected."""
    with pytest.raises(ValueError):
        route(Channel(5, _trunks(2)), bottom, top)


# channels the left-edge fill refused
def _level_order():
    cases = tomllib.loads((CASES / "level_order.toml").read_text())["channel"]

    def terminals(case, side):
        return {int(column): net for column, net in case[side].items()}

    channels = [(Channel(case["columns"], _trunks(case["levels"])), terminals(case, "bottom"), terminals(case, "top"))
                for case in cases]
    return channels, [case["name"] for case in cases]


LEVEL_ORDER, LEVEL_ORDER_NAMES = _level_order()


@pytest.mark.parametrize("channel, bottom, top", LEVEL_ORDER, ids=LEVEL_ORDER_NAMES)
def test_level_order(channel, bottom, top):
    """Constrained nets find levels the fill gave away, in both column orders."""
    _check(route(channel, bottom, top), channel, bottom, top)
    mirrored = _mirror(channel, bottom), _mirror(channel, top)
    _check(route(channel, *mirrored), channel, *mirrored)


def test_level_order_pair():
    """B stays on level 0 below C, and A shares level 1 with C."""
    channel, bottom, top = LEVEL_ORDER[0]
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("A", 1, 0, 2), Trunk("B", 0, 1, 4), Trunk("C", 1, 3, 4))


def test_search_trials(monkeypatch):
    """The first pair routes with four level trials and is refused with three."""
    channel, bottom, top = LEVEL_ORDER[0]
    monkeypatch.setattr(router, "SEARCH_TRIALS", 4)
    _check(route(channel, bottom, top), channel, bottom, top)
    monkeypatch.setattr(router, "SEARCH_TRIALS", 3)
    with pytest.raises(Unrouted, match=r"^unrouted: C$"):
        route(channel, bottom, top)


def test_search_skips_ring_rows():
    """With a ring row at level 1, A and C go up to level 2."""
    _, bottom, top = LEVEL_ORDER[0]
    channel = _channel(5, ["t0", "r1", "t2"])
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("A", 2, 0, 2), Trunk("B", 0, 1, 4), Trunk("C", 2, 3, 4))
    _check(routing, channel, bottom, top)


def test_search_keeps_blocks():
    """A block is read as (level, column), so (1, 3) stops C and (3, 1) is off the channel."""
    _, bottom, top = LEVEL_ORDER[0]
    with pytest.raises(Unrouted, match=r"^unrouted: B, C$"):
        route(Channel(5, _trunks(2), frozenset({(1, 3)})), bottom, top)
    channel = Channel(5, _trunks(2), frozenset({(3, 1)}))
    _check(route(channel, bottom, top), channel, bottom, top)


def test_seeded_channels():
    """A seeded draw routes legally, and every channel routed before the search still routes."""
    record = tomllib.loads((CASES / "seeded.toml").read_text())
    rng = random.Random(record["seed"])
    routed = set()
    for index in range(record["count"]):
        channel, bottom, top = _draw(rng)
        try:
            routing = route(channel, bottom, top)
        except Unrouted:
            continue
        _check(routing, channel, bottom, top)
        routed.add(index)
    assert set(record["routed"]) <= routed
    assert len(routed) > len(record["routed"])


# the listed misses
MISSES = _load("misses.toml")


def test_mirror_miss():
    """The listed mirror miss routes as given and in both mirror images."""
    for image in _images(*MISSES["mirror"]):
        assert _routes(*image) is not None


def test_free_column_dogleg():
    """G doglegs through free column 3 around S, as given and in both mirror images."""
    channel, bottom, top = MISSES["free_column_dogleg"]
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("G", 0, 1, 3), Trunk("G", 2, 0, 3), Trunk("S", 1, 0, 1))
    assert Piece("G", 3, 0, 2, 1) in routing.pieces
    for image in _images(channel, bottom, top):
        assert _routes(*image) is not None


def test_blocked_branch():
    """W's top branch hops the block on level 3 in Metal2, with its vias on levels 2 and 4."""
    channel, bottom, top = MISSES["blocked_branch"]
    routing = route(channel, bottom, top)
    assert [piece for piece in routing.pieces if piece.column == 2 and piece.net == "W"] == [
        Piece("W", 2, 1, 2, 1), Piece("W", 2, 2, 4, 2)]
    for image in _images(channel, bottom, top):
        assert _routes(*image) is not None


# blocked positions
def test_block_hopped():
    """A straight net hops a block on level 1, with Metal1 either side."""
    channel = Channel(1, _trunks(3), frozenset({(1, 0)}))
    routing = route(channel, {0: "A"}, {0: "A"})
    assert routing.pieces == (Piece("A", 0, -1, 0, 1), Piece("A", 0, 0, 2, 2), Piece("A", 0, 2, 3, 1))


def test_blocks_over_bottom_terminal():
    """Blocks on both levels over A's bottom terminal refuse A; a third level takes the trunk past them."""
    bottom, top = {0: "A"}, {2: "A"}
    blocked = frozenset({(0, 0), (1, 0)})
    with pytest.raises(Unrouted, match=r"^unrouted: A$"):
        route(Channel(3, _trunks(2), blocked), bottom, top)
    channel = Channel(3, _trunks(3), blocked)
    routing = route(channel, bottom, top)
    assert routing.trunks == (Trunk("A", 2, 0, 2),)
    assert Piece("A", 0, -1, 2, 2) in routing.pieces
    _check(routing, channel, bottom, top)


@pytest.mark.parametrize(
    "blocked",
    [None, [(0, 1)], frozenset({(0,)}), frozenset({("0", 1)}), frozenset({(True, 1)}),
     frozenset({(-1, 1)}), frozenset({(2, 1)})],
)
def test_garbled_blocks(blocked):
    """Blocks that are not a set of (level, column) pairs, or that sit on a terminal row, are rejected."""
    with pytest.raises(ValueError):
        route(Channel(5, _trunks(2), blocked), {0: "A"}, {4: "A"})


def test_seeded_blocks():
    """With a block at one position in ten, nothing lands on a block, and routed channels hop blocks."""
    record = tomllib.loads((CASES / "seeded.toml").read_text())
    rng = random.Random(record["seed"])
    routed = hopped = 0
    for _ in range(record["count"]):
        channel, bottom, top = _draw(rng, blocking=0.1)
        routing = _routes(channel, bottom, top)
        if routing is not None:
            routed += 1
            hopped += len(_hopped(routing, channel))
    assert routed >= 100 and hopped >= 50


# mirror images
MIRRORED = _load("mirror.toml")


def test_mirror_top_bottom():
    """A channel whose top-bottom image ran out of trials routes as given and in both images."""
    for image in _images(*MIRRORED["top_bottom"]):
        assert _routes(*image) is not None


def test_mirror_trials(monkeypatch):
    """The left-right image routes with 9 trials, so a bound of 27 routes the channel and 26 refuses it."""
    channel, bottom, top = MIRRORED["left_right_trials"]
    monkeypatch.setattr(router, "SEARCH_TRIALS", 27)
    _check(route(channel, bottom, top), channel, bottom, top)
    monkeypatch.setattr(router, "SEARCH_TRIALS", 26)
    with pytest.raises(Unrouted):
        route(channel, bottom, top)


def test_seeded_mirrors():
    """Every channel of the seeded draw routes, or is refused, alike as given and in both mirror images."""
    record = tomllib.loads((CASES / "seeded.toml").read_text())
    rng = random.Random(record["seed"])
    routed = 0
    for index in range(record["count"]):
        outcomes = [_routes(*image) is not None for image in _images(*_draw(rng))]
        assert len(set(outcomes)) == 1, index
        routed += outcomes[0]
    assert routed > len(record["routed"])


def test_no_via_beside_a_pad():
    """A's jumper lands on level 1 of column 1, beside the block on level 2; a pad there moves A to level 0."""
    levels = _trunks(5)
    bottom, top = {1: "A", 2: "B"}, {3: "A", 0: "B"}

    def vias(routing):
        return {(level, piece.column) for piece in routing.pieces if piece.layer == 2
                for level in (piece.low, piece.high)}

    plain = route(Channel(4, levels, frozenset({(2, 1)})), bottom, top)
    assert (1, 1) in vias(plain)
    channel = Channel(4, levels, frozenset({(2, 1)}), frozenset({(2, 1)}))
    padded = route(channel, bottom, top)
    _check(padded, channel, bottom, top)
    assert not vias(padded) & {(1, 1), (3, 1)}


@pytest.mark.parametrize("pads", [frozenset({(1, 1)}), {(0, 0), "x"}, [(0, 0)]])
def test_pads_outside_blocked_are_refused(pads):
    with pytest.raises(ValueError, match="pads"):
        route(Channel(3, _trunks(2), frozenset({(0, 0)}), pads), {0: "A"}, {2: "A"})
