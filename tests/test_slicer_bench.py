import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
slicer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer)


def muted(offset, step):
    """Muted decision of a slicer whose offset is offset, trimmed by code * step."""
    return lambda code: int(offset > code * step)


# Calibration walk

@pytest.mark.parametrize("offset, end, length", [(16e-3, 6, 7), (-37e-3, -13, 14), (1e-3, 1, 2), (-1e-3, -1, 2)])
def test_walk_ends_at_the_first_code_past_the_offset(offset, end, length):
    trim, failed, decisions = slicer.drive(slicer.calibration_walk(), muted(offset, 3e-3))
    assert (trim, failed, len(decisions)) == (end, False, length)


def test_walk_on_a_recorded_sequence():
    (trim, failed, _), codes = slicer.replay(slicer.calibration_walk(), [1, 1, 1, 1, 1, 1, 0])
    assert (trim, failed) == (6, False)
    assert codes == [0, 1, 2, 3, 4, 5, 6]
    (trim, failed, _), codes = slicer.replay(slicer.calibration_walk(), [0] * 13 + [1])
    assert (trim, failed) == (-13, False)
    assert codes[-1] == -13


@pytest.mark.parametrize("first, rail", [(1, 31), (0, -31)])
def test_walk_that_never_changes_side_fails_at_the_rail(first, rail):
    (trim, failed, decisions), codes = slicer.replay(slicer.calibration_walk(), [first] * 32)
    assert (trim, failed) == (rail, True)
    assert len(decisions) == 32 and codes[-1] == rail


def test_walk_record_of_the_wrong_length_fails():
    with pytest.raises(slicer.SlicerError):
        slicer.replay(slicer.calibration_walk(), [1, 1, 0, 0])
    with pytest.raises(slicer.SlicerError):
        slicer.replay(slicer.calibration_walk(), [1, 1, 1])


def test_undecided_output_stops_the_walk():
    (trim, failed, _), _ = slicer.replay(slicer.calibration_walk(), [0, 0, None])
    assert (trim, failed) == (-2, False)


class EarlySlicer:
    """One slicer with offset + trim * 3 mV as threshold, in place of the ngspice process.

    The first decision after a trim code step sees the new code plus overshoot times the step,
    the error that makes an early read differ from a settled one near the end of a walk.
    """

    slicers = 1

    def __init__(self, offset, overshoot):
        self.offset = offset
        self.overshoot = overshoot
        self.trim = 0
        self.cycles = 0

    def step(self, settings, start=False):
        [setting] = settings
        _, trim, v = setting[:3]
        seen = trim if start else trim + self.overshoot * (trim - self.trim)
        self.trim = trim
        self.cycles += 1
        return [int(v > self.offset + seen * 3e-3)]

    def reset(self):
        pass


def settled_end(offset):
    trim, failed, _ = slicer.drive(slicer.calibration_walk(), muted(-offset, 3e-3))
    return trim, failed


# offsets 0.05 mV either side of a code's threshold, where an early read with 5 % overshoot
# or undershoot errs, and offsets far from one
@pytest.mark.parametrize("offset", [12.05e-3, 11.95e-3, -12.05e-3, -11.95e-3, 13.4e-3, -40.1e-3, 1e-3, 0.05e-3, 95e-3])
@pytest.mark.parametrize("overshoot", [0.05, -0.05])
def test_walk_with_early_reads_ends_where_the_settled_walk_does(offset, overshoot):
    bench = EarlySlicer(offset, overshoot)
    [result] = slicer.run_programs(bench, [slicer.slicer_program(3e-3)])
    assert (result["trim"], result["failed"]) == settled_end(offset)
    if not result["failed"]:
        assert abs(result["untrimmed"] - offset) <= slicer.RESOLUTION
        assert abs(result["trimmed"] - (offset + result["trim"] * 3e-3)) <= slicer.RESOLUTION


def test_early_reads_save_cycles_on_a_long_walk():
    settled = EarlySlicer(-40.1e-3, 0.0)
    plain = slicer.run_programs(settled, [slicer.at_setting(slicer.calibration_walk(), lambda c: (0, c, 0.0))])
    early = EarlySlicer(-40.1e-3, 0.0)
    [((trim, failed, decisions), before_settled)] = slicer.run_programs(early, [slicer.settled_walk()])
    assert [(trim, failed, decisions)] == plain
    assert not before_settled
    assert early.cycles == settled.cycles - 13


def test_early_read_that_changes_side_is_read_again():
    # codes 0 to 3 keep the first side, code 4 changes it; then the read of code 4 settled
    walk = slicer.settled_walk()
    settings = [next(walk)] + [walk.send(d) for d in (1, 1, 1, 1, 0)]
    assert settings[0] == (0, 0, 0.0)
    assert all(slicer.early(x) for x in settings[1:5])
    assert settings[5] == (0, 4, 0.0)
    with pytest.raises(StopIteration) as stop:
        walk.send(0)
    assert stop.value.value == ((4, False, [1, 1, 1, 1, 0]), False)


def test_walk_back_finds_an_end_that_an_early_read_missed():
    # the walk ended at -5; the settled reads of -4 and -3 change side too, -2 keeps it
    back = slicer.walk_back(-5, 0, -1)
    assert next(back) == (0, -4, 0.0)
    assert back.send(1) == (0, -3, 0.0)
    assert back.send(1) == (0, -2, 0.0)
    with pytest.raises(StopIteration) as stop:
        back.send(0)
    assert stop.value.value == (-3, [0, 0, 0, 1])
    back = slicer.walk_back(6, 1, 1)
    assert next(back) == (0, 5, 0.0)
    with pytest.raises(StopIteration) as stop:
        back.send(1)
    assert stop.value.value is None


def test_rail_is_read_settled():
    walk = slicer.settled_walk()
    settings = [next(walk)] + [walk.send(1) for _ in range(31)]
    assert settings[-1] == (0, 31, 0.0)
    assert slicer.early(settings[-2])
    with pytest.raises(StopIteration) as stop:
        walk.send(1)
    assert stop.value.value[0][:2] == (31, True)


# Queue of jobs over the slicers of one deck

class QueueSlicers:
    """Slicers whose threshold is their nin1 delvtrand plus trim * 3 mV, in place of ngspice.

    The first decision after a transient starts is inverted. The first after a slicer takes a
    job sees its threshold moved by after_load, and the first after a trim step overshoots by
    overshoot times the step, so that a decision read without its settling cycle shows.
    """

    def __init__(self, slicers=3, overshoot=0.05, after_load=0.3e-3):
        self.slicers = slicers
        self.overshoot = overshoot
        self.after_load = after_load
        self.offset = [None] * slicers
        self.trim = [0] * slicers
        self.loaded = [False] * slicers
        self.fresh = [True] * slicers
        self.cycle = None
        self.cycles = 0
        self.transients = 0
        self.taken = []

    def load(self, slot, key, values):
        assert {name.split(".")[1][-1] for name in values} == {str(slot)}
        self.offset[slot - 1] = values[f"n.xsl{slot}.nin1"]
        self.loaded[slot - 1] = True
        self.taken.append((slot, key))

    def step(self, settings, start=False):
        assert len(settings) == self.slicers
        if start:
            self.cycle = 0
            self.transients += 1
            self.fresh = [True] * self.slicers
        else:
            self.cycle += 1
        self.cycles += 1
        decisions = []
        for k, setting in enumerate(settings):
            _, trim, v = setting[:3]
            if self.offset[k] is None:
                decisions.append(0)
                continue
            seen = trim + self.overshoot * (trim - self.trim[k])
            threshold = self.offset[k] + seen * 3e-3 + (self.after_load if self.loaded[k] else 0.0)
            decision = int(v > threshold)
            decisions.append(1 - decision if self.fresh[k] else decision)
            self.trim[k] = trim
            self.fresh[k] = self.loaded[k] = False
        return decisions

    def reset(self):
        pass


def drawn(offsets):
    """delvtrand values of one seed: each slicer's nin1 carries its offset."""
    values = {}
    for k, offset in enumerate(offsets, 1):
        values |= {f"n.xsl{k}.nin1": offset, f"n.xthr{k}.n1": 0.0, f"n.xtrim{k}.n2": 0.0}
    return values


# 0.05 and -0.2 mV read wrong right after a load of either sign
OFFSETS = {7301: (12.05e-3, -40.1e-3, 1e-3), 7302: (-3.3e-3, 0.05e-3, 25.2e-3), 7303: (-11.95e-3, 6.4e-3, -0.2e-3)}


def queue_jobs(first_early=True):
    for seed, offsets in OFFSETS.items():
        for k in range(1, 4):
            yield (seed, k), k, drawn(offsets), slicer.slicer_program(3e-3, first_early)


@pytest.mark.parametrize("restart_after", [slicer.RESTART_AFTER, 7])
@pytest.mark.parametrize("overshoot, after_load", [(0.05, 0.3e-3), (-0.05, -0.3e-3), (0.05, -0.3e-3)])
@pytest.mark.parametrize("first_early", [True, False])
def test_queue_measures_each_job_on_its_own_offset(restart_after, overshoot, after_load, first_early):
    bench = QueueSlicers(overshoot=overshoot, after_load=after_load)
    results = slicer.run_queue(bench, queue_jobs(first_early), restart_after=restart_after)
    assert sorted(results) == [(seed, k) for seed in OFFSETS for k in range(1, 4)]
    for (seed, k), result in results.items():
        offset = OFFSETS[seed][k - 1]
        assert (result["trim"], result["failed"]) == settled_end(offset)
        assert abs(result["untrimmed"] - offset) <= slicer.RESOLUTION
        assert abs(result["trimmed"] - (offset + result["trim"] * 3e-3)) <= slicer.RESOLUTION
    if restart_after == 7:
        assert bench.transients > 3
    else:
        assert bench.transients == 1


@pytest.mark.parametrize("offset", [-13.4e-3, 22.1e-3])
def test_early_read_after_a_load_saves_its_settling_cycle(offset):
    cycles = []
    for first_early in (True, False):
        bench = QueueSlicers(slicers=1, after_load=0.0, overshoot=0.0)
        # the first job follows the operating point and waits in either case
        slicer.run_queue(bench, [((seed, 1), 1, drawn((offset,)), slicer.slicer_program(3e-3, first_early))
                                 for seed in (1, 2)])
        cycles.append(bench.cycles)
    assert cycles[0] == cycles[1] - 1


def test_wrong_early_first_read_runs_the_walk_again():
    # -0.2 mV reads 0 at zero input after a load that raises the threshold by 0.3 mV, 1 settled
    bench = QueueSlicers(slicers=1, after_load=0.3e-3, overshoot=0.0)
    results = slicer.run_queue(bench, [((1, 1), 1, drawn((-0.2e-3,)), slicer.slicer_program(3e-3, True))])
    assert results[(1, 1)]["trim"] == settled_end(-0.2e-3)[0] == 1
    bench = QueueSlicers(slicers=1, after_load=0.0, overshoot=0.0)
    plain = slicer.run_queue(bench, [((1, 1), 1, drawn((-0.2e-3,)), slicer.slicer_program(3e-3, True))])
    assert plain == results


def test_queue_gives_each_slicer_its_next_job_when_its_own_ends():
    bench = QueueSlicers(after_load=0.0, overshoot=0.0)
    slicer.run_queue(bench, queue_jobs())
    assert len(bench.taken) == 9
    assert sorted(slot for slot, _ in bench.taken[:3]) == [1, 2, 3]
    # the short jobs of 7301 slicers 1 and 3 free their slicers before slicer 2's long walk ends
    assert [key for slot, key in bench.taken if slot == 2][0] == (7301, 2)
    assert len([key for slot, key in bench.taken if slot == 2]) < 3
    # no slicer idles until the queue is empty: far fewer cycles than one seed after another
    lockstep = QueueSlicers(after_load=0.0, overshoot=0.0)
    for seed in OFFSETS:
        slicer.run_queue(lockstep, [((seed, k), k, drawn(OFFSETS[seed]), slicer.slicer_program(3e-3))
                                    for k in range(1, 4)])
    assert bench.cycles < lockstep.cycles - 10


def test_queue_without_a_settling_cycle_after_a_job_goes_wrong():
    bench = QueueSlicers()
    results = slicer.run_queue(bench, queue_jobs(first_early=False), settle=0)
    assert any(abs(r["untrimmed"] - OFFSETS[seed][k - 1]) > slicer.RESOLUTION or
               (r["trim"], r["failed"]) != settled_end(OFFSETS[seed][k - 1])
               for (seed, k), r in results.items())


def test_job_queued_twice_fails():
    jobs = list(queue_jobs())
    with pytest.raises(slicer.SlicerError):
        slicer.run_queue(QueueSlicers(), jobs[:2] + [jobs[0]])


def test_values_move_to_the_slicer_that_takes_the_job():
    values = drawn((1e-3, 2e-3, 3e-3))
    assert slicer.moved(values, 3, 1) == {"n.xsl1.nin1": 3e-3, "n.xthr1.n1": 0.0, "n.xtrim1.n2": 0.0}
    assert slicer.moved(values, 1, 2) == {"n.xsl2.nin1": 1e-3, "n.xthr2.n1": 0.0, "n.xtrim2.n2": 0.0}
    with pytest.raises(slicer.SlicerError):
        slicer.moved(values, 4, 1)



# Output still on its way at the pause

class SlowSlicers(QueueSlicers):
    """QueueSlicers whose q is still between the levels at the pause after every change of side.

    With undecided set, q also stays between the levels at every input within 0.1 mV of the
    threshold, as a slicer that has not resolved.
    """

    def __init__(self, undecided=False, **kwargs):
        super().__init__(**kwargs)
        self.undecided = undecided
        self.last = [None] * self.slicers
        self.reads = []

    def step(self, settings, start=False):
        decisions = super().step(settings, start)
        seen = []
        for k, (setting, decision) in enumerate(zip(settings, decisions)):
            self.reads.append((k, setting[2]))
            changed = self.last[k] is not None and decision != self.last[k]
            near = self.offset[k] is not None and abs(setting[2] - self.offset[k] - setting[1] * 3e-3) < 0.1e-3
            seen.append(None if changed or (self.undecided and near) else decision)
            self.last[k] = decision
        return seen


@pytest.mark.parametrize("first_early", [True, False])
def test_queue_reads_an_output_on_its_way_again(first_early):
    bench = SlowSlicers(after_load=0.0, overshoot=0.0)
    results = slicer.run_queue(bench, queue_jobs(first_early))
    for (seed, k), result in results.items():
        offset = OFFSETS[seed][k - 1]
        assert (result["trim"], result["failed"]) == settled_end(offset)
        assert abs(result["untrimmed"] - offset) <= slicer.RESOLUTION
        assert abs(result["trimmed"] - (offset + result["trim"] * 3e-3)) <= slicer.RESOLUTION


@pytest.mark.parametrize("threshold", [12.3e-3, -37.1e-3])
def test_search_reads_an_output_on_its_way_again(threshold):
    bench = SlowSlicers(slicers=1)
    bench.offset[0] = threshold
    found, = slicer.run_programs(bench, [slicer.search(0.0, 8e-3, lambda v: (0, 0, v))])
    assert abs(found - threshold) <= slicer.RESOLUTION


def test_output_that_stays_undecided_places_the_threshold():
    # 0 is the first bisection level of the bracket -8 to 8 mV, read twice and taken as the threshold
    bench = SlowSlicers(slicers=1, undecided=True, overshoot=0.0, after_load=0.0)
    bench.offset[0] = 0.0
    found, = slicer.run_programs(bench, [slicer.search(0.0, 8e-3, lambda v: (0, 0, v))])
    assert found == 0.0
    assert [v for _, v in bench.reads].count(0.0) == 2


# Threshold search

@pytest.mark.parametrize("threshold", [0.0123, -0.0371, 0.2031])
def test_search_finds_a_threshold(threshold):
    found = slicer.drive(slicer.threshold_search(0.0, 8e-3), lambda v: int(v > threshold))
    assert abs(found - threshold) <= slicer.RESOLUTION


def counted(threshold):
    levels = []

    def decide(setting):
        levels.append(setting[2])
        return int(setting[2] > threshold)
    return decide, levels


@pytest.mark.parametrize("threshold, known", [(2.1e-3, (0.0, 0)), (-2.1e-3, (0.0, 1))])
def test_known_decision_answers_the_far_levels_only(threshold, known):
    plain, plain_levels = counted(threshold)
    found = slicer.drive(slicer.search(0.0, 4e-3, lambda v: (0, 0, v)), plain)
    decide, levels = counted(threshold)
    assert slicer.drive(slicer.search(0.0, 4e-3, lambda v: (0, 0, v), known=known), decide) == found
    answered = [v for v in plain_levels if v not in levels]
    assert answered == [-4e-3 if known[1] == 0 else 4e-3]
    assert all(abs(v - known[0]) < slicer.KNOWN_MARGIN or (v > known[0]) != bool(known[1]) for v in levels)


def wrong_first(threshold):
    """Decisions at threshold, the first of them inverted."""
    decide, levels = counted(threshold)

    def first_wrong(setting):
        d = decide(setting)
        return 1 - d if len(levels) == 1 else d
    return first_wrong, levels


@pytest.mark.parametrize("threshold", [-3.7e-3, 3.7e-3, 1.1e-3])
def test_wrong_early_read_is_found_and_read_again(threshold):
    decide, levels = wrong_first(threshold)
    found = slicer.drive(slicer.checked_search(0.0, 4e-3, lambda v: (0, 0, v)), decide)
    assert abs(found - threshold) <= slicer.RESOLUTION / 2
    assert levels.count(levels[0]) >= 2


@pytest.mark.parametrize("threshold", [-2.1e-3, 0.3e-3])
def test_right_early_read_away_from_the_threshold_is_not_read_again(threshold):
    plain, plain_levels = counted(threshold)
    expected = slicer.drive(slicer.search(0.0, 4e-3, lambda v: (0, 0, v)), plain)
    decide, levels = counted(threshold)
    assert slicer.drive(slicer.checked_search(0.0, 4e-3, lambda v: (0, 0, v)), decide) == expected
    assert levels == plain_levels


def test_early_read_comes_first_and_only_first():
    search = slicer.checked_search(0.0, 4e-3, lambda v: (0, 0, v))
    assert slicer.early(next(search))
    assert not slicer.early(search.send(0))


def test_known_decision_within_its_margin_is_read_again():
    decide, levels = counted(0.1e-3)
    slicer.drive(slicer.search(0.0, 0.3e-3, lambda v: (0, 0, v), known=(0.0, 0)), decide)
    assert levels[:2] == [-0.3e-3, 0.3e-3]
    decide, levels = counted(0.1e-3)
    slicer.drive(slicer.search(0.0, 0.3e-3, lambda v: (0, 0, v), known=(0.0, None)), decide)
    assert levels[:2] == [-0.3e-3, 0.3e-3]


@pytest.mark.parametrize("decide", [lambda v: 1, lambda v: 0, lambda v: int(v < 0.01)])
def test_search_without_a_rising_threshold_fails(decide):
    with pytest.raises(slicer.SlicerError):
        slicer.drive(slicer.threshold_search(0.0, 8e-3), decide)


# Worst over samples

@pytest.mark.parametrize("values, index, value", [
    ([3.0, -7.0, 5.0], 1, -7.0), ([-7.0, 3.0, 5.0], 0, -7.0),
    ([5.0, -3.0, 7.5], 2, 7.5), ([7.5, 5.0, -3.0], 0, 7.5)])
def test_worst_is_the_largest_magnitude_with_its_sign(values, index, value):
    assert slicer.worst(values) == (index, value)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(slicer.SlicerError):
        slicer.worst(values)


def sample(untrimmed, trimmed, failed=False):
    return {"untrimmed": untrimmed, "trimmed": trimmed, "failed": failed, "trim": 0, "walk": 1,
            "seed": 1, "slicer": 1}


def figures(samples):
    result = {"samples": samples, "thr_full_scale": 0.25, "trim_full_scale": 0.09}
    return dict(line.split(" = ") for line in slicer.report(result))


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_of_either_sign(order):
    samples = [sample(0.020, 0.0012), sample(-0.031, -0.0019), sample(0.011, 0.0004)][::order]
    got = figures(samples)
    assert float(got["offset_untrimmed_mv"]) == pytest.approx(31.0)
    assert float(got["offset_trimmed_mv"]) == pytest.approx(1.9)
    assert got["cal_failures"] == "0"
    assert float(got["thr_full_scale_mv"]) == pytest.approx(250.0)


def test_failed_calibration_counts_as_a_miss():
    got = figures([sample(0.010, 0.001), sample(0.095, 0.002, failed=True)])
    assert got["cal_failures"] == "1"
    assert float(got["offset_trimmed_mv"]) == pytest.approx(95.0)


# Mismatch

NETLIST = """* two cells
.subckt one a b vss
N1 a b vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15}
Nbig a b vss vss nmos_lvt l=20n
+ nfin=16
R1 a b 1k
.ends one
.subckt two a vss
Nx a a vss vss nmos_lvt l=20n nfin=4
.ends two
"""


def test_devices_come_with_their_fins():
    assert slicer.subckt_devices(NETLIST, "one") == [("n1", 1), ("nbig", 16)]
    assert slicer.subckt_devices(NETLIST, "two") == [("nx", 4)]


def test_device_without_fins_or_a_missing_cell_fails():
    with pytest.raises(slicer.SlicerError):
        slicer.subckt_devices(NETLIST.replace("nfin=4", ""), "two")
    with pytest.raises(slicer.SlicerError):
        slicer.subckt_devices(NETLIST, "three")


def many_devices(nfin, count=400):
    return {cell: [(f"n{i}", nfin) for i in range(count)] for cell in slicer.MISMATCHED}


def test_same_seed_draws_the_same_values():
    devices = many_devices(4, 10)
    first = slicer.draw_mismatch(7301, devices)
    assert first == slicer.draw_mismatch(7301, devices)
    assert first != slicer.draw_mismatch(7302, devices)
    assert len(first) == 3 * 3 * 10
    assert "n.xsl2.n3" in first and "n.xtrim3.n9" in first


@pytest.mark.parametrize("nfin", [1, 4, 16])
def test_sigma_falls_as_the_root_of_the_fins(nfin):
    values = np.array(list(slicer.draw_mismatch(7301, many_devices(nfin)).values()))
    expected = 40e-3 / np.sqrt(nfin)
    assert values.size == 3600
    assert np.std(values) == pytest.approx(expected, rel=0.1)
    assert abs(np.mean(values)) < 0.1 * expected


# ngspice output

def write(path, text):
    path.write_text(text)
    return path


def cycle_file(tmp_path, q_levels, stop=slicer.CLOCK_DELAY + slicer.PAUSE_AT, vdd=0.7):
    t = np.linspace(0.0, stop + 0.3e-12, 400)
    ck = np.where((t > 60e-12) & (t < 120e-12), vdd, 0.0)
    columns = [t]
    names = ["time"]
    for k, level in enumerate(q_levels, 1):
        columns += [np.full_like(t, level * vdd), ck]
        names += [f"v(q{k})", f"v(ck{k})"]
    rows = "\n".join(" ".join(f"{x:.6e}" for x in row) for row in np.array(columns).T)
    return write(tmp_path / "cycle.txt", " ".join(names) + "\n" + rows + "\n"), stop


def test_decisions_from_a_paused_transient(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 0.5])
    assert slicer.read_decisions(path, 3, 0.7, 0, stop) == [1, 0, None]


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        slicer.read_decisions(tmp_path / "cycle.txt", 3, 0.7, 0, 1.5e-10)


def test_garbled_output_fails(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 1.0])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    write(path, "\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        slicer.read_decisions(path, 3, 0.7, 0, stop)


@pytest.mark.parametrize("row", [40, 1, 400])
def test_row_of_another_width_fails(tmp_path, row):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 1.0])
    lines = path.read_text().splitlines()
    lines[row] = lines[row].rsplit(" ", 1)[0]
    write(path, "\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        slicer.read_decisions(path, 3, 0.7, 0, stop)


def test_output_without_its_header_fails(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 1.0])
    write(path, "\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError):
        slicer.read_decisions(path, 3, 0.7, 0, stop)


def test_columns_read_as_written(tmp_path):
    path, _ = cycle_file(tmp_path, [1.0, 0.0, 0.5])
    columns = slicer.read_columns(path)
    assert list(columns) == ["time", "v(q1)", "v(ck1)", "v(q2)", "v(ck2)", "v(q3)", "v(ck3)"]
    assert columns["time"].size == 400
    assert columns["v(q1)"][-1] == pytest.approx(0.7) and columns["v(q2)"][-1] == 0.0
    assert columns["v(q3)"][0] == pytest.approx(0.35)


def test_output_missing_a_slicer_fails(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0])
    with pytest.raises(MeasureError):
        slicer.read_decisions(path, 3, 0.7, 0, stop)


def test_transient_stopped_short_fails(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 1.0])
    with pytest.raises(slicer.SlicerError):
        slicer.read_decisions(path, 3, 0.7, 0, stop + 20e-12)


def test_cycle_without_its_clock_edge_fails(tmp_path):
    path, stop = cycle_file(tmp_path, [1.0, 0.0, 1.0])
    with pytest.raises(slicer.SlicerError):
        slicer.read_decisions(path, 3, 0.7, 1, stop)


# delvtrand on the kit's model, one device

def test_delvtrand_lowers_the_threshold_by_its_value(tmp_path):
    from model import lanedeck, measure

    corner = lanedeck.corner_standalone("tt", tmp_path)
    deck = f"""delvtrand on one device
.include {corner.header}
vda da 0 0.7
vdb db 0 0.7
vg g 0 0.3
Na da g 0 0 nmos_lvt l=20n nfin=2
Nb db g 0 0 nmos_lvt l=20n nfin=2
.control
alter @nb[delvtrand] = 0.03
dc vg 0.1 0.5 0.002
set wr_singlescale
set wr_vecnames
wrdata iv.txt i(vda) i(vdb)
.endc
.end
"""
    data = measure.read_wrdata(lanedeck.run_ngspice(deck, "delvtrand", tmp_path, "iv.txt"))
    vg = measure.vector(data, "v-sweep")
    plain = np.abs(measure.vector(data, "i(vda)"))
    shifted = np.abs(measure.vector(data, "i(vdb)"))
    for current in (1e-7, 1e-6):
        at_plain = np.interp(np.log(current), np.log(plain), vg)
        at_shifted = np.interp(np.log(current), np.log(shifted), vg)
        assert at_plain - at_shifted == pytest.approx(0.03, abs=0.5e-3)
