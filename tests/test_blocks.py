import shutil

import numpy as np
import pytest

from model import blocks, channel, measure, pulse, stateye
from model.blocks import BlockError

UI = 125e-12

NETLIST = """* cells
.subckt other a b
Nip a b 0 0 nmos_lvt l=20n nfin=4
.ends other
.subckt ctle_stage inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vdd vss
Rlp vdd outn {530*rscale}
Nip outn inp sp vss nmos_slvt l=20n nfin=192 adeo={192*1.2e-15}  $ input pair
Ntp sp vbn vss vss nmos_lvt l=20n nfin=60
.ends ctle_stage
"""


def test_stage_device_is_read_from_the_cell():
    assert blocks.stage_device(NETLIST, "Nip") == "nmos_slvt l=20n nfin=192 adeo={192*1.2e-15}"
    assert blocks.stage_device(NETLIST, "Ntp") == "nmos_lvt l=20n nfin=60"


def test_stage_device_missing_fails():
    with pytest.raises(BlockError):
        blocks.stage_device(NETLIST, "Nin")
    with pytest.raises(BlockError):
        blocks.stage_device(NETLIST.replace("ctle_stage", "ctle_other"), "Nip")


def test_printed_values(tmp_path):
    log = tmp_path / "dc.log"
    log.write_text("junk\nv(vbn) = 3.65e-01\n@r.xdc1.rs[resistance] = 7.8e+02\n")
    values = blocks.read_printed(log, ["v(vbn)", "@r.xdc1.rs[resistance]"])
    assert values == {"v(vbn)": 0.365, "@r.xdc1.rs[resistance]": 780.0}
    with pytest.raises(BlockError):
        blocks.read_printed(log, ["v(vcm)"])
    log.write_text("v(vbn) = 3.65e-01\nv(vbn) = 3.66e-01\n")
    with pytest.raises(BlockError):
        blocks.read_printed(log, ["v(vbn)"])
    log.write_text("v(vbn) = nonsense\n")
    with pytest.raises(BlockError):
        blocks.read_printed(log, ["v(vbn)"])


def test_slope_at_zero():
    x = np.linspace(-0.3, 0.3, 301)
    assert blocks.slope_at_zero(x, 2.5 * x + 0.1) == pytest.approx(2.5)
    with pytest.raises(BlockError):
        blocks.slope_at_zero(np.array([0.2, 0.3]), np.array([0.2, 0.3]))


def _clock_file(path, delay, vdd=0.7):
    t = np.arange(0, blocks.CLOCK_STOP, 0.5e-12)
    source_mid = blocks.CLOCK_SOURCE_DELAY + 15e-12 / 0.8 / 2
    phase = (t - source_mid - delay) % UI
    v = np.where(phase < UI / 2, vdd, 0.0)
    path.write_text(" time v(ck_s)\n" + "".join(f" {a:.6e} {b:.6e}\n" for a, b in zip(t, v)))
    return path


def test_clock_delay_is_read_from_the_source_midpoint(tmp_path):
    assert blocks.read_clock(_clock_file(tmp_path / "clock.txt", 26e-12), 0.7) == pytest.approx(26e-12, abs=0.6e-12)
    assert blocks.read_clock(_clock_file(tmp_path / "clock.txt", 41e-12), 0.7) == pytest.approx(41e-12, abs=0.6e-12)


def test_clock_run_without_edges_fails(tmp_path):
    path = tmp_path / "clock.txt"
    t = np.arange(0, blocks.CLOCK_STOP, 1e-12)
    path.write_text(" time v(ck_s)\n" + "".join(f" {a:.6e} 0\n" for a in t))
    with pytest.raises(BlockError):
        blocks.read_clock(path, 0.7)
    path.write_text(" time v(ck_s)\n 0 0\n 1e-10 0.7\n")
    with pytest.raises(BlockError):
        blocks.read_clock(path, 0.7)


def test_missing_chain_files_fail(tmp_path):
    with pytest.raises((BlockError, measure.MeasureError)):
        blocks.read_chain(tmp_path, "chain", pulse.harmonics(127, UI, 40e9))


def test_clock_source_delay_puts_the_edge_at_the_centre():
    # source 50 % point plus the path must land on t_first + centre, modulo a UI
    delay = blocks.clock_source_delay(630e-12, 26e-12, 0.2e-9)
    mid = delay + 15e-12 / 0.8 / 2
    assert (mid + 26e-12 - 0.2e-9 - 630e-12) % UI == pytest.approx(0.0, abs=1e-15)


def test_dac_table_interpolates_a_subset_and_refuses_gaps():
    codes = np.arange(-127, 128)
    result = {"thr_codes": [-127, 0, 127], "thr_v": [-0.254, 0.0, 0.254]}
    table = blocks._dac_table(result, "thr", codes)
    assert table[127 + 64] == pytest.approx(0.128)
    with pytest.raises(BlockError):
        blocks._dac_table({"thr_codes": [0, 127], "thr_v": [0.0, 0.254]}, "thr", codes)
    with pytest.raises(BlockError):
        blocks._dac_table({"thr_codes": [-127, 127]}, "thr", codes)
    with pytest.raises(BlockError):
        blocks._dac_table({"thr_codes": [-127, 0, 127], "thr_v": [0.0, float("nan"), 0.1]}, "thr", codes)


def test_dac_stand_in_is_linear():
    thr, trim, source = blocks.dac_thresholds(None, None, 25.0, stand_in=True)
    assert thr.size == 255 and trim.size == 63
    assert thr[-1] == pytest.approx(127 * 1.82e-3)
    assert trim[0] == pytest.approx(-31 * 2.7e-3)
    assert "stand-in" in source


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_pad_voltage_from_the_line_and_the_pad_impedance(tmp_path):
    """The model's driver-to-pad algebra against an AC run of the SPICE channel into a load."""
    freq = pulse.harmonics(127, UI, 8e9)[::20]
    deck = "\n".join([
        "channel into a pad load",
        channel.spice_channel(25.0, delay=0.5e-9),
        "vdrv drv 0 dc 0 ac 1", "rdrv drv near 50", "xch near pad coax_channel",
        "rpad pad 0 50", "cpad pad 0 200f",
        ".control", f"ac lin {freq.size} {freq[0]:.9e} {freq[-1]:.9e}",
        "set wr_singlescale", "set wr_vecnames", "wrdata pad.txt v(pad)", ".endc", ".end", ""])
    channel.run_ngspice(deck, tmp_path, "pad")
    f, v_pad = channel.read_ac_data(tmp_path / "pad.txt", "v(pad)")
    z = 50.0 / (1 + 2j * np.pi * f * 50.0 * 200e-15)
    model = stateye.lane_channel(f, 25.0) * z / (z + 50.0)
    assert np.max(np.abs(v_pad - model)) < 2e-3
