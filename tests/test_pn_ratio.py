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


def test_measurement_from_real_output():
    text = case("ngspice_ok.out")
    m = pn.measurement_from_output(text)
    low, high = figure(text, "bracket_lo"), figure(text, "bracket_hi")
    steps = {figure(text, f"step_{k}_beta"): figure(text, f"step_{k}_skew") for k in range(1, 11)}
    expected = low + (high - low) * steps[low] / (steps[low] - steps[high])
    assert m.beta == pytest.approx(expected)
    assert low < m.beta < high
    assert m.beta_isat == pytest.approx((figure(text, "idsat_n") / 0.42) / (figure(text, "idsat_p") / 1.26))
    assert m.bisection.search == (2.0, 6.0) and len(m.bisection.steps) == 10
    assert 5 < m.load_ff < 15


@pytest.mark.parametrize("name, message", [
    ("ngspice_missing_line.out", "lacks step_5_tplh"),
    ("ngspice_failed_measure.out", "step_6_tplh = 'failed' is not a number"),
    ("ngspice_garbled.out", "idsat_p = '1.69.837e-4' is not a number"),
    ("ngspice_no_crossing.out", r"no equal-delay beta in \[2.0, 6.0\]"),
    ("ngspice_wrong_load.out", "step 3: the load"),
    ("ngspice_wrong_bracket.out", "does not match the steps"),
])
def test_broken_output_fails(name, message):
    with pytest.raises(PnRatioError, match=message):
        pn.measurement_from_output(case(name))


def test_beta_must_reach_the_device():
    text = case("ngspice_ok.out").replace("step_2_w_p = 2.52E-06", "step_2_w_p = 1.26E-06")
    with pytest.raises(PnRatioError, match="step 2: the pfet"):
        pn.measurement_from_output(text)


def test_chain_output():
    result = pn.bisection(case("chain_ok.out"))
    assert result.search == (2.0, 16.0)
    assert result.bracket[0] < result.beta < result.bracket[1]


# interpolation
def test_interpolate_crossing_in_both_orders():
    assert pn.interpolate_crossing(3.0, 2.0, 4.0, -2.0) == pytest.approx(3.5)
    assert pn.interpolate_crossing(4.0, -2.0, 3.0, 2.0) == pytest.approx(3.5)
    assert pn.interpolate_crossing(3.0, 1.0, 4.0, -3.0) == pytest.approx(3.25)
    assert pn.interpolate_crossing(4.0, -3.0, 3.0, 1.0) == pytest.approx(3.25)


@pytest.mark.parametrize("points", [(3.0, 1.0, 4.0, 2.0), (3.0, -1.0, 4.0, -2.0), (3.0, 1.0, 3.0, -1.0),
                                    (3.0, 0.0, 4.0, 0.0)])
def test_interpolate_crossing_needs_a_sign_change(points):
    with pytest.raises(PnRatioError):
        pn.interpolate_crossing(*points)


# the two methods within 1.25 either way
@pytest.mark.parametrize("beta_delay, beta_isat", [
    (5.0, 4.0), (4.0, 5.0), (3.27, 3.27), (1.249 * 3.0, 3.0), (3.0, 1.249 * 3.0),
])
def test_methods_agree_inside(beta_delay, beta_isat):
    assert pn.methods_agree(beta_delay, beta_isat)


@pytest.mark.parametrize("beta_delay, beta_isat", [
    (1.251 * 3.0, 3.0), (3.0, 1.251 * 3.0), (3.0 / 1.251, 3.0), (3.0, 3.0 / 1.251), (6.54, 3.27), (3.27, 6.54),
])
def test_methods_disagree_just_past_the_limit(beta_delay, beta_isat):
    assert not pn.methods_agree(beta_delay, beta_isat)
    assert pn.check_results(beta_delay, beta_isat, None)[0].startswith("the two methods disagree")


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
        m = pn.Measurement(beta, beta_isat or beta, m.idsat_n_per_um, m.idsat_p_per_um, 1.26, m.load_ff,
                           m.bisection)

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
