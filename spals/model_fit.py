import math

import numpy as np
from scipy import optimize

from spals import edges
from spals.data import MeasureError
from spals.edges import FALLING, RISING

# tanh width of every threshold in the model, share of swing; model/spals.va has the same default
THRESHOLD_WIDTH = 0.02
STEP = 1e-12
SHORTEST = 0.1e-12  # s, floor of a fitted time constant
TOLERANCE = 0.01  # largest miss of a fitted figure, share of the figure
CORE_INNER_STAGES = 3  # model/spals.va has as many core inner nodes


def step(x, width=THRESHOLD_WIDTH):
    return 0.5 * (1 + math.tanh(x / width))


class Response:
    """Normalised waveforms of one block edge, in the model's polarity: high leads OUT high."""

    def __init__(self, time, drive, output, reference=0.5, threshold=0.5, inverted=False, name="block"):
        self.name = name
        self.inverted = inverted  # the first stage trips on a falling drive
        self.time = np.arange(time[0], time[-1], STEP)
        self.drive = np.interp(self.time, time, drive)
        self.reference = reference  # drive level that delays count from
        self.threshold = threshold  # drive level at which the first stage trips
        direction = RISING if output[-1] > output[0] else FALLING
        self.direction = direction
        self.delay, self.slew = measure(time, drive, output, reference, direction, inverted, name)


def measure(time, drive, output, reference, direction, inverted, name):
    start = edges.edge(time, drive, reference, -direction if inverted else direction, time[0], time[-1],
                       f"{name} input")
    low, high = (0.1, 0.9) if direction == RISING else (0.9, 0.1)
    # the output may lead the input's reference level, as the down-shifter's does on a slow OUT edge
    middle = edges.edge(time, output, 0.5, direction, time[0], time[-1], f"{name} output")
    first = edges.edge(time, output, low, direction, time[0], time[-1], f"{name} output")
    last = edges.edge(time, output, high, direction, first, time[-1], f"{name} output")
    return middle - start, last - first


def stages(response, taus):
    """First stage follows a threshold of the drive, each later one a threshold of the stage before."""
    decays = [math.exp(-STEP / tau) for tau in taus]
    sign = -1 if response.inverted else 1
    level = step(sign * (response.drive[0] - response.threshold))
    states = [level] * len(taus)
    output = np.empty_like(response.drive)
    for i, drive in enumerate(response.drive):
        target = step(sign * (drive - response.threshold))
        for k, decay in enumerate(decays):
            states[k] = target + (states[k] - target) * decay
            target = step(states[k] - 0.5)
        output[i] = states[-1]
    return output


def output_stage(response, tau, resistance, other_resistance, load):
    """Inner stage, then pull-up and pull-down conductances into the load; OUT as a share of VDDH."""
    rising = response.direction == RISING
    decay = math.exp(-STEP / tau)
    state = step(response.drive[0] - 0.5)
    pullup, pulldown = (resistance, other_resistance) if rising else (other_resistance, resistance)
    on = step(state - 0.5)
    out = (on / pullup) / (on / pullup + (1 - on) / pulldown)
    result = np.empty_like(response.drive)
    for i, drive in enumerate(response.drive):
        target = step(drive - 0.5)
        state = target + (state - target) * decay
        on = step(state - 0.5)
        up, down = on / pullup, (1 - on) / pulldown
        final = up / (up + down)
        out = final + (out - final) * math.exp(-STEP * (up + down) / load)
        result[i] = out
    return result


def figures_of(response, output):
    return measure(response.time, response.drive, output, response.reference, response.direction,
                   response.inverted, response.name)


def solve(response, simulate, guess, highest=(1e-6, 1e-6)):
    """Two positive parameters that give the response's delay and slew."""
    target = np.array([response.delay, response.slew])

    def misses(logs):
        try:
            got = np.array(figures_of(response, simulate(*np.exp(logs))))
        except MeasureError:
            return np.array([10.0, 10.0])
        return got / target - 1

    lowest = np.log([SHORTEST, SHORTEST])
    highest = np.log(highest)
    start = np.clip(np.log(guess), lowest, highest)
    result = optimize.least_squares(misses, start, bounds=(lowest, highest),
                                    x_scale=1.0, diff_step=1e-3, xtol=1e-10, ftol=1e-10)
    worst = float(np.max(np.abs(result.fun)))
    if worst > TOLERANCE:
        raise MeasureError(f"{response.name}: the fit misses by {100 * worst:.3g}% "
                           f"(delay {response.delay * 1e12:.4g} ps, slew {response.slew * 1e12:.4g} ps)")
    return tuple(float(value) for value in np.exp(result.x))


def fit_pair(response, inner_stages=1):
    """Inner and edge time constants of a block of equal inner stages and one edge stage."""
    edge = response.slew / math.log(9)
    inner = max(response.delay - math.log(2) * edge, 0.1 * edge) / (math.log(2) * inner_stages)
    return solve(response, lambda first, second: stages(response, (first,) * inner_stages + (second,)),
                 (inner, edge))


def fit_output(response, other_resistance, load):
    """Inner time constant and the conducting device's resistance of the output stage."""
    resistance = response.slew / (math.log(9) * load)
    inner = max(response.delay - math.log(2) * resistance * load, 0.1 * resistance * load) / math.log(2)
    return solve(response, lambda tau, ohms: output_stage(response, tau, ohms, other_resistance, load),
                 (inner, resistance), (1e-6, 1e5))


def fit_lead(response, later):
    """Time constant of one stage ahead of fitted ones that gives the response's delay."""

    def miss(log):
        output = stages(response, (math.exp(log), *later))
        return figures_of(response, output)[0] - response.delay

    low, high = math.log(SHORTEST), math.log(10 * response.delay)
    if miss(low) > 0:
        raise MeasureError(f"{response.name}: the later stages alone are slower than the measured "
                           f"{response.delay * 1e12:.4g} ps")
    return math.exp(optimize.brentq(miss, low, high, xtol=1e-6))
