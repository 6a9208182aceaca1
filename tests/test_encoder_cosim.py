import json
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")
STDCELL_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                             "sg13g2_stdcell.spice")
OUTPUT_PINS = {"Y", "X", "Q", "Q_N"}


def pin_capacitances():
    capacitances = {}
    cell = pin = None
    with open(LIBERTY) as handle:
        for line in handle:
            if match := re.match(r"\s{2}cell \((\w+)\)", line):
                cell = match.group(1)
            elif match := re.match(r"\s{4}pin \((\w+)\)", line):
                pin = match.group(1)
            elif match := re.match(r"\s{6}capacitance : ([0-9.e-]+);", line):
                capacitances[(cell, pin)] = float(match.group(1))
    return capacitances


def port_orders():
    with open(STDCELL_SPICE) as handle:
        return {match.group(1): match.group(2).split()
                for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", handle.read(), re.MULTILINE | re.IGNORECASE)}


def gate_netlist_loads(capacitances):
    with open(os.path.join(ROOT, "build", "encoder", "encoder.json")) as handle:
        module = json.load(handle)["modules"]["encoder"]
    inputs = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            for index, bit in enumerate(port["bits"]):
                inputs[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    loads = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if pin not in OUTPUT_PINS and bits[0] in inputs:
                loads[inputs[bits[0]]] = loads.get(inputs[bits[0]], 0.0) + capacitances[(cell["type"], pin)]
    return loads


def view_loads(capacitances, orders):
    with open(os.path.join(ROOT, "spice", "encoder_load.spice")) as handle:
        text = handle.read()
    body = text[text.index(".subckt encoder_load"):text.index(".ends encoder_load")]
    loads = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        kind = fields[-1]
        for pin, net in zip(orders[kind], fields[1:-1]):
            if pin not in OUTPUT_PINS | {"VDD", "VSS"}:
                loads[net] = loads.get(net, 0.0) + capacitances[(kind, pin)]
    return loads


def test_view_loads_every_input_as_the_gate_netlist_does():
    capacitances = pin_capacitances()
    gates = gate_netlist_loads(capacitances)
    view = view_loads(capacitances, port_orders())
    assert sorted(gates) == sorted(["clk", "rst_n"] + [f"therm_raw_{bit}" for bit in range(6)])
    for net, load in gates.items():
        assert view.get(net, 0.0) == pytest.approx(load, rel=0.03), net
