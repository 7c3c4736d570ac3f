"""Synthetic reads for the measurement tests."""

import numpy as np
import pytest

from drover.table import bit


class SyntheticWaves:
    """Waveforms of a read bench built from numpy arrays."""

    def __init__(self, time, nodes):
        self.time = time
        self._nodes = {name.lower(): value for name, value in nodes.items()}

    def voltage(self, node):
        return self._nodes[f"v({node})".lower()]

    def trace(self, name):
        return self._nodes[name.lower()]


def ramp(time, at, low, high, width=20e-12):
    """Linear step from low to high with its 50 % point at `at`."""
    fraction = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * fraction


def synthetic_read(reads, delays, period=250e-12, planes=1, polarity=(1,), swing=0.24, words=None):
    """A read bench whose latch input of each plane moves `delays[k]` after read k's address edge.

    The ROM holds `words`, by default the sine table.
    """
    def stored(address, plane):
        return bit(address, plane, words)

    start = 0.5e-9
    edges = [start + k * period for k in range(len(reads) + 1)]
    plan = {
        "period": period, "start": start, "edges": edges,
        "address_times": [edge + 30e-12 for edge in edges[:len(reads)]],
        "stop": start + (len(reads) + 1) * period, "reads": reads, "warmup": 1,
    }
    time = np.arange(0.0, plan["stop"] + 1e-12, 0.5e-12)
    nodes = {}

    # clock and address pins
    phase = (time - start + period) % period
    clock = np.where((phase < period / 2) & (time >= start - period / 4), 0.3, -0.3)
    nodes["v(clk)"], nodes["v(clk_n)"] = clock / 2, -clock / 2
    for k in range(6):
        level = np.full_like(time, 0.3 * ((reads[0] >> k) & 1))
        for index in range(1, len(reads)):
            old, new = (reads[index - 1] >> k) & 1, (reads[index] >> k) & 1
            if old != new:
                at = plan["address_times"][index]
                level = np.where(time >= at - 10e-12, ramp(time, at, 0.3 * old, 0.3 * new), level)
        nodes[f"v(a{k})"], nodes[f"v(a{k}_n)"] = level, 0.3 - level

    # latch input, sense input and output of each plane
    for plane in range(planes):
        sign = polarity[plane]
        target = [swing * (1 if stored(address, plane) else -1) for address in reads]
        latch = np.full_like(time, target[0])
        for index in range(1, len(reads)):
            at = plan["address_times"][index] + delays[index]
            latch = np.where(time >= at - 10e-12, ramp(time, at, target[index - 1], target[index]), latch)
        nodes[f"v(xrom.d{plane})"], nodes[f"v(xrom.d{plane}_n)"] = sign * latch / 2, -sign * latch / 2
        nodes[f"v(xrom.xplane{plane}.dh)"] = sign * latch / 2
        nodes[f"v(xrom.xplane{plane}.dl)"] = -sign * latch / 2
        output = np.full_like(time, target[0])
        for index in range(len(reads)):
            at = edges[index + 1] + 20e-12
            output = np.where(time >= at, np.sign(np.interp(edges[index + 1], time, latch)) * 0.3, output)
        nodes[f"v(q{plane})"], nodes[f"v(q{plane}_n)"] = sign * output / 2, -sign * output / 2
    nodes["i(vcc)"] = np.full_like(time, -40e-3)
    return SyntheticWaves(time, nodes), plan


@pytest.fixture
def probes():
    from drover.read import default_probes
    return default_probes(planes=1)
