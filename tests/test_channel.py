import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import channel, driver
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


# RLGC model

def test_loss_at_both_ends_of_temperature():
    cold = channel.loss_db(-40)
    hot = channel.loss_db(105)
    assert cold == pytest.approx(13.25, abs=0.05)
    assert hot == pytest.approx(16.25, abs=0.05)
    assert cold < channel.loss_db(25) < hot


def test_dc_loss_is_the_series_resistance():
    # 10 m at 0.12 ohm/m between two 50 ohm ports
    assert abs(channel.s21(25, [0.0])[0]) == pytest.approx(100 / 101.2, rel=1e-6)
    r_cold = 1.2 * (1 - channel.COPPER_TCR * 65)
    assert abs(channel.s21(-40, [0.0])[0]) == pytest.approx(100 / (100 + r_cold), rel=1e-6)


def test_lossless_matched_line_has_no_loss_and_its_delay():
    f = np.array([1e9, 4e9])
    abcd = channel.line_abcd(f, 2.0, 50.0, 2.25)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    gain = 2 / (a + b / 50 + c * 50 + d)
    delay = 2.0 * 1.5 / channel.SPEED_OF_LIGHT
    assert gain == pytest.approx(np.exp(-2j * np.pi * f * delay), abs=1e-9)


def test_loss_in_db_scales_with_length():
    rdc, rskin = channel.conductor(25)

    def loss(length):
        abcd = channel.line_abcd([4e9], length, 50.0, 2.25, rdc, rskin, channel.TAN_DELTA)
        a, b, c, d = abcd[0, 0, 0], abcd[0, 0, 1], abcd[0, 1, 0], abcd[0, 1, 1]
        return -20 * np.log10(abs(2 / (a + b / 50 + c * 50 + d)))

    assert loss(10.0) == pytest.approx(2 * loss(5.0), rel=0.01)


def test_skin_and_dielectric_laws():
    rdc, rskin = channel.conductor(25)
    z, y = channel.line_params([4e9, 16e9], 50.0, 2.25, rdc, rskin, channel.TAN_DELTA)
    assert z[1].real / z[0].real == pytest.approx(2.0, rel=0.01)
    z_ref, y_ref = channel.line_params([channel.F_EPS_REF], 50.0, 2.25, tan_delta=channel.TAN_DELTA)
    assert y_ref[0].real / y_ref[0].imag == pytest.approx(channel.TAN_DELTA, rel=1e-9)
    assert y[0].real / y[0].imag == pytest.approx(channel.TAN_DELTA, rel=0.1)


def test_resistance_rises_with_temperature():
    cold = channel.conductor(-40)
    hot = channel.conductor(105)
    assert hot[0] > cold[0] and hot[1] > cold[1]
    assert hot[1] / cold[1] == pytest.approx((1 + 80 * channel.RSKIN_TC) / (1 - 65 * channel.RSKIN_TC))


def test_temperature_outside_range_fails():
    with pytest.raises(ValueError, match="outside"):
        channel.loss_db(125)
    with pytest.raises(ValueError, match="outside"):
        channel.coax_network(-55, [1e9])


def test_network_is_reciprocal_and_agrees():
    network = channel.coax_network(105, [0.0, 1e9, 4e9])
    assert network.nports == 2
    assert np.allclose(network.s[:, 1, 0], network.s[:, 0, 1])
    assert -20 * np.log10(abs(network.s[2, 1, 0])) == pytest.approx(channel.loss_db(105), abs=1e-9)
    assert np.all(abs(network.s[:, 0, 0]) < 0.15)


def test_bulk_delay():
    # 10 m at c/1.5 plus two connectors, less the dielectric's dispersion below 100 GHz
    delay = channel.bulk_delay_s(25)
    assert 50.0e-9 < delay < 50.25e-9
    assert channel.bulk_delay_s(105) == pytest.approx(delay, rel=1e-4)


# fit and SPICE text

def test_fit_is_stable_and_close():
    for temp in (-40, 105):
        fit = channel.fit_s21(temp)
        assert np.all(fit.poles.real < 0)
        assert fit.worst_error < 3e-3
        assert fit.order <= 20
        assert fit.response([0.0])[0].real == pytest.approx(abs(channel.s21(temp, [0.0])[0]), rel=1e-6)


def test_spice_text_is_fixed_and_unscaled():
    text = channel.spice_channel(25, 0.5e-9)
    channel.fit_s21.cache_clear()
    assert channel.spice_channel(25, 0.5e-9) == text
    assert ".subckt coax_channel near far" in text and ".ends coax_channel" in text
    assert "td=5.000000000e-10 rel=10" in text
    for word in ("rscale", "cscale", "{", "ltra", "txl", "cpl"):
        assert word not in text.lower()
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RCGT":
            nodes.update(fields[1:3] if fields[0][0] in "RC" else fields[1:5])
    assert len(nodes - {"0"}) < 40
    bulk = channel.spice_channel(25)
    assert f"td={channel.bulk_delay_s(25):.9e}" in bulk


def test_spice_delay_argument_checked():
    with pytest.raises(ValueError, match="bulk"):
        channel.spice_channel(25, "half")
    with pytest.raises(ValueError, match="positive"):
        channel.spice_channel(25, 0.0)


# ngspice runs

def test_spice_loss_matches_model(tmp_path):
    for temp in (-40, 105):
        loss = channel.spice_loss_db(temp, tmp_path / f"t{temp}")
        assert loss == pytest.approx(channel.loss_db(temp), abs=0.05)


def test_loss_ignores_passive_spread(tmp_path):
    # The driver and channel are bench parts, so a corner's rscale and cscale must not move them.
    losses = [channel.spice_loss_db(105, tmp_path / f"s{scale}", f".param rscale={scale} cscale={scale}")
              for scale in (0.85, 1.15)]
    assert losses[0] == pytest.approx(losses[1], abs=0.05)
    assert losses[0] == pytest.approx(channel.loss_db(105), abs=0.05)


def test_pulse_matches_fft_of_s21(tmp_path):
    temp, delay, step = 25, 0.5e-9, 0.5e-12
    bits = [1, 0]
    deck = "\n".join([
        "coax channel pulse",
        channel.spice_channel(temp, delay),
        driver.pwl_text(bits, node="src", idle=0.0),
        "Rdrv src near 50",
        "Xchannel near far coax_channel",
        "Rload far 0 50",
        ".control",
        "tran 1p 4n 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.dat v(far)",
        ".endc",
        ".end",
        "",
    ])
    channel.run_ngspice(deck, tmp_path, "pulse")
    data = np.loadtxt(tmp_path / "pulse.dat", skiprows=1)
    assert len(data) > 3900
    t, v_spice = data[:, 0], data[:, 1]

    grid = np.arange(int(64e-9 / step)) * step
    reference = channel.far_end_waveform(temp, driver.waveform(bits, grid, idle=0.0), step, delay)
    v_fft = np.interp(t, grid, reference)
    peak = v_fft.max()

    # one UI of 0.6 V through about 14.6 dB, arriving after the T line
    assert 0.15 < peak < 0.3
    assert 0.5e-9 < t[np.argmax(v_fft)] < 0.8e-9
    assert np.max(np.abs(v_spice - v_fft)) < 0.03 * peak


# garbled or missing results

def write(path, text):
    path.write_text(text)
    return path


def test_loss_from_ac_known_answer():
    freqs = np.array([1e9, 4e9, 8e9])
    assert channel.loss_from_ac(freqs, np.array([0.5, 0.05, 0.5])) == pytest.approx(20.0)
    assert channel.loss_from_ac(freqs[::-1], np.array([0.5, 0.05j, 0.25])) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="no AC point"):
        channel.loss_from_ac(np.array([1e9, 2e9]), np.array([0.5, 0.5]))
    with pytest.raises(MeasureError, match="S21"):
        channel.loss_from_ac(freqs, np.array([0.5, 0.0, 0.5]))


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        channel.read_ac_data(tmp_path / "absent.dat")
    with pytest.raises(MeasureError, match="no data rows"):
        channel.read_ac_data(write(tmp_path / "header.dat", " frequency v(far) v(far)\n"))
    with pytest.raises(MeasureError, match="unparsed"):
        channel.read_ac_data(write(tmp_path / "text.dat", "frequency v(far) v(far)\n4e9 0.1 nan?\n"))
    with pytest.raises(MeasureError, match="missing"):
        channel.read_ac_data(write(tmp_path / "other.dat", "frequency v(pad) v(pad)\n4e9 0.1 0.2\n"))


def test_ngspice_without_ac_data_fails(tmp_path):
    deck = "op only\nV1 a 0 1\nR1 a 0 50\n.control\nop\nset wr_vecnames\nwrdata s21.dat v(a)\n.endc\n.end\n"
    channel.run_ngspice(deck, tmp_path)
    with pytest.raises(MeasureError, match="frequency"):
        channel.read_ac_data(tmp_path / "s21.dat")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        channel.run_ngspice("broken deck\nR1 a\n.tran 1p 1n\n.end\n", tmp_path, "broken")


def test_bench_prints_one_figure_or_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n")

    def bench(temp, header=header):
        env = dict(os.environ, SIGNOFF_TEMP=temp, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header))
        return subprocess.run([sys.executable, "benches/channel.py"], cwd=ROOT, env=env,
                              capture_output=True, text=True)

    good = bench("-40")
    assert good.returncode == 0
    figures = [line for line in good.stdout.splitlines() if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("loss_db = ")
    assert 13.0 <= float(figures[0].split("=")[1]) <= 13.5
    assert ".include" in (tmp_path / "channel.sp").read_text()

    bad = bench("hot")
    assert bad.returncode != 0 and "channel bench" in bad.stderr and bad.stdout == ""
    missing = bench("-40", header=tmp_path / "absent.spice")
    assert missing.returncode != 0 and "header" in missing.stderr and missing.stdout == ""
