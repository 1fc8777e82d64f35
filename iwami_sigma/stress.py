# ------------------------------------------------------------------------------
# stress.py    Device voltages and well bias of the stress bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .netlist import GROUND, devices
from .waveform import read_raw

RAIL_MARGIN = 0.03
CHUNK = 20000
LISTED = 5

LABELS = {
    "vgs": "gate-source voltage",
    "vgd": "gate-drain voltage",
    "vgb": "gate-bulk voltage",
    "vds": "drain-source voltage",
    "well": "well forward bias",
    "junction": "junction forward bias",
    "reverse": "junction reverse voltage",
    "diode": "well diode forward bias",
    "rail": "gate node beyond a rail",
    "pin": "bench pin beyond a rail",
}


class Voltages:
    """Node voltages of a raw file, with the ground node at 0 V."""

    def __init__(self, names, data):
        self.index = {name: column for column, name in enumerate(names)}
        if "time" not in self.index:
            raise MeasurementError("the raw file has no time vector")
        self.data = data

    def column(self, node):
        if node in GROUND:
            return -1
        if node not in self.index:
            raise MeasurementError(f"node {node} is not in the raw file")
        return self.index[node]

    def chunks(self):
        for start in range(0, len(self.data), CHUNK):
            block = np.asarray(self.data[start:start + CHUNK])
            yield np.hstack([block, np.zeros((len(block), 1))])


class Worst:
    """Largest value of one figure for each named item, with its instant."""

    def __init__(self, labels):
        self.labels = list(labels)
        self.value = np.full(len(self.labels), -np.inf)
        self.time = np.zeros(len(self.labels))

    def update(self, values, time):
        if not self.labels:
            return
        rows = values.argmax(axis=0)
        peak = values[rows, np.arange(values.shape[1])]
        better = peak > self.value
        self.value[better] = peak[better]
        self.time[better] = time[rows[better]]

    def top(self, count=LISTED):
        order = np.argsort(-self.value)[:count]
        return [(float(self.value[i]), self.labels[i], float(self.time[i])) for i in order if np.isfinite(self.value[i])]

    def __getitem__(self, index):
        found = self.top(1)
        return found[0][index] if found else (-np.inf, "")[index]


def _fixed_bulk(device, supplies):
    return device.nodes[3] in supplies


def scan(devices_found, voltages, supply="vdd"):
    """Per figure, the worst devices or nodes over the run with their instants."""
    fets = [device for device in devices_found if device.kind in ("nfet", "pfet")]
    diodes = [device for device in devices_found if device.kind == "diode"]
    if not fets:
        raise MeasurementError("the netlist holds no MOSFET")
    supplies = GROUND | {supply}
    columns = np.array([[voltages.column(node) for node in device.nodes] for device in fets])
    polarity = np.array([1.0 if device.kind == "nfet" else -1.0 for device in fets])
    switched = np.array([not _fixed_bulk(device, supplies) for device in fets])
    diode_columns = np.array([[voltages.column(node) for node in device.nodes] for device in diodes]).reshape(-1, 2)

    # gate nodes that drive a device in a fixed well must stay near the rails;
    # the bench's own pins are kept apart, as absolute maxima
    gated = {device.nodes[1] for device in fets if _fixed_bulk(device, supplies)} - supplies
    railed = sorted(node for node in gated if "." in node)
    pins = sorted(node for node in gated if "." not in node)
    railed_columns = np.array([voltages.column(node) for node in railed], dtype=int)
    pin_columns = np.array([voltages.column(node) for node in pins], dtype=int)
    supply_column = voltages.column(supply)
    time_column = voltages.column("time")

    names = [device.name for device in fets]
    switched_names = [name for name, flag in zip(names, switched) if flag]
    worst = {key: Worst(names) for key in ("vgate", "vgs", "vgd", "vgb", "vds", "junction", "reverse")}
    worst["well"] = Worst(switched_names)
    worst["diode"] = Worst([device.name for device in diodes])
    worst["rail"] = Worst(railed)
    worst["pin"] = Worst(pins)

    for block in voltages.chunks():
        time = block[:, time_column]
        drain, gate, source, bulk = (block[:, columns[:, k]] for k in range(4))
        stresses = {"vgs": np.abs(gate - source), "vgd": np.abs(gate - drain), "vgb": np.abs(gate - bulk)}
        for key, values in stresses.items():
            worst[key].update(values, time)
        worst["vgate"].update(np.maximum(np.maximum(stresses["vgs"], stresses["vgd"]), stresses["vgb"]), time)
        worst["vds"].update(np.abs(drain - source), time)
        forward = np.maximum((bulk - source) * polarity, (bulk - drain) * polarity)
        worst["junction"].update(forward, time)
        worst["well"].update(forward[:, switched], time)
        worst["reverse"].update(np.maximum((source - bulk) * polarity, (drain - bulk) * polarity), time)
        if len(diodes):
            worst["diode"].update(block[:, diode_columns[:, 0]] - block[:, diode_columns[:, 1]], time)
        for key, chosen in (("rail", railed_columns), ("pin", pin_columns)):
            if chosen.size:
                level = block[:, chosen]
                worst[key].update(np.maximum(level - block[:, [supply_column]], -level), time)
    if not switched.any():
        raise MeasurementError("no MOSFET sits in a switched well")
    if not railed:
        raise MeasurementError("no gate node inside the circuit drives a device in a fixed well")
    return worst


def report(worst, out=None):
    """Figures, then the worst devices or nodes of each with their instants."""
    out = out or sys.stdout
    figures = [("vgate_max_v", "vgate"), ("vgs_max_v", "vgs"), ("vgd_max_v", "vgd"), ("vgb_max_v", "vgb"),
               ("vds_max_v", "vds"), ("well_fwd_max_v", "well"), ("junction_fwd_max_v", "junction"),
               ("junction_reverse_max_v", "reverse"), ("well_diode_fwd_max_v", "diode"),
               ("gate_node_rail_excess_v", "rail"), ("pin_rail_excess_v", "pin")]
    for name, key in figures:
        if worst[key].top(1):
            print(f"{name} = {worst[key][0]:.4f}", file=out)
    for key, label in LABELS.items():
        for rank, (value, item, time) in enumerate(worst[key].top(), start=1):
            print(f"worst {label} {rank}: {item} {value:.4f} V at {time * 1e6:.5f} us", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan every MOSFET of the stress bench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--supply", default="vdd")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        raise SystemExit("stress: no run folder (SIGNOFF_DIR)")
    folder = Path(arguments.dir)
    try:
        found = devices([folder / "run.sp"])
        names, data = read_raw(folder / arguments.raw)
        worst = scan(found, Voltages(names, data), arguments.supply)
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"devices_scanned = {sum(d.kind in ('nfet', 'pfet') for d in found)}")
    report(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
