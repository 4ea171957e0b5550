import math
from collections import deque
from pathlib import Path

LANE = Path(__file__).resolve().parent.parent / "lane"
UI_PS = 125.0
SUPPLIES = frozenset({"vdd", "vss", "vddtx", "0", "gnd"})

# The transmit die's c4 reaches the data and the clock alike, so its jitter
# cancels at the samplers. What is left is the thermal jitter of the stages
# that only one of them passes after it: the last serializer stage and the
# driver of each lane, the receiver past its node (whose own noise is taken
# through the node's slope), the deskew line and the clock buffer. Each
# stage's jitter is its own, so they add as the root of the stage count.
# 0.05 ps rms a stage is an assumed figure for a small inverter, not one
# simulated on this kit.
STAGE_JITTER_PS = 0.05
# netlist, subcircuit, from, to the slower of, copies (data lane and clock lane)
PATHS = (("serializer.sp", "serializer_half_rate", "c4", ("q",), 2),
         ("tx_driver.sp", "tx_driver", "in", ("out",), 2),
         ("rx_frontend.sp", "rx_frontend", "node", ("out",), 2),
         ("deskew_line.sp", "deskew_line", "in", ("out", "outb"), 1),
         ("clock_buffer.sp", "clock_buffer", "in", ("ck", "ckb"), 1))

# Sampling margin lost to supply noise in the supply-noise study of the 4 mm
# lane (Supply noise of the 4 mm lane, Results), ideal supplies against one
# slice's supply networks with 15 neighbour lanes drawing current: 0.3971 to
# 0.3894 UI at tt and 0.3441 to 0.3196 UI at ss. The loss is bounded and
# follows the neighbours' data, so the estimate takes it off every slack in
# full instead of adding it to the Gaussian sigma. The study ran tt and ss
# only, so every other corner takes the larger loss.
SUPPLY_LOSS_UI = {"tt": 0.0077, "ss": 0.0245}


class JitterError(ValueError):
    pass


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise JitterError(f"continuation line {raw!r} follows nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines (as words) of every subcircuit in a netlist."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise JitterError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1], ports, [])
        elif head == ".ends":
            if current is None:
                raise JitterError(f"{line!r} closes no subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise JitterError(f"subcircuit {current[0]} is never closed")
    return found


def _graph(name, circuits, memo):
    """Stage edges between the nets of one subcircuit: a transistor's gate to
    its drain and source is a stage, a conducting channel joins drain and
    source with none, and an instance adds its own subcircuit's stages
    between its ports. No edge enters a supply."""
    if name not in circuits:
        raise JitterError(f"no subcircuit {name}")
    edges = {}

    def join(start, end, weight):
        if start not in SUPPLIES and end not in SUPPLIES and start != end:
            edges.setdefault(start, []).append((end, weight))

    for words in circuits[name][1]:
        kind = words[0][0].lower()
        if kind in "mn":
            if len(words) < 6:
                raise JitterError(f"transistor line {' '.join(words)!r} in {name} has too few words")
            drain, gate, source = (word.lower() for word in words[1:4])
            join(gate, drain, 1)
            join(gate, source, 1)
            join(drain, source, 0)
            join(source, drain, 0)
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            child, nets = nodes[-1], [net.lower() for net in nodes[:-1]]
            ports, _ = circuits.get(child, (None, None))
            if ports is None:
                raise JitterError(f"instance {words[0]} in {name} calls {child}, which the netlist lacks")
            if len(ports) != len(nets):
                raise JitterError(f"instance {words[0]} gives {len(nets)} nets to the {len(ports)} ports of {child}")
            for (first, second), weight in _port_stages(child, circuits, memo).items():
                join(nets[ports.index(first)], nets[ports.index(second)], weight)
    return edges


def _distances(edges, start):
    """Fewest stages from start to every net it reaches (0-1 breadth first)."""
    found = {start: 0}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for other, weight in edges.get(net, ()):
            reach = found[net] + weight
            if reach < found.get(other, math.inf):
                found[other] = reach
                if weight:
                    queue.append(other)
                else:
                    queue.appendleft(other)
    return found


def _port_stages(name, circuits, memo):
    if name not in memo:
        memo[name] = None
        ports = circuits[name][0]
        edges = _graph(name, circuits, memo)
        stages = {}
        for first in ports:
            reached = _distances(edges, first.lower())
            for second in ports:
                if second != first and second.lower() in reached:
                    stages[(first, second)] = reached[second.lower()]
        memo[name] = stages
    elif memo[name] is None:
        raise JitterError(f"subcircuit {name} calls itself")
    return memo[name]


def path_stages(text, name, source, sinks):
    """Inverting stages that an edge passes from a net of a subcircuit to
    the slower of its sinks, each by its shortest path."""
    edges = _graph(name, subcircuits(text), {})
    if source.lower() not in edges:
        raise JitterError(f"{source} drives no stage in {name}")
    reached = _distances(edges, source.lower())
    counts = []
    for sink in sinks:
        if sink.lower() not in reached:
            raise JitterError(f"no path of stages from {source} to {sink} in {name}")
        counts.append(reached[sink.lower()])
    return max(counts)


def stage_counts(folder=LANE):
    """Stages of every path that the data or the clock passes alone, from
    their netlists, times the copies of each."""
    found = {}
    for file_name, name, source, sinks, copies in PATHS:
        path = Path(folder) / file_name
        if not path.exists():
            raise JitterError(f"{path} is missing")
        found[name] = copies * path_stages(path.read_text(), name, source, sinks)
    return found


def random_jitter_ps(counts):
    if not counts or any(isinstance(count, bool) or not isinstance(count, int) or count < 1
                         for count in counts.values()):
        raise JitterError(f"stage counts {counts!r} must be positive whole numbers")
    return STAGE_JITTER_PS * math.sqrt(sum(counts.values()))


def supply_jitter_ps(corner):
    if not isinstance(corner, str) or not corner:
        raise JitterError(f"corner {corner!r} is not a name")
    return SUPPLY_LOSS_UI.get(corner, max(SUPPLY_LOSS_UI.values())) * UI_PS
