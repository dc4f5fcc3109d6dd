# ==============================================================================
# test_characterise.py     Measurement routines of the block characterisation
# ==============================================================================

import math
import pathlib
import sys
import threading

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import characterise as ch                 # noqa: E402
from calring.measure import MeasureError  # noqa: E402

VDD = 1.8
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(time, starts, widths, edge=20e-12):
    """0 to VDD pulses with linear edges, starting at starts and lasting widths."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        value += VDD * (rise - fall)
    return value


# ------------------------------------------------------------------------------
# Logs and tables
# ------------------------------------------------------------------------------

def test_printed_reads_the_last_value():
    log = "vrefp = 1.07\nnoise\nvrefp = 1.08007\n"
    assert ch.printed(log, "vrefp") == pytest.approx(1.08007)


@pytest.mark.parametrize("log", ["", "vrefp = \n", "vrefp = 1e30\n", "vrefpx = 1.0\n"])
def test_printed_refuses_a_missing_or_unmeasured_value(log):
    with pytest.raises(MeasureError):
        ch.printed(log, "vrefp")


def test_read_table_and_grid(tmp_path):
    path = tmp_path / "conv.txt"
    rows = [(offset, 1e-3 * offset + 1e-5 * ring) for ring in (0.8, 0.9) for offset in (-0.1, 0, 0.1)]
    path.write_text("v-sweep i(voi)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in rows))
    inner, outer, table = ch.grid(path, "i(voi)", "v-sweep", [0.8, 0.9])
    assert list(inner) == pytest.approx([-0.1, 0, 0.1])
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(1e-4 + 9e-6)


def test_grid_refuses_a_count_that_does_not_divide(tmp_path):
    path = tmp_path / "conv.txt"
    path.write_text("v-sweep i(voi)\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        ch.grid(path, "i(voi)", "v-sweep", [0.8, 0.9])


@pytest.mark.parametrize("text", ["", "frequency gre\n1 2\n", "v-sweep gre\n1 2\n2 x\n",
                                  "v-sweep gre\n1 2\n2\n", "v-sweep gre\n1 nan\n2 3\n"])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        ch.read_table(path, ["gre"], "v-sweep")


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        ch.read_table(tmp_path / "absent.txt", ["gre"], "v-sweep")


# ------------------------------------------------------------------------------
# Pump compliance and converter pole
# ------------------------------------------------------------------------------

def test_limits_of_finds_the_compliance_either_side():
    offset = np.round(np.arange(-1.0, 0.71, 0.01), 6)
    # Full current from -0.6 to 0.4 V, falling linearly to zero 0.2 V beyond
    current = 5e-6 * np.clip(np.minimum((offset + 0.8) / 0.2, (0.6 - offset) / 0.2), 0, 1)
    low, high = ch.limits_of(offset, current, 0.5)
    assert low == pytest.approx(-0.70, abs=0.011)
    assert high == pytest.approx(0.50, abs=0.011)


def test_limits_of_takes_magnitudes_of_a_sink_current():
    offset = np.round(np.arange(-0.5, 0.51, 0.01), 6)
    current = -4e-6 * np.clip((0.3 - offset) / 0.1, 0, 1)
    low, high = ch.limits_of(offset, current, 0.5)
    assert low == pytest.approx(-0.5)
    assert high == pytest.approx(0.25, abs=0.011)


def test_limits_of_refuses_no_current():
    with pytest.raises(MeasureError):
        ch.limits_of(np.linspace(-1, 1, 11), np.zeros(11), 0.5)


@pytest.mark.parametrize("pole", [2e6, 40e6])
def test_pole_of_a_first_order_gain(pole):
    frequency = np.logspace(3, 10, 141)
    gain = 7e-4 / (1 + 1j * frequency / pole)
    low, found = ch.pole_of(frequency, gain)
    assert low == pytest.approx(7e-4, rel=1e-4)
    assert found == pytest.approx(pole, rel=0.01)


def test_pole_of_refuses_a_flat_gain():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        ch.pole_of(frequency, np.full(31, 1e-3 + 0j))


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def detector_wave(reset, threshold, swap=False):
    """up, dn and wide of the detector schedule with a known reset width and threshold."""
    ref, div, offsets = ch.pfd_schedule()
    time = np.arange(0, ref[-1] + ch.PFD_PERIOD, 2e-12)
    up_width = offsets + reset
    dn_width = np.full(len(ref), reset)
    up = square(time, ref, up_width)
    dn = square(time, div, dn_width)
    wide = np.zeros_like(time)
    for start, width in zip(ref, up_width):
        if width > threshold:
            wide[time >= start + width + 100e-12] = VDD
        else:
            wide[time >= start + width + 100e-12] = 0
    if swap:
        up, dn = dn, up
    return time, up, dn, wide, ref, offsets


def test_reset_width_and_wide_threshold():
    time, up, dn, wide, ref, offsets = detector_wave(220e-12, 1.0e-9)
    reset, threshold = ch.reset_and_threshold(time, up, dn, wide, VDD / 2, ref, offsets)
    assert reset == pytest.approx(220e-12, abs=2e-12)
    step = offsets[-1] - offsets[-2]
    assert abs(threshold - 1.0e-9) <= step / 2 + 2e-12


def test_wide_threshold_follows_the_reset_width():
    # A longer reset makes every pulse longer, so the threshold in pulse width stays
    time, up, dn, wide, ref, offsets = detector_wave(300e-12, 1.2e-9)
    reset, threshold = ch.reset_and_threshold(time, up, dn, wide, VDD / 2, ref, offsets)
    assert reset == pytest.approx(300e-12, abs=2e-12)
    assert abs(threshold - 1.2e-9) <= 26e-12


def test_swapped_up_and_dn_is_refused():
    time, up, dn, wide, ref, offsets = detector_wave(220e-12, 1.0e-9, swap=True)
    with pytest.raises(MeasureError):
        ch.reset_and_threshold(time, up, dn, wide, VDD / 2, ref, offsets)


def test_wide_never_set_is_refused():
    time, up, dn, wide, ref, offsets = detector_wave(220e-12, 5e-9)
    with pytest.raises(MeasureError):
        ch.reset_and_threshold(time, up, dn, wide, VDD / 2, ref, offsets)


# ------------------------------------------------------------------------------
# Divider and ring
# ------------------------------------------------------------------------------

def divider_wave(n, latency, period=1.25e-9, restart=10.3e-9):
    time = np.arange(0, restart + (2 * n + latency + 6) * period, period / 50)
    clocks = period * np.arange(0, int(time[-1] / period) + 1)
    clk = square(time, clocks, np.full(len(clocks), period / 2))
    rst = VDD * np.clip((time - restart) / 100e-12, 0, 1)
    first = clocks[clocks > restart][n + latency - 1] + 150e-12
    outputs = first + n * period * np.arange(2)
    out = square(time, outputs, np.full(2, n // 2 * period))
    return time, clk, rst, out


@pytest.mark.parametrize("latency", [1, 3])
def test_restart_latency(latency):
    time, clk, rst, out = divider_wave(16, latency)
    assert ch.restart_latency(time, clk, rst, out, VDD / 2, 16) == latency


def test_restart_latency_refuses_a_wrong_ratio():
    time, clk, rst, out = divider_wave(16, 2)
    with pytest.raises(MeasureError):
        ch.restart_latency(time, clk, rst, out, VDD / 2, 32)


@pytest.mark.parametrize("latency", [1, 3])
def test_restart_latency_from_one_output_edge(latency):
    time, clk, rst, out = divider_wave(16, latency)
    keep = time < 10.3e-9 + (16 + latency + 1) * 1.25e-9
    args = (time[keep], clk[keep], rst[keep], out[keep], VDD / 2, 16)
    assert ch.restart_latency(*args, ratio=False) == latency
    with pytest.raises(MeasureError):
        ch.restart_latency(*args)


def test_restart_latency_refuses_no_output_edge():
    time, clk, rst, out = divider_wave(16, 2)
    keep = time < 10.3e-9 + 17 * 1.25e-9
    with pytest.raises(MeasureError):
        ch.restart_latency(time[keep], clk[keep], rst[keep], out[keep], VDD / 2, 16, ratio=False)


def ring_file(path, period, vring=1.05, cycles=20, jump=None):
    time = np.arange(0, cycles * period, period / 100)
    starts = period * np.arange(cycles)
    if jump is not None:
        starts[jump:] += 0.4 * period
    clk = square(time, starts, np.full(cycles, period / 2))
    with open(path, "w") as handle:
        handle.write("time v(clk) v(vring)\n")
        for row in zip(time, clk, np.full(len(time), vring)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("frequency", [400e6, 1.2e9])
def test_ring_point(tmp_path, frequency):
    path = tmp_path / "ring.txt"
    ring_file(path, 1 / frequency)
    found, vring = ch.ring_point(path, VDD, 6, 8, 0.1)
    assert found == pytest.approx(frequency, rel=1e-4)
    assert vring == pytest.approx(1.05, rel=1e-6)


def test_ring_point_asks_again_when_short_or_uneven(tmp_path):
    path = tmp_path / "ring.txt"
    ring_file(path, 1e-9, cycles=10)
    assert ch.ring_point(path, VDD, 6, 8, 0.1) is None
    ring_file(path, 1e-9, jump=15)
    assert ch.ring_point(path, VDD, 6, 8, 0.1) is None


def test_ring_plan_step_and_length():
    plans = ch.ring_plan([1.5e-3, 3e-3], lambda current: 1e9 * current / 1.5e-3)
    assert plans[0]["tmax"] == pytest.approx(1 / (50 * 1.25e9), rel=1e-12)
    assert plans[0]["tstop"] == pytest.approx(16 / 0.8e9, rel=1e-12)
    assert plans[1]["tstop"] == pytest.approx(plans[0]["tstop"] / 2, rel=1e-12)
    assert [plan["file"] for plan in plans] == ["ring_00.txt", "ring_01.txt"]


@pytest.mark.parametrize("ratio", [0.85, 1.19])
def test_ring_plan_reads_a_ring_off_its_guess(tmp_path, ratio):
    # Rings at the ends of the spread seen over the corners
    plan = ch.ring_plan([1.5e-3], lambda current: 1e9)[0]
    frequency = ratio * 1e9
    assert 1 / (frequency * plan["tmax"]) >= ch.STEPS_PER_CYCLE
    path = tmp_path / "ring.txt"
    ring_file(path, 1 / frequency, cycles=int(plan["tstop"] * frequency))
    found, _ = ch.ring_point(path, VDD, ch.RING_SKIPPED, ch.RING_COUNTED, ch.RING_SPREAD)
    assert found == pytest.approx(frequency, rel=1e-4)


@pytest.mark.parametrize("outputs", [1, 2])
def test_divider_run_holds_its_outputs_after_the_restart(outputs):
    # Latency up to 3 cycles still leaves the last output edge inside the run
    for phase in ch.DIVIDER_PHASES:
        deck = ch.divider_deck("header.spice", "cells.spice", VDD, phase, outputs)
        stop = float(deck.split("\ntran ")[1].split()[1])
        restart = float(deck.split("Vrst    rsrc 0 pwl(0 0 ")[1].split()[0])
        assert stop - restart >= (outputs * ch.DIVIDER_N + 3.5) / ch.TARGET
    assert ch.DIVIDER_RATIOED in ch.DIVIDER_PHASES


def test_ring_point_refuses_a_garbled_file():
    with pytest.raises(MeasureError):
        ch.ring_point(CASES / "wrdata_garbled.txt", VDD, 6, 8, 0.1)


# ------------------------------------------------------------------------------
# Search over a band table
# ------------------------------------------------------------------------------

def test_search_code_ends_below_the_target():
    band = 400e6 * 1.025 ** np.arange(64)
    code = ch.search_code(band, 32)
    assert band[code] < 800e6 <= band[code + 1]


@pytest.mark.parametrize("n, lowest, code", [(16, 500e6, 0), (48, 400e6, 63)])
def test_search_code_pins_at_the_ends(n, lowest, code):
    band = lowest * 1.01 ** np.arange(64)
    assert ch.search_code(band, n) == code


# ------------------------------------------------------------------------------
# Fake jobs for the step scheduler
# ------------------------------------------------------------------------------

class Trace:
    """Starts and ends of fake jobs, in the order the scheduler saw them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.events = []
        self.running = set()
        self.widest = 0
        self.spares_before = 0      # most spare jobs at once while step main_2 waited

    def start(self, name):
        with self.lock:
            self.events.append(("start", name))
            self.running.add(name)
            self.widest = max(self.widest, len(self.running))
            if ("start", "main_2") not in self.events:
                spares = sum(job.startswith("spare") for job in self.running)
                self.spares_before = max(self.spares_before, spares)

    def end(self, name):
        with self.lock:
            self.events.append(("end", name))
            self.running.discard(name)

    def started(self):
        return [name for kind, name in self.events if kind == "start"]


class FakeJob:
    def __init__(self, name, trace, fails=False):
        self.name, self.trace, self.fails = name, trace, fails
        self.cpu = 0.5
        self.stopped = False

    def start(self):
        self.trace.start(self.name)

    def finish(self):
        self.trace.end(self.name)
        if self.fails:
            raise ch.CharacteriseError(f"{self.name} failed")
        return f"log of {self.name}"

    def stop(self):
        self.stopped = True


def step(trace, name, needs=(), jobs=1, fails=(), **options):
    names = [name] if jobs == 1 else [f"{name}_{index}" for index in range(jobs)]
    return ch.Step(name, tuple(needs),
                   jobs=lambda results: [FakeJob(job, trace, job in fails) for job in names],
                   then=lambda results, logs: sorted(logs), **options)


# ------------------------------------------------------------------------------
# Scheduler order
# ------------------------------------------------------------------------------

def test_one_slot_runs_ready_steps_in_list_order():
    trace = Trace()
    steps = [step(trace, "ring", ["tables"], jobs=2),
             step(trace, "bias"),
             step(trace, "tables", ["bias", "dac"]),
             step(trace, "dac", ["bias"]),
             step(trace, "pfd", spare=True)]
    spent = {}
    results = ch.run_steps(steps, 1, spent)
    assert trace.started() == ["bias", "dac", "tables", "ring_0", "ring_1", "pfd"]
    assert results["ring"] == ["ring_0", "ring_1"]
    assert spent["ring"] == pytest.approx(1.0)


def test_jobs_start_only_after_their_needs_end():
    trace = Trace()
    steps = [step(trace, "bias"), step(trace, "ring_dc"),
             step(trace, "converter", ["bias"]), step(trace, "dac", ["bias"]),
             step(trace, "ring", ["converter", "dac", "ring_dc"], jobs=2),
             step(trace, "divider", spare=True), step(trace, "pfd", ["bias"], spare=True)]
    needs = {"converter": ["bias"], "dac": ["bias"],
             "ring_0": ["converter", "dac", "ring_dc"], "ring_1": ["converter", "dac", "ring_dc"]}
    for _ in range(20):
        trace.events.clear()
        ch.run_steps(steps, 3)
        for job, wanted in needs.items():
            begun = trace.events.index(("start", job))
            assert all(trace.events.index(("end", need)) < begun for need in wanted)
    assert trace.widest <= 3


def test_python_step_runs_once_its_needs_have_results():
    trace = Trace()
    steps = [step(trace, "bias"),
             ch.Step("band", ("bias",), then=lambda results, logs: results["bias"] + ["band"])]
    assert ch.run_steps(steps, 2)["band"] == ["bias", "band"]


def test_spare_steps_hold_one_slot_while_others_wait():
    for _ in range(20):
        trace = Trace()
        steps = [step(trace, "main_1"), step(trace, "main_2", ["main_1"]),
                 step(trace, "spare_1", spare=True), step(trace, "spare_2", spare=True),
                 step(trace, "spare_3", spare=True)]
        ch.run_steps(steps, 3)
        assert trace.started()[:2] == ["main_1", "spare_1"]
        assert trace.spares_before == 1


# ------------------------------------------------------------------------------
# Scheduler failures
# ------------------------------------------------------------------------------

def test_a_failed_job_fails_the_run():
    trace = Trace()
    steps = [step(trace, "bias"), step(trace, "dac", ["bias"], fails=("dac",)),
             step(trace, "band", ["dac"])]
    with pytest.raises(ch.CharacteriseError, match="dac failed"):
        ch.run_steps(steps, 2)
    assert "band" not in trace.started()


def test_a_failed_python_step_fails_the_run():
    def broken(results, logs):
        raise MeasureError("no value of vrefp in the log")
    trace = Trace()
    steps = [step(trace, "bias"), ch.Step("band", ("bias",), then=broken),
             step(trace, "noise", ["band"])]
    with pytest.raises(MeasureError, match="vrefp"):
        ch.run_steps(steps, 2)
    assert trace.started() == ["bias"]


def test_a_failed_optional_step_fails_only_what_needs_it():
    trace = Trace()
    steps = [step(trace, "bias"),
             step(trace, "kicks", ["bias"], jobs=2, fails=("kicks_0",), optional=True),
             step(trace, "node", ["kicks"], optional=True),
             step(trace, "pfd", ["bias"])]
    results = ch.run_steps(steps, 3)
    assert isinstance(results["kicks"], ch.StepFailure)
    assert results["node"] is results["kicks"]
    assert "kicks_0 failed" in str(results["node"].error)
    assert results["pfd"] == ["pfd"]
    assert "node" not in trace.started()


def test_a_required_step_after_a_failed_optional_one_fails_the_run():
    trace = Trace()
    steps = [step(trace, "kicks", fails=("kicks",), optional=True),
             step(trace, "parameters", ["kicks"])]
    with pytest.raises(ch.CharacteriseError, match="kicks failed"):
        ch.run_steps(steps, 2)


@pytest.mark.parametrize("needs, message", [
    ({"a": ["b"], "b": ["a"]}, "never start"),
    ({"a": ["absent"], "b": []}, "unknown"),
])
def test_steps_that_can_never_run_fail(needs, message):
    trace = Trace()
    steps = [step(trace, name, wanted) for name, wanted in needs.items()]
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.run_steps(steps, 2)


def test_two_steps_of_one_name_fail():
    trace = Trace()
    with pytest.raises(ch.CharacteriseError, match="share a name"):
        ch.run_steps([step(trace, "bias"), step(trace, "bias")], 2)


def test_ngspice_failure_fails_the_run(tmp_path):
    deck = "schedule test: a deck that ngspice refuses\nR1 a 0\n.end\n"
    steps = [ch.Step("broken", jobs=lambda results: [ch.Job(tmp_path, "broken", deck, ["out.txt"])])]
    with pytest.raises(ch.CharacteriseError, match="broken"):
        ch.run_steps(steps, 1)


# ------------------------------------------------------------------------------
# Steps of the characterisation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parts", [1, 2, 3])
def test_ring_passes_share_every_point_once(tmp_path, parts):
    currents = [1e-4 * 1.3 ** index for index in range(11)]
    steps = ch.ring_steps("header.spice", "cells.spice", tmp_path, 1.8, (),
                          lambda results: currents, parts)
    assert [step.name for step in steps] == ["ring_1", "ring_2", "ring_3", "ring"]
    jobs = steps[0].jobs({})
    assert len(jobs) == parts
    files = sorted(path.name for job in jobs for path in job.outputs)
    assert files == [f"ring_{index:02d}.txt" for index in range(11)]


def test_converter_decks_split_the_analyses():
    bias = {"vrefp": 0.55, "vrefi": 1.08, "ib_ico": 1e-5, "ib_vp": 1e-5, "ib_vi": 1e-5}
    integral = ch.converter_deck("header.spice", "cells.spice", 1.8, bias, "i")
    proportional = ch.converter_deck("header.spice", "cells.spice", 1.8, bias, "p")
    assert "dc Vxi" in integral and "dc Vxp" not in integral and "\nac " not in integral
    assert "dc Vxi" not in proportional and "dc Vxp" in proportional
    assert proportional.count("\nac dec") == 2 * len(ch.AC_RING)


def test_pump_decks_split_the_sweeps():
    bias = {"vrefp": 0.55, "vrefi": 1.08, "ib_ico": 1e-5, "ib_vp": 1e-5, "ib_vi": 1e-5}
    currents = ch.pump_deck("header.spice", "cells.spice", 1.8, bias, "pump")
    compliance = ch.pump_deck("header.spice", "cells.spice", 1.8, bias, "comply")
    assert currents.count("\ndc Iirp") == currents.count("\ndc Iiri") == 2
    assert "dc Vxi" not in currents and "comply_" not in currents
    assert compliance.count("\ndc Vxi") == 2 and "dc Iir" not in compliance


def test_band_view_gives_the_parameters_band_table():
    from calring.model import LoopParameters
    parameters = LoopParameters.from_json(CASES / "model_typical.json")
    fields = {name: getattr(parameters, name) for name in ch.BandView.BAND_FIELDS}
    assert list(ch.BandView(fields).band_table()) == list(parameters.band_table())
    assert ch.noise_code(parameters.band_table()) == ch.noise_code(ch.BandView(fields).band_table())
