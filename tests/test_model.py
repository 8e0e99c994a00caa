# ------------------------------------------------------------------------------
# test_model.py   stage model, its statistic and its spectrum
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from reufold import model

# ------------------------------------------------------------------------------
# Statistic of the wakes
# ------------------------------------------------------------------------------

def test_three_sigma_known_answer():
    errors = [0.10, -0.30, 0.05, -0.02]
    mean = sum(errors) / 4
    sigma = math.sqrt(sum((value - mean) ** 2 for value in errors) / 3)
    assert model.three_sigma(errors) == pytest.approx(abs(mean) + 3 * sigma, rel=1e-12)


def test_three_sigma_counts_either_sign():
    low = [-0.25, -0.251, -0.249, -0.25]
    high = [0.25, 0.251, 0.249, 0.25]
    assert model.three_sigma(low) == pytest.approx(model.three_sigma(high))
    assert model.three_sigma(low) > 0.2


def test_three_sigma_order_free():
    errors = [0.02, -0.11, 0.07, 0.31, -0.05]
    assert model.three_sigma(errors) == pytest.approx(model.three_sigma(errors[::-1]))


def test_three_sigma_needs_values():
    with pytest.raises(model.ModelError):
        model.three_sigma([0.1])
    with pytest.raises(model.ModelError):
        model.three_sigma([0.1, float("nan")])


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def sine(samples=4096, cycles=419, amplitude=0.4):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples)


def test_sndr_of_ideal_ten_bits():
    lsb = 0.8 / 1024
    quantized = (np.floor(sine(amplitude=0.4 - lsb) / lsb) + 0.5) * lsb
    assert model.sndr(quantized, 419) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_sndr_of_known_noise():
    rng = np.random.default_rng(7)
    noise = 1e-3 * rng.standard_normal(4096)
    expected = 10 * math.log10(0.4 ** 2 / 2 / 1e-6)
    assert model.sndr(sine() + noise, 419) == pytest.approx(expected, abs=0.3)
    assert model.sndr(sine() + 2 * noise, 419) == pytest.approx(expected - 6.02, abs=0.3)


def test_sndr_wrong_bin():
    quantized = np.round(sine() / 1e-3) * 1e-3
    with pytest.raises(model.ModelError):
        model.sndr(quantized, 418)


def test_sndr_rejects_bad_input():
    with pytest.raises(model.ModelError):
        model.sndr(sine()[:8], 1)
    with pytest.raises(model.ModelError):
        model.sndr(np.append(sine(), np.inf), 419)
    with pytest.raises(model.ModelError):
        model.sndr(sine(), 3000)


# ------------------------------------------------------------------------------
# Wake output
# ------------------------------------------------------------------------------

def fit_lines(number, gain, offset=0.0):
    lines = [f"wake {number} code 128 cycles 1027"]
    for level in range(8):
        vin = -0.35 + 0.1 * level
        decision = 1 if vin > 0.1 else (0 if vin > -0.1 else -1)
        lines.append(f"fit {number} {vin:.9f} {gain * vin - decision * 0.4 + offset:.9f} {decision}")
    return lines


def test_wake_results_known_gains():
    lines = fit_lines(0, 1.998) + fit_lines(1, 2.002, 1e-3) + ["end"]
    codes, errors = model.wake_results(lines, 2)
    assert codes == [128, 128]
    assert errors == pytest.approx([-0.1, 0.1], abs=1e-6)


def test_wake_results_missing_points():
    lines = fit_lines(0, 2.0)[:-1] + ["end"]
    with pytest.raises(model.ModelError):
        model.wake_results(lines, 1)
    with pytest.raises(model.ModelError):
        model.wake_results(fit_lines(0, 2.0), 2)


# ------------------------------------------------------------------------------
# capdac and the wiring in the parameter decks
# ------------------------------------------------------------------------------

def block_pins():
    capdac = (model.ROOT / "spice/capdac.spice").read_text()
    stage = (model.ROOT / "spice/stage.spice").read_text()
    return {"capdac": model.ports(capdac, "capdac"), "stage_wires": model.ports(stage, "stage_wires"),
            "bridges": model.bridges(capdac)}


def test_bridges_of_the_trim_arrays():
    assert block_pins()["bridges"] == ["xtrimp.bridge", "xtrimn.bridge"]
    assert model.held("xcapk", ["xtrimp.bridge"]) == "rbrxcapk0 xcapk.xtrimp.bridge vcm 1g"
    assert model.bridges(".subckt capdac a b\nc1 a b 1p\n.ends capdac\n") == []


def test_ports_by_name():
    text = ".subckt blk a B\n+ c d=1\nr1 a c 1\n.ends blk\n"
    assert model.ports(text, "blk") == ["a", "b", "c"]
    with pytest.raises(model.ModelError):
        model.ports(text, "other")


def test_instance_needs_every_port():
    assert model.instance("x1", "blk", ["a", "b"], {"b": "n2", "a": "n1"}) == "x1 n1 n2 blk"
    with pytest.raises(model.ModelError):
        model.instance("x1", "blk", ["a", "b"], {"a": "n1"})


def test_controls_close_the_named_pairs():
    nets = model.controls(("ph2", "selz"), code=5)
    assert (nets["ph2"], nets["ph2b"], nets["selz"], nets["selzb"]) == ("on", "off", "on", "off")
    assert (nets["selp"], nets["selpb"], nets["ph1e"], nets["ph1eb"]) == ("off", "on", "off", "on")
    assert [nets[f"trim{bit}"] for bit in range(8)] == ["on", "off", "on"] + ["off"] * 5
    assert model.controls((), code=None)["trim3"] == "trim3"


def test_decks_instantiate_capdac():
    pins = block_pins()
    for deck in (model.caps_core_deck(pins), model.caps_pins_deck(pins, 0.5), model.loop_deck(pins),
                 model.step_deck(pins)):
        assert "cap_cmim" not in deck
        blocks = [line.split() for line in deck.splitlines() if line.split()[-1:] == ["capdac"]]
        assert blocks and all(len(words) == len(pins["capdac"]) + 2 for words in blocks)
        wiring = [line.split() for line in deck.splitlines() if line.split()[-1:] == ["stage_wires"]]
        assert wiring and all(len(words) == len(pins["stage_wires"]) + 2 for words in wiring)


def test_stage_wires_on_their_own_nets():
    text = (model.ROOT / "spice/stage.spice").read_text().replace("\n+", " ")
    line = next(line.split() for line in text.splitlines() if line.split()[:1] == ["xwires"])
    assert line[1:-1] == model.ports(text, "stage_wires")


def test_capacitances_known_answer():
    found = {"c_total": 1300e-15, "y_code0": 450e-15, "y_output": 510.2e-15, "y_feedback": 510e-15}
    found.update({f"y_bit{bit}": 450e-15 + 0.4e-15 * 2 ** bit for bit in range(8)})
    values = model.capacitances(found)
    assert values["c_s"] == pytest.approx(450e-15)
    assert values["c_f"] == pytest.approx(510e-15)
    assert values["c_couple"] == pytest.approx(0.2e-15)
    assert values["c_trim7"] == pytest.approx(51.2e-15)
    assert values["c_sum"] == pytest.approx((1300 - 450 - 510.2) * 1e-15)
    del found["y_bit3"]
    with pytest.raises(model.decks.DeckError):
        model.capacitances(found)


# ------------------------------------------------------------------------------
# The model against its own equations
# ------------------------------------------------------------------------------

def ideal_parameters(path, crossing, gain=1e9, c_sum=0.0, remainder=0.0):
    """A binary trim array and a Cs that puts the null at code crossing."""
    c_f, weight = 500e-15, 0.32e-15
    values = {
        "c_s": c_f - crossing * weight, "c_f": c_f, "c_sum": c_sum, "c_couple": 0.0, "ota_gain": gain,
        "tau_ns": 1.0, "slew": 10.0, "remainder": remainder, "t_latch": 48.0, "remainder_latch": remainder,
    }
    values.update({f"c_trim{bit}": weight * 2 ** bit for bit in range(8)})
    path.write_text("".join(f"{name} {value:.15g}\n" for name, value in values.items()))
    return values, weight


def run_wake(tmp_path, values_path, count=1):
    lines = model.simulate(tmp_path, values_path, ["+mode=wakes", "+wakes=1", f"+count={count}", "+noise=0"])
    codes, errors = model.wake_results(lines, 1)
    return codes[0], errors[0]


@pytest.mark.parametrize("crossing, code", [(100.3, 100), (100.99, 100), (57.2, 57), (200.6, 200)])
def test_model_finds_the_crossing(tmp_path, crossing, code):
    params = tmp_path / "ideal.params"
    values, weight = ideal_parameters(params, crossing)
    found, error = run_wake(tmp_path, params)
    assert found == code
    c_s = values["c_s"] + code * weight
    expected = 100 * ((1 + c_s / values["c_f"]) / 2 - 1)
    assert error == pytest.approx(expected, abs=2e-4)


def test_model_finite_gain(tmp_path):
    params = tmp_path / "gain.params"
    values, weight = ideal_parameters(params, 128.4, gain=1000.0, c_sum=200e-15)
    code, error = run_wake(tmp_path, params)
    assert code == 128
    c_s = values["c_s"] + code * weight
    c_total = values["c_s"] + values["c_f"] + values["c_sum"]
    expected = 100 * ((c_s + values["c_f"]) / (values["c_f"] + c_total / 1000.0) / 2 - 1)
    assert error == pytest.approx(expected, abs=2e-4)
    assert error < -0.2


def run_fit(tmp_path, values_path):
    lines = model.simulate(tmp_path, values_path, ["+mode=wakes", "+wakes=1", "+count=1", "+noise=0"])
    points = [line.split() for line in lines if line.startswith("fit ")]
    vin, vres, decision = (np.array([float(point[index]) for point in points]) for index in (2, 3, 4))
    return model.residue.gain_fit(vin, vres, decision)


def test_model_remainder_moves_the_dac_term(tmp_path):
    params = tmp_path / "remainder.params"
    values, weight = ideal_parameters(params, 128.4, remainder=1e-3)
    code, error = run_wake(tmp_path, params)

    # In calibration d is forced, so the remainder moves both passes' null
    # by remainder Cf / (Vref weight) codes, the same way.
    shift = 1e-3 * values["c_f"] / (0.4 * weight)
    assert code == int(128.4 + shift)
    c_s = values["c_s"] + code * weight
    assert error == pytest.approx(100 * ((1 + c_s / values["c_f"]) / 2 - 1), abs=2e-4)

    _, dac, _ = run_fit(tmp_path, params)
    assert dac == pytest.approx(-c_s / values["c_f"] * 0.4 + 1e-3, abs=1e-7)


# ------------------------------------------------------------------------------
# Pass codes and the null of the model's own trials
# ------------------------------------------------------------------------------

def test_pass_codes_parsed():
    lines = ["wake 0 code 101 cycles 20 pass0 97 pass1 104", "wake 1 code 100 cycles 20 pass0 100 pass1 99"]
    assert model.pass_codes(lines, 2) == [(97, 104), (100, 99)]
    with pytest.raises(model.ModelError):
        model.pass_codes(lines[:1], 2)
    with pytest.raises(model.ModelError):
        model.pass_codes(["wake 0 code 101 cycles 20"], 1)


def run_trials(tmp_path, values_path):
    lines = model.simulate(tmp_path, values_path, ["+mode=wakes", "+wakes=1", "+count=1", "+noise=0",
                                                   "+trials=1"])
    return lines, model.nulls.null(model.nulls.model_trials(lines))


def test_model_null_at_the_crossing(tmp_path):
    params = tmp_path / "null.params"
    ideal_parameters(params, 100.3)
    lines, found = run_trials(tmp_path, params)
    assert found.pol0 == pytest.approx(100.3, abs=0.01)
    assert found.pol1 == pytest.approx(100.3, abs=0.01)
    assert model.pass_codes(lines, 1) == [(100, 100)]


def run_thresholds(tmp_path, pol0_steps, pol1_steps):
    """Null and pass codes at a crossing of 100.3 with the zero comparison's
    thresholds given in trim steps."""
    params = tmp_path / "threshold.params"
    values, weight = ideal_parameters(params, 100.3)
    step = 0.4 * weight / values["c_f"]
    with params.open("a") as file:
        file.write(f"threshold_pol0 {pol0_steps * step:.9e}\nthreshold_pol1 {pol1_steps * step:.9e}\n")
    lines, found = run_trials(tmp_path, params)
    return found, model.pass_codes(lines, 1)[0]


def test_comparison_threshold_moves_the_passes_not_the_null(tmp_path):
    # Thresholds of opposite sign in the two passes act as a ratio error,
    # which the second pass does not cancel: both passes end 1.5 steps low,
    # while the residues, and so the null, stay where they were.
    found, passes = run_thresholds(tmp_path, 1.5, -1.5)
    assert found.code == pytest.approx(100.3, abs=0.01)
    assert passes == (98, 98)


def test_common_threshold_cancels(tmp_path):
    # The same threshold in both passes moves them apart, and the mean stays.
    found, (first, second) = run_thresholds(tmp_path, 3, 3)
    assert found.code == pytest.approx(100.3, abs=0.01)
    assert abs(first - second) >= 5
    assert (first + second + 1) // 2 == 100


def test_calibration_residue_matches_the_stage(tmp_path):
    # The stage reads 0.2 mV more at pol 0 and 0.2 mV less at pol 1 than the
    # charge balance, plus a common 0.05 mV: the model takes the reversing
    # part only, and its null moves by that residue over the step.
    values, weight = ideal_parameters(tmp_path / "ideal.params", 100.3)
    step = 0.4 * weight / values["c_f"]
    table = (np.array([]), np.array([]))
    bare_params = tmp_path / "bare.params"
    model.write_parameters(bare_params, dict(values, residue_cal=0.0), table)
    lines, bare = run_trials(tmp_path, bare_params)
    first = {}
    for pol, code, value in model.nulls.model_trials(lines):
        first.setdefault((pol, code), value)
    loop = {"residue_cal_pol0_uv": (first[(0, 128)] + 0.2e-3 + 0.05e-3) * 1e6,
            "residue_cal_pol1_uv": (first[(1, 128)] - 0.2e-3 + 0.05e-3) * 1e6}
    model.match_calibration(tmp_path, values, table, loop)
    assert values["residue_cal"] == pytest.approx(0.2e-3, rel=1e-6)
    matched = tmp_path / "matched.params"
    model.write_parameters(matched, values, table)
    _, found = run_trials(tmp_path, matched)
    # pol 0's residue falls with code, so a higher residue puts its null higher
    assert found.code - bare.code == pytest.approx(0.2e-3 / step, rel=0.02)



def test_bridge_paths_follow_a_flat_extraction():
    deck = "rbrp    xcapdac.xtrimp.bridge vcm 1g noisy=0\nrbrn    xcapdac.xtrimn.bridge vcm 1g noisy=0\n"
    flat = model.flat_paths(deck, ["xtrimn_bridge", "xtrimp_bridge"])
    assert flat == deck.replace("xtrimp.bridge", "xtrimp_bridge").replace("xtrimn.bridge", "xtrimn_bridge")
    assert model.flat_paths(deck, ["xtrimp.bridge", "xtrimn.bridge"]) == deck
