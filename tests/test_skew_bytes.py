"""Skewed bytes on the model: draws and the count of misses."""

import numpy as np

from kouread import offset, skew_bytes


def test_draws_repeat_for_a_seed_and_stay_in_their_ranges():
    skew, offsets = skew_bytes.draw(3)
    again = skew_bytes.draw(3)
    other = skew_bytes.draw(4)
    assert np.array_equal(skew, again[0]) and np.array_equal(offsets, again[1])
    assert not np.array_equal(skew, other[0])
    assert skew.shape == offsets.shape == (8,)
    assert np.all(np.abs(skew) <= skew_bytes.SKEW_PS) and np.all(np.abs(offsets) <= skew_bytes.OFFSET_MV)


def test_a_byte_that_does_not_train_is_a_miss(monkeypatch):
    class Link:
        skew_ps = np.zeros(8)

    class Result:
        link = Link()
        codes = type("Codes", (), {"deskew": [0] * 8})()

    def train(params, offsets_mv, skew_ps=None):
        if abs(skew_ps[0] - skew_bytes.draw(2)[0][0]) < 1e-12:
            raise offset.TrainingError("VREF training on the model failed: ['clipped'] + ['ok'] * 7")
        return Result()

    monkeypatch.setattr(skew_bytes.sets, "check", lambda corner: None)
    monkeypatch.setattr(skew_bytes.model_params, "load", lambda path: None)
    monkeypatch.setattr(skew_bytes.offset, "train_byte", train)
    monkeypatch.setattr(skew_bytes.training, "residual_skew_ps", lambda link, deskew: 1.5)
    point, residuals, misses = skew_bytes.train_point(("tt", 1.0), range(1, 4))
    assert point == ("tt", 1.0)
    assert residuals == [1.5, 1.5]
    assert [seed for seed, _ in misses] == [2]
