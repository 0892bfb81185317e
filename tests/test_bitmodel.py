import copy
import json
import math

import numpy as np
import pytest

from model import bitmodel as bm
from model.driver import prbs7
from tests.cases.params import make_synthetic

STEP = make_synthetic.THR_STEP_V
TRIM = make_synthetic.TRIM_STEP_V


@pytest.fixture(scope="module")
def data():
    return make_synthetic.build()


@pytest.fixture(scope="module")
def params(data):
    return bm.parse_params(data)


def quiet(params, temp=25.0, latency=None, **overrides):
    base = {"noise": 0.0, "jitter": 0.0}
    base.update(overrides)
    return bm.BitModel(params, temp, seed=3, overrides=base, latency_words=latency)


def run(model, codes, words, mute=0, sel_mode=0, load_at=()):
    """Words from the model with a code_load toggle before each word index in load_at."""
    load = 0
    model.step(bm.Codes(), load, mute, sel_mode)
    out = []
    for n in range(words):
        if n in load_at:
            load ^= 1
        sent = model.sent()
        d, e = model.step(codes(n) if callable(codes) else codes, load, mute, sel_mode)
        out.append((bm.unpack(d), bm.unpack(e), sent))
    return out


# Decisions

def test_pure_h0_pulse_gives_the_sent_bits(params):
    model = quiet(params, cursors=[0.1])
    out = run(model, bm.Codes(), 40, load_at=(0,))
    for d, e, sent in out[2:]:
        assert np.array_equal(d, sent)
        assert np.array_equal(e, sent)


def test_words_are_oldest_bit_first(params):
    model = quiet(params, cursors=[0.1], latency=0)
    model.step(bm.Codes(), 0)
    sent = model.sent()
    d, _ = model.step(bm.Codes(), 0)
    assert d & 1 == sent[0] and (d >> 15) & 1 == sent[15]
    assert bm.pack(bm.unpack(0x8421)) == 0x8421


def test_dfe_selects_plus_h1_slicer_after_a_one(params):
    # +h1 slicer never fires, -h1 slicer always does: d must alternate
    codes = bm.Codes(thr_p=80, thr_m=-80)
    out = run(quiet(params, cursors=[0.1]), codes, 6, load_at=(0,))
    bits = np.concatenate([d for d, _, _ in out[3:]])
    assert np.all(bits[1:] != bits[:-1])


def test_dfe_swapped_slicers_hold_the_first_decision(params):
    codes = bm.Codes(thr_p=-80, thr_m=80)
    out = run(quiet(params, cursors=[0.1]), codes, 6, load_at=(0,))
    bits = np.concatenate([d for d, _, _ in out[3:]])
    assert np.all(bits == bits[0])


def test_forced_slicers(params):
    codes = bm.Codes(thr_p=80, thr_m=-80)
    plus = run(quiet(params, cursors=[0.1]), codes, 6, sel_mode=1, load_at=(0,))
    minus = run(quiet(params, cursors=[0.1]), codes, 6, sel_mode=2, load_at=(0,))
    assert all(not d.any() for d, _, _ in plus[4:])
    assert all(d.all() for d, _, _ in minus[4:])


def test_decision_carries_over_word_boundary(params):
    model = quiet(params, cursors=[0.1], latency=0)
    model.loaded = bm.Codes(thr_p=-80, thr_m=80)
    model.history.clear()
    model.history.append(bm.Analog(codes=model.loaded))
    for previous in (0, 1):
        model.previous = previous
        d, _ = model.decide(np.full(16, 0.0), model.history[0])
        assert np.all(d == previous)


# Thresholds and codes

@pytest.mark.parametrize("units, code", [(0, 0), (0b1, 1), (0b111, 3), (0x7FFF, 15)])
def test_thermometer_code(units, code):
    assert bm.thermometer_code(units) == code


@pytest.mark.parametrize("units", [0b10, 0b101, 0x4000, 0x7FFE])
def test_thermometer_code_refuses_other_lines(units):
    with pytest.raises(bm.PinError):
        bm.thermometer_code(units)


def test_steered_code_signs():
    # a positive code steers into in (enn), a negative one into ip (enp)
    assert bm.steered_code(0, 5) == 5 and bm.steered_code(5, 0) == -5
    assert bm.steered_code(0, 0) == 0 and bm.steered_code(127, 0) == -127 and bm.steered_code(0, 31) == 31
    with pytest.raises(bm.PinError):
        bm.steered_code(1, 4)


def test_codes_from_lines():
    enables = {"thr_p": (0, 15), "thr_m": (15, 0), "thr_e": (0, 60), "trim_p": (3, 0), "trim_m": (0, 0),
               "trim_e": (0, 31)}
    assert bm.Codes.from_lines(0x1FF, enables) == bm.Codes(ctle=9, thr_p=15, thr_m=-15, thr_e=60, trim_p=-3,
                                                           trim_m=0, trim_e=31)
    with pytest.raises(KeyError):
        bm.Codes.from_lines(0, {"thr_p": (0, 0)})


def ones_fraction(params, codes, offsets, sel_mode=1, noise=0.0, words=20):
    model = bm.BitModel(params, 25.0, seed=5, overrides={"noise": noise, "jitter": 0.0, "offsets": offsets})
    out = run(model, codes, words, mute=1, sel_mode=sel_mode, load_at=(0,))
    d = np.concatenate([d for d, _, _ in out[5:]])
    e = np.concatenate([e for _, e, _ in out[5:]])
    return d.mean(), e.mean()


def test_positive_thr_code_raises_the_threshold(params):
    # offset +5 mV: code 0 gives ones, +3 (5.7 mV) zeros, -3 ones
    offsets = {"p": 0.005}
    assert ones_fraction(params, bm.Codes(), offsets)[0] == 1.0
    assert ones_fraction(params, bm.Codes(thr_p=3), offsets)[0] == 0.0
    assert ones_fraction(params, bm.Codes(thr_p=-3), offsets)[0] == 1.0


def test_positive_trim_raises_the_threshold(params):
    offsets = {"m": 0.005}
    assert ones_fraction(params, bm.Codes(trim_m=2), offsets, sel_mode=2)[0] == 0.0
    assert ones_fraction(params, bm.Codes(trim_m=1), offsets, sel_mode=2)[0] == 1.0
    assert ones_fraction(params, bm.Codes(trim_m=-2), offsets, sel_mode=2)[0] == 1.0


def test_mute_leaves_offsets_and_noise(params):
    offsets = {"p": 0.002, "m": -0.002, "e": 0.001}
    assert ones_fraction(params, bm.Codes(), offsets, sel_mode=1)[0] == 1.0
    assert ones_fraction(params, bm.Codes(), offsets, sel_mode=2)[0] == 0.0
    assert ones_fraction(params, bm.Codes(), offsets)[1] == 1.0

    # 1 mV offset in 1 mV rms noise: Phi(1) = 0.841 of ones
    _, e = ones_fraction(params, bm.Codes(), offsets, noise=0.001, words=400)
    assert e == pytest.approx(0.841, abs=0.03)


def test_mute_ignores_the_line(params):
    model = quiet(params, cursors=[0.3])
    out = run(model, bm.Codes(), 10, mute=1, load_at=(0,))
    assert all(not e.any() for _, e, _ in out[4:])


@pytest.mark.parametrize("latency", [0, 3, 5])
def test_latency_delays_a_code_change_exactly(params, latency):
    # thr_e from 0 (e = d) to +100 codes (190 mV, e = 0) loaded before word 10
    model = bm.BitModel(params, 25.0, seed=3, overrides={"noise": 0.0, "jitter": 0.0, "cursors": [0.1]},
                        latency_words=latency)
    out = run(model, lambda n: bm.Codes(thr_e=0 if n < 10 else 100), 25, load_at=(1, 10))
    quiet_words = [n for n, (_, e, sent) in enumerate(out) if not e.any()]
    assert quiet_words[0] == 10 + latency
    assert all(not out[n][1].any() for n in range(10 + latency, 25))
    assert np.array_equal(out[10 + latency - 1][1], out[10 + latency - 1][2])


def test_codes_wait_for_code_load(params):
    model = quiet(params, cursors=[0.1], latency=0)
    out = run(model, bm.Codes(thr_e=100), 8, load_at=(5,))
    assert out[4][1].any() and not out[5][1].any()


def test_errors_count_against_sent_bits(params):
    # both slicers above every input: every sent 1 is an error
    codes = bm.Codes(thr_p=80, thr_m=80)
    model = quiet(params, cursors=[0.1])
    run(model, codes, 5, load_at=(0,))
    sent = model.sent()
    model.step(codes, 1)
    assert model.errors == int(sent.sum()) > 0

    model = quiet(params, cursors=[0.1])
    run(model, bm.Codes(), 5, load_at=(0,))
    assert model.errors == 0
    run(model, bm.Codes(), 3, mute=1)
    assert model.errors is None


def test_noise_is_seeded(params):
    a = bm.BitModel(params, 25.0, seed=9, overrides={"noise": 0.05})
    b = bm.BitModel(params, 25.0, seed=9, overrides={"noise": 0.05})
    c = bm.BitModel(params, 25.0, seed=10, overrides={"noise": 0.05})
    words = [[m.step(bm.Codes(), 0) for _ in range(50)] for m in (a, b, c)]
    assert words[0] == words[1] != words[2]


# Temperature

def test_interpolation_in_temperature(params):
    cold = bm.at_temperature(params, -40.0)
    hot = bm.at_temperature(params, 105.0)
    middle = bm.at_temperature(params, 32.5)
    quarter = bm.at_temperature(params, -3.75)
    assert np.allclose(middle.y, 0.5 * (cold.y + hot.y))
    assert np.allclose(quarter.y, 0.75 * cold.y + 0.25 * hot.y)
    assert np.allclose(middle.thr_v, 0.5 * (cold.thr_v + hot.thr_v))
    assert not np.allclose(cold.y, hot.y)


def test_temperature_outside_the_file_fails(params):
    with pytest.raises(bm.ParamError):
        bm.at_temperature(params, 125.0)


def test_dac_scale(params):
    scaled = bm.at_temperature(params, 25.0, {"dac_scale": 1.2})
    plain = bm.at_temperature(params, 25.0)
    assert scaled.threshold("p", 10, 0) == pytest.approx(1.2 * plain.threshold("p", 10, 0))
    assert scaled.threshold("p", 10, 0) == pytest.approx(1.2 * 10 * STEP)


# Optimum and margin

@pytest.mark.parametrize("h0, h1", [(0.130, -0.028), (0.100, 0.015)])
def test_best_codes_of_a_fixed_pulse(params, h0, h1):
    s = bm.at_temperature(params, 25.0, {"cursors": [h0, h1], "jitter": 0.0})
    best = bm.best_codes(s)
    assert best["h1"] == pytest.approx(h1 / STEP, abs=0.05)
    assert best["dlev"] == pytest.approx(h0 / STEP, abs=0.05)
    assert best["thr_e_a"] == pytest.approx((h0 + h1) / STEP, abs=0.05)


def test_levels_are_medians_not_means():
    # three samples at 0.1 V and one far above: the loop settles at 0.1 V, the mean is 0.15 V
    y = np.array([0.1, 0.1, 0.1, 0.3])
    assert bm._balance(y, np.full(4, 1e-4)) == pytest.approx(0.1, abs=1e-3)


def test_best_trims_cancel_offsets(params):
    s = bm.at_temperature(params, 25.0, {"offsets": {"p": 0.0095, "m": -0.0061, "e": 0.0}})
    assert bm.best_trims(s) == {"p": 3, "m": -2, "e": 0}


def test_ctle_optimum_where_h2_crosses_zero(params):
    # the synthetic cursors put h2 = 0 at ctle 8.3 at -40 C and 9.8 at 105 C
    cold, _ = bm.ctle_optimum(bm.at_temperature(params, -40.0))
    hot, _ = bm.ctle_optimum(bm.at_temperature(params, 105.0))
    assert cold == pytest.approx(8.3, abs=0.3)
    assert hot == pytest.approx(9.8, abs=0.3)


def test_margin_known_answer(params):
    s = bm.at_temperature(params, 25.0, {"cursors": [0.1, 0.02]})
    step = STEP
    # y after a 1 is 0.12 or -0.08, after a 0 is 0.08 or -0.12
    centred = bm.conditional_margins(s, 0, 0.02, -0.02)
    assert centred["p"] == pytest.approx(0.2) and centred["m"] == pytest.approx(0.2)
    worst, both = bm.margin(s, {"ctle": 0, "thr_p": 0, "thr_m": 0, "trim_p": 0, "trim_m": 0})
    assert both["p"] == pytest.approx(0.16) and both["m"] == pytest.approx(0.16)

    # p worse, then m worse
    worst, both = bm.margin(s, {"ctle": 0, "thr_p": 40, "thr_m": -10, "trim_p": 0, "trim_m": 0})
    assert both["p"] == pytest.approx(2 * (0.12 - 40 * step))
    assert both["m"] == pytest.approx(2 * (0.08 + 10 * step))
    assert worst == both["p"]
    worst, both = bm.margin(s, {"ctle": 0, "thr_p": 10, "thr_m": -40, "trim_p": 0, "trim_m": 0})
    assert both["m"] == pytest.approx(2 * (0.12 - 40 * step))
    assert both["p"] == pytest.approx(2 * (0.08 + 10 * step))
    assert worst == both["m"]

    # a trim and an offset move theta like a code
    s = bm.at_temperature(params, 25.0, {"cursors": [0.1, 0.02], "offsets": {"p": 0.003}})
    _, both = bm.margin(s, {"ctle": 0, "thr_p": 0, "thr_m": 0, "trim_p": 2, "trim_m": 0})
    assert both["p"] == pytest.approx(2 * (0.08 + (2 * TRIM - 0.003)))


# Parameter file

def test_committed_synthetic_file_loads():
    params = bm.load_params(make_synthetic.Path(make_synthetic.__file__).with_name("synthetic.json"))
    assert params.latency == 3 and params.y.shape == (2, 16, 127)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bm.ParamError):
        bm.load_params(tmp_path / "nokit.json")


def test_garbled_file_fails(tmp_path, data):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data)[:-200])
    with pytest.raises(bm.ParamError):
        bm.load_params(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("y_v"),
    lambda d: d["y_v"][0].pop(),
    lambda d: d.__setitem__("bits", list(prbs7(128)[1:])[::-1]),
    lambda d: d["thr_v"][1].__setitem__(4, "x"),
    lambda d: d["dydt_v_per_s"][0][0].__setitem__(0, math.nan),
    lambda d: d["offset_v"].pop("e"),
    lambda d: d.__setitem__("latency_words", 2.5),
    lambda d: d.__setitem__("temps_c", [105.0, -40.0]),
    lambda d: d.pop("generated_by"),
])
def test_bad_contents_fail(data, change):
    broken = copy.deepcopy(data)
    change(broken)
    with pytest.raises(bm.ParamError):
        bm.parse_params(broken)


@pytest.mark.parametrize("votes, expected", [
    ([1.0] * 16, 15.0),
    ([-1.0] * 16, 0.0),
    ([1.0] * 4 + [-1.0] * 12, 3.5),
    ([1.0] * 4 + [-1.0] * 4 + [1.0] * 2 + [-1.0] * 6, 9.5),
    ([1.0] * 11 + [-1.0] * 2 + [1.0] * 2 + [-1.0], 10.5),
])
def test_ctle_optimum_picks_the_falling_crossing(params, monkeypatch, votes, expected):
    monkeypatch.setattr(bm, "levels", lambda s, ctle: (0.0, 0.0, votes[ctle]))
    code, _ = bm.ctle_optimum(None)
    assert code == pytest.approx(expected)
