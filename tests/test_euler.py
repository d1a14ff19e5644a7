import itertools

import networkx as nx
import pytest

from talshift.euler import EulerError, breaks, common_order, cover, covers, is_cover

CASES = {
    "chain": [("a", "1", "2"), ("b", "2", "3"), ("c", "3", "4"), ("d", "4", "5")],
    "star": [("a", "c", "1"), ("b", "c", "2"), ("c", "c", "3"), ("d", "c", "4"), ("e", "c", "5")],
    "nand2_n": [("a", "Y", "S"), ("b", "S", "VSS")],
    "nand2_p": [("a", "VDD", "Y"), ("b", "VDD", "Y")],
    "nor2_p": [("a", "VDD", "S"), ("b", "S", "Y")],
    "nor2_n": [("a", "Y", "VSS"), ("b", "Y", "VSS")],
    "nand2_nor2_inverter": [("a", "Y", "S"), ("b", "S", "VSS"), ("c", "VSS", "Z"), ("d", "Z", "VSS"),
                            ("e", "VSS", "O")],
    "dcvs_latch": [("pull_a", "VSS", "Q"), ("pull_b", "VSS", "QB"), ("load_a", "Q", "IO"),
                   ("load_b", "QB", "IO")],
    "two_components": [("a", "1", "2"), ("b", "2", "3"), ("c", "7", "8"), ("d", "8", "9"), ("e", "8", "10")],
    "multi_finger": [(("m", 0), "S", "D"), (("m", 1), "D", "S"), (("m", 2), "S", "D"), ("n", "D", "X")],
    "eight_devices": [("a", "1", "2"), ("b", "2", "3"), ("c", "2", "4"), ("d", "4", "5"), ("e", "5", "2"),
                      ("f", "6", "7"), ("g", "7", "6"), ("h", "3", "8")],
    "three_odd_pairs": [("a", "c", "1"), ("b", "c", "2"), ("c", "c", "3"), ("d", "c", "4"), ("e", "c", "5"),
                        ("f", "c", "6")],
}


def brute_force(edges):
    """Fewest breaks over every edge order and orientation, on the networkx multigraph of the edges."""
    graph = nx.MultiGraph()
    for key, a, b in edges:
        graph.add_edge(a, b, key=key)
    listed = list(graph.edges(keys=True))
    best = len(listed)
    for order in itertools.permutations(listed):
        # cost of the order with the last edge ending at each of its two ends
        previous = {order[0][1]: 0, order[0][0]: 0}
        for a, b, _ in order[1:]:
            current = {}
            for start, end in ((a, b), (b, a)):
                cost = min(value + (last != start) for last, value in previous.items())
                current[end] = min(current.get(end, cost), cost)
            previous = current
        best = min(best, min(previous.values()))
        if best == 0:
            break
    return best


def least_by_degree(edges):
    graph = nx.MultiGraph()
    graph.add_edges_from((a, b) for _, a, b in edges)
    trails = 0
    for component in nx.connected_components(graph):
        odd = sum(1 for vertex in component if graph.degree(vertex) % 2)
        trails += max(1, odd // 2)
    return trails - 1


@pytest.mark.parametrize("name", sorted(CASES))
@pytest.mark.parametrize("reverse", [False, True])
def test_cover_reaches_the_least_breaks(name, reverse):
    edges = CASES[name][::-1] if reverse else CASES[name]
    trails = cover(edges)
    assert is_cover(edges, trails)
    assert breaks(trails) == brute_force(edges) == least_by_degree(edges)


@pytest.mark.parametrize("name", sorted(CASES))
def test_trails_start_and_end_on_odd_vertices(name):
    edges = CASES[name]
    degree = {}
    for _, a, b in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    for trail in cover(edges):
        start, end = trail[0][1], trail[-1][2]
        if start != end:
            assert degree[start] % 2 and degree[end] % 2


@pytest.mark.parametrize("name", ["nand2_nor2_inverter", "dcvs_latch", "multi_finger"])
def test_alternative_covers_are_valid_and_least(name):
    edges = CASES[name]
    least = len(cover(edges))
    found = covers(edges)
    assert len(found) > 1
    for trails in found:
        assert is_cover(edges, trails) and len(trails) == least


def test_invalid_cover_is_refused():
    edges = CASES["chain"]
    trails = cover(edges)
    assert not is_cover(edges, [trails[0][:-1]])
    assert not is_cover(edges, [[trails[0][1], trails[0][0]] + trails[0][2:]])


def test_duplicate_keys_refused():
    with pytest.raises(EulerError):
        cover([("a", "1", "2"), ("a", "2", "3")])


def test_common_order_both_ways():
    assert common_order("ABCD", "ACBD") == 3
    assert common_order("ACBD", "ABCD") == 3
    assert common_order("AB", "") == 0
