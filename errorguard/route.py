"""Two-layer channel router between the NMOS and PMOS rows."""

from __future__ import annotations

from collections.abc import Iterable, Iterator, Mapping
from dataclasses import dataclass


class Unrouted(Exception):
    def __init__(self, nets: Iterable[str]) -> None:
        self.nets = tuple(sorted(set(nets)))
        super().__init__("unrouted: " + ", ".join(self.nets))


@dataclass(frozen=True)
class Level:
    name: str
    trunk: bool


@dataclass(frozen=True)
class Channel:
    columns: int
    levels: tuple[Level, ...]
    # (level, column) pairs, level first: Metal1 of something else, which trunks, branches and vias
    # keep off and only a jumper passes over
    blocked: frozenset[tuple[int, int]] = frozenset()
    # blocked positions that hold a contact pad, which no via may sit beside on its column either
    pads: frozenset[tuple[int, int]] = frozenset()


@dataclass(frozen=True, order=True)
class Trunk:
    net: str
    level: int
    first: int
    last: int


@dataclass(frozen=True, order=True)
class Piece:
    net: str
    column: int
    low: int
    high: int
    layer: int


@dataclass(frozen=True)
class Routing:
    trunks: tuple[Trunk, ...]
    pieces: tuple[Piece, ...]


@dataclass(frozen=True, order=True)
class _Span:
    net: str
    first: int
    last: int
    taps: tuple[int, ...]


# Level trials of the search behind the left-edge fill. A dense channel is refused at this
# count rather than searched at length.
SEARCH_TRIALS = 20000

# Mirror images searched after the channel as given, as (columns reversed, levels reversed).
MIRRORS = ((True, False), (False, True), (True, True))


def route(channel: Channel, bottom: Mapping[int, str], top: Mapping[int, str]) -> Routing:
    _check(channel, bottom, top)
    nets, spans, below = _plan(channel, bottom, top)

    # trunk levels, left-edge fill first
    try:
        placed = _place(channel, spans, below)
    except Unrouted as error:
        refusal = error
    else:
        pieces = _pieces(channel, nets, placed)
        clashes = _clashes(pieces, channel.pads)
        if not clashes:
            return _routing(placed, pieces)
        refusal = Unrouted(clashes)

    # The search runs only where the fill fails, so every channel the fill routes keeps its routing.
    routing = _searched(channel, nets, spans, below, SEARCH_TRIALS)
    if routing is not None:
        return routing

    # A channel still refused is searched in its three mirror images, a third of the trials each.
    # The search starts from the left edge and the lowest level, so the bound can cut it short in
    # one image and not in another.
    for across, upside in MIRRORS:
        mirror = _Mirror(channel.columns, len(channel.levels), across, upside)
        image = mirror.channel(channel)
        routing = _searched(
            image, *_plan(image, *mirror.terminals(bottom, top)), SEARCH_TRIALS // len(MIRRORS)
        )
        if routing is not None:
            return mirror.routing(routing)
    raise refusal


def _check(channel: Channel, bottom: Mapping[int, str], top: Mapping[int, str]) -> None:
    if channel.columns < 1:
        raise ValueError(f"channel needs at least one column, got {channel.columns}")
    for side, terminals in (("bottom", bottom), ("top", top)):
        for column, net in terminals.items():
            if isinstance(column, bool) or not isinstance(column, int):
                raise ValueError(f"{side} terminal column {column!r} is not an integer")
            if not 0 <= column < channel.columns:
                limit = channel.columns - 1
                raise ValueError(f"{side} terminal column {column} outside 0..{limit}")
            if not isinstance(net, str) or not net.strip():
                raise ValueError(f"{side} terminal at column {column} has no net name")

    # Blocks off the channel are allowed and ignored, but the terminal rows hold the device pads and
    # a jumper's vias may land there.
    if not isinstance(channel.blocked, (set, frozenset)):
        raise ValueError(f"blocked positions {channel.blocked!r} are not a set")
    for entry in sorted(channel.blocked, key=repr):
        if not (
            isinstance(entry, tuple)
            and len(entry) == 2
            and all(isinstance(index, int) and not isinstance(index, bool) for index in entry)
        ):
            raise ValueError(f"blocked position {entry!r} is not a (level, column) pair")
        if entry[0] in (-1, len(channel.levels)):
            raise ValueError(f"blocked position {entry!r} is on a terminal row")
    if not isinstance(channel.pads, (set, frozenset)) or not channel.pads <= channel.blocked:
        raise ValueError(f"pads {channel.pads!r} are not a set of blocked positions")


def _plan(
    channel: Channel, bottom: Mapping[int, str], top: Mapping[int, str]
) -> tuple[dict[str, tuple[set[int], set[int]]], list[_Span], dict[_Span, set[_Span]]]:
    # nets and their terminal columns
    nets: dict[str, tuple[set[int], set[int]]] = {}
    for column, net in bottom.items():
        nets.setdefault(net, (set(), set()))[0].add(column)
    for column, net in top.items():
        nets.setdefault(net, (set(), set()))[1].add(column)
    nets = {net: sides for net, sides in nets.items() if len(sides[0]) + len(sides[1]) > 1}
    straight = {net for net, (low, high) in nets.items() if len(low) == 1 and low == high}

    # trunk spans, split into doglegs where the constraints loop
    spans = _spans(nets, straight, set())
    below = _constraints(spans, bottom, top)
    looped = {span.net for span in _cyclic(below)}
    if looped:
        spans = _spans(nets, straight, looped)
        below = _constraints(spans, bottom, top)
    if _cyclic(below):
        spans = _doglegs(channel, nets, spans, bottom, top)
        below = _constraints(spans, bottom, top)
    return nets, spans, below


def _searched(
    channel: Channel,
    nets: Mapping[str, tuple[set[int], set[int]]],
    spans: list[_Span],
    below: dict[_Span, set[_Span]],
    trials: int,
) -> Routing | None:
    for placed in _search(channel, spans, below, trials):
        pieces = _pieces(channel, nets, placed)
        if not _clashes(pieces, channel.pads):
            return _routing(placed, pieces)
    return None


@dataclass(frozen=True)
class _Mirror:
    columns: int
    levels: int
    across: bool
    # levels reversed, with bottom and top terminals swapped
    upside: bool

    def column(self, column: int) -> int:
        return self.columns - 1 - column if self.across else column

    def level(self, level: int) -> int:
        return self.levels - 1 - level if self.upside else level

    def channel(self, channel: Channel) -> Channel:
        levels = tuple(reversed(channel.levels)) if self.upside else channel.levels
        blocked = frozenset(
            (self.level(level), self.column(column)) for level, column in channel.blocked
        )
        pads = frozenset((self.level(level), self.column(column)) for level, column in channel.pads)
        return Channel(channel.columns, levels, blocked, pads)

    def terminals(
        self, bottom: Mapping[int, str], top: Mapping[int, str]
    ) -> tuple[dict[int, str], dict[int, str]]:
        low = {self.column(column): net for column, net in bottom.items()}
        high = {self.column(column): net for column, net in top.items()}
        return (high, low) if self.upside else (low, high)

    def routing(self, routing: Routing) -> Routing:
        trunks = []
        for trunk in routing.trunks:
            first, last = sorted((self.column(trunk.first), self.column(trunk.last)))
            trunks.append(Trunk(trunk.net, self.level(trunk.level), first, last))
        pieces = []
        for piece in routing.pieces:
            low, high = sorted((self.level(piece.low), self.level(piece.high)))
            pieces.append(Piece(piece.net, self.column(piece.column), low, high, piece.layer))
        return Routing(tuple(sorted(trunks)), tuple(sorted(pieces)))


def _pieces(
    channel: Channel, nets: Mapping[str, tuple[set[int], set[int]]], placed: Mapping[_Span, int]
) -> list[Piece]:
    top_row = len(channel.levels)
    cover: dict[tuple[int, int], str] = {}
    for span, level in placed.items():
        for column in range(span.first, span.last + 1):
            cover[(level, column)] = span.net

    # branches with their jumpers
    pieces: list[Piece] = []
    for net in sorted(nets):
        low_columns, high_columns = nets[net]
        columns = low_columns | high_columns
        columns |= {column for span in placed if span.net == net for column in span.taps}
        for column in sorted(columns):
            ends = [
                level for span, level in placed.items() if span.net == net and column in span.taps
            ]
            if column in low_columns:
                ends.append(-1)
            if column in high_columns:
                ends.append(top_row)
            pieces.extend(_branch(net, column, min(ends), max(ends), cover, channel.blocked))
    return pieces


def _routing(placed: Mapping[_Span, int], pieces: list[Piece]) -> Routing:
    trunks = sorted(Trunk(span.net, level, span.first, span.last) for span, level in placed.items())
    return Routing(tuple(_merge(trunks)), tuple(sorted(pieces)))


def _spans(
    nets: Mapping[str, tuple[set[int], set[int]]], straight: set[str], split: set[str]
) -> list[_Span]:
    spans = []
    for net, (low, high) in sorted(nets.items()):
        if net in straight:
            continue
        columns = sorted(low | high)
        if net in split:
            spans.extend(_Span(net, a, b, (a, b)) for a, b in zip(columns, columns[1:]))
        else:
            spans.append(_Span(net, columns[0], columns[-1], tuple(columns)))
    return spans


def _doglegs(
    channel: Channel,
    nets: Mapping[str, tuple[set[int], set[int]]],
    spans: list[_Span],
    bottom: Mapping[int, str],
    top: Mapping[int, str],
) -> list[_Span]:
    # A looped net is cut in two between its terminal columns, and both halves run on to a
    # column with no terminals, where a vertical joins them. Each net and each free column take
    # one dogleg at most, and a dogleg is kept only where it leaves fewer spans in loops.
    free = [column for column in range(channel.columns) if column not in {*bottom, *top}]
    looped = _cyclic(_constraints(spans, bottom, top))
    doglegged: set[str] = set()
    while looped and free:
        candidates = []
        for net in sorted({span.net for span in looped} - doglegged):
            columns = sorted(nets[net][0] | nets[net][1])
            for cut in range(1, len(columns)):
                for column in free:
                    parts = (columns[:cut], columns[cut:])
                    halves = [tuple(sorted({*part, column})) for part in parts]
                    length = sum(taps[-1] - taps[0] for taps in halves)
                    candidates.append((net, length, column, cut, halves))

        # by net, then shortest trunks
        for net, _, column, _, halves in sorted(candidates, key=lambda candidate: candidate[:4]):
            trial = [span for span in spans if span.net != net]
            trial += [_Span(net, taps[0], taps[-1], taps) for taps in halves]
            cyclic = _cyclic(_constraints(trial, bottom, top))
            if len(cyclic) < len(looped):
                spans, looped = trial, cyclic
                doglegged.add(net)
                free.remove(column)
                break
        else:
            break
    return spans


def _constraints(
    spans: list[_Span], bottom: Mapping[int, str], top: Mapping[int, str]
) -> dict[_Span, set[_Span]]:
    below: dict[_Span, set[_Span]] = {span: set() for span in spans}
    for column in sorted(set(bottom) & set(top)):
        if bottom[column] == top[column]:
            continue
        lower = [span for span in spans if span.net == bottom[column] and column in span.taps]
        upper = [span for span in spans if span.net == top[column] and column in span.taps]
        for span in upper:
            below[span].update(lower)
    return below


def _cyclic(below: dict[_Span, set[_Span]]) -> set[_Span]:
    looped = set()
    for start in below:
        seen: set[_Span] = set()
        stack = list(below[start])
        while stack:
            span = stack.pop()
            if span == start:
                looped.add(start)
                break
            if span not in seen:
                seen.add(span)
                stack.extend(below[span])
    return looped


def _place(
    channel: Channel, spans: list[_Span], below: dict[_Span, set[_Span]]
) -> dict[_Span, int]:
    placed: dict[_Span, int] = {}
    waiting = sorted(spans, key=lambda span: (span.first, span.last, span.net))
    for level, kind in enumerate(channel.levels):
        if not kind.trunk:
            continue
        here: list[_Span] = []
        for span in list(waiting):
            columns = range(span.first, span.last + 1)
            # an unplaced predecessor counts as not below
            if any(placed.get(lower, level) >= level for lower in below[span]):
                continue
            if any(other.net != span.net and _overlap(other, span) for other in here):
                continue
            if any((level, column) in channel.blocked for column in columns):
                continue
            placed[span] = level
            here.append(span)
            waiting.remove(span)
    if waiting:
        raise Unrouted(span.net for span in waiting)
    return placed


def _search(
    channel: Channel, spans: list[_Span], below: dict[_Span, set[_Span]], limit: int
) -> Iterator[dict[_Span, int]]:
    if _cyclic(below):
        return
    levels = [level for level, kind in enumerate(channel.levels) if kind.trunk]
    above: dict[_Span, set[_Span]] = {span: set() for span in spans}
    for span, lower in below.items():
        for other in lower:
            above[other].add(span)

    # spans that must stack above each span
    height: dict[_Span, int] = {}

    def rise(span: _Span) -> int:
        if span not in height:
            height[span] = max((rise(other) + 1 for other in above[span]), default=0)
        return height[span]

    for span in spans:
        rise(span)

    # longest chain first, then left edge, never ahead of a span below it
    order: list[_Span] = []
    ready = [span for span in spans if not below[span]]
    while ready:
        ready.sort(key=lambda span: (-height[span], span.first, span.last, span.net))
        span = ready.pop(0)
        order.append(span)
        ready.extend(
            other for other in above[span] if other not in order and below[other] <= set(order)
        )

    placed: dict[_Span, int] = {}
    trials = 0

    def extend(index: int) -> Iterator[dict[_Span, int]]:
        nonlocal trials
        if index == len(order):
            yield dict(placed)
            return
        span = order[index]
        floor = max((placed[other] for other in below[span]), default=-1)
        for rank, level in enumerate(levels):
            if level <= floor or len(levels) - 1 - rank < height[span]:
                continue
            if trials >= limit:
                return
            trials += 1
            columns = range(span.first, span.last + 1)
            if any((level, column) in channel.blocked for column in columns):
                continue
            if any(
                where == level and other.net != span.net and _overlap(other, span)
                for other, where in placed.items()
            ):
                continue
            placed[span] = level
            yield from extend(index + 1)
            del placed[span]

    yield from extend(0)


def _overlap(one: _Span, other: _Span) -> bool:
    return one.first <= other.last and other.first <= one.last


def _branch(
    net: str,
    column: int,
    low: int,
    high: int,
    cover: Mapping[tuple[int, int], str],
    blocked: frozenset[tuple[int, int]],
) -> list[Piece]:
    # A blocked position is hopped like another net's trunk: the Metal2 jumper may pass over the
    # Metal1 there, and its vias land on the first clear levels either side.
    def crossed(level: int) -> bool:
        return (level, column) in blocked or cover.get((level, column), net) != net

    pieces = []
    start = low
    level = low + 1
    while level < high:
        if not crossed(level):
            level += 1
            continue
        end = level
        while crossed(end + 1):
            end += 1
        if level - 1 > start:
            pieces.append(Piece(net, column, start, level - 1, 1))
        pieces.append(Piece(net, column, level - 1, end + 1, 2))
        start = end + 1
        level = end + 2
    if high > start:
        pieces.append(Piece(net, column, start, high, 1))
    return pieces


def _clashes(pieces: list[Piece], pads: frozenset[tuple[int, int]] = frozenset()) -> set[str]:
    # Via pads of two nets one level apart on a column are too close to draw, and so is a via beside a
    # contact pad of the channel's own.
    vias = [
        (piece.column, level, piece.net)
        for piece in pieces
        if piece.layer == 2
        for level in (piece.low, piece.high)
    ]
    clashes = {net for column, level, net in vias if {(level - 1, column), (level + 1, column)} & pads}
    for column, level, net in vias:
        for other_column, other_level, other_net in vias:
            if column == other_column and net != other_net and abs(level - other_level) <= 1:
                clashes.update((net, other_net))
    return clashes


def _merge(trunks: list[Trunk]) -> list[Trunk]:
    merged: list[Trunk] = []
    for trunk in trunks:
        last = merged[-1] if merged else None
        if last and (last.net, last.level) == (trunk.net, trunk.level) and trunk.first <= last.last:
            merged[-1] = Trunk(last.net, last.level, last.first, max(last.last, trunk.last))
        else:
            merged.append(trunk)
    return merged
