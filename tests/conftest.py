"""Synthetic reads for the measurement tests."""

import numpy as np
import pytest

from drover.table import COLUMNS, bit, column_of
from drover.waveform import MeasurementError


class SyntheticWaves:
    """Waveforms of a read bench built from numpy arrays; a missing trace fails as in a raw file."""

    def __init__(self, time, nodes):
        self.time = time
        self._nodes = {name.lower(): value for name, value in nodes.items()}

    def __contains__(self, name):
        return name.lower() in self._nodes

    def voltage(self, node):
        return self.trace(f"v({node})")

    def trace(self, name):
        if name.lower() not in self._nodes:
            raise MeasurementError(f"trace {name} is not in the synthetic read")
        return self._nodes[name.lower()]

    def add(self, name, value):
        self._nodes[name.lower()] = value

    def names(self):
        return list(self._nodes)

    def without(self, *names):
        """The same waveforms less the named traces."""
        for name in names:
            assert name.lower() in self._nodes, name
        return SyntheticWaves(self.time, {key: value for key, value in self._nodes.items()
                                          if key not in {name.lower() for name in names}})


def ramp(time, at, low, high, width=20e-12):
    """Linear step from low to high with its 50 % point at `at`."""
    fraction = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * fraction


def synthetic_read(reads, delays, period=250e-12, planes=1, polarity=(1,), swing=0.24, words=None,
                   output_swing=None):
    """A read bench whose latch input of each plane moves `delays[k]` after read k's address edge.

    The ROM holds `words`, by default the sine table. The differential output swings 0.3 V, or
    output_swing[address] for the addresses given there.
    """
    output_swing = output_swing or {}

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
            size = output_swing.get(reads[index], 0.3)
            output = np.where(time >= at, np.sign(np.interp(edges[index + 1], time, latch)) * size, output)
        nodes[f"v(q{plane})"], nodes[f"v(q{plane}_n)"] = sign * output / 2, -sign * output / 2
    nodes["i(vcc)"] = np.full_like(time, -40e-3)
    return SyntheticWaves(time, nodes), plan


# levels of the synthetic margins
VBL = 1.0
UNSELECTED = VBL - 0.4        # select node of an unselected column
GATE_LOW, GATE_HIGH = 2.2, 2.5  # column gate (NOR3 output) levels
GATE_DELAY = 40e-12           # column gate edge after the address edge
CELL_LINE = 1.4               # selected cell's line
IDLE_LINE = 1.2               # lines of an unselected column
SOURCE_EMITTER = 0.36         # line-source emitters


def stepped(time, levels, times, width=20e-12):
    """levels[k] from times[k] on (times[0] unused), each step a ramp centred on its time."""
    signal = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = times[index]
            signal = np.where(time >= at - width / 2, ramp(time, at, levels[index - 1], levels[index], width), signal)
    return signal


def line_source_name(plane, column, side):
    """Plane 0 is read extracted, with its flattened device names; planes 1 and 2 are schematics."""
    line = f"xsource_{'h' if side else 'l'}{column}"
    return f"xrom.xplane{plane}.{line}_xq1" if plane == 0 else f"xrom.xplane{plane}.{line}.xq1"


def add_margins(waves, plan, planes=1, words=None, select_error=None, settle=None, current=None, delta=None):
    """Select, column gate, VBL, line and line-source current traces, and a few more devices, for a synthetic read.

    Keyed by address: select_error (V, select node minus VBL from 100 ps after the select edge on), settle (V,
    held from 50 to 70 ps after the select edge), delta (V, by (address, plane)) and current (relative error of
    the line source, by (address, plane, side)); every other read sits at VBL, delta 150 mV and 0.6 mA. Returns
    the npn13G2 list [path, collector, base, emitter].
    """
    select_error, settle = select_error or {}, settle or {}
    current, delta = current or {}, delta or {}
    reads, time = plan["reads"], waves.time
    edges = [at + GATE_DELAY for at in plan["address_times"]]   # select edge of each read
    columns = [column_of(address) for address in reads]
    waves.add("v(xrom.xbias.vbl)", np.full_like(time, VBL))

    # column gates and select nodes: a new column settles through settle[address] to select_error[address]
    for column in range(COLUMNS):
        waves.add(f"v(xrom.xcolumns.n{column})",
                  stepped(time, [GATE_HIGH if c == column else GATE_LOW for c in columns], edges))
        points = [(0.0, VBL + select_error.get(reads[0], 0.0) if columns[0] == column else UNSELECTED)]
        for index in range(1, len(reads)):
            at, address = edges[index], reads[index]
            level = VBL + select_error.get(address, 0.0)
            if columns[index] == column and columns[index - 1] != column:
                points += [(at - 10e-12, UNSELECTED), (at + 50e-12, VBL + settle.get(address, 0.0)),
                           (at + 70e-12, VBL + settle.get(address, 0.0)), (at + 100e-12, level)]
            elif columns[index] == column:
                points += [(at + 80e-12, points[-1][1]), (at + 100e-12, level)]
            elif columns[index - 1] == column:
                points += [(at - 10e-12, points[-1][1]), (at + 10e-12, UNSELECTED)]
        at, level = zip(*points)
        waves.add(f"v(xrom.sel{column})", np.interp(time, at, level))

    # lines of each plane, and their line sources
    devices = []
    for plane in range(planes):
        for column in range(COLUMNS):
            for side in (1, 0):
                line = f"xrom.xplane{plane}.{'h' if side else 'l'}{column}"
                levels, currents = [], []
                for address, selected in zip(reads, columns):
                    if selected != column:
                        levels.append(IDLE_LINE)
                        currents.append(1e-9)
                        continue
                    cell = side == bit(address, plane, words)
                    levels.append(CELL_LINE if cell else CELL_LINE - delta.get((address, plane), 0.15))
                    currents.append(0.6e-3 * (1 + current.get((address, plane, side), 0.0)))
                name = line_source_name(plane, column, side)
                waves.add(f"v({line})", stepped(time, levels, [at + 20e-12 for at in edges]))
                waves.add(f"i(@q.{name}.qnpn13g2[ic])", stepped(time, currents, edges))
                emitter = name.rsplit("_xq1", 1)[0] + "_emitter" if plane == 0 else name.rsplit(".", 1)[0] + ".emitter"
                waves.add(f"v({emitter})", np.full_like(time, SOURCE_EMITTER))
                devices.append([name, line, f"xrom.sel{column}", emitter])

    # Two switching devices, a bias source and a device with its emitter on ground. The peaks of Vbc and the
    # dips of Vce come 100 ps before the counted window, which must leave them out, and 300 ps into it.
    window = plan["edges"][plan["warmup"]]
    early, late = window - 100e-12, window + 300e-12

    def pulsed(level, peaks):
        signal = np.full_like(time, level)
        for at, value in peaks:
            signal = np.where(np.abs(time - at) <= 5e-12, value, signal)
        return signal

    waves.add("v(xrom.xlatch0.b)", np.full_like(time, 2.0))
    waves.add("v(xrom.xlatch0.c)", pulsed(2.5, [(early, 1.0), (late, 1.55)]))  # Vbc 1.0 V early, 0.45 V late
    waves.add("v(xrom.xlatch0.e)", pulsed(1.2, [(late, 1.4)]))                 # Vce 0.15 V late
    waves.add("v(xrom.xclock.b)", np.full_like(time, 2.2))
    waves.add("v(xrom.xclock.c)", pulsed(2.5, [(late, 1.9)]))                  # Vbc 0.3 V late
    waves.add("v(xrom.xclock.e)", np.full_like(time, 1.4))
    waves.add("v(xrom.vbs)", np.full_like(time, 0.9))
    waves.add("v(xrom.xbias.rc)", pulsed(1.2, [(early, 0.22), (late, 0.4)]))   # Vce 0.02 V early, 0.2 V late
    waves.add("v(xrom.xbias.re)", np.full_like(time, 0.2))                     # and Vbc 0.5 V late
    devices += [["xrom.xlatch0.xq1", "xrom.xlatch0.c", "xrom.xlatch0.b", "xrom.xlatch0.e"],
                ["xrom.xclock.xq2", "xrom.xclock.c", "xrom.xclock.b", "xrom.xclock.e"],
                ["xrom.xbias.xqr1", "xrom.xbias.rc", "xrom.vbs", "xrom.xbias.re"],
                ["xrom.xrail.xq1", "xrom.xclock.b", "xrom.xclock.e", "0"]]
    return devices


@pytest.fixture
def probes():
    from drover.read import default_probes
    return default_probes(planes=1)
