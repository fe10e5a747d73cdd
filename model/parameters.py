import json
import math
from dataclasses import asdict, dataclass, fields


class ParameterError(ValueError):
    pass


# physical range of each field, both ends included
RANGES = {
    "reference_hz": (1e6, 1e9),
    "divide": (1, 4096),
    "pump_up_a": (1e-7, 1e-2),
    "pump_dn_a": (1e-7, 1e-2),
    "r2_ohm": (1.0, 1e7),
    "c1_f": (1e-15, 1e-9),
    "c2_f": (0.0, 1e-9),
    "vmid_v": (0.0, 2.0),
    "vco_gain_hz_per_v": (1e5, 1e10),
    "reset_pulse_s": (0.0, 5e-9),
    "slip_threshold_s": (1e-12, 5e-9),
    "vctrl_window_v": (0.0, 2.0),
    "bias_settle_s": (0.0, 1e-3),
    "vco_start_s": (0.0, 1e-3),
}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    low, high = RANGES[name]
    if not low <= value <= high:
        raise ParameterError(f"{name}: {value:g} lies outside {low:g} to {high:g}")
    return value


@dataclass(frozen=True)
class LoopParameters:
    reference_hz: float
    divide: int
    pump_up_a: float
    pump_dn_a: float
    r2_ohm: float
    c1_f: float
    c2_f: float
    vmid_v: float
    vco_gain_hz_per_v: float
    reset_pulse_s: float
    slip_threshold_s: float
    vctrl_window_v: tuple
    bias_settle_s: float
    vco_start_s: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "vctrl_window_v":
                if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
                    raise ParameterError(f"vctrl_window_v: {value!r} is not a pair of voltages (low, high)")
                low, high = (_number("vctrl_window_v", level) for level in value)
                if low >= high:
                    raise ParameterError(f"vctrl_window_v: low {low:g} V is not below high {high:g} V")
                object.__setattr__(self, item.name, (low, high))
            elif item.name == "divide":
                number = _number("divide", value)
                if number != round(number):
                    raise ParameterError(f"divide: {value!r} is not a whole number")
                object.__setattr__(self, item.name, int(round(number)))
            else:
                object.__setattr__(self, item.name, _number(item.name, value))

    @property
    def pump_a(self):
        return (self.pump_up_a + self.pump_dn_a) / 2

    @property
    def output_hz(self):
        return self.reference_hz * self.divide

    @classmethod
    def from_mapping(cls, mapping):
        if not isinstance(mapping, dict):
            raise ParameterError(f"loop parameters must be a mapping, not {type(mapping).__name__}")
        names = [item.name for item in fields(cls)]
        for name in names:
            if name not in mapping:
                raise ParameterError(f"{name}: missing")
        unknown = sorted(set(mapping) - set(names))
        if unknown:
            raise ParameterError(f"{unknown[0]}: not a loop parameter")
        return cls(**{name: mapping[name] for name in names})

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as file:
                mapping = json.load(file)
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror}") from error
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
        return cls.from_mapping(mapping)

    def to_mapping(self):
        mapping = asdict(self)
        mapping["vctrl_window_v"] = list(self.vctrl_window_v)
        return mapping

    def to_json(self, path):
        with open(path, "w") as file:
            json.dump(self.to_mapping(), file, indent=2)
            file.write("\n")


# The oscillator's varactor wells sit on vctrl beside the filter's C2, so c2_f holds both. This is the plan's
# figure for the wells at the lock point.
OSCILLATOR_LOAD_F = 1.2e-12

# design values of the loop, with the gain at the centre of its window
NOMINAL = {
    "reference_hz": 100e6,
    "divide": 32,
    "pump_up_a": 200e-6,
    "pump_dn_a": 200e-6,
    "r2_ohm": 20e3,
    "c1_f": 32e-12,
    "c2_f": 0.25e-12 + OSCILLATOR_LOAD_F,
    "vmid_v": 0.9,
    "vco_gain_hz_per_v": 70e6,
    "reset_pulse_s": 0.21e-9,
    "slip_threshold_s": 0.5e-9,
    "vctrl_window_v": (0.35, 1.45),
    "bias_settle_s": 0.5e-6,
    "vco_start_s": 0.3e-6,
}


def nominal(**changes):
    return LoopParameters.from_mapping({**NOMINAL, **changes})
