import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

PHOTODIODE = {"pd_cj": 30e-15, "pd_rs": 20.0, "pd_cp": 20e-15, "pd_cin": 15e-15, "pd_lb": 200e-12}


def flat_chain(**changes):
    """A chain whose only band limit is the converter's pole at 10 GHz."""
    parameters = {"pd_cj": 1e-24, "pd_rs": 1e-3, "pd_cp": 1e-24, "pd_cin": 1e-24, "pd_lb": 1e-24,
                  "stage_rin": 50.0, "stage_zt": -300.0, "stage_wz": 1e16, "stage_w0": 1e16, "stage_q": 0.5,
                  "conv_gain": -2.0, "conv_wp": 2 * math.pi * 10e9, "buf_gain": 0.75, "buf_wp": 1e16,
                  "dac_zero": 0.075, "cmp_offset": 0.0, "thermal_shelf": 1.0, "thermal_tau": 10e-9}
    parameters.update({f"dac_bit{bit}": -0.0024 * 2 ** bit for bit in range(6)})
    parameters.update(changes)
    return parameters


def test_numbers_take_spice_suffixes():
    assert model_bench.spice_number("200p") == pytest.approx(200e-12)
    assert model_bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model_bench.spice_number("20") == 20.0
    with pytest.raises(model_bench.ModelError):
        model_bench.spice_number("{cj}")


def test_photodiode_is_read_from_the_fixture():
    assert model_bench.photodiode(ROOT / "bench" / "fixture.spice") == pytest.approx(PHOTODIODE)


def test_a_fixture_without_the_bond_wire_fails(tmp_path):
    fixture = tmp_path / "fixture.spice"
    fixture.write_text("cj pdj 0 30f\nrs pdj pda 20\ncp pda 0 20f\ncin in 0 15f\n")
    with pytest.raises(model_bench.ModelError, match="pd_lb"):
        model_bench.photodiode(fixture)


def test_rational_fit_recovers_two_poles_and_a_zero():
    frequency = numpy.geomspace(1e9, 40e9, 60)
    s = 2j * math.pi * frequency
    numerator = numpy.array([-270.0, -270.0 / 1.4e12])
    denominator = numpy.array([1.0, 1 / (1.6e11 * 0.87), 1 / 1.6e11 ** 2])
    response = numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)
    found_numerator, found_denominator = model_bench.fit_rational(frequency, response, 1, 2)
    assert found_numerator == pytest.approx(numerator, rel=1e-6)
    assert found_denominator == pytest.approx(denominator, rel=1e-6)


def test_equation_one_gives_back_its_input_resistance():
    frequency = numpy.geomspace(1e9, 40e9, 60)
    transfer = model_bench.current_transfer(frequency, 35.0, PHOTODIODE)
    assert model_bench.input_resistance(frequency, transfer, PHOTODIODE) == pytest.approx(35.0, rel=0.01)


def test_first_fall_of_one_pole():
    frequency = numpy.geomspace(1e8, 1e11, 121)
    magnitude = 400 / numpy.abs(1 + 1j * frequency / 10e9)
    reference_db, bandwidth = model_bench.first_fall(frequency, magnitude)
    # 3 dB under the 1 GHz level, not under the DC level: f^2 = (10 GHz)^2 (2 (1 + 0.01) - 1)
    assert bandwidth == pytest.approx(10e9 * math.sqrt(1.02), rel=0.005)
    assert reference_db == pytest.approx(20 * math.log10(400 / abs(1 + 0.1j)), abs=0.01)


def test_first_fall_takes_the_first_of_two_crossings():
    # a dip to -4 dB near 10 GHz that climbs back above -3 dB before the final fall at 40 GHz
    frequency = numpy.geomspace(1e9, 1e11, 201)
    level = numpy.where(frequency < 20e9, -4 * numpy.exp(-numpy.log(frequency / 10e9) ** 2 / 0.05), 0.0)
    level = level - 20 * numpy.log10(numpy.abs(1 + 1j * frequency / 40e9) / abs(1 + 1j * 1e9 / 40e9))
    _, bandwidth = model_bench.first_fall(frequency, 10 ** (level / 20))
    assert 8e9 < bandwidth < 10e9


def test_first_fall_without_a_fall_fails():
    frequency = numpy.geomspace(1e9, 1e10, 11)
    with pytest.raises(model_bench.ModelError):
        model_bench.first_fall(frequency, numpy.ones(11))


def test_dac_bits_from_codes_near_balance():
    # an even DAC of 2.4 mV a code with bit 5 one code heavy, 75 mV at code 000000
    weights = [-0.0024 * 2 ** bit for bit in range(5)] + [-0.0024 * 33]

    def level(code):
        return 0.075 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    codes = [32, 31, 33, 34, 36, 40, 48]
    parameters = model_bench.dac_parameters([level(code) for code in codes])
    assert parameters["dac_zero"] == pytest.approx(0.075)
    assert parameters["dac_bit5"] == pytest.approx(-0.0792)
    assert parameters["dac_bit0"] == pytest.approx(-0.0024)
    assert parameters["dac_bit4"] == pytest.approx(-0.0384)
    with pytest.raises(model_bench.ModelError):
        model_bench.dac_parameters([level(code) for code in codes[:6]])


@pytest.mark.parametrize("threshold", [0.3e-3, -0.7e-3])
def test_comparator_offset_has_the_sign_that_cancels_the_threshold(threshold):
    inputs = numpy.linspace(-2e-3, 2e-3, 9)
    offset = model_bench.comparator_offset(inputs, 600 * (inputs - threshold))
    assert offset == pytest.approx(-threshold, abs=1e-9)


def test_comparator_without_a_crossing_fails():
    inputs = numpy.linspace(-2e-3, 2e-3, 9)
    with pytest.raises(model_bench.ModelError):
        model_bench.comparator_offset(inputs, 600 * (inputs + 5e-3))


def test_garbled_and_missing_wrdata_fail(tmp_path):
    garbled = tmp_path / "model_dac.txt"
    garbled.write_text(" 0 0.07\n 1 0.06 9\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_wrdata(garbled, 1, False)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_wrdata(tmp_path / "none.txt", 1, False)


def test_model_tone_sweep_finds_a_known_pole(tmp_path):
    model_bench.write_parameters(tmp_path / "model.params", flat_chain())
    tones = model_bench.tone_sweep(tmp_path, tmp_path / "model.params")
    reference_db, bandwidth = model_bench.first_fall(tones[:, 0], tones[:, 1])
    # 3 dB under the 1 GHz level of a 10 GHz pole
    assert bandwidth == pytest.approx(10e9 * math.sqrt(1.02), rel=0.01)
    assert reference_db == pytest.approx(20 * math.log10(450 / abs(1 + 0.1j)), abs=0.02)


def test_model_stops_on_a_missing_parameter(tmp_path):
    parameters = flat_chain()
    del parameters["buf_wp"]
    model_bench.write_parameters(tmp_path / "model.params", parameters)
    with pytest.raises(model_bench.ModelError):
        model_bench.tone_sweep(tmp_path, tmp_path / "model.params")


def eye(tmp_path, parameters):
    model_bench.write_parameters(tmp_path / "model.params", parameters)
    model_bench.run(["iverilog", "-g2012", "-o", "eye.vvp", f"-Pprbs31_eye.PARAMETERS=\"{tmp_path / 'model.params'}\"",
                     "-Pprbs31_eye.BITS=1200", "-Pprbs31_eye.EDGE_PS=0.0", "-Pprbs31_eye.STEP_PS=1.0",
                     str(ROOT / "model" / "prbs31_eye.sv"), str(ROOT / "model" / "tia_model.sv")],
                    tmp_path, "iverilog.log")
    text = model_bench.run(["vvp", "-n", "eye.vvp"], tmp_path, "eye.log")
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("conv_gain", [-2.0, 2.0])
def test_prbs31_eye_of_one_pole_in_either_polarity(tmp_path, conv_gain):
    # A pole with exp(-UI/tau) = 1/4, sampled at the end of each bit, leaves the lowest one at
    # 3/4 and the highest zero at 1/4 of the step, and the mean levels 3/4 apart: 66.7 %.
    figures = eye(tmp_path, flat_chain(conv_wp=math.log(4) / 40e-12, conv_gain=conv_gain))
    assert figures["eye_pct"] == pytest.approx(66.7, abs=1.0)
    assert figures["swing_mv"] == pytest.approx(0.75 * 100e-6 * 450 * 1e3, rel=0.03)


def test_dac_levels_are_read_from_the_log_and_a_missing_one_fails():
    log = "".join(f"dac_level_{index} = {0.01 * index:.6e}\n" for index in range(7))
    assert model_bench.dac_levels(log) == pytest.approx([0.01 * index for index in range(7)])
    with pytest.raises(model_bench.ModelError):
        model_bench.dac_levels(log.replace("dac_level_4", "dac_level_x"))
    with pytest.raises(model_bench.ModelError):
        model_bench.dac_levels(log.replace("4.000000e-02", "nan?"))


def test_an_ngspice_error_in_the_log_fails():
    model_bench.check_log("Doing analysis at TEMP = 27\ndac_level_0 = 1e-3\n")
    with pytest.raises(model_bench.ModelError, match="1 errors"):
        model_bench.check_log('dac_level_0 = 1e-3\nError: no such vector "1.2\n')


def bumps(amplitudes, peak=150e-12, level=0.02, width=3e-12, step=0.5e-12, stop=400e-12):
    """Narrow bumps one UI apart around a main cursor at `peak`, on a level."""
    time = numpy.arange(0.0, stop, step)
    response = numpy.full(len(time), level)
    for k, amplitude in zip((-1, 0, 1, 2), amplitudes):
        response += amplitude * numpy.exp(-((time - peak - k * 40e-12) / width) ** 2)
    return time, response


@pytest.mark.parametrize("sign", [1, -1])
def test_cursors_of_a_known_response_in_either_polarity(sign):
    amplitudes = [sign * value for value in (0.002, 0.045, -0.0068, 0.0011)]
    values, phase = model_bench.cursors(*bumps(amplitudes), pulse_start=50e-12)
    assert phase == pytest.approx(150e-12, abs=0.1e-12)
    assert values == pytest.approx(amplitudes, abs=2e-6)


def test_cursors_tell_the_pre_cursor_from_the_post_cursor():
    early = model_bench.cursors(*bumps([0.005, 0.04, 0.0, 0.0]), pulse_start=50e-12)[0]
    late = model_bench.cursors(*bumps([0.0, 0.04, 0.005, 0.0]), pulse_start=50e-12)[0]
    assert early[0] == pytest.approx(0.005, abs=2e-6) and early[2] == pytest.approx(0.0, abs=2e-6)
    assert late[0] == pytest.approx(0.0, abs=2e-6) and late[2] == pytest.approx(0.005, abs=2e-6)


def test_cursors_of_a_short_or_broken_record_fail():
    time, response = bumps([0.0, 0.04, -0.006, 0.001], stop=220e-12)
    with pytest.raises(model_bench.ModelError, match="two after"):
        model_bench.cursors(time, response, pulse_start=50e-12)
    time, response = bumps([0.0, 0.04, -0.006, 0.001])
    with pytest.raises(model_bench.ModelError, match="starts after"):
        model_bench.cursors(time + 60e-12, response, pulse_start=50e-12)
    broken = response.copy()
    broken[300] = math.nan
    with pytest.raises(model_bench.ModelError):
        model_bench.cursors(time, broken, pulse_start=50e-12)
    with pytest.raises(model_bench.ModelError):
        model_bench.cursors(time[::-1], response, pulse_start=50e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_cursor_error_is_the_worst_of_the_four(order):
    transistors = [0.001, 0.050, -0.007, 0.0005]
    offsets = [0.0015, 0.0, 0.0, 0.0005][::order]
    model = [t + o for t, o in zip(transistors, offsets)]
    assert model_bench.cursor_error_pct(model, transistors) == pytest.approx(3.0)
    # a main cursor that is off counts as well, whatever its sign
    assert model_bench.cursor_error_pct([0.001, 0.045, -0.007, 0.0005], transistors) == pytest.approx(10.0)


def test_cursor_error_without_four_cursors_or_a_main_cursor_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.cursor_error_pct([0.0, 0.05, 0.0], [0.0, 0.05, 0.0, 0.0])
    with pytest.raises(model_bench.ModelError):
        model_bench.cursor_error_pct([0.0, 0.05, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0])


@pytest.mark.parametrize("shelf_db", [0.0, 1.6, 3.0])
def test_thermal_shelf_is_the_dc_slope_over_the_held_gain(shelf_db):
    ratio = 10 ** (shelf_db / 20)
    found = model_bench.thermal_parameters(440.0 * ratio, 440.0, 11.35e-9)
    assert found["thermal_shelf"] == pytest.approx(ratio)
    assert found["thermal_tau"] == pytest.approx(11.35e-9)
    # a chain that inverts gives the same shelf
    assert model_bench.thermal_parameters(-440.0 * ratio, -440.0, 11.35e-9)["thermal_shelf"] == pytest.approx(ratio)


@pytest.mark.parametrize("dc_slope, held, tau", [(-530.0, 440.0, 11e-9), (math.nan, 440.0, 11e-9),
                                                 (530.0, 0.0, 11e-9), (530.0, 440.0, 0.0), (530.0, 440.0, 11.0)])
def test_thermal_parameters_out_of_range_fail(dc_slope, held, tau):
    with pytest.raises(model_bench.ModelError):
        model_bench.thermal_parameters(dc_slope, held, tau)


def test_model_thermal_shelf_rises_with_its_time_constant(tmp_path):
    # 3 dB of shelf with a 1 ns time constant after a 10 GHz pole: a 100 uA step gives 45 mV at
    # once, then rises by 41 % of that with the time constant.
    shelf = 10 ** (3 / 20)
    model_bench.write_parameters(tmp_path / "model.params", flat_chain(thermal_shelf=shelf, thermal_tau=1e-9))
    waveform = [(0.0, 0.0), (100e-12, 0.0), (112e-12, 100e-6)]
    time, level = model_bench.model_response(tmp_path, tmp_path / "model.params", waveform, 6e-9, "step", 1.0)
    step = level - level[0]
    for after in (1e-9, 5e-9):
        expected = 0.045 * (1 + (shelf - 1) * (1 - math.exp(-after / 1e-9)))
        assert numpy.interp(0.106e-9 + after, time, step) == pytest.approx(expected, rel=0.01)


def test_model_response_in_icarus_matches_the_fitted_response(tmp_path):
    parameters = dict(flat_chain(), **PHOTODIODE)
    parameters.update({"stage_rin": 20.0, "stage_zt": -260.0, "stage_wz": -3.6e11, "stage_w0": 1.2e11,
                       "stage_q": 1.1, "conv_gain": -2.3, "conv_wp": 1.6e11, "buf_gain": 0.74, "buf_wp": 2.8e11})
    model_bench.write_parameters(tmp_path / "model.params", parameters)
    waveform = model_bench.pulse_waveform()
    time, level = model_bench.model_response(tmp_path, tmp_path / "model.params", waveform, 400e-12, "pulse", 0.1)
    in_icarus, _ = model_bench.cursors(time, level, 34e-12)
    by_fft, _ = model_bench.cursors(time, model_bench.model_pulse(parameters, waveform, time), 34e-12)
    assert in_icarus[1] == pytest.approx(0.0495, rel=0.03)
    assert model_bench.cursor_error_pct(in_icarus, by_fft) < 0.3


def test_model_response_of_a_garbled_waveform_fails(tmp_path):
    model_bench.write_parameters(tmp_path / "model.params", flat_chain())
    with pytest.raises(model_bench.ModelError):
        model_bench.model_response(tmp_path, tmp_path / "model.params", [(0.0, 0.0), (50e-12, 1e-4), (40e-12, 0.0)],
                                   200e-12, "garbled", 1.0)


def chain_truth():
    parameters = dict(PHOTODIODE)
    parameters.update({"stage_rin": 19.0, "stage_zt": -255.0, "stage_wz": -3.6e11, "stage_w0": 1.2e11,
                       "stage_q": 1.1, "conv_gain": -2.3, "conv_wp": 1.6e11, "buf_gain": 0.74, "buf_wp": 2.8e11})
    return parameters


def test_refit_recovers_the_chain_from_a_poor_start():
    # the chain lags the model by 6 ps in both records, as a delay the model does not hold
    truth = chain_truth()
    frequency = numpy.geomspace(1e6, 2e11, 213)
    chain_ac = model_bench.chain_response(frequency, truth) * numpy.exp(-2j * math.pi * frequency * 6e-12)
    time = numpy.arange(0.0, 400e-12, 1e-12)
    pulse = model_bench.model_pulse(truth, model_bench.pulse_waveform(), time, delay=6e-12)
    start = dict(truth, stage_rin=47.0, stage_zt=-271.0, stage_wz=-1.5e12, stage_w0=1.6e11, stage_q=0.88)
    found = dict(truth, **model_bench.refine_chain(start, frequency, chain_ac, time, pulse))
    for name in ("stage_rin", "stage_zt", "stage_wz", "stage_w0", "stage_q"):
        assert found[name] == pytest.approx(truth[name], rel=0.01), name
    fitted = model_bench.cursors(time, model_bench.model_pulse(found, model_bench.pulse_waveform(), time), 34e-12)[0]
    wanted = model_bench.cursors(time, model_bench.model_pulse(truth, model_bench.pulse_waveform(), time), 34e-12)[0]
    assert model_bench.cursor_error_pct(fitted, wanted) < 0.1


def test_refit_of_a_flat_or_short_pulse_fails():
    truth = chain_truth()
    frequency = numpy.geomspace(1e6, 2e11, 213)
    chain_ac = model_bench.chain_response(frequency, truth)
    time = numpy.arange(0.0, 400e-12, 1e-12)
    with pytest.raises(model_bench.ModelError, match="flat"):
        model_bench.refine_chain(truth, frequency, chain_ac, time, numpy.zeros(len(time)))
    with pytest.raises(model_bench.ModelError, match="short"):
        model_bench.refine_chain(truth, frequency, chain_ac, time[:20], numpy.ones(20))


def test_eye_waveform_carries_the_system_benchs_bits():
    bits = model_bench.prbs.prbs7(count=3 * 127)
    corners = model_bench.eye_waveform()
    assert corners[0] == (0.0, 0.0)
    first_one = bits.index(1)
    rise = next(point for point in corners[1:] if point[1] > 0)
    # the first rising edge ends 6 ps after the first one's bit starts
    assert rise[0] == pytest.approx(1e-9 + first_one * 40e-12 + 6e-12)
    assert max(value for _, value in corners) == pytest.approx(100e-6)


def test_model_prbs7_eye_of_one_pole(tmp_path):
    # The same pole as the PRBS31 record's test (66.7 % with sharp edges), here with 12 ps edges,
    # against the pole stepped exactly in numpy on the same photocurrent.
    tau = 40e-12 / math.log(4)
    model_bench.write_parameters(tmp_path / "model.params", flat_chain(conv_wp=1 / tau))
    step = 0.1e-12
    corners = numpy.array(model_bench.eye_waveform())
    time = numpy.arange(0.0, 1e-9 + 390 * 40e-12, step)
    current = numpy.interp(time + step / 2, corners[:, 0], corners[:, 1])
    decay = math.exp(-step / tau)
    level = numpy.zeros(len(time))
    for k in range(1, len(time)):
        level[k] = decay * level[k - 1] + (1 - decay) * 450 * current[k - 1]
    expected = model_bench.eye.measure(time, level, model_bench.prbs.prbs7(), 1e-9, 40e-12, 3)["eye_pct"]
    assert 55 < expected < 62
    assert model_bench.model_eye(tmp_path, tmp_path / "model.params")["eye_pct"] == pytest.approx(expected, abs=0.3)



def test_printed_figures_must_come_once_as_numbers():
    assert model_bench.printed("unit_tau_s = 1.135198e-08\n", "unit_tau_s") == pytest.approx(11.35198e-9)
    with pytest.raises(model_bench.ModelError):
        model_bench.printed("unit_tau_s = 1e-08\nunit_tau_s = 1e-08\n", "unit_tau_s")
    with pytest.raises(model_bench.ModelError):
        model_bench.printed("unit_tau_s = nan\n", "unit_tau_s")
    with pytest.raises(model_bench.ModelError):
        model_bench.printed("", "chain_zt_dc_ohm")
