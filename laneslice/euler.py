"""Consistent Euler paths: one gate order that walks both the PDN and the PUN as diffusion strips.

Parallel fingers of one device join one edge group with a count, so folding does not multiply the search. A
depth-first search over both graphs at once takes the gates in literal order, so the first order that it
completes within a number of breaks is the smallest in that order, and the number of breaks grows from zero
until one is found. `best` tries every arrangement of the chains and ranks the results.
"""

import dataclasses

from . import networks

# limits of the search, by count
MOST_STATES = 100_000  # states of one arrangement's walk
MOST_CELL_STATES = 1_000_000  # states of a cell's whole search, over every stage and arrangement
MOST_ARRANGEMENTS = 720


class SearchError(ValueError):
    pass


class Budget:
    """The states left for a cell's whole search, shared by the searches of its stages and arrangements."""

    def __init__(self, most=None):
        self.most = MOST_CELL_STATES if most is None else most
        self.used = 0

    def take(self):
        if self.used >= self.most:
            raise SearchError(f"the gate order search passed {self.most} states over all its stages and arrangements, "
                              "the most that one cell may take")
        self.used += 1


@dataclasses.dataclass
class Path:
    """One unbroken run of gates, with the diffusion nets of both strips and the edge of each gate."""

    gates: list
    nets: dict  # network: [net, net, ...], one more than gates
    edges: dict  # network: [edge key, ...]


def groups(graph):
    """[(u, v, gate, [edge keys])], parallel edges of one gate merged, in the graph's edge order."""
    found = {}
    for u, v, key, data in graph.edges(keys=True, data=True):
        ends = tuple(sorted((u, v)))
        found.setdefault((ends, data["gate"]), []).append(key)
    return [(ends[0], ends[1], gate, keys) for (ends, gate), keys in found.items()]


class _Search:
    """States are (PDN vertex, PUN vertex, edges left in each, breaks left); a vertex of None starts a new run.

    Given an output, the walk also keeps the output's diffusion columns, over both strips, to the fewest.
    """

    def __init__(self, pdn, pun, rank, budget, output=None):
        self.rank, self.budget, self.output = rank, budget, output
        self.groups = {"pdn": groups(pdn), "pun": groups(pun)}
        for network, found in self.groups.items():
            if unknown := {gate for _, _, gate, _ in found} - set(rank):
                raise ValueError(f"the {network} holds gates {sorted(unknown)} that the literal order lacks")
        self.gates = sorted({label for _, _, label, _ in self.groups["pdn"]}, key=rank.get)
        self.known, self.entered, self.least_known = {}, 0, {}

    def moves(self, network, vertex, counts, gate):
        """(group, from, to) of each way to take gate from vertex, or from anywhere when vertex is None."""
        for index, (u, v, label, _) in enumerate(self.groups[network]):
            if label != gate or not counts[index]:
                continue
            for start, end in ((u, v), (v, u)):
                if vertex is None or vertex == start:
                    yield index, start, end

    def successors(self, state, gate):
        """(next state, step) for each way to take gate next: on from here, or as the start of a new run."""
        x, y, down, up, breaks = state
        starts = [True] if x is None else [False] + [True] * bool(breaks)
        for new in starts:
            for index_n, from_n, to_n in self.moves("pdn", None if new else x, down, gate):
                for index_p, from_p, to_p in self.moves("pun", None if new else y, up, gate):
                    left_n = down[:index_n] + (down[index_n] - 1,) + down[index_n + 1:]
                    left_p = up[:index_p] + (up[index_p] - 1,) + up[index_p + 1:]
                    step = (gate, new, (index_n, from_n, to_n), (index_p, from_p, to_p))
                    yield (to_n, to_p, left_n, left_p, breaks - (new and x is not None)), step

    def feasible(self, state):
        """Whether the edges left can all be walked from the state."""
        if state not in self.known:
            self.enter()
            _, _, down, up, _ = state
            self.known[state] = (not any(down) and not any(up)) or any(
                self.feasible(after) for gate in self.gates for after, _ in self.successors(state, gate))
        return self.known[state]

    def enter(self):
        # Count a state where the walk enters it, because it joins known only when its own search is done.
        if self.entered >= MOST_STATES:
            raise SearchError(f"the gate order search passed {MOST_STATES} states; the function is too large for one stage")
        self.entered += 1
        self.budget.take()

    def columns(self, step):
        """Output columns that a step opens: the nets that it reaches, and where it starts a run, those it leaves."""
        _, new, (_, from_n, to_n), (_, from_p, to_p) = step
        ends = [to_n, to_p] + ([from_n, from_p] if new else [])
        return ends.count(self.output)

    def least(self, state):
        """The fewest output columns that a walk from the state to its end opens, or None if there is no walk."""
        if state not in self.least_known:
            self.enter()
            _, _, down, up, _ = state
            found = 0 if not any(down) and not any(up) else None
            for gate in self.gates:
                for after, step in self.successors(state, gate):
                    rest = self.least(after)
                    if rest is not None and (found is None or self.columns(step) + rest < found):
                        found = self.columns(step) + rest
            self.least_known[state] = found
        return self.least_known[state]

    def smallest(self, start):
        """Steps of the walk whose gate order is the smallest in literal order, or None.

        With an output, only walks with the fewest output columns are taken.
        """
        if self.output is not None:
            return self._fewest_columns(start)
        if not self.feasible(start):
            return None
        level, back = {start: None}, []
        while True:
            _, _, down, up, _ = next(iter(level))
            if not any(down) and not any(up):
                break
            for gate in self.gates:
                following = {}
                for state in level:
                    for after, step in self.successors(state, gate):
                        if after not in following and self.feasible(after):
                            following[after] = (state, step)
                if following:
                    back.append(following)
                    level = following
                    break
        steps, state = [], next(iter(level))
        for following in reversed(back):
            state, step = following[state]
            steps.append(step)
        return steps[::-1]

    def _fewest_columns(self, start):
        fewest = self.least(start)
        if fewest is None:
            return None
        # each state of a level with the fewest columns spent on the way there
        level, back = {start: 0}, []
        while True:
            _, _, down, up, _ = next(iter(level))
            if not any(down) and not any(up):
                break
            for gate in self.gates:
                following = {}
                for state, spent in level.items():
                    for after, step in self.successors(state, gate):
                        total, rest = spent + self.columns(step), self.least(after)
                        if rest is None or total + rest != fewest:
                            continue
                        if after not in following or total < following[after][0]:
                            following[after] = (total, state, step)
                if following:
                    back.append(following)
                    level = {state: entry[0] for state, entry in following.items()}
                    break
        steps, state = [], next(iter(level))
        for following in reversed(back):
            _, state, step = following[state]
            steps.append(step)
        return steps[::-1]


def fewest_breaks(pdn, pun, rank, most=None, budget=None, output=None):
    """(breaks, [Path]) of the smallest order with the fewest breaks, or None if more than most are needed.

    Given an output, the order is the smallest of those with the fewest output columns at that number of breaks.
    """
    search = _Search(pdn, pun, rank, Budget() if budget is None else budget, output)
    down = tuple(len(keys) for *_, keys in search.groups["pdn"])
    up = tuple(len(keys) for *_, keys in search.groups["pun"])
    if sum(down) != sum(up):
        return None
    limit = sum(down) if most is None else most
    for breaks in range(limit + 1):
        steps = search.smallest((None, None, down, up, breaks))
        if steps is not None:
            return breaks, _paths(search, steps)
    return None


def fewest_breaks_in_order(pdn, pun, sequence, most=None, budget=None):
    """(breaks, [Path]) of a walk that takes the gates exactly in sequence with the fewest breaks, or None if it
    needs more than most."""
    rank = {gate: at for at, gate in enumerate(dict.fromkeys(sequence))}
    search = _Search(pdn, pun, rank, Budget() if budget is None else budget)
    down = tuple(len(keys) for *_, keys in search.groups["pdn"])
    up = tuple(len(keys) for *_, keys in search.groups["pun"])
    if not sum(down) == sum(up) == len(sequence):
        return None
    for breaks in range(len(sequence) if most is None else min(most + 1, len(sequence))):
        failed = set()

        def walk(at, state):
            if at == len(sequence):
                return []
            if (at, state) in failed:
                return None
            search.enter()
            for after, step in search.successors(state, sequence[at]):
                rest = walk(at + 1, after)
                if rest is not None:
                    return [step] + rest
            failed.add((at, state))
            return None

        steps = walk(0, (None, None, down, up, breaks))
        if steps is not None:
            return breaks, _paths(search, steps)
    return None


def _paths(search, steps):
    left = {network: [list(keys) for *_, keys in found] for network, found in search.groups.items()}
    paths = []
    for gate, new, *moves in steps:
        if new:
            paths.append(Path([], {"pdn": [moves[0][1]], "pun": [moves[1][1]]}, {"pdn": [], "pun": []}))
        path = paths[-1]
        path.gates.append(gate)
        for network, (index, _, end) in zip(("pdn", "pun"), moves):
            path.nets[network].append(end)
            path.edges[network].append(left[network][index].pop(0))
    return paths


def covers(graph, runs):
    """Whether the runs of gates walk the graph as trails that use every edge exactly once."""
    found = groups(graph)
    counts = tuple(len(keys) for *_, keys in found)
    if sum(len(run) for run in runs) != sum(counts):
        return False
    failed = set()

    def walk(at, vertex, position, counts):
        if at == len(runs):
            return not any(counts)
        if position == len(runs[at]):
            return walk(at + 1, None, 0, counts)
        state = (at, vertex, position, counts)
        if state in failed:
            return False
        for index, (u, v, gate, _) in enumerate(found):
            if gate != runs[at][position] or not counts[index]:
                continue
            for start, end in ((u, v), (v, u)):
                if vertex in (None, start):
                    left = counts[:index] + (counts[index] - 1,) + counts[index + 1:]
                    if walk(at, end, position + 1, left):
                        return True
        failed.add(state)
        return False

    return walk(0, None, 0, counts)


def consistent(runs, pdn, pun):
    """Whether one gate order with these breaks is an Euler path in both networks."""
    return all(run for run in runs) and covers(pdn, runs) and covers(pun, runs)


def output_columns(paths, output):
    """Diffusion columns of the output in both strips of every run."""
    return sum(path.nets[network].count(output) for path in paths for network in ("pdn", "pun"))


@dataclasses.dataclass
class Choice:
    breaks: int
    columns: int
    moved: int
    order: list
    arrangement: dict
    paths: list
    pdn: object
    pun: object


def ordered(tree, sizes, folds, output, sequence, fixed=None, budget=None):
    """The Choice whose strips walk the gates exactly in sequence, with no more breaks than the search's best.

    Of the arrangements that allow the sequence, the fewest breaks win, then the fewest chains arranged otherwise
    than sequence reads them as a stack (each chain's operands in the order first named, the first nearest the
    output), then the fewest output columns. fixed stays first in its chains, as in best.
    """
    budget = Budget() if budget is None else budget
    rank = {gate: at for at, gate in enumerate(dict.fromkeys(sequence))}
    most = best(tree, sizes, folds, output, rank, fixed, budget).breaks
    stack = networks.ranked(tree, sequence)
    chosen, chosen_key = None, None
    for arrangement in networks.arrangements(tree, fixed):
        pdn = networks.network(tree, "pdn", arrangement, sizes, folds, output)
        pun = networks.network(tree, "pun", arrangement, sizes, folds, output)
        found = fewest_breaks_in_order(pdn, pun, sequence, most, budget)
        if found is None:
            continue
        breaks, paths = found
        differs = sum(1 for path, order in arrangement.items() if tuple(order) != stack[path])
        key = (breaks, differs, output_columns(paths, output))
        if chosen is None or key < chosen_key:
            chosen = Choice(breaks, key[2], networks.moved(arrangement), list(sequence), arrangement, paths, pdn, pun)
            chosen_key = key
    if chosen is None:
        raise SearchError(f"no consistent Euler path with {most} break{'s' * (most != 1)} has the gate order {' '.join(sequence)}")
    return chosen


def best(tree, sizes, folds, output, rank, fixed=None, budget=None, share_output=False):
    """The best Choice over every arrangement: fewest breaks, then fewest chains moved, then literal order.

    With share_output, the fewest output columns come after the fewest breaks. budget is shared with the cell's
    other stages; without one the stage gets a budget of its own.
    """
    budget = Budget() if budget is None else budget
    if (count := networks.arrangement_count(tree, fixed)) > MOST_ARRANGEMENTS:
        raise SearchError(f"the function has {count} arrangements of its chains, more than the {MOST_ARRANGEMENTS} that are searched, "
                          f"because {networks.crowded(tree, MOST_ARRANGEMENTS, fixed)}")
    chosen, chosen_key = None, None
    for arrangement in networks.arrangements(tree, fixed):
        pdn = networks.network(tree, "pdn", arrangement, sizes, folds, output)
        pun = networks.network(tree, "pun", arrangement, sizes, folds, output)
        most = None if chosen is None else chosen.breaks
        found = fewest_breaks(pdn, pun, rank, most, budget, output if share_output else None)
        if found is None:
            continue
        breaks, paths = found
        order = [gate for path in paths for gate in path.gates]
        columns = output_columns(paths, output)
        key = (breaks, columns if share_output else 0, networks.moved(arrangement), [rank[gate] for gate in order])
        if chosen is None or key < chosen_key:
            chosen, chosen_key = Choice(breaks, columns, key[2], order, arrangement, paths, pdn, pun), key
    if chosen is None:
        raise SearchError("no arrangement gives a gate order")
    return chosen
