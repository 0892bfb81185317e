import types

import numpy as np
import pytest

from model import channel, driver, pulse, stateye
from model.stateye import ModelError

UI = 125e-12
BITS = driver.prbs7(127)
FREQ = pulse.harmonics(127, UI, 40e9)


def _blocks(fe=1.0, stage1=1.0, stage2=1.0, z_pad=1e12):
    ones = np.ones(FREQ.size, dtype=complex)
    x = np.linspace(-0.4, 0.4, 401)
    return types.SimpleNamespace(
        freq=FREQ, z_pad=z_pad * ones, fe=fe * ones,
        stage1=np.array([stage1 * ones]), stage2=np.array([stage2 * ones]),
        dc1_in=x, dc1_out=x, dc2_in=x, dc2_out=x)


# Pattern response

def test_pure_gain_gives_the_input():
    blocks = _blocks()
    t, y, _ = stateye.response(blocks, 0, np.ones(FREQ.size), nonlinear=False)
    _, v = stateye.driver_period(BITS)
    # the transfers stop at 40 GHz, which rings a few per cent on the 25 ps edges; the mean goes
    assert np.max(np.abs(y - (v - v.mean()))) < 0.08
    ys, _ = stateye.samples(t, y, UI / 2)
    assert np.allclose(ys, 1.2 * (BITS - BITS.mean()), atol=0.01)


def test_linear_chain_gives_the_small_signal_result():
    # channel, pad loading, front end and two stages as one product, as pulse.py takes it
    line = stateye.lane_channel(FREQ, 25.0)
    z = 50.0 / (1 + 2j * np.pi * FREQ * 50.0 * 200e-15)
    fe = 0.5 / (1 + 2j * np.pi * FREQ / 20e9)
    s1 = 1.1 * (1 + 2j * np.pi * FREQ / 1e9) / (1 + 2j * np.pi * FREQ / 3e9)
    s2 = 0.9 * (1 + 2j * np.pi * FREQ / 1.5e9) / (1 + 2j * np.pi * FREQ / 4e9)
    blocks = _blocks()
    blocks.z_pad, blocks.fe = z, fe
    blocks.stage1, blocks.stage2 = np.array([s1]), np.array([s2])
    _, y, _ = stateye.response(blocks, 0, line, nonlinear=False)
    total = line * z / (z + 50.0) * fe * s1 * s2
    _, expected = pulse.pattern_response(FREQ, total, BITS, UI, swing=1.2)
    assert np.max(np.abs(y - expected)) < 1e-9


def test_periodic_filter_delays_by_whole_samples():
    v = np.sin(2 * np.pi * np.arange(127 * 64) / (127 * 64) * 5)
    period = 127 * UI
    dt = UI / 64
    y = stateye.periodic_filter(v, FREQ, np.exp(-2j * np.pi * FREQ * 10 * dt), period)
    assert np.allclose(y, np.roll(v, 10), atol=1e-9)


def test_periodic_filter_refuses_other_frequencies():
    v = np.zeros(127 * 64)
    with pytest.raises(ModelError):
        stateye.periodic_filter(v, FREQ[1:], np.ones(FREQ.size - 1), 127 * UI)
    with pytest.raises(ModelError):
        stateye.periodic_filter(v, FREQ * 1.01, np.ones(FREQ.size), 127 * UI)


def test_lane_channel_is_the_fit_with_its_line_delay():
    fit = channel.fit_s21(-40.0)
    f = FREQ[:50]
    h = stateye.lane_channel(f, -40.0, delay=0.5e-9)
    assert np.allclose(h, fit.response(f) * np.exp(-2j * np.pi * f * 0.5e-9))
    # and close to S21 itself once the bulk delay is put back
    s21 = channel.s21(-40.0, f) * np.exp(2j * np.pi * f * (channel.bulk_delay_s(-40.0) - 0.5e-9))
    assert np.max(np.abs(h - s21)) < 0.01


# Static nonlinearity

def test_tanh_transfer_compresses_by_the_known_amount():
    x = np.linspace(-0.5, 0.5, 1001)
    amplitude, knee = 0.3, 0.1
    static = stateye.Static(x, amplitude * np.tanh(x / knee))
    # the gain is fitted over +-10 mV, where tanh has bent by 0.2 %
    assert static.gain == pytest.approx(amplitude / knee, rel=5e-3)
    # a linear output of w is compressed to A tanh(w / A)
    assert static(np.array([1e-3]))[0] == pytest.approx(1e-3, rel=5e-3)
    assert static(np.array([amplitude]))[0] == pytest.approx(amplitude * np.tanh(1.0), rel=2e-3)
    assert static(np.array([-2 * amplitude]))[0] == pytest.approx(-amplitude * np.tanh(2.0), rel=2e-3)


def test_static_takes_out_the_offset_at_zero():
    x = np.linspace(-0.2, 0.2, 41)
    static = stateye.Static(x, 2 * x + 0.05)
    assert static(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)
    assert static(np.array([0.1]))[0] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("x, y", [
    (np.linspace(-0.2, 0.2, 41), np.full(41, np.nan)),          # garbled
    (np.linspace(0.1, 0.4, 31), np.linspace(0.1, 0.4, 31)),     # never crosses zero
    (np.linspace(-0.2, 0.2, 41)[::-1], np.linspace(-0.2, 0.2, 41)),  # swept downwards
    (np.linspace(-0.2, 0.2, 41), -np.linspace(-0.2, 0.2, 41)),  # inverting
    (np.array([-0.1, 0.1]), np.array([-0.1, 0.1])),              # too short
])
def test_static_refuses_bad_sweeps(x, y):
    with pytest.raises(ModelError):
        stateye.Static(x, y)


# Stage model

def _linear_stage(gm=5e-3, vt=0.2, current=300e-6, r_load=500.0, r_source=800.0,
                  c_units=(40e-15,) * 15):
    """A stage whose input device is a plain transconductor above vt, with a trace of leakage
    below, and whose tail holds its current above 50 mV."""
    grid = np.arange(0, 76) * 0.01
    vgs = grid[:, None] * np.ones((1, grid.size))
    table = np.maximum(gm * (vgs - vt), 0.0) + 1e-8 * vgs
    return {"vdd": 0.7, "vbn": 0.35, "r_load": r_load, "r_source": r_source, "c_units": list(c_units),
            "device_grid": grid, "device_table": table,
            "tail_v": np.array([0.0, 0.05, 1.0]), "tail_i": np.array([0.0, current, current])}


def test_stage_model_matches_the_degenerated_pair():
    gm, r_load, r_source = 5e-3, 500.0, 800.0
    stage = stateye.CmlStage(_linear_stage(gm, r_load=r_load, r_source=r_source), 10e-15, 1e-18)
    freq = np.array([1e6, 1e9, 4e9, 40e9])
    hp, hn = stage.transfer(freq, [15], 0.45, 0.45)
    c = 10e-15 + 600e-15
    s = 2j * np.pi * freq
    # each side's Cs goes to ground, so the differential source load is 2/Rs + sC
    expected = gm * r_load * (2 / r_source + s * c) / (gm + 2 / r_source + s * c)
    assert np.allclose(hp[0], expected, rtol=1e-3)
    assert np.allclose(hn[0], -expected, rtol=1e-3)
    assert abs(hp[0][0]) == pytest.approx(gm * r_load / (1 + gm * r_source / 2), rel=1e-3)


def test_source_cap_counts_thermometer_units():
    # unequal units tell a thermometer sum from a binary one
    stage = stateye.CmlStage(_linear_stage(c_units=[(i + 1) * 1e-15 for i in range(15)]), 10e-15, 1e-18)
    assert stage.source_cap([0, 3, 15]) == pytest.approx([10e-15, 16e-15, 130e-15])
    with pytest.raises(ModelError):
        stage.source_cap([16])
    with pytest.raises(ModelError):
        stage.source_cap([-1])


def test_stage_model_settles_to_its_operating_point():
    stage = stateye.CmlStage(_linear_stage(), 10e-15, 5e-15)
    dt = UI / 128
    gp = np.concatenate((np.full(500, 0.45), np.full(3000, 0.47)))
    op, on = stage.simulate(gp, np.full(gp.size, 0.45), [0, 15], dt)
    final = stage.operating_point(np.array([0.47]), np.array([0.45]))
    assert np.allclose(op[:, -1], final[3, 0], atol=1e-5)
    assert np.allclose(on[:, -1], final[2, 0], atol=1e-5)
    # code 15 carries more Cs, so it peaks higher right after the step
    assert np.max(op[1] - on[1]) > np.max(op[0] - on[0])


def test_stage_model_limits_at_the_tail_current():
    current, r_load = 300e-6, 500.0
    stage = stateye.CmlStage(_linear_stage(current=current, r_load=r_load), 10e-15, 5e-15)
    gp, gn = np.array([0.7]), np.array([0.3])
    x = stage.operating_point(gp, gn)
    # all of both tails through one device once the other is off
    assert (x[3, 0] - x[2, 0]) == pytest.approx(2 * current * r_load, rel=1e-3)


# Statistical eye

def _known_eye(amplitude, bits=BITS):
    return np.where(bits == 1, amplitude, -amplitude).astype(float)


def test_q_at_1e12():
    assert stateye.q_of_ber(1e-12) == pytest.approx(7.0345, abs=1e-3)
    with pytest.raises(ModelError):
        stateye.q_of_ber(0.0)


def test_statistical_eye_of_a_known_eye_and_noise():
    y = _known_eye(0.05)
    flat = np.zeros(y.size)
    eye = stateye.statistical_eye(y, flat, BITS, noise_v_rms=0.8e-3, jitter_s_rms=0.0)
    expected = 0.1 - 2 * 7.0345 * 0.8e-3
    assert eye["plus"] == pytest.approx(expected, abs=1e-5)
    assert eye["minus"] == pytest.approx(expected, abs=1e-5)
    # twice the noise closes it by another 11 mV
    wide = stateye.statistical_eye(y, flat, BITS, noise_v_rms=1.6e-3, jitter_s_rms=0.0)
    assert eye["worst"] - wide["worst"] == pytest.approx(2 * 7.0345 * 0.8e-3, abs=1e-5)


def test_jitter_goes_through_the_slope():
    y = _known_eye(0.05)
    slope = np.full(y.size, 2e9)   # 2 mV per ps
    eye = stateye.statistical_eye(y, slope, BITS, noise_v_rms=0.0, jitter_s_rms=1e-12)
    assert eye["worst"] == pytest.approx(0.1 - 2 * 7.0345 * 2e-3, abs=1e-5)


def test_margin_to_thresholds():
    y = _known_eye(0.05)
    flat = np.zeros(y.size)
    margin = stateye.statistical_eye(y, flat, BITS, 0.8e-3, 0.0, thresholds={"plus": 0.02, "minus": -0.01})
    q = 7.0345 * 0.8e-3
    assert margin["plus"] == pytest.approx(2 * (0.05 - q - 0.02), abs=1e-5)
    assert margin["minus"] == pytest.approx(2 * (0.05 - q - 0.01), abs=1e-5)
    assert margin["worst"] == margin["plus"]


@pytest.mark.parametrize("smaller", ["plus", "minus"])
def test_worst_slicer_in_both_orders(smaller):
    y = _known_eye(0.05)
    previous = np.roll(BITS, 1)
    target = 1 if smaller == "plus" else 0
    worst_one = np.flatnonzero((previous == target) & (BITS == 1))[3]
    y[worst_one] = 0.02
    eyes = stateye.statistical_eye(y, np.zeros(y.size), BITS, 0.0, 0.0)
    other = "minus" if smaller == "plus" else "plus"
    assert eyes[smaller] == pytest.approx(0.07)
    assert eyes[other] == pytest.approx(0.10)
    assert eyes["worst"] == pytest.approx(0.07)
    plus, minus = stateye.conditional_eyes(y, BITS)
    assert (plus, minus) == ((0.07, 0.10) if smaller == "plus" else (0.10, 0.07))


@pytest.mark.parametrize("y, slope, bits", [
    (np.full(127, np.nan), np.zeros(127), BITS),
    (np.zeros(126), np.zeros(127), BITS),
    (np.zeros(127), np.zeros(126), BITS),
    (np.zeros(127), np.zeros(127), BITS * 2),
])
def test_statistical_eye_refuses_garbled_samples(y, slope, bits):
    with pytest.raises(ModelError):
        stateye.statistical_eye(y, slope, bits)


def test_dfe_errors_count_a_wrong_bit_and_its_propagation():
    y = _known_eye(0.05)
    assert stateye.dfe_errors(y, BITS, 0.0, 0.0) == (0, 254)
    k = int(np.flatnonzero(BITS == 1)[5])
    y[k] = -0.01
    errors, counted = stateye.dfe_errors(y, BITS, 0.0, 0.0)
    assert (errors, counted) == (2, 254)
    # with thr_p above every one, each 1 decided after a decided 1 fails, so a run of n ones
    # loses n // 2 of them
    errors, _ = stateye.dfe_errors(_known_eye(0.05), BITS, 0.06, 0.0)
    runs = [len(run) for run in "".join(map(str, np.roll(BITS, -int(np.argmin(BITS))))).split("0") if run]
    assert errors == 2 * sum(n // 2 for n in runs)


# Parameter sets

def _params():
    temps = [-40.0, 105.0]
    y_cold = np.tile(_known_eye(0.06), (16, 1))
    y_hot = np.tile(_known_eye(0.04), (16, 1))
    codes = np.arange(-127, 128)
    return {"temps_c": temps, "bits": BITS.tolist(), "y_v": [y_cold.tolist(), y_hot.tolist()],
            "dydt_v_per_s": np.zeros((2, 16, 127)).tolist(), "centre_s": [[6e-10] * 16, [6.2e-10] * 16],
            "thr_v": [(codes * 2e-3).tolist(), (codes * 1.8e-3).tolist()],
            "trim_v": [(np.arange(-31, 32) * 3e-3).tolist()] * 2, "offset_v": {"p": 0.0, "m": 0.0, "e": 0.0}}


def test_parameter_set_interpolates_in_temperature():
    state = stateye.at_temperature(_params(), 32.5)
    assert state["y_v"][0][np.flatnonzero(BITS)[0]] == pytest.approx(0.05)
    assert state["centre_s"][3] == pytest.approx(6.1e-10)
    assert state["thr_v"][127 + 10] == pytest.approx(10 * 1.9e-3)
    with pytest.raises(ModelError):
        stateye.at_temperature(_params(), 125.0)


def test_eye_report_of_known_codes():
    codes = {"ctle": 3, "thr_p": 5, "thr_m": -5, "thr_e": 30, "trim_p": 1, "trim_m": 0, "trim_e": 0}
    report = stateye.eye_report(_params(), codes, -40.0, noise_v_rms=0.8e-3, jitter_s_rms=0.0)
    assert report["eye_plus_v"] == pytest.approx(0.12)
    # thr_p: 5 codes of 2 mV and one trim code of 3 mV
    assert report["margin_plus_v"] == pytest.approx(2 * (0.06 - 0.013))
    assert report["margin_minus_v"] == pytest.approx(2 * (0.06 - 0.010))
    assert report["errors"] == 0
    # the nearest bit sits 47 mV from its threshold, 59 sigma of the 0.8 mV noise
    assert report["estimated_ber"] < 1e-300 or report["estimated_ber"] == 0.0
    with pytest.raises(ModelError):
        stateye.eye_report(_params(), dict(codes, thr_p=128), -40.0)


def test_long_cable_loses_19_db_hot():
    scale = stateye.long_cable_scale(19.0)
    assert stateye.scaled_loss_db(scale, 105.0) == pytest.approx(19.0, abs=0.01)
    assert stateye.scaled_loss_db(1.0, 105.0) == pytest.approx(channel.loss_db(105.0), abs=1e-6)
    assert 1.1 < scale < 1.25


def test_estimated_ber_of_a_known_distance():
    y = _known_eye(0.05)
    # thresholds 4.8 mV under the ones, 6 sigma of 0.8 mV, where Q(6) = 9.866e-10; the zeros are far
    ber = stateye.estimated_ber(y, np.zeros(y.size), BITS, 0.0452, 0.0452, noise_v_rms=0.8e-3, jitter_s_rms=0.0)
    assert ber == pytest.approx(np.count_nonzero(BITS) * 9.866e-10 / BITS.size, rel=1e-3)
    # twice the noise is 3 sigma
    wide = stateye.estimated_ber(y, np.zeros(y.size), BITS, 0.0452, 0.0452, noise_v_rms=1.6e-3, jitter_s_rms=0.0)
    assert wide == pytest.approx(np.count_nonzero(BITS) * 1.3499e-3 / BITS.size, rel=1e-3)


def test_stage_model_time_and_frequency_agree_with_gate_coupling():
    stage = stateye.CmlStage(_linear_stage(), 10e-15, 8e-15, c_gs=50e-15, c_gd=5e-15)
    f = 2e9
    dt = 0.5e-12
    t = np.arange(int(14 / f / dt)) * dt
    gp = 0.45 + 1e-3 * np.sin(2 * np.pi * f * t)
    op, on = stage.simulate(gp, np.full(t.size, 0.45), [8], dt)
    out = (op - on)[0]
    last = t >= 6 / f
    basis = np.exp(-2j * np.pi * f * t[last])
    measured = 2 * np.mean((out[last] - out[last].mean()) * basis) / 1e-3
    expected = stage.transfer([f], [8], 0.45, 0.45)[0][0, 0] * np.exp(-0.5j * np.pi)
    # the sine's phasor is -j at the start, so the output phasor is h times that
    assert abs(measured - expected) < 0.01 * abs(expected)
    # and the gate coupling matters here
    plain = stateye.CmlStage(_linear_stage(), 10e-15, 8e-15).transfer([f], [8], 0.45, 0.45)[0][0, 0]
    assert abs(plain - expected * 1j) > 0.03 * abs(plain)


def test_stages_run_side_by_side_give_what_each_gives_alone():
    # unequal loads, tails and capacitances, so that a column given another stage's numbers shows
    near = stateye.CmlStage(_linear_stage(r_load=500.0), 10e-15, 5e-15, c_gs=20e-15, c_gd=2e-15)
    far = stateye.CmlStage(_linear_stage(gm=3e-3, current=200e-6, r_load=700.0), 30e-15, 9e-15)
    dt = UI / 128
    t = np.arange(4000) * dt
    gp = [0.45 + 0.02 * np.sin(2 * np.pi * 2e9 * t), 0.45 + 0.2 * np.sign(np.sin(2 * np.pi * 1e9 * t))]
    gn = [np.full(t.size, 0.45), 0.9 - gp[1]]
    codes = [[0, 15], [3]]
    together = stateye.simulate_stages([near, far], gp, gn, codes, dt)
    for stage, p, n, c, (op, on) in zip((near, far), gp, gn, codes, together):
        alone = stateye.simulate_stages([stage], [p], [n], [c], dt)[0]
        assert op.shape == (len(c), t.size)
        assert np.array_equal(op, alone[0]) and np.array_equal(on, alone[1])
    assert not np.allclose(together[0][0][0], together[1][0][0])
    with pytest.raises(ModelError):
        stateye.simulate_stages([near, far], [gp[0], gp[1][:100]], [gn[0], gn[1][:100]], codes, dt)


def test_transfer_with_a_known_linearisation_is_the_same():
    stage = stateye.CmlStage(_linear_stage(), 10e-15, 8e-15, c_gs=50e-15, c_gd=5e-15)
    freq = np.array([1e8, 2e9, 20e9])
    linear = stateye.CmlStage(_linear_stage(), 1e-15, 1e-15).linearised(0.45, 0.45)
    known = stage.transfer(freq, [0, 8], 0.45, 0.45, linear)
    for got, expected in zip(known, stage.transfer(freq, [0, 8], 0.45, 0.45)):
        assert np.array_equal(got, expected)
