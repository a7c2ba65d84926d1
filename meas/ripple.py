"""False STOP edges under supply ripple."""

import numpy as np

from meas import edges, waves


def measure(table):
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    stop = edges.logic_edges(time, np.real(waves.column(table, "stop")), swing)
    return {"false_edges": len(stop)}


if __name__ == "__main__":
    waves.post(measure, "ripple.txt")
