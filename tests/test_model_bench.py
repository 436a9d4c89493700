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
                  "dac_zero": 0.075, "cmp_offset": 0.0}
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
