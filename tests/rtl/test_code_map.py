import re

import pytest

from model import lanedeck
from tests.rtl.simulate import SimulationError, results, run_testbench

CODE_KEYS = ("ctle", "thr_p", "thr_m", "thr_e", "trim_p", "trim_m", "trim_e")
MAP_LINE = re.compile(r"^map (.*)$", re.M)


def rtl_to_pin(port, index):
    """rx_lane's pin name of bit index of an rx_ctrl code port."""
    if port == "ctle_units":
        return f"{lanedeck.CTLE_PREFIX}{index}"
    key, side = port.rsplit("_", 1)
    enp, enn = lanedeck.DAC_PINS[key]
    return f"{enp if side == 'enp' else enn}{index}"


def parse_map(log):
    """(codes, pin levels by rx_lane pin name) of each map line of tb_code_map."""
    rows = []
    for text in MAP_LINE.findall(log):
        fields = dict(item.split("=") for item in text.split())
        codes = {key: int(fields.pop(key)) for key in CODE_KEYS}
        pins = {}
        for port, bits in fields.items():
            if not re.fullmatch(r"[01]+", bits):
                raise ValueError(f"{port} reads {bits}")
            for index, level in enumerate(reversed(bits)):
                pins[rtl_to_pin(port, index)] = int(level)
        rows.append((codes, pins))
    return rows


# rx_lane's code pins: the CTLE lines and every DAC's enables
CODE_PINS = ({f"{lanedeck.CTLE_PREFIX}{i}" for i in range(lanedeck.CTLE_LINES)}
             | {pin for key in lanedeck.DAC_PINS for pin in lanedeck.dac_pin_names(key)})


def mismatches(rows):
    """Every code pin where the logic and the decks' mapping disagree, or that one of them lacks."""
    found = []
    for codes, pins in rows:
        wanted = lanedeck.logic_pins(codes)
        for name in sorted(CODE_PINS | set(pins)):
            if pins.get(name) != wanted.get(name):
                found.append(f"{codes}: {name} logic {pins.get(name)} decks {wanted.get(name)}")
    return found


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    log = run_testbench("tb_code_map", ["tb_code_map.sv"], tmp_path_factory.mktemp("code_map"))
    checks, failures, failed = results(log)
    assert failures == 0, "\n".join(failed)
    return parse_map(log)


def test_every_code_reaches_the_pins_as_the_decks_drive_them(rows):
    assert len(rows) == 255
    for key, low, high in [("ctle", 0, 15), ("thr_p", -127, 127), ("thr_m", -127, 127), ("thr_e", -127, 127),
                           ("trim_p", -31, 31), ("trim_m", -31, 31), ("trim_e", -31, 31)]:
        assert {codes[key] for codes, _ in rows} == set(range(low, high + 1)), key
    assert len(rows[0][1]) == 15 + 3 * 14 + 3 * 10
    bad = mismatches(rows)
    assert not bad, f"{len(bad)} pins differ, first: " + "; ".join(bad[:5])


def test_known_lines():
    log = ("map ctle=3 thr_p=5 thr_m=-5 thr_e=0 trim_p=-2 trim_m=0 trim_e=1 ctle_units=000000000000111"
           " thr_p_enp=0000000 thr_p_enn=0000101 thr_m_enp=0000101 thr_m_enn=0000000 thr_e_enp=0000000"
           " thr_e_enn=0000000 trim_p_enp=00010 trim_p_enn=00000 trim_m_enp=00000 trim_m_enn=00000"
           " trim_e_enp=00000 trim_e_enn=00001\n")
    rows = parse_map(log)
    assert mismatches(rows) == []
    pins = rows[0][1]
    assert pins[rtl_to_pin("thr_p_enn", 0)] == 1 and pins[rtl_to_pin("thr_p_enn", 2)] == 1
    assert pins[rtl_to_pin("thr_m_enp", 0)] == 1 and pins[rtl_to_pin("trim_p_enp", 1)] == 1
    assert sum(pins[rtl_to_pin("ctle_units", i)] for i in range(15)) == 3


@pytest.mark.parametrize("swap", [("thr_p_enp=0000000", "thr_p_enn=0000101", "thr_p_enp=0000101", "thr_p_enn=0000000"),
                                  ("trim_e_enp=00000", "trim_e_enn=00001", "trim_e_enp=00001", "trim_e_enn=00000"),
                                  ("ctle_units=000000000000111", "", "ctle_units=111000000000000", "")],
                         ids=["thr_sign", "trim_sign", "ctle_order"])
def test_a_slip_is_caught(swap):
    log = ("map ctle=3 thr_p=5 thr_m=0 thr_e=0 trim_p=0 trim_m=0 trim_e=1 ctle_units=000000000000111"
           " thr_p_enp=0000000 thr_p_enn=0000101 thr_m_enp=0000000 thr_m_enn=0000000 thr_e_enp=0000000"
           " thr_e_enn=0000000 trim_p_enp=00000 trim_p_enn=00000 trim_m_enp=00000 trim_m_enn=00000"
           " trim_e_enp=00000 trim_e_enn=00001\n")
    assert mismatches(parse_map(log)) == []
    old_p, old_n, new_p, new_n = swap
    slipped = log.replace(old_p, new_p)
    if old_n:
        slipped = slipped.replace(old_n, new_n)
    assert mismatches(parse_map(slipped))


def test_a_missing_port_is_caught():
    log = ("map ctle=0 thr_p=0 thr_m=0 thr_e=0 trim_p=0 trim_m=0 trim_e=0 ctle_units=000000000000000"
           " thr_p_enp=0000000 thr_p_enn=0000000\n")
    assert mismatches(parse_map(log))


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        parse_map("map ctle=0 thr_p=0 thr_m=0 thr_e=0 trim_p=0 trim_m=0 trim_e=0 ctle_units=0000x0000000000\n")
    with pytest.raises(KeyError):
        parse_map("map ctle=0 thr_p=0\n")
    with pytest.raises(SimulationError):
        results("map ctle=0\n")
