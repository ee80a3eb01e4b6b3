"""Stand-ins for the part of Hdl21 and ihp-hdl21 that cell sources use, for a machine without them.

A cell file is run with these classes in place of the modules hdl21, ihp_hdl21 and
ihp_hdl21.primitives, and the module it defines is written as SPICE in the form Hdl21 writes:
ports in declaration order, sizes as plain micrometres. Whatever lies outside this subset raises
NotOffered, so a cell never elaborates here into a netlist other than Hdl21's.
"""

import importlib.abc
import importlib.util
import sys
import types
from contextlib import contextmanager
from decimal import Decimal
from inspect import isclass
from pathlib import Path

ROOTS = ("hdl21", "ihp_hdl21")

# Hdl21 writes integral values through a signed 64-bit integer
INT64_LIMIT = 2**63

# names Hdl21 keeps for itself on a Module
RESERVED = (
    "ports",
    "signals",
    "instances",
    "instarrays",
    "instbundles",
    "bundles",
    "literals",
    "props",
    "namespace",
    "add",
    "get",
)


class FallbackError(Exception):
    pass


class NotOffered(FallbackError):
    def __init__(self, what, hint=""):
        message = f"{what} is not offered by the fallback netlist classes"
        super().__init__(f"{message}; {hint}" if hint else message)


class CellError(FallbackError):
    pass


class Strict:
    """Base of the stand-ins: an attribute they do not offer raises NotOffered, not AttributeError."""

    offered_as = "object"

    def __getattr__(self, key):
        if key.startswith("__"):
            raise AttributeError(key)
        raise NotOffered(f"{self.offered_as}.{key}")

    def __setattr__(self, key, value):
        if not key.startswith("_"):
            raise NotOffered(f"setting {self.offered_as}.{key}")
        object.__setattr__(self, key, value)


def refuse_options(call, options):
    if options:
        keys = ", ".join(f"{key}=" for key in options)
        raise NotOffered(f"{call}({keys})", "declare single-bit nets without options")


class Signal(Strict):
    offered_as = "hdl21.Signal"

    def __init__(self, **options):
        refuse_options("hdl21.Signal", options)
        self._direction = None
        self._name = None
        self._module = None

    def __getitem__(self, key):
        raise NotOffered("slicing a signal")

    def __repr__(self):
        return f"Signal({self._name or '_anon_'})"


def port(direction):
    def declare(**options):
        refuse_options(f"hdl21.{direction}", options)
        signal = Signal()
        signal._direction = direction.lower()
        return signal

    declare.__name__ = direction
    return declare


Input = port("Input")
Output = port("Output")
Inout = port("Inout")


def plural(declare):
    def declare_many(count, **options):
        if isinstance(count, bool) or not isinstance(count, int):
            raise CellError(f"hdl21.{declare.__name__}s takes a count, not {count!r}")
        refuse_options(f"hdl21.{declare.__name__}s", options)
        return [declare() for _ in range(count)]

    declare_many.__name__ = f"{declare.__name__}s"
    return declare_many


Signals = plural(Signal)
Inputs = plural(Input)
Outputs = plural(Output)
Inouts = plural(Inout)


def scalar(value, what):
    """Value of a parameter as Hdl21 keeps it: a Decimal made from the number's str."""
    if isinstance(value, bool) or not isinstance(value, (int, float, Decimal)):
        raise NotOffered(f"{what}={value!r}", "give sizes and counts as int, float or Decimal")
    number = value if isinstance(value, Decimal) else Decimal(str(value))
    if not number.is_finite():
        raise CellError(f"{what}={value!r} is not a finite number")
    return number


def spice_number(number):
    if number == number.to_integral_value():
        if abs(number) >= INT64_LIMIT:
            raise CellError(f"value {number} is out of range")
        return str(int(number))
    return str(number)


class MosParams(Strict):
    # Hdl21's defaults, in the order Hdl21 writes them
    defaults = {}

    def __init__(self, *values, **keywords):
        names = list(self.defaults)
        listed = ", ".join(names)
        if len(values) > len(names):
            raise CellError(f"{self.offered_as} takes at most {len(names)} values: {listed}")
        given = dict(zip(names, values))
        for key, value in keywords.items():
            if key not in self.defaults:
                # Hdl21 7.0.0 drops an unknown name silently, leaving the default in its place
                raise CellError(f"{self.offered_as} has no parameter {key}; it takes {listed}")
            if key in given:
                raise CellError(f"{self.offered_as} got {key} twice")
            given[key] = value
        self._values = {
            name: scalar(given.get(name, default), f"{self.offered_as}.{name}")
            for name, default in self.defaults.items()
        }

    @property
    def offered_as(self):
        return type(self).__name__

    def __repr__(self):
        values = [f"{name}={spice_number(number)}" for name, number in self._values.items()]
        return f"{self.offered_as}({', '.join(values)})"


class IhpMosParams(MosParams):
    defaults = {"w": 0.35, "l": 0.13, "ng": 1, "m": 1}


class IhpMosHvParams(MosParams):
    defaults = {"w": 0.35, "l": 0.45, "ng": 1, "m": 1}


class Device(Strict):
    terminals = ("d", "g", "s", "b")

    def __init__(self, model, params):
        self._model = model
        self._params = params

    @property
    def offered_as(self):
        return self._model

    def __call__(self, params=None, **keywords):
        if params is None:
            params = self._params(**keywords)
        elif keywords:
            raise CellError(f"{self._model} takes a {self._params.__name__} or keywords, not both")
        elif type(params) is not self._params:
            raise CellError(
                f"{self._model} takes {self._params.__name__}, not {type(params).__name__}"
            )
        return DeviceCall(self, params)

    def __repr__(self):
        return f"Device({self._model})"


class DeviceCall(Strict):
    def __init__(self, device, params):
        self._device = device
        self._params = params

    @property
    def offered_as(self):
        return f"{self._device._model} call"

    def __call__(self, *nets, **connections):
        model = self._device._model
        terminals = ", ".join(Device.terminals)
        if nets:
            raise CellError(f"{model} is connected by keyword ({terminals}), not by position")
        for terminal, net in connections.items():
            if terminal not in Device.terminals:
                raise CellError(f"{model} has no terminal {terminal}; it has {terminals}")
            if not isinstance(net, Signal):
                raise NotOffered(
                    f"connecting {model} terminal {terminal} to {net!r}", "connect declared signals"
                )
        return Instance(self, connections)


class Instance(Strict):
    def __init__(self, call, connections):
        self._call = call
        self._connections = connections
        self._name = None
        self._module = None

    @property
    def offered_as(self):
        model = self._call._device._model
        return f"instance {self._name} of {model}" if self._name else f"instance of {model}"

    def __getattr__(self, key):
        if key in Device.terminals:
            reference = f"{self._name or 'instance'}.{key}"
            raise NotOffered(f"the terminal reference {reference}", "connect nets")
        return super().__getattr__(key)

    def __setattr__(self, key, value):
        if key in Device.terminals:
            raise NotOffered(
                f"connecting {self._name or 'an instance'}.{key} after the instance is made",
                "connect it where it is made",
            )
        super().__setattr__(key, value)

    def __call__(self, *nets, **connections):
        raise NotOffered("connecting an instance after it is made", "connect it where it is made")

    def __repr__(self):
        return f"Instance({self._name or '_anon_'} of {self._call._device._model})"


class Module:
    def __init__(self, name=None):
        if not isinstance(name, str):
            raise NotOffered(f"hdl21.Module(name={name!r})", "give the module a name")
        object.__setattr__(self, "_name", name)
        object.__setattr__(self, "_items", {})

    def __setattr__(self, key, value):
        if not isinstance(value, (Signal, Instance)):
            raise NotOffered(
                f"setting {self._name}.{key} to {value!r}", "a module holds signals and instances"
            )
        if key.startswith("_"):
            # Hdl21 keeps such a name out of the netlist without a word
            raise NotOffered(f"the underscore name {self._name}.{key}")
        if key in RESERVED:
            raise CellError(f"{key} is a name Hdl21 keeps for itself on a Module")
        if key in self._items:
            raise CellError(f"{self._name}.{key} is set twice")
        if value._module is not None:
            raise CellError(
                f"{self._name}.{key} is {value._name} again; declare each net and instance once"
            )
        value._name = key
        value._module = self
        self._items[key] = value

    def __getattr__(self, key):
        if key.startswith("_"):
            raise AttributeError(key)
        items = object.__getattribute__(self, "_items")
        if key in items:
            return items[key]
        raise NotOffered(f"hdl21.Module.{key}")

    def __delattr__(self, key):
        raise NotOffered(f"deleting {self._name}.{key}")

    def __call__(self, *arguments, **keywords):
        raise NotOffered(
            f"an instance of module {self._name}", "cells are flat, of kit transistors only"
        )

    def __repr__(self):
        return f"Module({self._name})"


def module(cls):
    if not isclass(cls):
        raise CellError(f"hdl21.module decorates a class, not {cls!r}")
    if cls.__bases__ != (object,):
        raise CellError(f"hdl21.module class {cls.__name__} inherits from {cls.__bases__}")
    made = Module(name=cls.__name__)
    for key, value in cls.__dict__.items():
        if isinstance(value, (Signal, Instance)):
            setattr(made, key, value)
        elif isinstance(value, (list, tuple)) and any(
            isinstance(item, (Signal, Instance)) for item in value
        ):
            raise NotOffered(f"the list {cls.__name__}.{key}", "unpack it into one name each")
    return made


def spice(top):
    """SPICE text of a module in the form that Hdl21 with ihp-hdl21 writes."""
    items = top._items
    ports = [name for name, item in items.items() if isinstance(item, Signal) and item._direction]
    lines = [
        "* Generated by isotail's fallback netlist classes in the form of Hdl21",
        "",
        f".SUBCKT {top._name}",
        f"+ {' '.join(ports)} " if ports else "* No ports",
        "* No parameters",
        "",
    ]
    for name, item in items.items():
        if not isinstance(item, Instance):
            continue
        model = item._call._device._model
        nets = []
        for terminal in Device.terminals:
            net = item._connections.get(terminal)
            if net is None:
                raise CellError(f"instance {name} of {model} has no connection to {terminal}")
            if net._module is not top:
                raise CellError(
                    f"instance {name} of {model} connects {terminal} to a signal that is not "
                    f"declared in module {top._name}"
                )
            nets.append(net._name)
        values = item._call._params._values
        parameters = " ".join(f"{key}='{spice_number(number)}'" for key, number in values.items())
        lines += [f"x{name}", f"+ {' '.join(nets)} ", f"+ {model}", f"+ {parameters} ", ""]
    lines += [".ENDS", "", ""]
    return "\n".join(lines)


def offered_module(name, attributes):
    stand_in = types.ModuleType(name)
    stand_in.__path__ = []
    stand_in.__dict__.update(attributes)
    offered = ", ".join(key for key in attributes if not key.startswith("_"))

    def missing(key):
        if key.startswith("__"):
            raise AttributeError(key)
        raise NotOffered(f"{name}.{key}", f"{name} offers {offered}")

    stand_in.__getattr__ = missing
    return stand_in


MOS_DEVICES = {
    "LV_NMOS": Device("sg13_lv_nmos", IhpMosParams),
    "LV_PMOS": Device("sg13_lv_pmos", IhpMosParams),
    "HV_NMOS": Device("sg13_hv_nmos", IhpMosHvParams),
    "HV_PMOS": Device("sg13_hv_pmos", IhpMosHvParams),
}

HDL21 = offered_module(
    "hdl21",
    {
        "module": module,
        "Module": Module,
        "Signal": Signal,
        "Input": Input,
        "Output": Output,
        "Inout": Inout,
        "Signals": Signals,
        "Inputs": Inputs,
        "Outputs": Outputs,
        "Inouts": Inouts,
    },
)
PRIMITIVES = offered_module(
    "ihp_hdl21.primitives",
    {**MOS_DEVICES, "IhpMosParams": IhpMosParams, "IhpMosHvParams": IhpMosHvParams},
)
IHP_HDL21 = offered_module("ihp_hdl21", {"primitives": PRIMITIVES})

STAND_INS = {"hdl21": HDL21, "ihp_hdl21": IHP_HDL21, "ihp_hdl21.primitives": PRIMITIVES}


class RefuseOtherModules(importlib.abc.MetaPathFinder):
    def find_spec(self, fullname, path, target=None):
        if fullname.partition(".")[0] in ROOTS:
            raise NotOffered(f"the module {fullname}")
        return None


def is_stood_in(name):
    return name.partition(".")[0] in ROOTS


@contextmanager
def standing_in(private_name, source):
    saved = {name: loaded for name, loaded in sys.modules.items() if is_stood_in(name)}
    saved_private = sys.modules.get(private_name)
    refuser = RefuseOtherModules()
    for name in saved:
        del sys.modules[name]
    sys.modules.update(STAND_INS)
    sys.modules[private_name] = source
    sys.meta_path.insert(0, refuser)
    try:
        yield
    finally:
        sys.meta_path.remove(refuser)
        for name in [name for name in sys.modules if is_stood_in(name)]:
            del sys.modules[name]
        sys.modules.update(saved)
        if saved_private is None:
            sys.modules.pop(private_name, None)
        else:
            sys.modules[private_name] = saved_private


def load_cell(cell_path):
    """The module a cell file defines under the name of the file, run with the stand-ins."""
    cell_path = Path(cell_path)
    if not cell_path.is_file():
        raise CellError(f"no cell file {cell_path}")
    name = cell_path.stem
    private_name = f"isotail_fallback_cell_{name}"
    spec = importlib.util.spec_from_file_location(private_name, cell_path)
    source = importlib.util.module_from_spec(spec)
    with standing_in(private_name, source):
        spec.loader.exec_module(source)
    top = source.__dict__.get(name)
    if not isinstance(top, Module):
        raise CellError(f"{cell_path} defines no Hdl21 module named {name}")
    return top
