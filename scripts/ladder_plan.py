# Floorplan arithmetic of the drawn ladder


class PlanError(ValueError):
    pass


def chain(resistors, start, stop, ports, used=None):
    """Resistors in series from net START to net STOP, as (resistor, near net, far net) in order.

    Names in USED are skipped, and the names taken are added to it, so that consecutive strings
    that meet at a tap can be traced one after the other.
    """
    ends = {}
    for resistor in resistors:
        for net in resistor.ends:
            ends.setdefault(net, []).append(resistor)
    found = []
    used = set() if used is None else used
    net = start
    while net != stop:
        following = [resistor for resistor in ends.get(net, []) if resistor.name not in used]
        if len(following) != 1:
            raise PlanError(f"the string from {start} to {stop} forks or ends at {net}")
        resistor = following[0]
        used.add(resistor.name)
        far = resistor.ends[1] if resistor.ends[0] == net else resistor.ends[0]
        found.append((resistor, net, far))
        net = far
        if net != stop and net in ports:
            raise PlanError(f"the string from {start} to {stop} passes port {net}")
    if not found:
        raise PlanError(f"no resistor between {start} and {stop}")
    return found


def spread(counts):
    """Names in an order that spreads each name's count evenly over the sequence."""
    slots = sum(counts.values())
    ranked = []
    for order, (name, count) in enumerate(counts.items()):
        for index in range(count):
            ranked.append(((index + 0.5) * slots / count, order, name))
    ranked.sort()
    return [name for _, _, name in ranked]


def common_centroid(counts):
    """A row of names that is its own mirror image, so every name's centroid is the row's centre."""
    odd = [name for name, count in counts.items() if count % 2]
    if odd:
        raise PlanError(f"segments {odd} have an odd number of units, so they have no mirror image")
    half = spread({name: count // 2 for name, count in counts.items() if count})
    return half + half[::-1]


def centroids(order):
    """Mean position of every name in a row."""
    places = {}
    for position, name in enumerate(order):
        places.setdefault(name, []).append(position)
    return {name: sum(found) / len(found) for name, found in places.items()}


def visit(positions, previous):
    """Positions in ascending or descending order, whichever starts nearer to PREVIOUS."""
    rising = sorted(positions)
    if previous is None or abs(rising[0] - previous) <= abs(rising[-1] - previous):
        return rising
    return rising[::-1]


def assign_tracks(spans, above=()):
    """Channel tracks, 0 nearest the upper row, by the left edge of each span.

    SPANS maps a net to its (first, last) slot, and spans on one track never share a slot.
    ABOVE holds (upper, lower) pairs of nets whose stubs share a slot, so the upper net's
    track must lie nearer the upper row.
    """
    before = {net: set() for net in spans}
    for upper, lower in above:
        if upper != lower:
            before[lower].add(upper)
    tracks = {}
    track = 0
    while len(tracks) < len(spans):
        ready = sorted((span, net) for net, span in spans.items()
                       if net not in tracks and all(tracks.get(other, track) < track for other in before[net]))
        if not ready:
            raise PlanError(f"the stubs of {sorted(set(spans) - set(tracks))} cross, so no track order exists")
        end = None
        for (first, last), net in ready:
            if end is None or first > end:
                tracks[net] = track
                end = last
        track += 1
    return tracks


def pick_exits(spans, wanted):
    """One slot for each net's exit, within its span and every one its own, nearest the WANTED slot."""
    exits = {}
    for net in sorted(spans, key=lambda name: spans[name][1] - spans[name][0]):
        first, last = spans[net]
        free = [slot for slot in range(first, last + 1) if slot not in exits.values()]
        if not free:
            raise PlanError(f"no free slot for the exit of {net} within {first} to {last}")
        exits[net] = min(free, key=lambda slot: (abs(slot - wanted.get(net, (first + last) / 2)), slot))
    return exits
