# ------------------------------------------------------------------
# test_study.py : sizing study reader, limits and tables
# ------------------------------------------------------------------

import csv
import os
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lowtide.benches import chain, study
from lowtide.benches.chain import Bit, Run
from lowtide.benches.study import Outcome, StudyError
from lowtide.layout.cells import cpal_buf

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "study"
VARIANTS = CASES / "variants.toml"
SPEC     = study.read_spec(ROOT)


def variants_text(old, new):
    text = VARIANTS.read_text()
    assert old in text
    return text.replace(old, new, 1)


def write_variants(tmp_path, text):
    path = tmp_path / "variants.toml"
    path.write_text(text)
    return path


# ==================================================================
# Variants file
# ==================================================================

def test_variants_case_reads():
    today, wide = study.read_variants(VARIANTS)
    assert today.name == "today" and not today.finalist
    assert today.sizes == {"buf_1": cpal_buf.DRIVES["lowtide__cpal_buf_1"],
                           "buf_2": cpal_buf.DRIVES["lowtide__cpal_buf_2"]}
    assert wide.finalist and wide.groups == ["chain", "constant"]
    assert wide.sizes["buf_2"] == cpal_buf.Sizes(12, 4, 2, 1070)


def test_missing_variants_file_is_named(tmp_path):
    with pytest.raises(StudyError, match=r"nothing\.toml: no variants file"):
        study.read_variants(tmp_path / "nothing.toml")


@pytest.mark.parametrize("old, new, message", [
    ("cap_length = 810}", "cap_length = 810", r"variants\.toml: "),
    ("n5_fingers = 4,", 'n5_fingers = "4",', r"variant today, buf_1: .*n5_fingers must be a whole number"),
    ("n5_fingers = 4,", "n5_fingers = 4.0,", r"variant today, buf_1: .*n5_fingers must be a whole number"),
    ("buf_1 = {n5_fingers = 4, n7_fingers = 1, p1_fingers = 1, cap_length = 810}", "buf_1 = [4, 1, 1, 810]",
     r"variant today, buf_1: the sizes are a table"),
    ("buf_1 = {n5_fingers = 4, n7_fingers = 1, p1_fingers = 1, cap_length = 810}", "",
     r"variant today: no sizes for buf_1"),
    (", cap_length = 810}", "}", r"variant today, buf_1: no cap_length"),
    ('name  = "today"', 'name  = "to day"', r"variant 1: the name must be"),
    ('name  = "today"', 'name  = "wide_clamps"', r"variant wide_clamps is listed twice"),
    ("finalist = true", 'finalist = "yes"', r"variant wide_clamps: finalist is true or false"),
])
def test_garbled_entry_is_named(tmp_path, old, new, message):
    path = write_variants(tmp_path, variants_text(old, new))
    with pytest.raises(StudyError, match=message) as error:
        study.read_variants(path)
    assert str(error.value).startswith(str(path))


def test_empty_variants_file_fails(tmp_path):
    with pytest.raises(StudyError, match=r"no \[\[variant\]\] entry"):
        study.read_variants(write_variants(tmp_path, "# nothing yet\n"))


@pytest.mark.parametrize("old, new, field", [
    ("finalist = true", "finalist = true\nsites    = 20", "sites"),
    ("n7_fingers = 1,", "n7_fingers = 1, n8_fingers = 1,", "n8_fingers"),
    ("[[variant]]", "drive = 1\n\n[[variant]]", "drive"),
])
def test_unknown_field_is_named(tmp_path, old, new, field):
    with pytest.raises(StudyError, match=rf"unknown (field|key) {field}"):
        study.read_variants(write_variants(tmp_path, variants_text(old, new)))


@pytest.mark.parametrize("sizes", [(4, 5, 1, 810), (4, 1, 3, 810), (5, 1, 1, 810), (18, 1, 1, 810),
                                   (4, 1, 1, 100), (4, 1, 1, 1065)])
def test_sizes_out_of_range_fail_with_the_generator_message(tmp_path, sizes):
    with pytest.raises(ValueError) as direct:
        cpal_buf.Sizes(*sizes)
    n5, n7, p1, cap = sizes
    text = variants_text("buf_1 = {n5_fingers = 4, n7_fingers = 1, p1_fingers = 1, cap_length = 810}",
                         f"buf_1 = {{n5_fingers = {n5}, n7_fingers = {n7}, p1_fingers = {p1}, cap_length = {cap}}}")
    with pytest.raises(StudyError, match=r"variant today, buf_1: ") as error:
        study.read_variants(write_variants(tmp_path, text))
    assert str(direct.value) in str(error.value)


def test_study_variants_file_reads():
    variants = study.read_variants(ROOT / "benches" / "study_variants.toml")
    assert len(variants) <= 40
    assert variants[0].sizes == {"buf_1": cpal_buf.DRIVES["lowtide__cpal_buf_1"],
                                 "buf_2": cpal_buf.DRIVES["lowtide__cpal_buf_2"]}
    for variant in variants:
        one, two = variant.sizes["buf_1"], variant.sizes["buf_2"]
        assert two.n5_fingers == 2 * one.n5_fingers
        assert (two.n7_fingers, two.p1_fingers) == (one.n7_fingers, one.p1_fingers)


# ==================================================================
# Values and limits
# ==================================================================

def values_of(entries):
    return study.Values(Path("hand-made"), tuple(entries))


def passing(benches):
    """A value of every bounded row at each corner, each on its own limit."""
    entries = []
    for entry in study.binding(SPEC, benches):
        bound = entry.get("min", entry.get("max"))
        for corner in study.CORNERS:
            for index in range(study.conditions(entry)):
                entries.append((entry["name"], f"{corner} case={index}" if "at" in entry else corner, bound))
    return entries


def step(bound):
    return 1e-3 * max(1.0, abs(bound))


CHAIN_LIMITS = [(entry["name"], side) for entry in study.binding(SPEC, ["chain"])
                for side in ("min", "max") if side in entry]


def test_every_chain_limit_is_taken_from_the_specification():
    assert {name for name, _ in CHAIN_LIMITS} >= {"chain_swing", "chain_low", "chain_errors", "chain_oxide"}


def test_values_on_every_limit_pass():
    for benches in (["chain"], list(study.CONSTANT.values())):
        assert study.misses(values_of(passing(benches)), SPEC, benches) == []


@pytest.mark.parametrize("name, side", CHAIN_LIMITS)
@pytest.mark.parametrize("corner", study.CORNERS)
def test_just_past_a_limit_misses(name, side, corner):
    entry = next(entry for entry in SPEC if entry["name"] == name)
    bound = entry[side]
    outside = bound - step(bound) if side == "min" else bound + step(bound)
    inside = bound + step(bound) if side == "min" else bound - step(bound)
    entries = passing(["chain"])
    for value, missed in ((outside, True), (inside, False)):
        changed = [(row, where, value if (row, where.split()[0]) == (name, corner) else number)
                   for row, where, number in entries]
        found = study.misses(values_of(changed), SPEC, ["chain"])
        assert found == ([f"{name} at {corner}: {value:.4g}"] if missed else [])


def test_unmeasured_row_misses():
    entries = [entry for entry in passing(["chain"]) if entry[:2] != ("chain_recovery", "ss")]
    assert study.misses(values_of(entries), SPEC, ["chain"]) == ["chain_recovery at ss: not measured"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_condition_of_a_row_in_either_order(order):
    bound = next(entry for entry in SPEC if entry["name"] == "chain_oxide_constant")["max"]
    numbers = [bound - 0.1, bound + 0.05]
    entries = [entry for entry in passing(["chain_oxide_constant"]) if entry[1].split()[0] != "tt"]
    entries += [("chain_oxide_constant", f"tt constant={index}", numbers[index]) for index in order]
    found = study.misses(values_of(entries), SPEC, ["chain_oxide_constant"])
    assert found == [f"chain_oxide_constant at tt: {bound + 0.05:.4g}"]


def test_one_condition_short_is_not_measured():
    entries = [entry for entry in passing(["chain_oxide_constant"]) if entry[1] != "ss case=1"]
    found = study.misses(values_of(entries), SPEC, ["chain_oxide_constant"])
    assert found == ["chain_oxide_constant at ss: not measured"]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match=r"values\.csv: no values file"):
        study.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line, message", [
    ("chain_low,tt,ten,%,layout", r"values\.csv:3: 'ten' is not a number"),
    ("chain_low,tt,nan,%,layout", r"values\.csv:3: 'nan' is not a number"),
    ("chain_low,,4.0,%,layout", r"values\.csv:3: line not understood"),
    ("chain_low", r"values\.csv:3: line not understood"),
])
def test_garbled_values_line_is_named(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nchain_swing,tt,99.0,%,layout\n{line}\n")
    with pytest.raises(StudyError, match=message):
        study.read_values(path)


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("chain_swing,tt,99.0,%,layout\n")
    with pytest.raises(StudyError, match=r"values\.csv: the first line is not the header"):
        study.read_values(path)


# ==================================================================
# Tables from the hand-made case
# ==================================================================

# the case's values were written by signoff sim before the loaded chain rows
# existed, so the case is judged by the rows of that time
LOADED = ("chain_errors_loaded", "chain_swing_loaded")
CASE_SPEC = [entry for entry in SPEC if entry["name"] not in LOADED]


def test_case_spec_leaves_out_only_the_loaded_rows():
    assert len(CASE_SPEC) == len(SPEC) - len(LOADED)


def test_case_without_the_loaded_rows_misses_them(tmp_path):
    variant = study.read_variants(VARIANTS)[1]
    runs = {group: study.read_values(CASES / variant.name / group / "spec" / "values.csv") for group in variant.groups}
    outcome = Outcome(variant, tmp_path)
    study.tabulate(outcome, runs, SPEC)
    assert outcome.misses == [f"{name} at {corner}: not measured" for name in LOADED for corner in study.CORNERS]


def case_outcomes(out):
    """The case's variants tabulated from their values, and a third that failed to draw."""
    outcomes = []
    for variant in study.read_variants(VARIANTS):
        folder = CASES / variant.name
        runs = {group: study.read_values(folder / group / "spec" / "values.csv") for group in variant.groups}
        outcome = Outcome(variant, folder, sites={"buf_1": 29, "buf_2": 41}, log=folder / "chain.log")
        study.tabulate(outcome, runs, CASE_SPEC)
        outcomes.append(outcome)
    broken = Outcome(replace(outcomes[0].variant, name="broken"), out / "broken")
    broken.fail("drawing failed: no room for N7", out / "broken" / "draw.log")
    return outcomes + [broken]


def test_case_figures_and_marks(tmp_path):
    today, wide, broken = case_outcomes(tmp_path)
    assert today.figures["low_pct_tt"] == 10.5925
    assert today.figures["recovery_periods_tt"] == 2.0
    assert wide.figures["energy_buf_2_fj_ss"] == 27.75
    assert today.misses == ["chain_low at tt: 10.59", "chain_low at ss: 10.84"]
    assert (today.mark, wide.mark, broken.mark) == ("missed", "pass", "failed")
    # the greater of constant 0 and 1, each in turn
    assert wide.figures["constant_buf_1_oxide_max_v_tt"] == 1.925
    assert wide.figures["constant_buf_2_oxide_max_v_tt"] == 1.925
    assert wide.figures["constant_buf_2_settled_v_ss"] == 1.125
    assert "constant_buf_1_oxide_max_v_tt" not in today.figures


def test_unmeasured_figure_is_noted(tmp_path):
    variant = study.read_variants(VARIANTS)[0]
    values = study.read_values(CASES / "today" / "chain" / "spec" / "values.csv")
    values = replace(values, entries=tuple(entry for entry in values.entries if entry[:2] != ("chain_energy", "ss")))
    outcome = Outcome(variant, tmp_path)
    study.tabulate(outcome, {"chain": values}, SPEC)
    assert outcome.figures["energy_fj_ss"] is None
    assert "energy_fj at ss: not measured" in outcome.notes


def test_case_without_waveforms_has_no_spread(tmp_path):
    today, _, _ = case_outcomes(tmp_path)
    assert today.figures["delay_spread_ps_tt"] is None
    assert today.notes[0].startswith("no delay spread at tt: ")
    assert "chain.dat: no waveform file" in today.notes[0]


def test_case_tables(tmp_path):
    outcomes = case_outcomes(tmp_path)
    markdown, table = study.write_tables(outcomes, tmp_path, "tests/cases/study/variants.toml", "0123abcd")
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# study.csv : generated by lowtide.benches.study")
    rows = list(csv.DictReader(lines[1:]))
    assert [row["variant"] for row in rows] == ["today", "wide_clamps", "broken"]
    assert [row["mark"] for row in rows] == ["missed", "pass", "failed"]
    today, wide, broken = rows
    assert today["buf_1_n7_fingers"] == "1" and wide["buf_1_n7_fingers"] == "4"
    assert wide["buf_2_cap_length"] == "1070" and wide["buf_2_sites"] == "41"
    assert today["low_pct_ss"] == "10.8413" and wide["swing_pct_ss"] == "96.5"
    assert today["delay_spread_ps_tt"] == "" and today["constant_buf_1_peak_v_tt"] == ""
    assert wide["constant_buf_1_peak_v_ss"] == "1.55"
    assert broken["failure"] == "drawing failed: no room for N7"
    assert broken["log"].endswith("broken/draw.log")

    text = markdown.read_text()
    assert text.startswith("<!-- study.md : generated by lowtide.benches.study from tests/cases/study/variants.toml")
    for heading in ("## 1. Sizes and verdict", "## 2. Chain at tt", "## 3. Chain at ss", "## 4. Constant data",
                    "## 5. Failed runs and notes"):
        assert heading in text
    assert "| today | 4 | 1 | 1 | 810 | 29 | 8 | 1 | 1 | 2160 | 41 | missed | chain_low at tt: 10.59; " in text
    assert "| wide_clamps | ss | 1.65 | 1.125 | 1.55 | 1.675 | 1.125 | 1.525 |" in text
    assert "| broken | drawing failed: no room for N7 | " in text


# ==================================================================
# Phase delay spread
# ==================================================================

SPREAD_CASE   = CASES / "spread.dat"
SPREAD_RUN    = Run(period=8e-9, flush=0, pattern="10", tail=2)
SPREAD_DELAYS = {0: 0.5e-9, 1: 0.5e-9, 2: 1.0e-9, 3: 0.5e-9, 4: 0.5e-9}
SPREAD_STEP   = 0.5e-9
VDD           = 1.8


def trapezoid(time, start, delay, run):
    """A rail that rises delay after its phase, over an eighth of the period, and falls with it."""
    eighth = run.period / 8
    return np.interp(time, [start + delay, start + delay + eighth, start + 2 * eighth, start + 3 * eighth],
                     [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)


def spread_case_text(run=SPREAD_RUN, delays=SPREAD_DELAYS):
    time = np.arange(0.0, run.periods * run.period + SPREAD_STEP / 2, SPREAD_STEP)
    columns = {name: np.zeros_like(time) for name in chain.rail_columns()}
    for period in range(run.periods):
        columns["v(phi1)"] += trapezoid(time, period * run.period, 0.0, run)
        columns["v(phi2)"] += trapezoid(time, (period + 0.5) * run.period, 0.0, run)
        columns["v(in0)" if run.bits[period] == "1" else "v(in0b)"] += trapezoid(time, period * run.period, 0.0, run)
    for stage in chain.STAGES:
        for bit, played in enumerate(run.bits):
            rail = stage.outputs[0] if played == "1" else stage.outputs[1]
            columns[f"v({rail})"] += trapezoid(time, run.slot(bit, stage.number)[0], delays[stage.number], run)
    lines = ["# spread.dat : synthetic chain rails for tests/test_study.py",
             "# generated by spread_case_text() in tests/test_study.py",
             " ".join(["time", *columns])]
    for index, moment in enumerate(time):
        lines.append(" ".join([f"{moment:.4e}", *(f"{values[index]:.4f}" for values in columns.values())]))
    return "\n".join(lines) + "\n"


def test_spread_case_file_is_current():
    assert SPREAD_CASE.read_text() == spread_case_text()


def test_spread_of_the_synthetic_case():
    # stage 2 lags its phase by 1.0 ns, the other judged stages by 0.5 ns
    assert study.waveform_spread_ps(SPREAD_CASE, SPREAD_RUN) == pytest.approx(500.0, abs=1e-6)


def bit(stage, delay):
    return Bit(stage, 0, 1, 100.0, 0.0, 1, 180.0, delay)


@pytest.mark.parametrize("delays", [(300e-12, 450e-12, 350e-12), (450e-12, 300e-12, 350e-12),
                                    (350e-12, 300e-12, None, 450e-12)])
def test_spread_in_any_order(delays):
    bits = [bit(number, delay) for number, delay in enumerate(delays, 1)]
    assert study.delay_spread_ps(bits) == pytest.approx(150.0)


def test_spread_without_any_edge_fails():
    with pytest.raises(StudyError, match="no judged output passes its midpoint"):
        study.delay_spread_ps([bit(1, None), bit(2, None)])


def test_spread_of_a_missing_file_is_named(tmp_path):
    with pytest.raises(StudyError, match=r"chain\.dat: no waveform file"):
        study.waveform_spread_ps(tmp_path / "chain.dat")


# ==================================================================
# Runs that fail
# ==================================================================

SIM_LOG = """$ signoff sim signoff/lowtide.toml chain --corner tt,ss --out study/today/chain -j 1
chain tt: swing_pct=99.149, low_pct=10.592, errors=0, recovery_periods=2, energy_buf_2_fj=15.996
chain ss couple=8f: swing_pct=2.8424, low_pct=99.955, errors=3, recovery_periods=none
row chain_boost_eq1, not measured: 2 of 2 runs gave no value: at tt, no line 'boost_eq1_mv = number' was printed
Not a sign-off. Extracted netlists; runs in study/today/chain/spec
"""

FAULT = "chain ss: ngspice: Error on line 12: unknown subckt judged_odd; see study/today/chain/spec/chain/ss/run.log"


def test_sim_log_without_fault():
    assert study.run_faults(SIM_LOG, ["chain"]) == []


def test_sim_log_fault_is_kept():
    text = SIM_LOG.replace("Not a sign-off", FAULT + "\nNot a sign-off")
    assert study.run_faults(text, ["chain"]) == [FAULT]


def test_sim_log_without_a_bench_fails():
    assert study.run_faults(SIM_LOG, ["chain", "chain_oxide_constant"]) == [
        "no run of chain_oxide_constant was reported"]


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A stand-in signoff on PATH that prints the given text and exits with the given code."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(text, code):
        script = folder / "signoff"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
        script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def prepared(tmp_path):
    variant = study.read_variants(VARIANTS)[0]
    folder = tmp_path / variant.name
    (folder / "tree").mkdir(parents=True)
    return Outcome(variant, folder)


@pytest.mark.parametrize("text, code, failure", [
    (SIM_LOG.replace("Not a sign-off", FAULT + "\nNot a sign-off"), 1, FAULT),
    ("SIGNOFF ERROR: there is no bench chain", 2, "signoff sim exited with 2"),
    (SIM_LOG, 1, "values.csv: no values file"),
])
def test_failed_run_is_reported_with_its_log(tmp_path, fake_signoff, text, code, failure):
    fake_signoff(text, code)
    outcome = study.run_or_fail(prepared(tmp_path), 1, SPEC)
    assert outcome.mark == "failed"
    assert failure in outcome.failure
    assert outcome.log == outcome.folder / "chain.log"
    assert outcome.log.read_text().startswith("$ signoff sim signoff/lowtide.toml chain --corner tt,ss")


def test_error_of_the_study_fails_the_variant_alone(tmp_path, fake_signoff, monkeypatch):
    def broken(*words):
        raise RuntimeError("table bug")
    fake_signoff(SIM_LOG, 1)
    monkeypatch.setattr(study, "read_values", broken)
    outcome = study.run_or_fail(prepared(tmp_path), 1, SPEC)
    assert outcome.failure == "the study failed: RuntimeError('table bug')"
    assert "RuntimeError: table bug" in outcome.log.read_text()


# ==================================================================
# Drawing
# ==================================================================

@pytest.fixture(scope="module")
def source(tmp_path_factory):
    out = tmp_path_factory.mktemp("study")
    return out, study.export_source(out)[0]


def test_prepare_draws_the_variant(source):
    out, tree = source
    variant = study.read_variants(VARIANTS)[1]
    outcome = study.prepare(variant, out, tree)
    assert outcome.failure == ""
    built = outcome.folder / "tree" / "build"
    for drive, name in study.DRIVES.items():
        assert (built / "gds" / f"{name}.gds").is_file()
        assert (built / "lef" / f"{name}.lef").is_file()
        schematic = (outcome.folder / "tree" / "cells" / f"{name}.spice").read_text()
        assert schematic.startswith("* generated by lowtide.benches.study for variant wide_clamps")
        layout = cpal_buf.generate(name, variant.sizes[drive])
        assert outcome.sites[drive] == study.row.sites_of(layout.width)
    assert (built / "gds" / "lowtide__tap_1.gds").is_file()
    assert (outcome.folder / "tree" / ".venv").resolve() == (ROOT / ".venv").resolve()


def test_generator_failure_fails_the_variant(source, monkeypatch):
    out, tree = source

    def refuse(name, sizes=None):
        raise ValueError("no room for N7")
    monkeypatch.setattr(cpal_buf, "generate", refuse)
    outcome = study.prepare(study.read_variants(VARIANTS)[0], out, tree)
    assert outcome.failure == "drawing failed: no room for N7"
    assert "ValueError: no room for N7" in outcome.log.read_text()


def test_rerun_empties_only_its_own_folder(source):
    out, tree = source
    variant = study.read_variants(VARIANTS)[0]
    study.prepare(variant, out, tree)
    (out / variant.name / "stale.txt").write_text("from the last run\n")
    study.prepare(variant, out, tree)
    assert not (out / variant.name / "stale.txt").exists()
    foreign = out / "foreign"
    foreign.mkdir()
    (foreign / "notes.txt").write_text("kept\n")
    with pytest.raises(StudyError, match=r"foreign holds files that the study did not write"):
        study.prepare(replace(variant, name="foreign"), out, tree)


# ==================================================================
# Command line
# ==================================================================

def test_command_line_errors_are_named(tmp_path, capsys):
    assert study.main([str(tmp_path / "nothing.toml"), "--out", str(tmp_path / "out")]) == 2
    assert "nothing.toml: no variants file" in capsys.readouterr().err
    assert study.main([str(VARIANTS), "--out", str(tmp_path / "out"), "--only", "today,widest"]) == 2
    assert "no variant widest" in capsys.readouterr().err
    assert study.main([str(VARIANTS), "--out", str(tmp_path / "out"), "-j", "0"]) == 2
    assert "-j takes 1 or more cores" in capsys.readouterr().err


# ==================================================================
# The plain chain configuration of a variant
# ==================================================================

def test_plain_chain_rows_drop_the_chain_rows_with_conditions(tmp_path):
    config = tmp_path / "lowtide.toml"
    config.write_text('include = "limits.toml"\n\n'
                      '[[bench]]\nname = "chain"\ndeck = "benches/chain.sp"\n\n'
                      '# reported only\n[[spec]]\nname = "chain_energy"\nfigure = "chain.energy_fj"\nstretch = true\n\n'
                      '[[spec]]\nname = "chain_energy_10mhz"\nfigure = "chain.energy_fj"\nat = {period = ["100n"]}\n'
                      'stretch = true\n\n'
                      '[[spec]]\nname = "chain_errors_loaded"\nfigure = "chain.errors"\n'
                      'at = {temp = [25, 100], load = ["6f"]}\nmax = 0\n\n'
                      '[[spec]]\nname = "constant"\nfigure = "chain_oxide_constant.oxide_max_v"\n'
                      'at = {constant = [0, 1]}\nmax = 1.95\n')
    study.plain_chain_rows(config)
    names = [entry["name"] for entry in tomllib.loads(config.read_text())["spec"]]
    assert names == ["chain_energy", "chain_errors_loaded", "constant"]
