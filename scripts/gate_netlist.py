"""The logic's Yosys gate netlist (JSON) as an XSPICE subcircuit of digital models, for the transistor runs.

    python3 scripts/gate_netlist.py build/logic_exchange.json logic_exchange_gates >build/logic_exchange.spice
"""

import argparse
import json
import re
import sys

DELAY = "0.1n"

GATES = {
    "$_AND_": "d_and",
    "$_NAND_": "d_nand",
    "$_OR_": "d_or",
    "$_NOR_": "d_nor",
    "$_XOR_": "d_xor",
    "$_XNOR_": "d_xnor",
    "$_NOT_": "d_inverter",
    "$_BUF_": "d_buffer",
}

MODELS = {
    "d_and": "and2",
    "d_nand": "nand2",
    "d_or": "or2",
    "d_nor": "nor2",
    "d_xor": "xor2",
    "d_xnor": "xnor2",
    "d_inverter": "inverter",
    "d_buffer": "buffer",
    "d_dff": "flop",
    "d_pulldown": "tie_low",
    "d_pullup": "tie_high",
}


class Subcircuit:
    def __init__(self, module):
        self.module = module
        self.nodes = {}
        self.inverted = {}
        self.lines = []
        self.used = set()
        self.constants = set()

    def node(self, bit):
        if bit in ("0", "1"):
            self.constants.add(bit)
            return "low" if bit == "0" else "high"
        if not isinstance(bit, int):
            sys.exit(f"gate_netlist: undefined bit {bit!r} in the netlist")
        return self.nodes.setdefault(bit, f"n{bit}")

    def add(self, model, *nodes):
        self.used.add(model)
        self.lines.append(f"a{len(self.lines)} {' '.join(nodes)} {MODELS[model]}")

    def active_high(self, bit, polarity):
        """The node of a pin that is active high or rises, through one shared inverter where it is not."""
        node = self.node(bit)
        if polarity == "P":
            return node
        if node not in self.inverted:
            self.inverted[node] = f"{node}_inverted"
            self.add("d_inverter", node, self.inverted[node])
        return self.inverted[node]

    def cell(self, name, cell):
        kind, pins = cell["type"], cell["connections"]
        if kind in GATES:
            inputs = [self.node(pins[pin][0]) for pin in ("A", "B") if pin in pins]
            grouped = f"[{' '.join(inputs)}]" if len(inputs) > 1 else inputs[0]
            self.add(GATES[kind], grouped, self.node(pins["Y"][0]))
        elif found := re.fullmatch(r"\$_DFF_([NP])(?:([NP])([01]))?_", kind):
            clock, polarity, value = found.groups()
            asynchronous = {"0": "NULL", "1": "NULL"}
            if polarity:
                asynchronous[value] = self.active_high(pins["R"][0], polarity)
            self.add("d_dff", self.node(pins["D"][0]), self.active_high(pins["C"][0], clock),
                     asynchronous["1"], asynchronous["0"], self.node(pins["Q"][0]), "NULL")
        else:
            sys.exit(f"gate_netlist: cell {name} has the type {kind}, which has no XSPICE model here")

    def ports(self):
        """Pin names of every port bit, inputs named first; an output bit that is no net of its own gets a buffer."""
        pins, buffers = {}, []
        for port, entry in self.module["ports"].items():
            for index, bit in enumerate(entry["bits"]):
                pins[port if len(entry["bits"]) == 1 else f"{port}{index}"] = (entry["direction"], bit)
        for pin, (direction, bit) in pins.items():
            if direction == "input":
                self.nodes[bit] = pin
        for pin, (direction, bit) in pins.items():
            if direction == "output" and isinstance(bit, int) and bit not in self.nodes:
                self.nodes[bit] = pin
            elif direction == "output":
                buffers.append((bit, pin))
        return list(pins), buffers

    def write(self, name):
        pins, buffers = self.ports()
        for cell_name, cell in self.module["cells"].items():
            self.cell(cell_name, cell)
        for bit, pin in buffers:
            self.add("d_buffer", self.node(bit), pin)
        if "0" in self.constants:
            self.add("d_pulldown", "low")
        if "1" in self.constants:
            self.add("d_pullup", "high")

        out = [f".subckt {name} {' '.join(pins)}"] + self.lines
        for model in sorted(self.used):
            if model == "d_dff":
                # the flop adds its rise or fall delay to the clock, set or reset delay
                delays = ["clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"]
            elif model in ("d_pulldown", "d_pullup"):
                delays = []
            else:
                delays = ["rise_delay", "fall_delay"]
            settings = " ".join(f"{delay}={DELAY}" for delay in delays)
            out.append(f".model {MODELS[model]} {model}" + (f"({settings})" if settings else ""))
        out.append(f".ends {name}")
        return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", help="Yosys JSON of one flattened module")
    parser.add_argument("name", help="name of the subcircuit")
    arguments = parser.parse_args()

    with open(arguments.netlist) as file:
        modules = json.load(file)["modules"]
    if len(modules) != 1:
        sys.exit(f"gate_netlist: {arguments.netlist} holds {len(modules)} modules, not one flattened module")
    module = next(iter(modules.values()))
    sys.stdout.write(f"* {arguments.name}, written by scripts/gate_netlist.py from {arguments.netlist}\n")
    sys.stdout.write(Subcircuit(module).write(arguments.name))


if __name__ == "__main__":
    main()
