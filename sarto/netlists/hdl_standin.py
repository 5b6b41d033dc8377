from decimal import Decimal
from types import SimpleNamespace


class ElaborationError(RuntimeError):
    pass


# SIGNALS AND PORTS

class Signal:
    def __init__(self, name=None, width=1, direction=None):
        if width != 1:
            raise ElaborationError(f"signal {name or '(unnamed)'} has width {width}, only width 1 is supported")
        self.name = name
        self.width = width
        self.direction = direction
        self.owner = None

    def __repr__(self):
        return f"Signal(name={self.name!r}, direction={self.direction!r})"


def Input(name=None):
    return Signal(name, direction="input")


def Output(name=None):
    return Signal(name, direction="output")


def Inout(name=None):
    return Signal(name, direction="inout")


def Port(name=None):
    return Signal(name, direction="none")


# MODULES AND INSTANCES

class Module:
    def __init__(self, name=None):
        object.__setattr__(self, "name", name)
        object.__setattr__(self, "ports", {})
        object.__setattr__(self, "signals", {})
        object.__setattr__(self, "instances", {})

    def __setattr__(self, key, value):
        if key in self.ports or key in self.signals or key in self.instances:
            raise ElaborationError(f"module {self.name} already has an attribute {key}")

        if isinstance(value, Signal):
            if value.owner is not None:
                raise ElaborationError(f"signal {value.name} of module {value.owner.name} assigned again as {key}")
            value.name = key
            value.owner = self
            table = self.signals if value.direction is None else self.ports
        elif isinstance(value, Instance):
            if value.name is not None:
                raise ElaborationError(f"instance {value.name} assigned again as {key}")
            value.name = key
            table = self.instances
        else:
            raise ElaborationError(f"module {self.name} cannot hold {key} = {value!r}")
        table[key] = value

    def __getattr__(self, key):
        for table in (self.ports, self.signals, self.instances):
            if key in table:
                return table[key]
        raise AttributeError(f"module {self.name} has no attribute {key}")


class ExternalModule:
    def __init__(self, name, port_list, paramtype):
        self.name = name
        self.port_list = port_list
        self.paramtype = paramtype

    def __call__(self, params):
        if not isinstance(params, self.paramtype):
            raise ElaborationError(f"{self.name} takes {self.paramtype.__name__}, not {type(params).__name__}")
        return ExternalModuleCall(self, params)


class ExternalModuleCall:
    def __init__(self, module, params):
        self.module = module
        self.params = params

    def __call__(self, **conns):
        return Instance(self, conns)


class Instance:
    def __init__(self, of, conns):
        self.name = None
        self.of = of
        self.conns = conns


def elaborate(module):
    for name, instance in module.instances.items():
        expected = set(instance.of.module.port_list)
        given = set(instance.conns)
        if given != expected:
            raise ElaborationError(
                f"instance {name} in module {module.name} connects {' '.join(sorted(given))}, "
                f"its device has {' '.join(sorted(expected))}")
        for pin, signal in instance.conns.items():
            if not isinstance(signal, Signal) or signal.owner is not module:
                raise ElaborationError(f"instance {name} pin {pin} in module {module.name} is tied to {signal!r}, "
                                       "which is no signal of the module")
    return module


# SKY130 DEVICES

class MosParams:
    def __init__(self, w=Decimal("0.65"), l=Decimal("0.15"), nf=1, mult=1, m=1):
        self.w = Decimal(str(w))
        self.l = Decimal(str(l))
        self.nf = Decimal(str(nf))
        self.mult = Decimal(str(mult))
        self.m = Decimal(str(m))


MOS_PORTS = ("d", "g", "s", "b")

sky130 = SimpleNamespace(
    MosParams=MosParams,
    Sky130MosParams=MosParams,
    primitives=SimpleNamespace(
        NMOS_1p8V_STD=ExternalModule("sky130_fd_pr__nfet_01v8", MOS_PORTS, MosParams),
        PMOS_1p8V_HIGH=ExternalModule("sky130_fd_pr__pfet_01v8_hvt", MOS_PORTS, MosParams),
    ),
)
