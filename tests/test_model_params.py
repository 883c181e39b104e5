"""Model parameter set tests."""

import json
import math

import numpy as np
import pytest

from kouread.model import params, synthetic


def good():
    return synthetic.params()


def save(tmp_path, data, name="set.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# Round trip

def test_write_then_load_gives_the_same_values(tmp_path):
    print("params: writing and reading back the synthetic set")
    path = params.write(good(), tmp_path / "out" / "synthetic.json")
    loaded = params.load(path)
    assert loaded.to_dict() == good()
    assert loaded.corner.name == "synthetic"
    assert loaded.channel.pulse_mv[0] == 0.0
    assert loaded.channel.pulse_mv.size == len(good()["channel"]["pulse_mv"])
    assert loaded.strobe.codes.dtype.kind == "i"
    assert loaded.strobe.full_sweep is True
    assert loaded.chained.bits == 20


def test_write_takes_numpy_values(tmp_path):
    data = good()
    data["channel"]["pulse_mv"] = np.asarray(data["channel"]["pulse_mv"])
    data["strobe"]["codes"] = np.arange(128)
    data["chained"]["bits"] = np.int64(20)
    data["rx"]["delay_ps"] = np.float64(20.0)
    loaded = params.load(params.write(data, tmp_path / "numpy.json"))
    assert loaded.strobe.codes[-1] == 127
    assert loaded.chained.bits == 20


def test_arrays_are_read_only():
    loaded = params.parse(good())
    with pytest.raises(ValueError):
        loaded.channel.pulse_mv[0] = 1.0


def test_unknown_attribute_is_an_error():
    loaded = params.parse(good())
    with pytest.raises(AttributeError):
        loaded.channel.pulse


# Broken files

def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError):
        params.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "not json", '{"format": 1,}', "\x00\xff"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(params.ParamError):
        params.load(path)


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_number_in_file_fails(tmp_path, literal):
    text = json.dumps(good()).replace('"low_mv": 0.0', f'"low_mv": {literal}')
    assert literal in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(params.ParamError):
        params.load(path)


def broken(section, key, value, **more):
    data = good()
    target = data if section is None else data[section]
    target[key] = value
    target.update(more)
    return data


def removed(section, key):
    data = good()
    del (data if section is None else data[section])[key]
    return data


BROKEN = {
    "missing top field": removed(None, "command"),
    "missing section": removed(None, "capture"),
    "missing channel field": removed("channel", "low_mv"),
    "missing chained field": removed("chained", "code0_offset_ps"),
    "unknown field": broken("rx", "gain", 2.0),
    "unknown section": broken(None, "notes", {}),
    "format 2": broken(None, "format", 2),
    "format as text": broken(None, "format", "1"),
    "number as text": broken("channel", "dt_ps", "0.5"),
    "number as flag": broken("rx", "offset_mv", True),
    "number as null": broken("capture", "setup_ps", None),
    "non-finite number": broken("rx", "delay_ps", math.inf),
    "not-a-number": broken("chained", "dqs_pad_to_clk_ps", math.nan),
    "zero time step": broken("rx", "dt_ps", 0.0),
    "negative vdd": broken("corner", "vdd", -0.7),
    "bits as float": broken("chained", "bits", 20.0),
    "zero bits": broken("chained", "bits", 0),
    "flag as number": broken("strobe", "full_sweep", 1),
    "empty pulse": broken("channel", "pulse_mv", []),
    "pulse with text": broken("channel", "pulse_mv", [0.0, "1.0"]),
    "pulse with nan": broken("channel", "pulse_mv", [0.0, math.nan]),
    "step not ending at 1": broken("rx", "step", [0.0, 0.5, 0.9]),
    "unequal strobe lists": broken("strobe", "delay_ps", [40.0 + code for code in range(127)]),
    "unequal dac lists": broken("dac", "vref_mv", [60.0, 62.0]),
    "codes not from 0": broken("gate", "codes", list(range(1, 17))),
    "codes not rising": broken("deskew", "codes", [0, 2, 1] + list(range(3, 32))),
    "codes above the top": broken("deskew", "codes", list(range(33))),
    "float codes": broken("dac", "codes", [float(code) for code in range(64)]),
    "single code": broken("gate", "codes", [0], delay_ps=[200.0]),
    "empty name": broken("corner", "name", ""),
    "section as list": broken(None, "rx", []),
    "no aperture": broken("capture", "hold_ps", -4.0),
    "zero wstb width": broken("capture", "wstb_width_ps", 0.0),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_set_fails_to_load(tmp_path, case):
    data = BROKEN[case]
    print(f"params: {case}")
    with pytest.raises(params.ParamError):
        params.load(save(tmp_path, data))
    with pytest.raises(params.ParamError):
        params.parse(data)


def test_write_refuses_a_broken_set_and_writes_nothing(tmp_path):
    target = tmp_path / "refused.json"
    with pytest.raises(params.ParamError):
        params.write(broken("channel", "low_mv", math.nan), target)
    assert not target.exists()


def test_the_top_level_must_be_an_object(tmp_path):
    with pytest.raises(params.ParamError):
        params.load(save(tmp_path, [good()]))
