class EulerError(Exception):
    pass


def _components(edges):
    neighbours = {}
    for _, a, b in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    seen, components = set(), []
    for _, a, _ in edges:
        if a in seen:
            continue
        stack, members = [a], []
        seen.add(a)
        while stack:
            vertex = stack.pop()
            members.append(vertex)
            for other in neighbours[vertex]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        components.append(set(members))
    return components


def _walk(edges, start):
    """Hierholzer's walk over edges (key, a, b); returns (key, from, to) in order from start."""
    incident = {}
    for index, (_, a, b) in enumerate(edges):
        incident.setdefault(a, []).append(index)
        incident.setdefault(b, []).append(index)
    used = [False] * len(edges)
    stack, path = [(start, None)], []
    while stack:
        vertex, arrived_by = stack[-1]
        while incident[vertex] and used[incident[vertex][0]]:
            incident[vertex].pop(0)
        if incident[vertex]:
            index = incident[vertex].pop(0)
            used[index] = True
            key, a, b = edges[index]
            stack.append((b if a == vertex else a, (key, vertex, b if a == vertex else a)))
        else:
            stack.pop()
            if arrived_by is not None:
                path.append(arrived_by)
    return path[::-1]


def cover(edges):
    """Fewest trails that use every edge once.

    edges is a list of (key, a, b): a device key and its two diffusion nets. A connected component with
    2k odd vertices takes k trails, each from one odd vertex to another, and one closed trail when it has
    none. Returns a list of trails, each a list of (key, from, to).
    """
    keys = [key for key, _, _ in edges]
    if len(set(keys)) != len(keys):
        raise EulerError("edge keys must be unique")
    order = {}
    for _, a, b in edges:
        order.setdefault(a, len(order))
        order.setdefault(b, len(order))

    trails = []
    for members in _components(edges):
        part = [edge for edge in edges if edge[1] in members]
        degree = {}
        for _, a, b in part:
            degree[a] = degree.get(a, 0) + 1
            degree[b] = degree.get(b, 0) + 1
        odd = sorted((vertex for vertex in members if degree[vertex] % 2), key=order.get)
        if not odd:
            trails.append(_walk(part, min(members, key=order.get)))
            continue

        # join odd vertices pairwise, all but the first and last, so one open walk covers the component
        virtual = [(("virtual", index), odd[index], odd[index + 1]) for index in range(1, len(odd) - 1, 2)]
        walk = _walk(part + virtual, odd[0])
        trail = []
        for step in walk:
            if isinstance(step[0], tuple) and step[0][0] == "virtual":
                trails.append(trail)
                trail = []
            else:
                trail.append(step)
        trails.append(trail)
    return trails


def breaks(trails):
    return max(len(trails) - 1, 0)


def is_cover(edges, trails):
    """Each edge used once, and every step of a trail starts where the one before it ended."""
    used = [step[0] for trail in trails for step in trail]
    if sorted(map(str, used)) != sorted(str(key) for key, _, _ in edges):
        return False
    ends = {key: {a, b} for key, a, b in edges}
    for trail in trails:
        for step in trail:
            if {step[1], step[2]} != ends[step[0]]:
                return False
        for before, after in zip(trail, trail[1:]):
            if before[2] != after[1]:
                return False
    return True


def covers(edges, limit=64, budget=20000):
    """Up to limit different covers with the fewest trails, in a fixed order, for choosing among ties.

    The search stops after budget steps; the cover of cover() is always among the answers.
    """
    least = len(cover(edges))
    incident = {}
    for index, (_, a, b) in enumerate(edges):
        incident.setdefault(a, []).append(index)
        incident.setdefault(b, []).append(index)
    vertices = list(incident)
    used = [False] * len(edges)
    found = []
    steps = [0]

    def extend(trails, at):
        steps[0] += 1
        if len(found) >= limit or steps[0] > budget:
            return
        if all(used):
            found.append([list(trail) for trail in trails])
            return
        if at is not None:
            for index in incident[at]:
                if used[index]:
                    continue
                key, a, b = edges[index]
                other = b if a == at else a
                used[index] = True
                trails[-1].append((key, at, other))
                extend(trails, other)
                trails[-1].pop()
                used[index] = False
        if len(trails) < least:
            for start in vertices:
                if any(not used[index] for index in incident[start]):
                    trails.append([])
                    extend(trails, start)
                    trails.pop()

    extend([], None)
    return [cover(edges)] + [trails for trails in found if all(trails)]


def common_order(first, second):
    """Length of the longest common subsequence of two gate sequences."""
    previous = [0] * (len(second) + 1)
    for item in first:
        current = [0]
        for index, other in enumerate(second):
            current.append(previous[index] + 1 if item == other else max(previous[index + 1], current[-1]))
        previous = current
    return previous[-1]
