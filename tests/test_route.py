import pytest

from errorguard.route import Channel, Level, Piece, Trunk, Unrouted, route


def _channel(columns, names, blocked=()):
    levels = tuple(Level(name, not name.startswith("r")) for name in names)
    return Channel(columns, levels, frozenset(blocked))


def _trunks(count):
    return tuple(Level(f"t{index}", True) for index in range(count))


def _check(routing, channel, bottom, top):
    top_row = len(channel.levels)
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


@pytest.mark.xfail(
    raises=Unrouted, strict=True, reason="doglegs split only at terminal columns, not at column 1"
)
def test_crossed_pair_with_free_column():
    """A dogleg on the empty column between them would route the pair."""
    channel = Channel(3, _trunks(4))
    bottom, top = {0: "A", 2: "B"}, {0: "B", 2: "A"}
    _check(route(channel, bottom, top), channel, bottom, top)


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
