"""Reads and writes the SPICE of a cell.

The text is read into a KLayout netlist in which the kit's transistors are MOS4 devices with W and
L in micrometres, and it is written back, or compared device by device, as a schematic in the form
of the kit's standard cells.
"""

import re
import tempfile
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("D", "G", "S", "B")

# SPICE scale suffixes accepted on sizes
SUFFIX_EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6}

# W and L outside this range mean a misread unit
PLAUSIBLE_UM = (Decimal("0.01"), Decimal("10000"))

# parameter on the line: KLayout parameter, power of length
SIZES = {
    "w": ("W", 1),
    "l": ("L", 1),
    "as": ("AS", 2),
    "ad": ("AD", 2),
    "ps": ("PS", 1),
    "pd": ("PD", 1),
}
COUNTS = {"ng": "NG", "m": "M"}

CONTROL_STATEMENTS = (".subckt", ".ends", ".end")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")


class NetlistError(ValueError):
    def __init__(self, message, line=None, text=None):
        super().__init__(message if line is None else f"line {line}: {message}: {text}")
        self.line = line
        self.text = text


@dataclass(frozen=True)
class MosDevice:
    name: str
    model: str
    nets: dict
    w_um: float
    l_um: float
    ng: int
    m: int


@dataclass(frozen=True)
class Statement:
    first_line: int
    last_line: int
    text: str


def statements(text):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and found:
            last = found[-1]
            found[-1] = Statement(last.first_line, number, f"{last.text} {stripped[1:].strip()}")
        else:
            found.append(Statement(number, number, stripped))
    return found


def unquoted(raw):
    return raw[1:-1] if len(raw) > 1 and raw[0] == raw[-1] == "'" else raw


def parse_size(raw, power, plain_unit):
    """Value of a size in micrometres, or square micrometres for power 2."""
    match = NUMBER.fullmatch(unquoted(raw))
    if match is None:
        raise ValueError(f"unparsable value {raw}")
    number = Decimal(match.group(1))
    suffix = match.group(2).lower()
    if not suffix:
        return number if plain_unit == "um" else number.scaleb(6 * power)
    if suffix not in SUFFIX_EXPONENTS:
        accepted = ", ".join(SUFFIX_EXPONENTS)
        raise ValueError(
            f"unit suffix {suffix} of {raw} not understood; sizes take {accepted} or none"
        )
    return number.scaleb(SUFFIX_EXPONENTS[suffix] + 6 * power)


def parse_count(raw):
    try:
        number = Decimal(unquoted(raw))
    except InvalidOperation:
        raise ValueError(f"unparsable count {raw}") from None
    if not number.is_finite() or number != number.to_integral_value() or number < 1:
        raise ValueError(f"count {raw} is not a positive whole number")
    return int(number)


def mos_parameters(assignments, plain_unit):
    parameters = {}
    for key, raw in assignments:
        name = key.lower()
        if name in SIZES:
            klayout_name, power = SIZES[name]
            value = parse_size(raw, power, plain_unit)
            low, high = PLAUSIBLE_UM
            if name in ("w", "l") and not low <= value <= high:
                raise ValueError(
                    f"{key}={raw} reads as {value.normalize():f} um, "
                    f"outside {low} to {high} um; check its unit"
                )
        elif name in COUNTS:
            klayout_name = COUNTS[name]
            value = parse_count(raw)
        else:
            raise ValueError(f"unknown parameter {key}")
        if klayout_name in parameters:
            raise ValueError(f"parameter {name} given twice")
        parameters[klayout_name] = float(value)
    for required in ("W", "L"):
        if required not in parameters:
            raise ValueError(f"no {required.lower()}")
    return parameters


@dataclass(frozen=True)
class KitDeviceCall:
    model: str
    nets: list
    parameters: dict


def parse_call(rest, subcircuits, plain_unit):
    """The kit transistor called by an X line (its text after the name), None for a subcircuit."""
    tokens = re.sub(r"\s*=\s*", "=", rest.strip()).split()
    positional = [token for token in tokens if "=" not in token]
    assignments = [token.split("=", 1) for token in tokens if "=" in token]
    if not positional or tokens[: len(positional)] != positional:
        raise ValueError("garbled call; expected nets, model, then name=value parameters")
    if any(not key or not value or "=" in value for key, value in assignments):
        raise ValueError("garbled parameter")
    model = positional[-1]
    nets = positional[:-1]
    if model.lower() in KIT_MOS:
        if len(nets) != len(TERMINALS):
            raise ValueError(f"{model.lower()} takes 4 terminals (d g s b), not {len(nets)}")
        return KitDeviceCall(model.lower(), nets, mos_parameters(assignments, plain_unit))
    if model.upper() in subcircuits:
        return None
    raise ValueError(f"unknown model {model}")


def check_statements(found, plain_unit):
    """Names of the subcircuits defined; raises on any statement the reader would not take."""
    subcircuits = {
        statement.text.split()[1].upper()
        for statement in found
        if statement.text.split()[0].lower() == ".subckt" and len(statement.text.split()) > 1
    }
    for statement in found:
        first, _, rest = statement.text.partition(" ")
        try:
            if first.startswith("."):
                if first.lower() not in CONTROL_STATEMENTS:
                    raise ValueError(f"control statement {first} not read here")
                if first.lower() == ".subckt" and not rest.strip():
                    raise ValueError("subcircuit without a name")
            elif first[0] in "xX":
                if len(first) == 1:
                    raise ValueError("call without a name")
                parse_call(rest, subcircuits, plain_unit)
            elif first[0].isalpha():
                raise ValueError(f"element {first} not read; devices are kit subcircuit calls (X)")
            else:
                raise ValueError("garbled line")
        except ValueError as error:
            raise NetlistError(str(error), statement.first_line, statement.text) from None
    return subcircuits


class KitDeviceReader(kdb.NetlistSpiceReaderDelegate):
    """Reads X lines that call the kit's transistors as MOS4 devices, not as subcircuits."""

    def __init__(self, subcircuits, plain_unit):
        super().__init__()
        self.subcircuits = subcircuits
        self.plain_unit = plain_unit
        self.failure = None

    def fail(self, message):
        self.failure = message
        raise NetlistError(message)

    def control_statement(self, line):
        self.fail("control statement not read here")

    def wants_subcircuit(self, circuit_name):
        return circuit_name.lower() in KIT_MOS

    def parse_element(self, s, element):
        if element.upper() != "X":
            self.fail(f"element {element} not read; devices are kit subcircuit calls (X)")
        try:
            call = parse_call(s, self.subcircuits, self.plain_unit)
        except ValueError as error:
            self.fail(str(error))
        if call is None:
            return super().parse_element(s, element)
        data = kdb.ParseElementData()
        data.model_name = call.model
        data.net_names = call.nets
        data.parameters = call.parameters
        return data

    def element(self, circuit, element, name, model, value, nets, parameters):
        netlist = circuit.netlist()
        model = model.lower()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = kit_mos_class(model)
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(TERMINALS, nets):
            device.connect_terminal(device_class.terminal_id(terminal), net)
        for parameter, number in parameters.items():
            device.set_parameter(device_class.parameter_id(parameter), number)
        return True


def kit_mos_class(model):
    device_class = kdb.DeviceClassMOS4Transistor()
    device_class.name = model
    device_class.add_parameter(kdb.DeviceParameterDefinition("NG", "number of gate fingers", 1.0))
    device_class.add_parameter(kdb.DeviceParameterDefinition("M", "multiplier", 1.0))
    return device_class


def read_spice(text, plain_unit="m"):
    """Netlist of SPICE text in which the kit's transistors are MOS4 devices.

    A size with a scale suffix is in metres as in SPICE; plain_unit says what a plain
    number is: "m" (SPICE's and the kit's own reading) or "um" (ihp-hdl21's).
    """
    if plain_unit not in ("m", "um"):
        raise ValueError(f"plain_unit is m or um, not {plain_unit}")
    found = statements(text)
    delegate = KitDeviceReader(check_statements(found, plain_unit), plain_unit)
    netlist = kdb.Netlist()
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "netlist.cir"
        source.write_text(text)
        try:
            netlist.read(str(source), kdb.NetlistSpiceReader(delegate))
        except RuntimeError as error:
            raise located_error(str(error), delegate.failure, found) from None
    return netlist


def located_error(message, failure, found):
    first = message.splitlines()[0] if message else ""
    match = re.search(r", line (\d+)", message)
    reason = failure or re.sub(r" in \S+, line \d+.*$", "", first)
    if match is None:
        return NetlistError(reason)
    line = int(match.group(1))
    for statement in found:
        if statement.first_line <= line <= statement.last_line:
            return NetlistError(reason, statement.first_line, statement.text)
    return NetlistError(reason, line, "")


def top_circuit(netlist, top):
    circuit = netlist.circuit_by_name(top)
    if circuit is None:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    return circuit


def devices(netlist, top):
    records = []
    for device in top_circuit(netlist, top).each_device():
        device_class = device.device_class()
        if device_class.name not in KIT_MOS:
            message = f"device {device.name} is a {device_class.name}, not a kit transistor"
            raise NetlistError(message)
        nets = {}
        for terminal in TERMINALS:
            net = device.net_for_terminal(device_class.terminal_id(terminal))
            if net is None:
                raise NetlistError(f"terminal {terminal} of device {device.name} is not connected")
            nets[terminal] = net.name
        records.append(
            MosDevice(
                name=device.name,
                model=device_class.name,
                nets=nets,
                w_um=device.parameter("W"),
                l_um=device.parameter("L"),
                ng=round(device.parameter("NG")),
                m=round(device.parameter("M")),
            )
        )
    return records


def spice_length(um):
    """A length in micrometres as the kit writes it: 130n below a micrometre, 1.12u above."""
    nanometres = Decimal(repr(um)).scaleb(3).quantize(Decimal("0.001"))
    if nanometres < 1000:
        return f"{nanometres.normalize():f}n"
    return f"{nanometres.scaleb(-3).normalize():f}u"


def write_schematic(netlist, top, source_name):
    circuit = top_circuit(netlist, top)
    if list(circuit.each_subcircuit()):
        raise NetlistError(f"{top} has subcircuits; the schematic is written for flat cells")
    pins = " ".join(pin.name() for pin in circuit.each_pin())
    lines = [
        f"* generated by isotail synth from {source_name}; edits are overwritten",
        f".subckt {top} {pins}",
    ]
    for device in devices(netlist, top):
        nets = " ".join(device.nets[terminal] for terminal in TERMINALS)
        lines.append(
            f"X{device.name} {nets} {device.model} w={spice_length(device.w_um)} "
            f"l={spice_length(device.l_um)} ng={device.ng} m={device.m}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def nanometres(um, what):
    """A size in micrometres as a whole number of nanometres; a finer size is refused.

    It is first rounded to a thousandth of a nanometre, as spice_length writes it, so that a
    float sum such as 0.1 + 0.2 um is 300 nm.
    """
    value = Decimal(repr(um)).scaleb(3).quantize(Decimal("0.001"))
    if value != value.to_integral_value():
        raise NetlistError(f"{what} is {value.normalize():f} nm, not a whole number of nanometres")
    return int(value)


def compared_fields(device, side):
    fields = {
        "model": device.model,
        "W": f"{nanometres(device.w_um, f'W of {device.name} in the {side}')} nm",
        "L": f"{nanometres(device.l_um, f'L of {device.name} in the {side}')} nm",
        "ng": device.ng,
        "m": device.m,
    }
    fields.update(device.nets)
    return fields


def device_table(netlist, top, side):
    circuit = top_circuit(netlist, top)
    if list(circuit.each_subcircuit()):
        raise NetlistError(f"{top} in the {side} has subcircuits; cells are compared flat")
    table = {}
    for device in devices(netlist, top):
        if device.name in table:
            raise NetlistError(f"device {device.name} appears twice in the {side}")
        table[device.name] = compared_fields(device, side)
    return table


def compare_with_schematic(netlist, top, schematic_text, schematic_top=None):
    """Differences of a cell's netlist from its schematic in the kit's form; empty when equal.

    Devices are matched by name; sizes are compared as whole nanometres.
    """
    schematic = read_spice(schematic_text)
    schematic_top = schematic_top or top
    differences = []
    ports = [pin.name() for pin in top_circuit(netlist, top).each_pin()]
    expected = [pin.name() for pin in top_circuit(schematic, schematic_top).each_pin()]
    if ports != expected:
        differences.append(
            f"ports: {' '.join(ports)} in the netlist, {' '.join(expected)} in the schematic"
        )
    found = device_table(netlist, top, "netlist")
    wanted = device_table(schematic, schematic_top, "schematic")
    for name, fields in wanted.items():
        if name not in found:
            differences.append(f"{name}: missing from the netlist")
            continue
        for field, value in fields.items():
            if found[name][field] != value:
                differences.append(
                    f"{name}: {field} {found[name][field]} in the netlist, {value} in the schematic"
                )
    for name in found:
        if name not in wanted:
            differences.append(f"{name}: extra in the netlist, not in the schematic")
    return differences
