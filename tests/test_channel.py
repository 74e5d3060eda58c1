import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
from channel import BOLTZMANN, CHARGE, EPSILON_0, Channel, Device, ModelError, Ota  # noqa: E402

TEMP = 27.0
PHIT = BOLTZMANN * (TEMP + 273.15) / CHARGE
KT = BOLTZMANN * (TEMP + 273.15)


def weak(name, ids, n=1.5, **values):
    """A device in weak inversion (q = 0): gm = ID / (n UT)."""
    gm = ids / (n * PHIT)
    settings = dict(name=name, ids=ids, gm=gm, gmb=(n - 1) * gm, gds=ids / 20, fingers=1, nfa=0.0, nfb=0.0,
                    nfc=0.0, ef=1.0, tox=7e-9, epsrox=3.9)
    settings.update(values)
    return Device(**settings)


def ota(mirror_inp=3.0, mirror_inn=3.0, **values):
    """Inner devices 2 uA, outer 1 uA, mirrors of the given ratios, the rest 0.5 uA."""
    devices = {"M1a": [weak("m1a", 2e-6, **values)], "M2a": [weak("m2a", 2e-6, **values)],
               "M1b": [weak("m1b", 1e-6, **values)], "M2b": [weak("m2b", 1e-6, **values)],
               "M3b": [weak("m3b", 1e-6, **values)], "M4b": [weak("m4b", 1e-6, **values)],
               "M3a": [weak("m3a", mirror_inn * 1e-6, **values)], "M4a": [weak("m4a", mirror_inp * 1e-6, **values)]}
    for role in ("M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12"):
        devices[role] = [weak(role.lower(), 0.5e-6, **values)]
    return Ota(devices)


def quiet_ota():
    """An OTA whose devices make no noise, for the pseudo-resistor's share alone."""
    return ota(fnt=0.0)


def channel_with(amplifier, **values):
    settings = dict(corner="tt", temp_c=TEMP, cin=30e-12, cf=0.3e-12, cp_gn=4.7e-12, c_gp=35e-12,
                    conductance=2e-14, shift_gain=1.0, c_load=5e-12, ota=amplifier)
    settings.update(values)
    return Channel(**settings)


# DEVICE NOISE, KNOWN ANSWERS
def test_resistor_is_4kt_over_r():
    assert channel.resistor_current_psd(1e-9, TEMP) == pytest.approx(4 * KT * 1e-9, rel=1e-12)
    assert 4 * KT * 1e-9 == pytest.approx(1.6575e-29, rel=1e-3)


def test_thermal_noise_is_shot_noise_in_weak_inversion():
    device = weak("m", 1e-6)
    assert channel.inversion_charge(device, TEMP) == pytest.approx(0, abs=1e-12)
    assert channel.thermal_current_psd(device, TEMP) == pytest.approx(2 * CHARGE * 1e-6, rel=1e-9)


def test_thermal_noise_is_two_thirds_in_strong_inversion():
    gm = 1e-6 / (1.5 * PHIT * 1e4)
    device = replace(weak("m", 1e-6), gm=gm, gmb=0.5 * gm)
    ratio = channel.thermal_current_psd(device, TEMP) / (4 * KT * 1.5 * device.gm)
    assert ratio == pytest.approx(2 / 3, rel=1e-3)


def test_thermal_noise_scales_with_fnt():
    device = weak("m", 1e-6)
    assert channel.thermal_current_psd(replace(device, fnt=1.85), TEMP) == pytest.approx(
        1.85 * channel.thermal_current_psd(device, TEMP), rel=1e-12)


def test_flicker_level_is_number_fluctuation_in_weak_inversion():
    device = weak("m", 1e-6, nfa=1e24)
    cox = 3.9 * EPSILON_0 / 7e-9
    gate_referred = CHARGE ** 2 * PHIT * 1e24 / cox ** 2  # V^2/Hz at 1 Hz, the finger area in NFA
    assert channel.flicker_current_psd(device, 1.0, TEMP) == pytest.approx(gate_referred * device.gm ** 2, rel=1e-6)


def test_flicker_slope_follows_ef():
    device = weak("m", 1e-6, nfa=1e24, ef=1.152)
    at_1, at_10 = channel.flicker_current_psd(device, np.array([1.0, 10.0]), TEMP)
    assert at_10 / at_1 == pytest.approx(10 ** -1.152, rel=1e-9)


def test_flicker_shares_current_among_fingers():
    one = channel.flicker_current_psd(weak("m", 1e-6, nfa=1e24), 1.0, TEMP)
    four = channel.flicker_current_psd(weak("m", 1e-6, nfa=1e24, fingers=4), 1.0, TEMP)
    assert four == pytest.approx(one / 4, rel=1e-12)


def test_flicker_nfb_term_grows_with_inversion():
    gm = 1e-6 / (1.5 * PHIT * 3)
    device = replace(weak("m", 1e-6, nfb=1e9), gm=gm, gmb=0.5 * gm)
    moderate = channel.flicker_current_psd(device, 1.0, TEMP)
    assert moderate > 0
    assert channel.flicker_current_psd(weak("m", 1e-6, nfb=1e9), 1.0, TEMP) < 1e-6 * moderate


# OTA, KNOWN ANSWERS
def test_transconductance_adds_the_outer_pair_through_the_mirrors():
    amplifier = ota()
    gm_inner, gm_outer = 2e-6 / (1.5 * PHIT), 1e-6 / (1.5 * PHIT)
    assert amplifier.transconductance == pytest.approx(gm_inner + 3 * gm_outer, rel=1e-12)


def test_each_outer_device_takes_the_ratio_of_the_mirror_it_feeds():
    for inp, inn in ((2.0, 3.0), (3.0, 2.0)):
        gains = ota(mirror_inp=inp, mirror_inn=inn).noise_gains()
        assert gains["M1b"] == pytest.approx(inp) and gains["M4b"] == pytest.approx(inp)
        assert gains["M2b"] == pytest.approx(inn) and gains["M3b"] == pytest.approx(inn)


def test_output_resistance_of_the_two_cascodes():
    amplifier = ota()
    for role, gm, gds in (("M2a", 1e-5, 1e-8), ("M4a", 1e-5, 1e-8), ("M6", 1e-5, 1e-7), ("M10", 1e-5, 1e-7), ("M8", 1e-5, 1e-7)):
        amplifier.devices[role] = [replace(amplifier.devices[role][0], gm=gm, gmb=0.0, gds=gds)]
    down = 5e7 + (1 + 1e-5 * 5e7) / 1e-7
    up = 1e7 + (1 + 1e-5 * 1e7) / 1e-7
    assert amplifier.output_resistance == pytest.approx(down * up / (down + up), rel=1e-12)


def test_ota_input_noise_in_weak_inversion():
    amplifier = ota()
    for role in ("M3a", "M3b", "M4a", "M4b", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12"):
        amplifier.devices[role] = [replace(device, fnt=0.0) for device in amplifier.devices[role]]
    expected = (2 * 2 * CHARGE * 2e-6 + 2 * 9 * 2 * CHARGE * 1e-6) / amplifier.transconductance ** 2
    assert amplifier.input_noise_psd(np.array([10.0]), TEMP)[0] == pytest.approx(expected, rel=1e-9)


def test_missing_role_fails():
    devices = ota().devices
    del devices["M9"]
    with pytest.raises(ModelError, match="M9"):
        Ota(devices)


# CHANNEL, KNOWN ANSWERS
def test_midband_gain_is_cin_over_cf_less_the_loop_error():
    model = channel_with(ota())
    beta = 0.3e-12 / (30e-12 + 0.3e-12 + 4.7e-12)
    expected = 100 / (1 + 1 / (beta * model.ota.dc_gain))
    assert model.midband_gain == pytest.approx(expected, rel=1e-12)
    assert model.midband_gain < 100


def test_high_pass_is_one_pole_of_the_pseudo_resistor_and_cf():
    model = channel_with(ota())
    assert model.f_hp == pytest.approx(2e-14 / (2 * math.pi * 0.3e-12), rel=1e-12)
    response = model.transfer(np.array([model.f_hp]))[0] / model.midband_gain
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(response)) == pytest.approx(45, abs=0.1)


def test_level_shift_gain_scales_the_high_pass_and_not_the_band():
    model = channel_with(ota(), shift_gain=0.8)
    assert model.f_hp == pytest.approx(0.8 * 2e-14 / (2 * math.pi * 0.3e-12), rel=1e-12)
    assert model.f_hp == pytest.approx(0.8 * channel_with(ota()).f_hp, rel=1e-12)
    response = model.transfer(np.array([model.f_hp]))[0] / model.midband_gain
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert abs(model.transfer(np.array([10.0]))[0]) == pytest.approx(abs(channel_with(ota()).transfer(np.array([10.0]))[0]), rel=1e-6)
    with pytest.raises(ModelError, match="shift_gain"):
        channel_with(ota(), shift_gain=0.0)


def test_low_pass_is_beta_gm_over_the_loaded_output():
    model = channel_with(ota())
    beta = model.feedback_factor
    expected = beta * model.ota.transconductance / (2 * math.pi * (5e-12 + 0.3e-12 * (1 - beta)))
    assert model.f_lp == pytest.approx(expected, rel=1e-12)
    response = model.transfer(np.array([model.f_lp]))[0] / model.midband_gain
    assert math.degrees(np.angle(response)) == pytest.approx(-45, abs=0.5)


def test_corners_read_off_the_transfer():
    model = channel_with(ota())
    f_hp, f_lp = model.corners()
    assert f_hp == pytest.approx(model.f_hp, rel=0.01)
    assert f_lp == pytest.approx(model.f_lp, rel=0.01)
    assert f_hp < f_lp


def test_pseudo_resistor_noise_at_the_input():
    model = channel_with(quiet_ota(), c_gp=30e-12 + 0.3e-12 + 4.7e-12)
    frequency = 100 * model.f_hp
    expected = math.sqrt(2 * 4 * KT * 2e-14) / (2 * math.pi * frequency * 30e-12)
    assert model.input_noise(np.array([frequency]))[0] == pytest.approx(expected, rel=0.01)


def test_ota_noise_through_the_noise_gain():
    model = channel_with(ota(nfa=1e24), conductance=1e-22)
    frequency = np.array([10.0])
    expected = math.sqrt(model.ota.input_noise_psd(frequency, TEMP)[0]) * (30e-12 + 0.3e-12 + 4.7e-12) / 30e-12
    assert model.input_noise(frequency)[0] == pytest.approx(expected, rel=1e-3)


def test_band_corners_need_a_band():
    with pytest.raises(ModelError, match="no band"):
        channel.band_corners(lambda frequency: np.full_like(frequency, 40.0))
    with pytest.raises(ModelError, match="not finite"):
        channel.band_corners(lambda frequency: np.full_like(frequency, np.nan))


# FILE
def test_model_file_round_trip(tmp_path):
    model = channel_with(ota(nfa=1e24))
    model.save(tmp_path / "model.json")
    again = Channel.load(tmp_path / "model.json")
    frequency = np.geomspace(0.5, 250, 7)
    assert np.allclose(again.input_noise(frequency), model.input_noise(frequency), rtol=1e-12)
    assert again.corner == "tt"


def test_missing_and_garbled_model_files_fail(tmp_path):
    with pytest.raises(ModelError):
        Channel.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(ModelError):
        Channel.load(tmp_path / "garbled.json")
    data = channel_with(ota()).to_dict()
    del data["cin"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Channel.load(tmp_path / "short.json")


def test_non_finite_and_negative_values_fail():
    with pytest.raises(ModelError, match="gm"):
        weak("m", 1e-6, gm=float("nan"))
    with pytest.raises(ModelError, match="positive"):
        weak("m", -1e-6)
    with pytest.raises(ModelError, match="cin"):
        channel_with(ota(), cin=0.0)


def test_noise_shares_add_up_to_the_output_noise():
    model = channel_with(ota(nfa=1e24))
    frequency = np.geomspace(0.5, 250, 9)
    shares = model.output_noise_shares(frequency)
    assert set(shares) == set(channel.OTA_ROLES) | {"pseudo_res_gn", "pseudo_res_gp"}
    assert np.allclose(sum(shares.values()), model.output_noise_psd(frequency), rtol=1e-12)
    assert np.allclose(shares["pseudo_res_gn"], shares["pseudo_res_gp"], rtol=0.05)
