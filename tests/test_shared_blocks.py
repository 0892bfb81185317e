import fcntl
import threading
import time

import numpy as np
import pytest

from model import blocks, lanedeck
from model.blocks import BlockError


CELLS = """* The cells of bench {bench}
* lane_bias
.subckt lane_bias iref vcm vbn vbdac vdd vss
Rb iref vbn {{1k*rscale}}
.ends lane_bias
* ctle_stage
.subckt ctle_stage inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vdd vss
Rlp vdd outn {{530*rscale}}
Nip outn inp sp vss nmos_slvt l=20n nfin=192
Ntp sp vbn vss vss nmos_lvt l=20n nfin=60
.ends ctle_stage
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A sign-off run folder with the kit's files stood in for, and no real simulation."""
    kit = tmp_path / "kit"
    (kit / "asap7" / "models" / "osdi").mkdir(parents=True)
    (kit / "asap7" / "models" / "osdi" / "bsimcmg.osdi").write_bytes(b"device model")
    (kit / "models.pm").write_text("* models\n.model nmos_lvt nmos level=72\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.delenv("SIGNOFF_WIRE", raising=False)
    calls = []

    def simulate(corner, temp, run_dir, jobs, freq, codes, parallel, dac_stand_in):
        calls.append((corner.run_dir, temp))
        rng = np.random.default_rng(len(calls))
        n = freq.size
        return blocks.Blocks(
            corner=corner.name, temp_c=temp, vdd=corner.vdd, freq=freq, z_pad=rng.normal(size=n) + 1j,
            fe=rng.normal(size=n) + 0j, stage1=rng.normal(size=(16, n)) + 0j, stage2=rng.normal(size=(16, n)) + 0j,
            low_freq=np.arange(5.0), fe_low=rng.normal(size=5), dc1_in=np.linspace(-0.4, 0.4, 9),
            dc1_out=rng.normal(size=9), dc2_in=np.linspace(-0.6, 0.6, 9), dc2_out=rng.normal(size=9),
            ac={"inp": rng.normal(size=(16, n))}, stage={"vbn": 0.36, "device_table": rng.normal(size=(4, 4))},
            clock_delay_s=27e-12, thr_v=rng.normal(size=255), trim_v=rng.normal(size=63),
            dac_source="stand-in linear steps", cpu_s={"chain": 10.0, "dc": 29.0, "clock": 12.0})

    monkeypatch.setattr(blocks, "_simulate", simulate)
    monkeypatch.setattr(blocks, "_sources_digest", "sources one")

    def bench(name, corner="tt", cells=None, models=None):
        """The corner of one bench of the run, as signoff hands it over."""
        folder = tmp_path / "run" / "spec" / name / corner
        folder.mkdir(parents=True, exist_ok=True)
        if models is not None:
            (kit / "models.pm").write_text(models)
        header = folder / "header.spice"
        header.write_text(f"* {corner}\n.include {kit / 'models.pm'}\n.temp 25\n.param vdd=0.7\n")
        netlist = folder / "cells.spice"
        netlist.write_text(cells or CELLS.format(bench=name))
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        return lanedeck.Corner(corner, "tt", 0.7, 25.0, 1.0, 1.0, header, netlist, folder)

    return {"bench": bench, "calls": calls, "shared": tmp_path / "run" / blocks.SHARED_FOLDER}


def _same(a, b):
    for name in ("freq", "z_pad", "fe", "stage1", "stage2", "dc1_out", "dc2_out", "thr_v", "trim_v"):
        assert np.array_equal(getattr(a, name), getattr(b, name)), name
    assert np.array_equal(a.ac["inp"], b.ac["inp"])
    assert np.array_equal(a.stage["device_table"], b.stage["device_table"])
    assert a.clock_delay_s == b.clock_delay_s


def test_a_second_bench_reads_what_the_first_computed(run):
    first = blocks.extract(run["bench"]("model"), 25.0, dac_stand_in=True)
    second = blocks.extract(run["bench"]("lane"), 25.0, dac_stand_in=True)
    assert len(run["calls"]) == 1
    _same(first, second)
    assert first.cpu_s == {"chain": 10.0, "dc": 29.0, "clock": 12.0} and first.origin == "simulated here"
    # the CPU was spent in the model bench, so the lane bench claims none of it
    assert second.cpu_s == {}
    assert "spec/model/tt" in second.origin
    assert len(list(run["shared"].glob("*.entry"))) == 1


@pytest.mark.parametrize("change", ["cells", "models", "sources", "temperature", "wire", "stand_in"])
def test_a_changed_input_misses(run, monkeypatch, change):
    blocks.extract(run["bench"]("model"), 25.0, dac_stand_in=True)
    temp, stand_in = 25.0, True
    if change == "cells":
        corner = run["bench"]("lane", cells=CELLS.format(bench="lane").replace("nfin=60", "nfin=64"))
    elif change == "models":
        corner = run["bench"]("lane", models="* models\n.model nmos_lvt nmos level=72 tox=1n\n")
    else:
        corner = run["bench"]("lane")
    if change == "sources":
        monkeypatch.setattr(blocks, "_sources_digest", "sources two")
    elif change == "temperature":
        temp = -40.0
    elif change == "wire":
        monkeypatch.setenv("SIGNOFF_WIRE", "2")
    elif change == "stand_in":
        monkeypatch.setattr(blocks, "_dac_bench", lambda: None)
        stand_in = False
    blocks.extract(corner, temp, dac_stand_in=stand_in)
    assert len(run["calls"]) == 2


def test_comment_lines_and_paths_do_not_matter(run, tmp_path):
    a = tmp_path / "a.sp"
    b = tmp_path / "elsewhere" / "b.sp"
    b.parent.mkdir()
    a.write_text("* bench one\n.subckt x a b\nR1 a b 1k\n.ends x\n")
    b.write_text("* bench two\n\n.subckt x a b\n* a note\nR1 a b 1k\n.ends x\n")
    assert blocks.file_digest(a) == blocks.file_digest(b)
    b.write_text("* bench two\n.subckt x a b\nR1 a b 2k\n.ends x\n")
    assert blocks.file_digest(a) != blocks.file_digest(b)


def test_outside_signoff_nothing_is_shared(run, monkeypatch):
    corner = run["bench"]("model")
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_HEADER")
    blocks.extract(corner, 25.0, dac_stand_in=True)
    blocks.extract(corner, 25.0, dac_stand_in=True)
    assert len(run["calls"]) == 2
    assert not run["shared"].exists()


def test_a_folder_outside_a_spec_folder_shares_nothing(run, monkeypatch, tmp_path):
    corner = run["bench"]("model")
    folder = tmp_path / "standalone" / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert blocks.shared_folder(lanedeck.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, corner.header, corner.netlist,
                                                folder)) is None
    # a corner of another folder than the one signoff names is not the bench's own
    assert blocks.shared_folder(corner) is None


def test_concurrent_callers_compute_once(run, monkeypatch):
    corners = [run["bench"](name) for name in ("model", "lane", "code_step_lane")]
    stub = blocks._simulate

    def slow(*args):
        time.sleep(0.5)
        return stub(*args)

    monkeypatch.setattr(blocks, "_simulate", slow)
    # SIGNOFF_DIR names one bench per process; threads share it, so each names its own folder here
    monkeypatch.setattr(blocks, "shared_folder", lambda corner: run["shared"])
    results = [None] * len(corners)
    start = threading.Barrier(len(corners))

    def call(index):
        start.wait()
        results[index] = blocks.extract(corners[index], 25.0, dac_stand_in=True)

    threads = [threading.Thread(target=call, args=(i,)) for i in range(len(corners))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(run["calls"]) == 1
    for result in results[1:]:
        _same(results[0], result)
    assert sum(result.origin == "simulated here" for result in results) == 1


def test_a_failed_computation_leaves_no_entry_and_frees_the_lock(run, monkeypatch):
    corner = run["bench"]("model")
    stub = blocks._simulate

    def failing(*args):
        raise BlockError("ngspice run chain failed")

    monkeypatch.setattr(blocks, "_simulate", failing)
    with pytest.raises(BlockError, match="chain failed"):
        blocks.extract(corner, 25.0, dac_stand_in=True)
    assert not list(run["shared"].glob("*.entry"))
    assert not list(run["shared"].glob("*.tmp"))
    for lock in run["shared"].glob("*.lock"):
        with open(lock, "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    monkeypatch.setattr(blocks, "_simulate", stub)
    blocks.extract(corner, 25.0, dac_stand_in=True)
    assert len(run["calls"]) == 1


@pytest.mark.parametrize("garble", ["payload", "truncated", "header", "empty", "other_key"])
def test_a_garbled_entry_fails(run, garble):
    blocks.extract(run["bench"]("model"), 25.0, dac_stand_in=True)
    entry = next(run["shared"].glob("*.entry"))
    data = entry.read_bytes()
    head, _, payload = data.partition(b"\n")
    if garble == "payload":
        middle = len(payload) // 2
        data = head + b"\n" + payload[:middle] + bytes([payload[middle] ^ 1]) + payload[middle + 1:]
    elif garble == "truncated":
        data = data[:-10]
    elif garble == "header":
        data = b"junk\n" + payload
    elif garble == "empty":
        data = b""
    else:
        data = head.replace(entry.stem[:8].encode(), b"00000000") + b"\n" + payload
    entry.write_bytes(data)
    with pytest.raises(BlockError, match="cannot be read"):
        blocks.extract(run["bench"]("lane"), 25.0, dac_stand_in=True)
    assert len(run["calls"]) == 1


def test_the_store_hands_back_the_first_value(tmp_path):
    store = blocks.SharedStore(tmp_path / "shared")
    value = {"y": np.linspace(0, 1, 7)}
    got, origin = store.fetch("k1", lambda: value, "first bench")
    assert origin is None and got is value
    got, origin = store.fetch("k1", lambda: pytest.fail("computed twice"), "second bench")
    assert origin == "first bench" and np.array_equal(got["y"], value["y"])


def test_block_key_follows_the_deck_and_the_included_content(run):
    corner = run["bench"]("model")
    lanedeck.write_spiceinit(corner.run_dir)
    text, _ = blocks.chain_deck(corner, 25.0)
    key = blocks.block_key([("chain", text)], 25.0, True, corner.run_dir)
    assert key == blocks.block_key([("chain", text)], 25.0, True, corner.run_dir)
    assert key != blocks.block_key([("chain", text.replace("ac lin", "ac dec"))], 25.0, True, corner.run_dir)
    assert str(corner.netlist) not in blocks.deck_digest_text(text, corner.run_dir)
    corner.netlist.unlink()
    with pytest.raises(BlockError):
        blocks.block_key([("chain", text)], 25.0, True, corner.run_dir)
