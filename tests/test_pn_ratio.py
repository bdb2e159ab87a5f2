import dataclasses
import math
import stat
import tomllib
from pathlib import Path

import pytest

from efslice import pn_ratio as pn
from efslice.pn_ratio import PnRatioError

CASES = Path(__file__).parent / "cases" / "pn_ratio"
MEASURED = 3.40


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=", 1)[1])
    raise AssertionError(name)


# parsing
def test_parse_figures_reads_names_and_ignores_others():
    text = "noise\nbeta_x = 3.5\ntphl   =  1e-11 targ=  2e-10 trig=  1e-10\nother = words\ny = -2E-12\n"
    assert pn.parse_figures(text, ["beta_x", "y"]) == {"beta_x": 3.5, "y": -2e-12}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "lacks b"),
    ("a = 1\nb = failed\n", "b = 'failed' is not a number"),
    ("a = 1\nb = \n", "b = '' is not a number"),
    ("a = 1\nb = nan\n", "not a finite number"),
    ("a = 1\nb = 2\nb = 3\n", "b appears more than once"),
])
def test_parse_figures_rejects_missing_garbled_and_repeated(text, message):
    with pytest.raises(PnRatioError, match=message):
        pn.parse_figures(text, ["a", "b"])


def steps_of(text):
    """Bracket ends and per-step slopes of the committed output, read line by line."""
    low, high = figure(text, "bracket_lo"), figure(text, "bracket_hi")
    steps = {}
    for k in range(1, 11):
        beta = figure(text, f"step_{k}_beta")
        fall = (figure(text, f"step_{k}_tphl_2") - figure(text, f"step_{k}_tphl_1")) / 20e-15
        rise = (figure(text, f"step_{k}_tplh_2") - figure(text, f"step_{k}_tplh_1")) / 20e-15
        steps[beta] = (fall, rise)
    return low, high, steps


def test_measurement_from_real_output():
    text = case("ngspice_ok.out")
    m = pn.measurement_from_output(text)
    low, high, steps = steps_of(text)
    gap_low, gap_high = steps[low][1] - steps[low][0], steps[high][1] - steps[high][0]
    expected = low + (high - low) * gap_low / (gap_low - gap_high)
    assert m.beta == pytest.approx(expected, rel=1e-9)
    assert low < m.beta < high
    assert m.beta_isat == pytest.approx((figure(text, "idsat_n") / 0.42) / (figure(text, "idsat_p") / 1.26))
    assert m.bisection.search == (2.0, 6.0) and len(m.bisection.steps) == 10
    assert m.real_tphl_ps == pytest.approx(1e12 * figure(text, "real_tphl"))
    assert m.real_tplh_ps == pytest.approx(1e12 * figure(text, "real_tplh"))


def test_slope_is_interpolated_between_the_bracket_ends():
    # step 1 (beta 2) gets a fall slope far from the others, so a slope taken from any
    # other step than the bracket ends shows
    text = edited("step_1_tphl_2 = 2.25735E-10", "step_1_tphl_2 = 1.8E-10")
    m = pn.measurement_from_output(text)
    low, high, steps = steps_of(text)
    slope = steps[low][0] + (steps[high][0] - steps[low][0]) * (m.beta - low) / (high - low)
    assert m.slope_ps_per_ff == pytest.approx(slope * 1e-3, rel=1e-9)


def test_slope_against_a_hand_calculation():
    # An nfet's effective resistance is about (3/4) VDD / Idsat, and an RC step reaches 50 % after
    # ln 2 RC: 0.693 x 0.75 x 1.8 V / 185 uA = 5.05 ps/fF for the 0.42 um nfet.
    text = case("ngspice_ok.out")
    m = pn.measurement_from_output(text)
    hand = math.log(2) * 0.75 * 1.8 / figure(text, "idsat_n") * 1e-3
    assert m.slope_ps_per_ff == pytest.approx(hand, rel=0.15)


def test_real_slews_rise_slower_than_fall():
    m = pn.measurement_from_output(case("ngspice_ok.out"))
    assert m.real_skew == pytest.approx(m.real_tplh_ps / m.real_tphl_ps - 1)
    assert 0.15 < m.real_skew < 0.35


def test_real_slews_against_a_second_deck(tmp_path):
    # the figures recorded by the bench, simulated again by a deck written apart from it
    recorded = tomllib.loads(pn.BETA_FILE.read_text(encoding="utf-8"))
    deck = tmp_path / "real_slews.sp"
    deck.write_text(case("real_slews.sp").replace("@PDK_ROOT@", pn._pdk_root(None))
                    .replace("@BETA@", str(recorded["beta"])), encoding="utf-8")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")
    figures = pn.parse_figures(pn.run_ngspice(deck), ["output_fall", "output_rise"])
    assert 1e12 * figures["output_fall"] == pytest.approx(recorded["real_tphl_ps"], rel=0.03)
    assert 1e12 * figures["output_rise"] == pytest.approx(recorded["real_tplh_ps"], rel=0.03)


def edited(old, new):
    text = case("ngspice_ok.out")
    assert text.count(old) == 1, old
    return text.replace(old, new)


def swapped_edges():
    text = case("ngspice_ok.out")
    return text.replace("_tphl_", "_swap_").replace("_tplh_", "_tphl_").replace("_swap_", "_tplh_")


@pytest.mark.parametrize("text, message", [
    (lambda: edited("step_5_tplh_2 = 2.22811E-10\n", ""), "lacks step_5_tplh_2"),
    (lambda: edited("step_6_tplh_1 = 1.317E-10", "step_6_tplh_1 = failed"),
     "step_6_tplh_1 = 'failed' is not a number"),
    (lambda: edited("idsat_p = 0.000169837", "idsat_p = 1.69.837e-4"), "idsat_p = '1.69.837e-4' is not a number"),
    (lambda: edited("step_2_tplh_2 = 1.37776E-10", "step_2_tplh_2 = 9E-10"), r"no crossing in \[2.0, 6.0\]"),
    (swapped_edges, r"no crossing in \[2.0, 6.0\]"),
    (lambda: edited("step_3_c_2 = 4E-14", "step_3_c_2 = 3E-14"), "step 3: the load is 3e-14 F, not 4e-14 F"),
    (lambda: edited("step_3_c_1 = 2E-14", "step_3_c_1 = 4E-14"), "step 3: the load is 4e-14 F"),
    (lambda: edited("step_3_c_2 = 4E-14", "step_3_c_2 = 4.01E-14"), "step 3: the load is 4.01e-14 F"),
    (lambda: edited("step_4_tphl_2 = 2.28419E-10", "step_4_tphl_2 = 1.2E-10"),
     "step 4: delay does not grow with load"),
    (lambda: edited("bracket_hi = 3.39062", "bracket_hi = 3.40625"), "does not match the steps"),
    (lambda: edited("bisection_steps = 8", "bisection_steps = 0"), "bisection_steps = 0.0 is not a positive"),
    (lambda: edited("step_2_w_p = 2.52E-06", "step_2_w_p = 1.26E-06"), "step 2: the pfet"),
    (lambda: edited("real_beta = 3.37848", "real_beta = 3.5"), "not at the crossing"),
    (lambda: edited("real_w_p = 1.41896E-06", "real_w_p = 1.26E-06"), "real-slew run: the pfet"),
    (lambda: edited("real_tplh = 8.25933E-11\n", ""), "lacks real_tplh"),
    (lambda: edited("real_tphl = 6.59886E-11", "real_tphl = -6.59886E-11"), "real-slew run: a delay"),
    (lambda: edited("w_p_isat = 1.26E-06", "w_p_isat = 0"),
     "saturation currents and widths must be positive"),
    (lambda: "", "lacks"),
])
def test_broken_output_fails(text, message):
    with pytest.raises(PnRatioError, match=message):
        pn.measurement_from_output(text())


def test_chain_output():
    result = pn.chain_from_output(case("chain_ok.out"))
    assert result.search == (2.0, 16.0)
    below, above = result.bracket
    assert below["beta"] < result.beta < above["beta"]


@pytest.mark.parametrize("skew", ["-2.73021E-11", "2.7357E-11"])
def test_chain_skew_must_be_tplh_less_tphl(skew):
    text = case("chain_ok.out").replace("step_1_skew = 2.73021E-11", f"step_1_skew = {skew}")
    with pytest.raises(PnRatioError, match="step 1: skew is not tplh - tphl"):
        pn.chain_from_output(text)


def test_chain_delay_must_be_positive():
    text = case("chain_ok.out").replace("step_1_tphl = 6.74673E-11", "step_1_tphl = 0")
    text = text.replace("step_1_skew = 2.73021E-11", "step_1_skew = 9.47694E-11")
    with pytest.raises(PnRatioError, match="step 1: a delay is not positive"):
        pn.chain_from_output(text)


def test_chain_step_at_zero_skew_is_above_the_crossing():
    # the deck moves the upper end on a skew of zero, as on a negative one
    text = case("chain_ok.out").replace("step_9_tplh = 1.33201E-10", "step_9_tplh = 1.33207E-10")
    text = text.replace("step_9_skew = -5.5E-15", "step_9_skew = 0")
    assert pn.chain_from_output(text).beta == pytest.approx(11.0782)


# slopes and interpolation
def test_delay_slope_in_both_orders():
    assert pn.delay_slope((20e-15, 1.2e-10), (40e-15, 2.2e-10)) == pytest.approx(5e3)
    assert pn.delay_slope((40e-15, 2.2e-10), (20e-15, 1.2e-10)) == pytest.approx(5e3)
    assert pn.delay_slope((20e-15, 1.2e-10), (40e-15, 3.2e-10)) == pytest.approx(1e4)
    assert pn.delay_slope((40e-15, 3.2e-10), (20e-15, 1.2e-10)) == pytest.approx(1e4)


@pytest.mark.parametrize("points", [((20e-15, 1e-10), (20e-15, 2e-10)), ((20e-15, 2e-10), (40e-15, 2e-10)),
                                    ((20e-15, 2e-10), (40e-15, 1e-10)), ((40e-15, 1e-10), (20e-15, 2e-10))])
def test_delay_slope_needs_growing_delay(points):
    with pytest.raises(PnRatioError):
        pn.delay_slope(*points)


def test_interpolate_in_both_orders():
    assert pn.interpolate(3.0, 10.0, 4.0, 20.0, 3.25) == pytest.approx(12.5)
    assert pn.interpolate(4.0, 20.0, 3.0, 10.0, 3.25) == pytest.approx(12.5)
    with pytest.raises(PnRatioError):
        pn.interpolate(3.0, 10.0, 3.0, 20.0, 3.0)


def test_interpolate_crossing_in_both_orders():
    assert pn.interpolate_crossing(3.0, 2.0, 4.0, -2.0) == pytest.approx(3.5)
    assert pn.interpolate_crossing(4.0, -2.0, 3.0, 2.0) == pytest.approx(3.5)
    assert pn.interpolate_crossing(3.0, 1.0, 4.0, -3.0) == pytest.approx(3.25)
    assert pn.interpolate_crossing(4.0, -3.0, 3.0, 1.0) == pytest.approx(3.25)


@pytest.mark.parametrize("points", [(3.0, 1.0, 4.0, 2.0), (3.0, -1.0, 4.0, -2.0), (3.0, 1.0, 3.0, -1.0),
                                    (3.0, 0.0, 4.0, 0.0), (3.0, 2e-12, 4.0, 1e-12)])
def test_interpolate_crossing_needs_a_sign_change(points):
    with pytest.raises(PnRatioError):
        pn.interpolate_crossing(*points)


# the two methods within 1.25 either way
@pytest.mark.parametrize("beta_slope, beta_isat", [
    (5.0, 4.0), (4.0, 5.0), (3.27, 3.27), (1.249 * 3.0, 3.0), (3.0, 1.249 * 3.0),
])
def test_methods_agree_inside(beta_slope, beta_isat):
    assert pn.methods_agree(beta_slope, beta_isat)


@pytest.mark.parametrize("beta_slope, beta_isat", [
    (1.251 * 3.0, 3.0), (3.0, 1.251 * 3.0), (3.0 / 1.251, 3.0), (3.0, 3.0 / 1.251), (6.54, 3.27), (3.27, 6.54),
])
def test_methods_disagree_just_past_the_limit(beta_slope, beta_isat):
    assert not pn.methods_agree(beta_slope, beta_isat)
    assert pn.check_results(beta_slope, beta_isat, None)[0].startswith("the two methods disagree")


def test_agreement_needs_positive_betas():
    with pytest.raises(PnRatioError):
        pn.methods_agree(0.0, 3.0)
    with pytest.raises(PnRatioError):
        pn.methods_agree(3.0, -1.0)


# the committed file against a fresh measurement
@pytest.mark.parametrize("name", ["beta_halved.toml", "beta_doubled.toml"])
def test_halved_or_doubled_file_fails(name):
    file_beta = pn.load_beta(CASES / name)
    problems = pn.check_results(MEASURED, MEASURED, file_beta, name)
    assert len(problems) == 1 and problems[0].startswith(name)


@pytest.mark.parametrize("factor, holds", [(1.029, True), (0.971, True), (1.0, True), (1.031, False),
                                           (0.969, False)])
def test_file_tolerance_is_three_percent_either_way(factor, holds):
    assert pn.file_beta_agrees(factor * MEASURED, MEASURED) is holds
    assert (pn.check_results(MEASURED, MEASURED, factor * MEASURED) == []) is holds


@pytest.mark.parametrize("factor, off", [(1.05, "+5.0 %"), (0.95, "-5.0 %")])
def test_check_reports_how_far_off_the_file_is(factor, off):
    assert f"is {off} from the measured beta" in pn.check_results(MEASURED, MEASURED, factor * MEASURED)[0]


def test_check_reports_both_problems():
    assert len(pn.check_results(11.0, 3.3, 3.4)) == 2


# load_beta
def test_load_beta_reads_the_value():
    assert pn.load_beta(CASES / "beta_ok.toml") == 3.40


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.toml", "does_not_exist.toml: no such file"),
    ("beta_garbled.toml", "beta_garbled.toml: not valid TOML"),
    ("beta_no_key.toml", "beta_no_key.toml: no key 'beta'"),
    ("beta_not_number.toml", "beta_not_number.toml: key 'beta' is '3.40', not a positive number"),
])
def test_load_beta_names_file_and_key(name, message):
    with pytest.raises(PnRatioError, match=message):
        pn.load_beta(CASES / name)


@pytest.mark.parametrize("value", ["true", "-3.4", "0", "inf"])
def test_load_beta_rejects_non_positive_or_boolean(tmp_path, value):
    path = tmp_path / "beta.toml"
    path.write_text(f"beta = {value}\n", encoding="utf-8")
    with pytest.raises(PnRatioError, match="key 'beta'"):
        pn.load_beta(path)


def test_committed_beta_file_reads():
    assert 2.0 < pn.load_beta(pn.ROOT / "sizing" / "beta.toml") < 5.0


def test_beta_file_is_the_repository_one_from_any_folder(monkeypatch, tmp_path):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "beta.toml").write_text("beta = 9.0\n")
    monkeypatch.chdir(tmp_path)
    assert pn.load_beta() == pn.load_beta(Path(__file__).resolve().parent.parent / "sizing" / "beta.toml")


def test_missing_beta_file_is_named(monkeypatch, tmp_path):
    missing = tmp_path / "beta.toml"
    monkeypatch.setattr(pn, "BETA_FILE", missing)
    with pytest.raises(PnRatioError, match=f"^{missing}: no such file$"):
        pn.load_beta()


# the generated file
def test_render_and_write_round_trip(tmp_path):
    m = pn.measurement_from_output(case("ngspice_ok.out"))
    path = tmp_path / "sizing" / "beta.toml"
    pn.write_atomic(path, pn.render_beta_toml(m, 'command; "quoted" run'))
    text = path.read_text(encoding="utf-8")
    assert text.splitlines()[0] == "# Generated by `python -m efslice.pn_ratio --write`; do not edit."
    data = tomllib.loads(text)
    assert data["beta"] == round(m.beta, 2) and data["run"] == 'command; "quoted" run'
    assert pn.load_beta(path) == round(m.beta, 2)
    assert [p.name for p in path.parent.iterdir()] == ["beta.toml"]


# decks and ngspice
@pytest.mark.parametrize("name", ["pn_ratio.sp", "fo4_chain.sp"])
def test_committed_decks_are_templates(name):
    text = (pn.BENCH / name).read_text(encoding="utf-8")
    assert text.startswith("* ")
    assert text.count(pn.PLACEHOLDER) == 1
    assert '.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt' in text
    assert "set num_threads=1" in text


def test_prepare_deck_fills_the_model_path(tmp_path):
    root = tmp_path / "pdk"
    models = root / pn.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n", encoding="utf-8")
    deck = pn.prepare_deck("pn_ratio.sp", tmp_path / "run", str(root))
    text = deck.read_text(encoding="utf-8")
    assert pn.PLACEHOLDER not in text and f'.lib "{root}/{pn.MODELS}" tt' in text


def test_prepare_deck_fails_without_models(tmp_path):
    with pytest.raises(PnRatioError, match="model library not found"):
        pn.prepare_deck("pn_ratio.sp", tmp_path / "run", str(tmp_path / "nokit"))


def test_missing_ngspice_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n", encoding="utf-8")
    with pytest.raises(PnRatioError, match="ngspice not found"):
        pn.run_ngspice(deck, ngspice="efslice-no-such-ngspice")
    with pytest.raises(PnRatioError, match="ngspice not found"):
        pn.ngspice_version("efslice-no-such-ngspice")


def test_failing_ngspice_fails(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: could not find a valid modelname' >&2\nexit 1\n", encoding="utf-8")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n", encoding="utf-8")
    with pytest.raises(PnRatioError, match="exited with 1"):
        pn.run_ngspice(deck, ngspice=str(fake))


# the command line, with the measurement replaced
@pytest.fixture
def fake_measure(monkeypatch):
    def install(beta, beta_isat=None, error=None):
        m = pn.measurement_from_output(case("ngspice_ok.out"))
        m = dataclasses.replace(m, beta=beta, beta_isat=beta_isat or beta)

        def measure(*args, **kwargs):
            if error:
                raise PnRatioError(error)
            return pn.BenchRun(m, "ngspice-45", 1.0)

        monkeypatch.setattr(pn, "measure", measure)

    return install


@pytest.mark.parametrize("name, code", [("beta_ok.toml", 0), ("beta_halved.toml", 1), ("beta_doubled.toml", 1),
                                        ("beta_no_key.toml", 1), ("beta_garbled.toml", 1), ("missing.toml", 1)])
def test_cli_check_exit_codes(fake_measure, name, code, capsys):
    fake_measure(MEASURED, 3.5)
    assert pn.main(["--check", "--beta-file", str(CASES / name)]) == code
    if code:
        assert "pn_ratio: FAIL:" in capsys.readouterr().err


def test_cli_check_fails_when_the_measurement_fails(fake_measure, capsys):
    fake_measure(0, error="ngspice exited with 1")
    assert pn.main(["--check", "--beta-file", str(CASES / "beta_ok.toml")]) == 1
    assert "measurement failed: ngspice exited with 1" in capsys.readouterr().err


def test_cli_write_refuses_when_methods_disagree(fake_measure, tmp_path):
    path = tmp_path / "beta.toml"
    fake_measure(11.0, 3.3)
    assert pn.main(["--write", "--beta-file", str(path)]) == 1
    assert not path.exists()


def test_cli_write_then_check(fake_measure, tmp_path):
    path = tmp_path / "sizing" / "beta.toml"
    fake_measure(3.4123, 3.5678)
    assert pn.main(["--write", "--beta-file", str(path)]) == 0
    assert pn.load_beta(path) == 3.41
    assert pn.main(["--check", "--beta-file", str(path)]) == 0


# the inverter chain at fanout of four, against the saturation-current ratio
def test_fo4_chain_agrees_with_isat(tmp_path):
    text = case("ngspice_ok.out")
    isat = (figure(text, "idsat_n") / 0.42) / (figure(text, "idsat_p") / 1.26)
    chain = pn.measure_chain(folder=tmp_path)
    assert pn.methods_agree(chain.beta, isat), f"chain beta {chain.beta:.2f} against Idsat ratio {isat:.2f}"


def test_cli_write_goes_to_the_repository_from_any_folder(fake_measure, monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(pn, "write_atomic", lambda path, text: written.append(path))
    monkeypatch.chdir(tmp_path)
    fake_measure(3.4123, 3.5678)
    assert pn.main(["--write"]) == 0
    assert written == [Path(__file__).resolve().parent.parent / "sizing" / "beta.toml"]
