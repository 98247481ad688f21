"""CACE datasheets: limits against the locked file, CACE's judgement of them, the evaluation of run folders and the
testbenches drawn from the signoff templates."""

import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from sascia import schematic, system
from sascia.datasheet import evaluate, rows, sheet

cace_parameter = pytest.importorskip("cace.parameter.parameter")
from cace.common.spiceunits import spice_unit_convert  # noqa: E402
from cace.parameter.parameter_ngspice import ParameterNgspice  # noqa: E402

BLOCKS = ["ota", "integrator1"]


def committed(name):
    text = Path(f"benches/{name}/{name}.yaml").read_text()
    return text, yaml.safe_load(text)


def judged_rows(name):
    found = rows.rows()
    for parameter in sheet.block(name).parameters:
        for row in sheet.parameter_rows(parameter, found):
            yield parameter, row


def copy_configuration(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("modulator.toml", "modulator.limits.toml"):
        shutil.copyfile(Path("signoff") / name, tmp_path / "signoff" / name)
    return tmp_path / "signoff" / "modulator.toml"


# limits against the locked file

@pytest.mark.parametrize("name", BLOCKS)
def test_committed_datasheet_is_generated(name):
    text, _ = committed(name)
    assert text == sheet.datasheet_text(name)


@pytest.mark.parametrize("name", BLOCKS)
def test_datasheet_limits_are_the_locked_ones(name):
    _, data = committed(name)
    locked = rows.rows()
    seen = set()
    for parameter in data["parameters"].values():
        for row_name, entry in parameter["spec"].items():
            row = locked[row_name]
            for key, limit in (("minimum", row.minimum), ("maximum", row.maximum)):
                assert entry[key]["value"] == ("any" if limit is None else limit), (row_name, key)
            assert entry.get("unit", "") == row.unit
            seen.add(row_name)
    assert seen == {row.name for _, row in judged_rows(name)}


@pytest.mark.parametrize("name,corners,monte_carlo", [("ota", "ota_ac", "ota_ac_mc"),
                                                      ("integrator1", "supply", "supply_mc")])
def test_datasheet_conditions_are_the_locked_corners(name, corners, monte_carlo):
    _, data = committed(name)
    conditions = data["parameters"][corners]["conditions"]
    assert conditions["corner"]["enumerate"] == ["tt", "ss", "ff"]
    assert conditions["temperature"]["enumerate"] == [-40, 27, 125]
    assert conditions["vdd"]["enumerate"] == [3.0, 3.3, 3.6]
    assert data["parameters"][monte_carlo]["conditions"]["seed"]["enumerate"] == list(range(1, 41))
    assert data["parameters"][monte_carlo]["tool"]["ngspice"]["collate"] == "seed"


def test_process_passives_follow_the_locked_pairing():
    assert rows.conditions().passives == {"tt": ("typical", "typical"), "ss": ("high", "high"),
                                          "ff": ("low", "low")}


def test_missing_limits_file_fails(tmp_path):
    configuration = copy_configuration(tmp_path)
    (tmp_path / "signoff" / "modulator.limits.toml").unlink()
    with pytest.raises(rows.RowsError, match="is missing"):
        sheet.datasheet("ota", configuration)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(rows.RowsError, match="is missing"):
        rows.rows(tmp_path / "signoff" / "modulator.toml")


def test_garbled_limits_file_fails(tmp_path):
    configuration = copy_configuration(tmp_path)
    limits = tmp_path / "signoff" / "modulator.limits.toml"
    limits.write_text(limits.read_text().replace("min = 60", "min = 60 dB", 1))
    with pytest.raises(rows.RowsError, match="garbled"):
        sheet.datasheet("ota", configuration)


def test_limit_that_is_not_a_number_fails(tmp_path):
    configuration = copy_configuration(tmp_path)
    limits = tmp_path / "signoff" / "modulator.limits.toml"
    limits.write_text(limits.read_text().replace("min = 1.3", 'min = "1.3"', 1))
    with pytest.raises(rows.RowsError, match="not a number"):
        sheet.datasheet("ota", configuration)


def test_missing_row_fails(tmp_path):
    configuration = copy_configuration(tmp_path)
    limits = tmp_path / "signoff" / "modulator.limits.toml"
    limits.write_text(limits.read_text().replace('name = "pm_mc"', 'name = "pm_mismatch"'))
    with pytest.raises(sheet.SheetError, match="no row pm_mc"):
        sheet.datasheet("ota", configuration)


def test_changed_locked_limit_reaches_the_datasheet(tmp_path):
    configuration = copy_configuration(tmp_path)
    limits = tmp_path / "signoff" / "modulator.limits.toml"
    limits.write_text(limits.read_text().replace("min = 1.3", "min = 1.4", 1))
    assert sheet.datasheet("ota", configuration)["parameters"]["ota_ac"]["spec"]["ugf"]["minimum"]["value"] == 1.4


def test_unpaired_process_fails(tmp_path):
    configuration = copy_configuration(tmp_path)
    limits = tmp_path / "signoff" / "modulator.limits.toml"
    text = limits.read_text()
    hot = text.index('name = "ss_hot"')
    limits.write_text(text[:hot] + text[hot:].replace('res = "high"', 'res = "low"', 1))
    with pytest.raises(rows.RowsError, match="process ss is paired"):
        rows.conditions(configuration)


# CACE's judgement of the datasheet's limits

def cace_status(name, parameter_name, values):
    """ResultType of CACE's own evaluation of one parameter of the committed datasheet over the given values."""
    _, data = committed(name)
    judge = object.__new__(ParameterNgspice)
    judge.pname = parameter_name
    judge.param = data["parameters"][parameter_name]
    judge.results_dict = {}
    judge.result_type = cace_parameter.ResultType.SUCCESS
    for result_name, result_values in values.items():
        judge.add_result(cace_parameter.NamedResult(result_name))
        judge.get_result(result_name).values.extend(result_values)
    judge.evaluate_result()
    return judge.result_type


def inside(row):
    if row.minimum is not None and row.maximum is not None:
        return (row.minimum + row.maximum) / 2
    return row.minimum + 1 if row.minimum is not None else row.maximum - 1


def limit_cases(name):
    for parameter, row in judged_rows(name):
        if row.stretch or row.statistic:
            continue
        for key, limit in (("min", row.minimum), ("max", row.maximum)):
            if limit is not None:
                yield pytest.param(parameter.name, row, key, limit, id=f"{row.name}-{key}")


LIMIT_CASES = [case for name in BLOCKS for case in limit_cases(name)]


@pytest.mark.parametrize("parameter_name,row,key,limit", LIMIT_CASES)
def test_row_scale_is_cace_unit(parameter_name, row, key, limit):
    assert limit * row.scale == pytest.approx(float(spice_unit_convert((row.unit, str(limit)))), rel=1e-12)


@pytest.mark.parametrize("parameter_name,row,key,limit", LIMIT_CASES)
def test_cace_fails_a_figure_just_past_the_limit_in_either_order(parameter_name, row, key, limit):
    past = limit - 1e-3 * max(abs(limit), 1) if key == "min" else limit + 1e-3 * max(abs(limit), 1)
    (name, parameter), = [(name, parameter) for name in BLOCKS for parameter in sheet.block(name).parameters
                          if parameter.name == parameter_name]
    others = [other for other in sheet.parameter_rows(parameter, rows.rows()) if other.name != row.name]

    def status(values):
        figures = {row.name: [value * row.scale for value in values]}
        figures.update({other.name: [inside(other) * other.scale] for other in others})
        return cace_status(name, parameter_name, figures)

    assert status([inside(row), limit]) == cace_parameter.ResultType.SUCCESS
    assert status([inside(row), past]) == cace_parameter.ResultType.FAILURE
    assert status([past, inside(row)]) == cace_parameter.ResultType.FAILURE


@pytest.mark.xfail(strict=True, reason="CACE 2.13 marks a result failing only when the worst value is non-zero, so "
                                       "a figure of exactly 0 against a positive minimum passes")
def test_cace_fails_a_zero_figure_against_a_positive_minimum():
    figures = {"gain": [0.0], "ugf": [2e6], "pm": [80.0]}
    assert cace_status("ota", "ota_ac", figures) == cace_parameter.ResultType.FAILURE


# evaluation of run folders

def ota_ac_run(folder, gain_db=76.4, ugf_mhz=2.3, phase2=84.9, phase1=80.4, seed=1):
    folder.mkdir(parents=True)
    (folder / evaluate.CONDITIONS_FILE).write_text(f"corner: tt\ntemperature: '27'\nvdd: '3.3'\nseed: '{seed}'\n")
    (folder / evaluate.NGSPICE_OUTPUT).write_text(
        f"gain_db             =  {gain_db:e}\nugf_mhz = {ugf_mhz}\npm_phase2_deg = {phase2}\n"
        f"pm_phase1_deg = {phase1}\n")
    return folder


def ota_ac_rows():
    (parameter,) = [entry for entry in sheet.block("ota").parameters if entry.name == "ota_ac"]
    return sheet.parameter_rows(parameter, rows.rows())


def conditions(simpath, seed="1"):
    return {"corner": "tt", "temperature": "27", "vdd": "3.3", "seed": seed, "simpath": str(simpath)}


def postprocess(named, samples=None, workers=1):
    return evaluate.postprocess("ota_ac", ota_ac_rows(), named, Path.cwd(), samples, workers)


def test_evaluation_reads_log_and_post_in_si_units(tmp_path):
    folder = ota_ac_run(tmp_path / "run_0", phase2=70.0, phase1=80.0)
    values = postprocess(conditions(folder))
    assert values == {"gain": [pytest.approx(76.4)], "ugf": [pytest.approx(2.3e6)], "pm": [pytest.approx(70.0)]}
    written = json.loads((folder / evaluate.FIGURES_FILE).read_text())
    assert written["conditions"]["corner"] == "tt" and written["rows"]["pm"] == pytest.approx(70.0)


def test_evaluation_picks_the_smaller_margin_in_either_order(tmp_path):
    first = ota_ac_run(tmp_path / "a" / "run_0", phase2=60.0, phase1=70.0)
    second = ota_ac_run(tmp_path / "b" / "run_0", phase2=70.0, phase1=60.0)
    for folder in (first, second):
        assert postprocess(conditions(folder))["pm"] == [pytest.approx(60.0)]


def test_evaluation_collates_runs_in_index_order(tmp_path):
    for index in range(12):
        ota_ac_run(tmp_path / "run_0" / f"run_{index}", gain_db=60 + index, seed=index + 1)
    for workers in (1, 3):
        values = postprocess(conditions(tmp_path / "run_0" / "run_11"), samples=12, workers=workers)
        assert values["gain"] == [pytest.approx(60 + index) for index in range(12)]
    figures = json.loads((tmp_path / "run_0" / "run_10" / evaluate.FIGURES_FILE).read_text())
    assert figures["conditions"]["seed"] == "11"


def test_evaluation_with_a_sample_missing_fails(tmp_path):
    for index in (0, 1, 3):
        ota_ac_run(tmp_path / f"run_{index}")
    with pytest.raises(evaluate.EvaluateError, match="not 0 to 3"):
        postprocess(conditions(tmp_path / "run_3"), samples=4)


def test_evaluation_without_ngspice_output_fails(tmp_path):
    folder = tmp_path / "run_0"
    folder.mkdir()
    with pytest.raises(evaluate.EvaluateError, match="ngspice_stdout.out is missing"):
        postprocess(conditions(folder))


def test_evaluation_of_a_garbled_figure_fails(tmp_path):
    folder = ota_ac_run(tmp_path / "run_0")
    output = folder / evaluate.NGSPICE_OUTPUT
    output.write_text(output.read_text().replace("ugf_mhz = 2.3", "ugf_mhz = nan"))
    with pytest.raises(evaluate.EvaluateError, match="ugf_mhz is nan"):
        postprocess(conditions(folder))


def test_evaluation_of_a_figure_printed_twice_fails(tmp_path):
    folder = ota_ac_run(tmp_path / "run_0")
    with (folder / evaluate.NGSPICE_OUTPUT).open("a") as output:
        output.write("gain_db = 70\n")
    with pytest.raises(evaluate.EvaluateError, match="printed 2 times"):
        postprocess(conditions(folder))


def test_evaluation_without_run_folder_fails():
    with pytest.raises(evaluate.EvaluateError, match="no run folder"):
        postprocess({"corner": "tt"})


def test_evaluation_of_a_failed_post_fails_in_parallel_too(tmp_path):
    for index in range(3):
        ota_ac_run(tmp_path / f"run_{index}", phase1=80 if index != 1 else float("nan"))
    assert postprocess(conditions(tmp_path / "run_0"), workers=2)["pm"] == [pytest.approx(80)]
    with pytest.raises(evaluate.EvaluateError, match="pm_phase1_deg is nan"):
        postprocess(conditions(tmp_path / "run_1"), workers=2)


def test_evaluation_without_conditions_fails(tmp_path):
    folder = ota_ac_run(tmp_path / "run_0")
    (folder / evaluate.CONDITIONS_FILE).unlink()
    with pytest.raises(evaluate.EvaluateError, match="conditions.yaml is missing"):
        postprocess(conditions(folder))


def test_unparsed_measure_output_fails():
    with pytest.raises(evaluate.EvaluateError, match="unparsed"):
        evaluate.parse_figures("pm_deg = 80\nWarning: something\n")
    with pytest.raises(evaluate.EvaluateError, match="twice"):
        evaluate.parse_figures("pm_deg = 80\npm_deg = 81\n")


# testbenches drawn from the signoff templates

CACE_BLOCK = re.compile(r"^C \{code_shown\.sym\} \S+ \S+ 0 0 \{name=cace_(conditions|result) .*?\"\}\n",
                        re.S | re.M)


def test_cace_testbenches_are_the_signoff_benches_plus_conditions(ota_record):
    signoff = schematic.render_benches(ota_record)
    cace = sheet.cace_benches("ota", ota_record)
    assert signoff.keys() == cace.keys()
    for path, text in cace.items():
        assert len(CACE_BLOCK.findall(text)) == 2
        stripped = CACE_BLOCK.sub("", text).replace("C {ota.sym}", "C {blocks/symbols/ota.sym}")
        assert stripped == signoff[path]
        for condition in ("corner", "temperature", "vdd", "mismatch", "seed", "DUT_path", "filename", "N"):
            assert f"CACE\\{{{condition}\\}}" in text


def test_committed_signoff_benches_are_unchanged_by_the_cace_variant(ota_record):
    for path, text in schematic.render_benches(ota_record).items():
        assert Path(path).read_text() == text


def test_models_follow_signoff_includes():
    text = sheet.models_text("ss", "high", "high", "/kit")
    assert "/kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "continuous/parameters_res_high.spice" in text and "continuous/parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    typical = sheet.models_text("tt", "typical", "typical", "/kit")
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_cace_integrator_testbenches_are_the_signoff_benches_plus_conditions(integrator_record, ota_record):
    spec = system.load(integrator_record["system"])
    signoff = {**schematic.render_integrator_benches(integrator_record, spec),
               **schematic.render_ktc_bench(integrator_record, spec),
               **schematic.render_sndr(integrator_record, ota_record, spec)}
    cace = sheet.cace_benches("integrator1", integrator_record)
    assert set(cace) == {"supply.sch", "startup.sch", "ktc.sch", "sndr.sch"}
    for name, text in cace.items():
        assert len(CACE_BLOCK.findall(text)) == 2
        stripped = CACE_BLOCK.sub("", text).replace("C {integrator1.sym}", "C {blocks/symbols/integrator1.sym}")
        assert stripped == signoff[f"benches/integrator1/{name}"]


def test_primitive_symbol_of_a_plain_file_fails():
    with pytest.raises(sheet.SheetError, match="not a subcircuit"):
        sheet.primitive("v {xschem version=3.4.7}\nK {type=primitive}\n")


@pytest.mark.xfail(strict=True, reason="sascia.measure.read_columns refuses a transient whose time points repeat at "
                                       "the nine digits wrdata prints, as the extracted (pex) supply run at tt with "
                                       "seed 8 left them, so that run has no i_total_mc")
def test_supply_columns_with_a_time_point_repeated_at_print_precision(tmp_path):
    from sascia import measure
    path = tmp_path / "supply.txt"
    path.write_text(" time ivdd\n 1.44536250e-04 1e-6\n 1.44536250e-04 1.1e-6\n 1.44536260e-04 1e-6\n")
    assert measure.read_columns(path, ("ivdd",))["time"][-1] == pytest.approx(1.4453626e-4)
