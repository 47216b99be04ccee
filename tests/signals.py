"""Synthetic time grids shared by the measurement tests."""
import numpy as np


def adaptive_grid(t_stop, step, seed, spread=0.5):
    """Time points with steps scattered between 1 - spread and 1 + spread times step, like ngspice's."""
    steps = step * np.random.default_rng(seed).uniform(1 - spread, 1 + spread, int(1.2 * t_stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_stop], t_stop)
