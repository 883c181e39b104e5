# Channel loss, crosstalk and pulse checks
import numpy as np
import pytest

from kouread import channel, spice


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    corner = spice.corners()["tt"]
    print("running channel .ac and pulse at tt")
    result = channel.run_ac(corner, folder / "ac")
    time, wave = channel.run_pulse(corner, folder / "pulse")
    return result, time, wave


def test_loss_at_8ghz(typical):
    result, _, _ = typical
    print(f"s21_8g_db = {result['s21_8g_db']:.3f}")
    assert abs(result["s21_8g_db"] + 5.0) <= 0.5


def test_fext_at_8ghz(typical):
    result, _, _ = typical
    print(f"fext_8g_db = {result['fext_8g_db']:.3f}")
    assert abs(result["fext_8g_db"] + 25.0) <= 1.5


def test_measure_agrees_with_raw(typical):
    result, _, _ = typical
    at = np.argmin(np.abs(result["frequency"] - 8e9))
    assert 20 * np.log10(abs(result["s21"][at])) == pytest.approx(result["s21_8g_db"], abs=0.01)


def test_transient_pulse_matches_ifft(typical):
    result, time, wave = typical
    ifft_time, ifft_wave = channel.pulse_from_s21(result["frequency"], result["s21"])
    figures = channel.compare(ifft_time, ifft_wave, time, wave)
    print(figures)
    assert channel.agrees(figures)


def test_extra_delay_in_one_path_is_caught(typical):
    result, time, wave = typical
    f = result["frequency"]
    for extra in (150e-12, 5e-12):
        ifft_time, ifft_wave = channel.pulse_from_s21(f, result["s21"] * np.exp(-2j * np.pi * f * extra))
        assert not channel.agrees(channel.compare(ifft_time, ifft_wave, time, wave))


def test_halved_loss_is_caught(typical):
    result, time, wave = typical
    ifft_time, ifft_wave = channel.pulse_from_s21(result["frequency"], np.sqrt(np.abs(result["s21"])) * np.exp(1j * np.angle(result["s21"])))
    assert not channel.agrees(channel.compare(ifft_time, ifft_wave, time, wave))


def test_ifft_of_pure_delay_returns_the_pulse():
    f = np.arange(1, 5001) * 20e6
    delay = 200e-12
    time, wave = channel.pulse_from_s21(f, np.exp(-2j * np.pi * f * delay))

    # Check height, centre and 50 percent width
    # Truncation at 100 GHz leaves about 1.5 percent of ringing on the top, so height is held to 2 percent.
    assert np.max(wave) == pytest.approx(channel.SOURCE / 2, rel=0.02)
    centre = channel.START + channel.EDGE / 2 + channel.UI / 2 + delay
    above = time[wave > channel.SOURCE / 4]
    assert (above[0] + above[-1]) / 2 == pytest.approx(centre, abs=2e-12)
    assert above[-1] - above[0] == pytest.approx(channel.UI, abs=3e-12)


def test_missing_ac_result_raises(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_ac(tmp_path / "channel_ac.raw")


def test_garbled_ac_result_raises(tmp_path):
    path = tmp_path / "channel_ac.raw"
    path.write_bytes(b"Title: nothing\nNo. Variables: 3\nNo. Points: 10\nBinary:\n\x00\x01")
    with pytest.raises(channel.ChannelError):
        channel.read_ac(path)


def test_ac_result_without_s21_raises(tmp_path):
    path = tmp_path / "channel_ac.raw"
    text = b"Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(dqf2)\tvoltage\nValues:\n0\t1e9,0\n\t1,0\n1\t2e9,0\n\t1,0\n"
    path.write_bytes(text)
    with pytest.raises(channel.ChannelError):
        channel.read_ac(path)


def test_prbs7_period_and_weight():
    bits = channel.prbs7(254)
    assert list(bits[:127]) == list(bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]


def synthetic_nrz(bits, swing, delay):
    time = np.arange(0, channel.START + (len(bits) + 4) * channel.UI, 0.25e-12)
    wave = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = channel.START + delay + k * channel.UI
        rising = np.clip((time - start) / channel.EDGE, 0, 1)
        falling = np.clip((time - start - channel.UI) / channel.EDGE, 0, 1)
        wave += swing * bit * (rising - falling)
    return time, wave


def test_eye_of_clean_nrz():
    bits = channel.prbs7(60)
    time, wave = synthetic_nrz(bits, 0.2, 150e-12)
    figures = channel.eye(time, wave, bits)
    print(figures)
    assert figures["eye_height"] == pytest.approx(0.2, abs=1e-3)
    assert figures["eye_width"] == pytest.approx(channel.UI, abs=1e-12)
    assert figures["vref"] == pytest.approx(0.1, abs=1e-3)
    centre = 150e-12 + channel.EDGE / 2 + channel.UI / 2
    assert figures["sample_offset"] == pytest.approx(centre, abs=3e-12)


def test_eye_scales_with_swing_and_closes_on_wrong_bits():
    bits = channel.prbs7(60)
    time, wave = synthetic_nrz(bits, 0.1, 150e-12)
    assert channel.eye(time, wave, bits)["eye_height"] == pytest.approx(0.1, abs=1e-3)
    assert channel.eye(time, wave, 1 - bits)["eye_height"] < 0


def test_eye_needs_both_levels():
    bits = np.ones(40, dtype=int)
    time, wave = synthetic_nrz(bits, 0.2, 150e-12)
    with pytest.raises(channel.ChannelError):
        channel.eye(time, wave, bits)
