import dataclasses
import math

import numpy as np
import pytest

from test_post_loop import LOOP_START, PERIOD, RESET_CYCLES, Record
from turnsense import block_runs, deck, loop_bench, model, model_bench, post_loop, trim_bench
from turnsense.model import Parameters, calibrate, level
from turnsense.ones import count_ones
from turnsense.waves import Wave, WaveError

STEP = 248.76e-6
BINARY = tuple(STEP * 2 ** bit for bit in range(6))


def ideal(**changes):
    """Ideal integrators at the design's gains and DAC levels, with no offset, noise or leak.

    At 0 K the switched caps' kT/C is zero too, so nothing but the loop's own quantization is left.
    """
    base = Parameters(a1=2.0, a2=0.5, dac1=0.1, dac2=0.4, gain1=math.inf, gain2=math.inf, switched1=6e-12,
                      cs1=4e-12, vref=0.6, int1_offset=0.0, int2_offset=0.0, comp_offset=0.0, v1_release=0.0,
                      weights=BINARY, half_step=-STEP / 2, white=0.0, flicker=0.0, temperature=0.0, tau=12e-9)
    return dataclasses.replace(base, **changes)


# the loop testbench's record

def v2_signal(record, ramps):
    """v2 through the six search steps, one model ramp each.

    v2 is zero from each step's reset and takes the ramp's k-th value in the low half of the k-th
    cycle after it, where v1 moves too. The verify reset clears it again.
    """
    times, values = [0.0], [0.0]
    value = 0.0
    for step, ramp in enumerate(ramps):
        reset = RESET_CYCLES[step]
        times += [record.t(reset, 0.6e-9), record.t(reset, 0.8e-9)]
        values += [value, 0.0]
        value = 0.0
        for k, after in enumerate(ramp[1:], start=1):
            fall = record.t(reset + k, PERIOD / 2)
            times += [fall + 1e-9, fall + 101e-9]
            values += [value, after]
            value = after
    verify = RESET_CYCLES[len(ramps)]
    times += [record.t(verify, 0.6e-9), record.t(verify, 0.8e-9)]
    values += [value, 0.0]
    return times, values


def loop_wave(record, v2, **changes):
    """The record's signals and the given v2 on one time axis that holds every corner of them."""
    signals = {"clk": record.clock(), "bitstream": record.bitstream(),
               "ready": record.logic(lambda cycle: int(cycle >= LOOP_START)),
               "int_reset": record.logic(record.int_reset_level), "vin": record.vin(), "v1": record.v1(), "v2": v2}
    for bit in range(6):
        signals[f"trim{bit}"] = record.logic(lambda cycle, bit=bit: (record.trim_at(cycle) >> bit) & 1)
    signals.update(changes)
    end = record.t(record.cycles - 1, 0.3 * PERIOD)
    time = np.unique(np.concatenate([np.asarray(times) for times, _ in signals.values()] + [[end]]))
    time = time[time <= end]
    return Wave(time, {name: np.interp(time, *signal) for name, signal in signals.items()}, source="synthetic loop record")


def model_ramps(params, calibration):
    """v2 after each integration of every search step, as the model runs it at the step's trial code."""
    quiet = [0.0] * model.STEP_CYCLES
    return [model.ramp(model.Integrators(params), code, True, quiet).v2 for code in calibration.trials]


# an offset the search trims to zero at code 32, and a comparator a hair below zero
TRIMMED = ideal(int1_offset=-STEP / 2, comp_offset=-1e-12)
# v2 at a decision over the input-referred offset of its ramp
SCALE = TRIMMED.a1 * TRIMMED.a2 * model.RAMP_SUM


@pytest.fixture(scope="module")
def matched():
    """A record whose trial codes and v2 are the model's own, with the model's parameters."""
    params = TRIMMED
    calibration = calibrate(params)
    record = Record(offset=0.0, decisions=calibration.decisions)
    ramps = model_ramps(params, calibration)
    return params, calibration, record, ramps


def test_record_follows_the_model_search(matched):
    _, calibration, record, _ = matched
    assert calibration.code == 32
    assert tuple(record.codes) == calibration.trials and record.code == calibration.code


def test_search_record_reads_each_decision(matched):
    _, calibration, record, _ = matched
    # v2 values of our own, unlike one another and unlike the ramps around them
    ramps = [[0.0] * 16 + [(step + 1) * 1.7e-3 * (-1) ** step, 9.9e-3] for step in range(6)]
    sequence, trials, v2 = loop_bench.search_record(loop_wave(record, v2_signal(record, ramps)))
    assert trials == list(calibration.trials)
    assert v2 == pytest.approx([ramp[16] for ramp in ramps], abs=1e-15)
    assert len(sequence.reset_edges) == 8


@pytest.mark.parametrize("step", [0, 3, 5])
def test_search_record_reads_after_sixteen_integrations(matched, step):
    _, _, record, _ = matched
    # the 15th and 17th values next to the 16th must not leak into the reading
    ramps = [[0.0] * 18 for _ in range(6)]
    ramps[step][15:18] = [-4e-3, 2.5e-3, 7e-3]
    _, _, v2 = loop_bench.search_record(loop_wave(record, v2_signal(record, ramps)))
    assert v2[step] == pytest.approx(2.5e-3, abs=1e-15)
    assert sum(abs(value) for number, value in enumerate(v2) if number != step) == 0


def test_agreement_with_the_models_own_v2(matched):
    params, calibration, record, ramps = matched
    wave = loop_wave(record, v2_signal(record, ramps))
    transistors = post_loop.figures(wave)
    result = loop_bench.agreement(params, wave, transistors)

    for step, code in enumerate(calibration.trials):
        assert result[f"decision{step}_code"] == code
        expected = calibration.v2[step] / SCALE * 1e6
        assert result[f"decision{step}_uv"] == pytest.approx(expected, abs=1e-9)
        assert result[f"decision{step}_model_uv"] == pytest.approx(expected, abs=1e-9)
        # ideal integrators: v2 after 16 integrations is a1 a2 120 times the ramp's input
        assert expected == pytest.approx((params.int1_offset + level(params, code, search=True)) * 1e6, abs=1e-9)
    assert result["decision_diff_uv"] == pytest.approx(0.0, abs=1e-6)

    assert result["model_code"] == transistors["code"] == 32
    assert result["model_offset_uv"] == pytest.approx((params.int1_offset + level(params, 32)) * 1e6, abs=1e-9)
    assert result["offset_diff_uv"] == pytest.approx(abs(result["model_offset_uv"] - transistors["offset_uv"]))

    # the model runs on the record's own inputs from the same start
    start = model.start_and_run(params, record.vin_levels[:2 * post_loop.WINDOW])
    assert result["model_ones20"] == count_ones(start.bits, 0, post_loop.WINDOW)
    assert result["model_ones40"] == count_ones(start.bits, post_loop.WINDOW, post_loop.WINDOW)
    assert result["ones20_diff"] == result["model_ones20"] - transistors["ones20"]


@pytest.mark.parametrize("step", [0, 2, 5])
@pytest.mark.parametrize("offset", [50e-6, -50e-6])
def test_agreement_catches_a_decision_off_by_fifty_microvolts(matched, step, offset):
    params, _, record, ramps = matched
    ramps = [list(ramp) for ramp in ramps]
    # the same input-referred offset at the decision of one step
    for k in range(16, 18):
        ramps[step][k] += offset * SCALE
    wave = loop_wave(record, v2_signal(record, ramps))
    result = loop_bench.agreement(params, wave, post_loop.figures(wave))
    assert result["decision_diff_uv"] == pytest.approx(50.0, rel=1e-2)
    assert result[f"decision{step}_uv"] - result[f"decision{step}_model_uv"] == pytest.approx(offset * 1e6, rel=1e-2)


@pytest.mark.parametrize("resets, reason", [
    (lambda cycle: cycle <= RESET_CYCLES[0] or cycle == LOOP_START - 1, "2 integrator resets, fewer than"),
    (lambda cycle: cycle <= RESET_CYCLES[0], "no verify ramp"),
])
def test_record_without_the_search_resets_fails(matched, resets, reason):
    _, _, record, ramps = matched
    int_reset = record.logic(lambda cycle: int(resets(cycle)))
    with pytest.raises(WaveError, match=reason):
        loop_bench.search_record(loop_wave(record, v2_signal(record, ramps), int_reset=int_reset))


# the model testbench

@pytest.mark.parametrize("text, sample", [("", model_bench.NOMINAL_SEED), ("17", 17), ("0", 0), (" 42 ", 42)])
def test_seed(monkeypatch, text, sample):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    assert model_bench.seed() == sample


def test_seed_without_a_sample_is_the_nominal_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert model_bench.seed() == model_bench.NOMINAL_SEED


@pytest.mark.parametrize("text", ["seven", "1.5", "0x10"])
def test_seed_that_is_not_a_whole_number_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(block_runs.RunError, match="not a whole number"):
        model_bench.seed()


def test_model_figures_of_ideal_integrators():
    # +1.1 mV ends on code 27, 4.5 steps down
    result = model_bench.model_figures(ideal(int1_offset=1.1e-3), 1)
    assert list(result) == ["cal_code", "cal_offset_uv", "cal_pass", "raw_offset_uv", "search_offset_uv", "sndr_db"]
    assert result["cal_code"] == 27
    assert result["cal_offset_uv"] == pytest.approx((1.1e-3 - 4.5 * STEP) * 1e6, abs=1e-6)
    assert result["cal_pass"] == 1
    assert result["raw_offset_uv"] == pytest.approx(1100.0)
    assert result["search_offset_uv"] == pytest.approx(1100.0)
    assert result["sndr_db"] > 90


@pytest.mark.parametrize("offset, code", [(20e-3, 0), (-20e-3, 63)])
def test_offset_beyond_the_trim_range_does_not_pass(offset, code):
    result = model_bench.model_figures(ideal(int1_offset=offset), 1)
    assert result["cal_code"] == code
    assert abs(result["cal_offset_uv"]) > model_bench.OFFSET_LIMIT * 1e6
    assert result["cal_pass"] == 0


def test_kt_c_sets_the_sndr_at_room_temperature():
    # 4 k T switched1 / cs1^2 per cycle, 2 band / fs of it in the band, against a 25 mV tone
    params = ideal(temperature=300.0)
    variance = 4 * model.BOLTZMANN * 300.0 * 6e-12 / 4e-12 ** 2
    expected = 10 * math.log10((25e-3 ** 2 / 2) / (variance * 2 * model.BAND / model.CLOCK))
    first = model_bench.model_figures(params, 3)
    assert first["sndr_db"] == pytest.approx(expected, abs=3.0)
    assert model_bench.model_figures(params, 3) == first


# the trim testbench, with stand-ins for its two ngspice runs

TRIM_LOG = "".join(f"{name} = {value:.6e}\n" for value, name in enumerate(trim_bench.FIGURES, start=1))


def stand_in_runs(monkeypatch, log=TRIM_LOG, step_uv=251.3):
    monkeypatch.setattr(deck, "run", lambda folder, source, header, cells, minutes: log)
    monkeypatch.setattr(trim_bench.counts, "figures", lambda folder: {"iterations": 10, "device_evaluations": 900})
    monkeypatch.setattr(block_runs, "run", lambda folder, header, cells, vdd: {"trim_step_uv": step_uv,
                                                                               "device_evaluations": 4321})


def test_trim_figures_hold_the_block_runs_to_the_testbench(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch)
    result = trim_bench.figures(tmp_path, "header.spice", "cells.spice", 1.2)
    testbench_step = float(trim_bench.FIGURES.index("step_uv") + 1)
    assert result["step_uv"] == testbench_step
    assert result["block_run_step_uv"] == 251.3
    assert result["trim_spread_uv"] == pytest.approx(abs(251.3 - testbench_step))
    assert result["block_run_evaluations"] == 4321
    assert result["device_evaluations"] == 900


def test_trim_figures_fail_on_a_missing_figure(monkeypatch, tmp_path):
    stand_in_runs(monkeypatch, log=TRIM_LOG.replace("settle_uv", "settled_uv"))
    with pytest.raises(deck.DeckError, match="settle_uv"):
        trim_bench.figures(tmp_path, "header.spice", "cells.spice", 1.2)
