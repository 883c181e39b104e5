"""Model parameter sets."""

import json
import math
from pathlib import Path

import numpy as np

FORMAT = 1

# Field kinds: number, positive, integer, count (integer above 0), text, flag,
# numbers (non-empty list), codes (non-empty list of ints rising from 0 to at most the top code)
SCHEMA = {
    "format": "integer",
    "corner": {"name": "text", "process": "text", "vdd": "positive", "temp": "number", "vddq": "positive",
               "rscale": "positive", "cscale": "positive", "wire": "positive"},
    "command": "text",
    "channel": {"dt_ps": "positive", "start_ps": "number", "pulse_mv": "numbers", "fext_mv": "numbers",
                "low_mv": "number", "dqs_delay_ps": "number"},
    "rx": {"dt_ps": "positive", "step": "numbers", "delay_ps": "number", "offset_mv": "number",
           "dqs_offset_mv": "number", "duty_error_ps": "number"},
    "chained": {"bits": "count", "dq_pad_to_sampler_ps": "number", "dqs_pad_to_clk_ps": "number",
                "dqs_pad_to_gate_ps": "number", "code0_offset_ps": "number", "far_slice_lag_ps": "number",
                "dqs_slope_rise_mv_per_ps": "positive",
                "dqs_slope_fall_mv_per_ps": "positive"},
    "strobe": {"codes": "codes", "delay_ps": "numbers", "full_sweep": "flag"},
    "deskew": {"codes": "codes", "delay_ps": "numbers"},
    "dac": {"codes": "codes", "vref_mv": "numbers"},
    "gate": {"codes": "codes", "delay_ps": "numbers", "arm_ps": "number", "clear_ps": "number"},
    "capture": {"setup_ps": "number", "hold_ps": "number", "q_delay_ps": "number", "wstb_delay_ps": "number",
                "wstb_width_ps": "positive", "fw_delay_ps": "number"},
}

# Highest code of each table, and the list paired with its codes
TOP_CODE = {"strobe": 127, "deskew": 31, "dac": 63, "gate": 15}
PAIRED = {"strobe": "delay_ps", "deskew": "delay_ps", "dac": "vref_mv", "gate": "delay_ps"}

# The CTLE step must end within this of 1
STEP_FINAL_TOLERANCE = 0.01


class ParamError(ValueError):
    """A parameter set that is missing, garbled or outside the schema."""


class Section:
    """Read-only attribute view of one section; lists come back as numpy arrays."""

    def __init__(self, name, fields):
        self._name = name
        self._fields = {}
        for key, value in fields.items():
            if isinstance(value, list):
                value = np.array(value, dtype=int if key == "codes" else float)
                value.setflags(write=False)
            self._fields[key] = value

    def __getattr__(self, key):
        try:
            return self.__dict__["_fields"][key]
        except KeyError:
            raise AttributeError(f"{self.__dict__.get('_name')} has no field {key!r}") from None

    def __repr__(self):
        return f"Section({self._name}, {sorted(self._fields)})"


class Params:
    """A validated parameter set with attribute access (params.channel.pulse_mv)."""

    def __init__(self, data, source="<dict>"):
        self._data = data
        self.source = str(source)
        self.format = data["format"]
        self.command = data["command"]
        for name, fields in SCHEMA.items():
            if isinstance(fields, dict):
                setattr(self, name, Section(name, data[name]))

    def to_dict(self):
        return json.loads(json.dumps(self._data))

    def __repr__(self):
        return f"Params({self.corner.name}, {self.source})"


def _plain(value):
    """numpy scalars and arrays as plain Python values, so that a bench can pass them directly."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, np.bool_):
        return bool(value)
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    return value


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check_field(where, kind, value):
    if kind in ("number", "positive"):
        if not _is_number(value):
            raise ParamError(f"{where} must be a number, got {value!r}")
        if not math.isfinite(value):
            raise ParamError(f"{where} must be finite, got {value!r}")
        if kind == "positive" and value <= 0:
            raise ParamError(f"{where} must be positive, got {value!r}")
    elif kind in ("integer", "count"):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ParamError(f"{where} must be an integer, got {value!r}")
        if kind == "count" and value < 1:
            raise ParamError(f"{where} must be at least 1, got {value!r}")
    elif kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise ParamError(f"{where} must be non-empty text, got {value!r}")
    elif kind == "flag":
        if not isinstance(value, bool):
            raise ParamError(f"{where} must be true or false, got {value!r}")
    elif kind == "numbers":
        if not isinstance(value, list) or not value:
            raise ParamError(f"{where} must be a non-empty list of numbers")
        for index, item in enumerate(value):
            _check_field(f"{where}[{index}]", "number", item)
    elif kind == "codes":
        if not isinstance(value, list) or not value:
            raise ParamError(f"{where} must be a non-empty list of codes")
        for index, item in enumerate(value):
            if not isinstance(item, int) or isinstance(item, bool):
                raise ParamError(f"{where}[{index}] must be an integer code, got {item!r}")
        if value[0] != 0:
            raise ParamError(f"{where} must start at code 0, the reference of every difference")
        if any(later <= earlier for earlier, later in zip(value, value[1:])):
            raise ParamError(f"{where} must rise strictly")
    else:
        raise AssertionError(kind)


def _check_keys(where, data, expected):
    if not isinstance(data, dict):
        raise ParamError(f"{where} must be an object")
    missing = sorted(set(expected) - set(data))
    extra = sorted(set(data) - set(expected))
    if missing:
        raise ParamError(f"{where} lacks {', '.join(missing)}")
    if extra:
        raise ParamError(f"{where} has unknown fields {', '.join(extra)}")


def validate(data):
    """Raise ParamError unless data follows the schema exactly."""
    _check_keys("parameter set", data, SCHEMA)
    _check_field("format", "integer", data["format"])
    if data["format"] != FORMAT:
        raise ParamError(f"unknown format {data['format']!r}; this model reads format {FORMAT}")

    # Check every field of every section
    for name, fields in SCHEMA.items():
        if not isinstance(fields, dict):
            _check_field(name, fields, data[name])
            continue
        _check_keys(name, data[name], fields)
        for key, kind in fields.items():
            _check_field(f"{name}.{key}", kind, data[name][key])

    # Check each code table against its top code and its paired list
    for name, top in TOP_CODE.items():
        codes = data[name]["codes"]
        values = data[name][PAIRED[name]]
        if codes[-1] > top:
            raise ParamError(f"{name}.codes reach {codes[-1]}, above the top code {top}")
        if len(codes) < 2:
            raise ParamError(f"{name}.codes need at least two codes to interpolate")
        if len(codes) != len(values):
            raise ParamError(f"{name} has {len(codes)} codes but {len(values)} values in {PAIRED[name]}")

    # Check the CTLE step's final value and the capture aperture
    final = data["rx"]["step"][-1]
    if abs(final - 1.0) > STEP_FINAL_TOLERANCE:
        raise ParamError(f"rx.step must end at 1 (normalised), ends at {final!r}")
    if data["capture"]["setup_ps"] + data["capture"]["hold_ps"] <= 0:
        raise ParamError("capture.setup_ps + capture.hold_ps must be positive")


def parse(data, source="<dict>"):
    """A Params from a dict in the schema, after validation."""
    data = _plain(data)
    validate(data)
    return Params(data, source)


def _refuse_constant(text):
    raise ParamError(f"non-finite value {text} in the file")


def load(path):
    """Read and validate one corner's parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no parameter file at {path}")
    try:
        data = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamError(f"{path} is not valid JSON: {error}") from None
    return parse(data, path)


def write(params, path):
    """Validate a parameter dict (or Params), then write it as JSON."""
    data = params.to_dict() if isinstance(params, Params) else _plain(params)
    validate(data)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")
    return path
