import numpy as np

from weyhybrid.record import run_loop  # noqa: F401


def tone(count, cycles, amplitude):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
