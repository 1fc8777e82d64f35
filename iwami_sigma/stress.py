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

SUPPLY_NODES = {"vdd"}
RAIL_MARGIN = 0.03
CHUNK = 20000


class Voltages:
    """Node voltages of a raw file, with the ground node at 0 V."""

    def __init__(self, names, data):
        self.index = {name: column for column, name in enumerate(names)}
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


def _fixed_bulk(device, supplies):
    return device.nodes[3] in supplies


def scan(devices_found, voltages, supply="vdd"):
    """Worst gate voltage, well and junction forward bias and gate-node rail excess over the run."""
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

    worst = {key: (-np.inf, "") for key in ("vgate", "vgs", "vgd", "vgb", "well", "junction", "diode", "rail", "pin")}

    def keep(key, values, labels):
        if values.size and values.max() > worst[key][0]:
            worst[key] = (float(values.max()), labels[int(values.argmax())])

    names = [device.name for device in fets]
    for block in voltages.chunks():
        drain, gate, source, bulk = (block[:, columns[:, k]] for k in range(4))
        for key, other in (("vgs", source), ("vgd", drain), ("vgb", bulk)):
            stress = np.abs(gate - other).max(axis=0)
            keep(key, stress, names)
            keep("vgate", stress, names)
        junction = np.maximum((bulk - source) * polarity, (bulk - drain) * polarity).max(axis=0)
        keep("junction", junction, names)
        keep("well", np.where(switched, junction, -np.inf), names)
        if len(diodes):
            keep("diode", (block[:, diode_columns[:, 0]] - block[:, diode_columns[:, 1]]).max(axis=0), [d.name for d in diodes])
        for key, chosen, labels in (("rail", railed_columns, railed), ("pin", pin_columns, pins)):
            if chosen.size:
                level = block[:, chosen]
                keep(key, np.maximum(level - block[:, [supply_column]], -level).max(axis=0), labels)
    if not switched.any():
        raise MeasurementError("no MOSFET sits in a switched well")
    if not np.isfinite(worst["rail"][0]):
        raise MeasurementError("no gate node inside the circuit drives a device in a fixed well")
    return worst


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
    print(f"vgate_max_v = {worst['vgate'][0]:.4f}")
    for key in ("vgs", "vgd", "vgb"):
        print(f"{key}_max_v = {worst[key][0]:.4f}")
    print(f"well_fwd_max_v = {worst['well'][0]:.4f}")
    print(f"junction_fwd_max_v = {worst['junction'][0]:.4f}")
    if np.isfinite(worst["diode"][0]):
        print(f"well_diode_fwd_max_v = {worst['diode'][0]:.4f}")
    print(f"gate_node_rail_excess_v = {worst['rail'][0]:.4f}")
    if np.isfinite(worst["pin"][0]):
        print(f"pin_rail_excess_v = {worst['pin'][0]:.4f}")
    for key, label in (("vgs", "gate-source voltage"), ("vgd", "gate-drain voltage"), ("vgb", "gate-bulk voltage"), ("well", "well forward bias"), ("junction", "junction forward bias"), ("rail", "gate node beyond a rail"), ("pin", "bench pin beyond a rail")):
        print(f"worst {label}: {worst[key][1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
