"""Skewed bytes on the model: the count of misses."""

import numpy as np

from kouread import offset, skew_bytes
from kouread.logic import cases


def test_a_byte_that_does_not_train_is_a_miss(monkeypatch):
    class Link:
        skew_ps = np.zeros(8)

    class Result:
        link = Link()
        codes = type("Codes", (), {"deskew": [0] * 8})()

    failing = cases.dq_spread(2, skew_bytes.SKEW_PS, skew_bytes.OFFSET_MV)[0]

    def train(params, offsets_mv, skew_ps=None):
        if list(skew_ps) == failing:
            raise offset.TrainingError("VREF training on the model failed: ['clipped'] + ['ok'] * 7")
        return Result()

    monkeypatch.setattr(skew_bytes.sets, "check", lambda corner: None)
    monkeypatch.setattr(skew_bytes.model_params, "load", lambda path: None)
    monkeypatch.setattr(skew_bytes.offset, "train_byte", train)
    monkeypatch.setattr(skew_bytes.training, "residual_skew_ps", lambda link, deskew: 1.5)
    point, residuals, misses, cpu = skew_bytes.train_point(("tt", 1.0), range(1, 4))
    assert point == ("tt", 1.0)
    assert residuals == [1.5, 1.5]
    assert [seed for seed, _ in misses] == [2]
    assert cpu >= 0.0
