from dataclasses import dataclass

from . import chain, simulate, stage
from .errors import ObringdelayError

# the period is taken over periods 4 to 6, from the 4th to the 7th rising crossing of node r0
FIRST_RISE = 4
LAST_RISE = 7
WINDOW_PERIODS = 6.5
DOUBLINGS = 3
RING_LOAD = 0.0
RING_FANOUT = 3
# a node's side loads by letter, xa and xb at fanout 3
SIDE_LOADS = ("a", "b", "c")
COUNTS = ("no", "one", "two", "three")
MEASURES = ["period_start", "period_end"]


class RingError(ObringdelayError):
    pass


@dataclass
class RingRun:
    supply: float
    load: float
    stages: int
    period: float
    window: float

    @property
    def frequency(self):
        return 1 / self.period


def side_loads(fanout):
    """the letters of a node's fanout - 1 side loads"""
    if not isinstance(fanout, int) or not 1 <= fanout <= len(SIDE_LOADS) + 1:
        raise RingError(f"a ring node drives 1 to {len(SIDE_LOADS) + 1} pins, not {fanout!r}")
    return SIDE_LOADS[:fanout - 1]


def loads_text(fanout):
    """the loads of a node in words, for the comment of a deck or netlist"""
    count = len(side_loads(fanout))
    return f"the next stage and {COUNTS[count]} side load{'' if count == 1 else 's'}"


def run_ring(context, targets, predicted, stages=stage.RING_STAGES, name="ring", accuracy=chain.NOMINAL,
             fanout=RING_FANOUT):
    """targets: list of (supply, load); predicted: the model's period at each target, which sets its window;
    every node drives the next stage and fanout - 1 side loads"""
    stage.check_ring_stages(stages)
    sides, loads = side_loads(fanout), loads_text(fanout)
    run_name = f"{name}{stages}" + ("" if fanout == RING_FANOUT else f"_fo{fanout}")
    rise, _ = chain.levels(context.conditions)
    windows = {target: WINDOW_PERIODS * predicted[target] for target in targets}
    runs = {}
    for doubling in range(DOUBLINGS + 1):
        pending = [target for target in targets if target not in runs]
        if not pending:
            break
        points = [{"supply": round(supply, 6), "load": load, "level": round(rise * supply, 6),
                   "stop": windows[(supply, load)]} for supply, load in pending]

        def render(group):
            return simulate.render(
                "ring.sp", cell=context.cell, header=context.header, netlist=context.netlist, stages=stages,
                fanout=fanout, sides=sides, loads=loads, points=group, reltol=accuracy["reltol"],
                max_step=accuracy["max_step"], first_rise=FIRST_RISE, last_rise=LAST_RISE)

        [found] = simulate.run_points(context, [(f"{run_name}_{context.flavour}_{context.corner}_{doubling}",
                                                 render, points)], MEASURES)
        for target, point, (values, _) in zip(pending, points, found):
            if values["period_end"] <= 0 or values["period_start"] <= 0:
                windows[target] *= 2
                continue
            period = (values["period_end"] - values["period_start"]) / (LAST_RISE - FIRST_RISE)
            if period <= 0:
                raise RingError(f"{name} {context.label} at {target[0]:.4f} V: crossings out of order")
            runs[target] = RingRun(target[0], target[1], stages, period, point["stop"])
    missing = [target for target in targets if target not in runs]
    if missing:
        raise RingError(f"{name} {context.label}: the ring had not reached {LAST_RISE - 1} periods after {DOUBLINGS} "
                        f"doublings of the window at {missing}")
    return [runs[target] for target in targets]
