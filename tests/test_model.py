import dataclasses

import pytest

from tiscode import code, model


def sixteen():
    """R and Cf whose ideal gain is exactly 16."""
    capacitance = 0.8e-12
    return model.Parameters(model.INTEGRATION_S / (16 * capacitance), capacitance)


def test_windows_add_up_to_945_ns():
    assert model.INTEGRATION_S == pytest.approx(945e-9)
    assert model.WINDOWS_S[0] == 0 and model.WINDOWS_S[1] == pytest.approx(15e-9)


def test_gain_is_16_from_r_cf_and_the_windows():
    parameters = sixteen()
    assert model.ideal_gain(parameters) == pytest.approx(16)
    assert model.gain(parameters) == pytest.approx(16)
    for channel in range(code.CHANNELS):
        line = model.line_chips([1 if other == channel else 0 for other in range(code.CHANNELS)], 10e-3)
        assert model.period_output(parameters, line, channel) == pytest.approx(0.16)
        inverted = model.line_chips([-1 if other == channel else 0 for other in range(code.CHANNELS)], 10e-3)
        assert model.period_output(parameters, inverted, channel) == pytest.approx(-0.16)


def test_window_scales_the_gain():
    parameters = model.Parameters(sixteen().resistance, sixteen().capacitance, window=0.5)
    assert model.gain(parameters) == pytest.approx(8)


def test_alpha_decays_the_held_output_once_a_transition():
    parameters = model.Parameters(sixteen().resistance, sixteen().capacitance, alpha=0.99)
    signs = code.signs(0)
    kept = model.transitions_after(signs)
    assert kept[-1] == 0
    assert kept[1] == sum(first != second for first, second in zip(signs[1:], signs[2:]))
    # a charge left on chip 1 alone comes out decayed by alpha to the number of transitions after it
    line = [0.0] * code.CHIPS
    line[1] = signs[1] * 10e-3
    expected = 10e-3 * model.WINDOWS_S[1] * parameters.rate * 0.99 ** kept[1]
    assert model.period_output(parameters, line, 0) == pytest.approx(expected)
    # the code holds chip 63's state to the strobe, so chip 63 keeps its whole charge whatever its sign
    for channel in (0, 3):
        signs = code.signs(channel)
        assert model.transitions_after(signs)[-1] == 0
        line = [0.0] * code.CHIPS
        line[63] = signs[63] * 10e-3
        assert model.period_output(parameters, line, channel) == pytest.approx(10e-3 * model.WINDOWS_S[63] * parameters.rate)
    assert code.signs(3)[63] > 0 > code.signs(0)[63]


def test_a_balanced_window_leaves_no_offset_and_chip_0_leaves_its_share():
    parameters = model.Parameters(sixteen().resistance, sixteen().capacitance, offset=20e-3)
    # chip 0 is blanked, so 20 mV x 15 / 945 is left, with the sign of chip 0's code
    expected = 20e-3 * 15 / 945 * code.signs(0)[0]
    assert model.residual_offset(parameters, 0) == pytest.approx(expected, rel=1e-9)
    for channel in range(code.CHANNELS):
        assert abs(model.residual_offset(parameters, channel)) == pytest.approx(abs(expected), rel=1e-9)
    balanced = model.Parameters(sixteen().resistance, sixteen().capacitance)
    assert model.residual_offset(balanced, 0) == 0


def test_memory_carries_the_previous_period():
    parameters = model.Parameters(sixteen().resistance, sixteen().capacitance, memory=0.01)
    line = model.line_chips([1, 0, 0, 0, 0, 0, 0, 0], 10e-3)
    assert model.period_output(parameters, line, 0, previous=-0.16) == pytest.approx(0.16 - 0.0016)


def test_seven_interferers_add_their_full_chip_correlations():
    parameters = sixteen()
    worst = code.worst_pattern(0, 1)
    output = model.period_output(parameters, model.line_chips(worst, 5e-3), 0)
    # the code's own correlation of the line, less chip 0's, over 63 windows of 15 ns
    chips = code.margin(0, worst) - model.line_chips(worst, 1.0)[0] * code.signs(0)[0]
    assert chips == 50
    assert output == pytest.approx(16 * 5e-3 * chips * 15 / 945, rel=1e-9)


def test_noise_of_the_resistors_alone():
    parameters = model.Parameters(72e3, 0.812e-12)
    # 2 x 4 k T R over 2 x 945 ns at 27 C is about 35 uV
    assert model.input_noise(parameters) == pytest.approx(35.3e-6, rel=0.01)
    louder = model.Parameters(72e3, 0.812e-12, amplifier_noise=20e-9)
    assert model.input_noise(louder) > model.input_noise(parameters)


def test_alpha_follows_the_resistance():
    assert model.alpha_at(0.998, 50e3, 50e3) == pytest.approx(0.998)
    assert model.alpha_at(0.998, 100e3, 50e3) == pytest.approx(0.999)
    assert model.alpha_at(0.998, 25e3, 50e3) == pytest.approx(0.996)


def test_a_period_must_have_64_chips():
    with pytest.raises(ValueError):
        model.period_output(sixteen(), [0.0] * 63, 0)


def test_integrator_follows_the_period_model():
    parameters = model.Parameters(sixteen().resistance, sixteen().capacitance, alpha=0.995, offset=5e-3)
    line = model.line_chips(code.worst_pattern(3, -1), 5e-3)
    signs = code.signs(3)
    integrator = model.Integrator(parameters)
    step = 2.5e-9
    # chip 0 blanked in chip 63's state, with the reset from its third half clock to its sixth; then blanks of one
    # clock around every chip edge, as the sequencer drives it
    for n in range(code.CHIPS):
        for half in range(8):
            blank = half in (0, 7) if n else True
            reset = n == 0 and half in (2, 3, 4, 5)
            high = signs[n if n else -1] > 0
            integrator.step(step, line[n], high, blank, reset, False)
    # the blank and the strobe in chip 63's state, with no swap before it
    integrator.step(step, 0.0, True, True, False, False)
    integrator.step(step, 0.0, True, True, False, True)
    assert signs[-1] > 0
    assert integrator.held == pytest.approx(model.period_output(parameters, line, 3), rel=1e-9)
    assert integrator.decision == 0


def test_the_leak_adds_its_share_of_the_offset():
    # a leak of 0.05 leaves 0.5 mV of a 10 mV offset beside the window term, on every channel
    base = model.Parameters(72e3, 0.812e-12, offset=10e-3)
    for wanted in (0, 3, 7):
        window_only = model.residual_offset(base, wanted)
        leaking = model.residual_offset(dataclasses.replace(base, leak=0.05), wanted)
        assert leaking - window_only == pytest.approx(0.5e-3, rel=1e-9)
        negative = model.residual_offset(dataclasses.replace(base, leak=-0.05), wanted)
        assert negative - window_only == pytest.approx(-0.5e-3, rel=1e-9)
    assert model.residual_offset(dataclasses.replace(base, offset=0.0, leak=0.05)) == 0.0
