import pytest

from model import lanedeck


def test_wire_value_follows_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIRE", raising=False)
    assert lanedeck.wire_value() == 1.0
    monkeypatch.setenv("SIGNOFF_WIRE", "2.0")
    assert lanedeck.wire_value() == 2.0


@pytest.mark.parametrize("text", ["", "two", "0", "-1"])
def test_wire_value_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_WIRE", text)
    with pytest.raises(lanedeck.LaneError):
        lanedeck.wire_value()
