# ------------------------------------------------------------------
# test_ngspice.py : batch runs and their failures
# ------------------------------------------------------------------

import re

import pytest

from lowtide.views import ngspice
from lowtide.views.ngspice import NgspiceError


def test_clean_run_returns_its_log(tmp_path):
    log = ngspice.run(tmp_path, "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n", "divider", "divider.log")
    assert log == tmp_path / "divider.log" and (tmp_path / "divider.sp").is_file()


def test_run_asks_for_one_thread(tmp_path):
    deck = "* threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"
    log = ngspice.run(tmp_path, deck, "threads", "threads.log")
    assert re.search(r"(?m)^threads=1$", log.read_text())


@pytest.mark.parametrize("body", [
    '.include "absent.spice"\nv1 a 0 1\nr1 a 0 1k\n.op\n',
    "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet doubled = absent * 2\n.endc\n",
], ids=["missing-include", "absent-vector"])
def test_failed_run_names_its_log(tmp_path, body):
    with pytest.raises(NgspiceError, match=re.escape(str(tmp_path / "ngspice.log")) + ": ngspice failed"):
        ngspice.run(tmp_path, f"* rejected deck\n{body}.end\n")


def test_unset_kit_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.device_models()


def test_missing_models_are_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match=re.escape(str(tmp_path)) + ".*: no device models"):
        ngspice.device_models()


# ==================================================================
# One section of the kit's library
# ==================================================================

def kit_library(root, text):
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_section_files_are_included_by_whole_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    path = kit_library(tmp_path, "* library\n.lib tt\n.param corner_factor=1\n.include continuous/fet_tt.spice\n"
                                 ".endl tt\n\n.lib ss\n.include continuous/fet_ss.spice\n.endl ss\n")
    assert ngspice.models("ss") == [f'.include "{path.parent / "continuous" / "fet_ss.spice"}"']
    assert ngspice.models("tt") == [".param corner_factor=1", f'.include "{path.parent / "continuous" / "fet_tt.spice"}"']


def test_absent_section_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    path = kit_library(tmp_path, ".lib tt\n.include continuous/fet_tt.spice\n.endl tt\n")
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ": no section nokit"):
        ngspice.models("nokit")


def test_unread_statement_in_a_section_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    path = kit_library(tmp_path, ".lib tt\n.lib other.lib ff\n.endl tt\n")
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ":2: '.lib other.lib ff'"):
        ngspice.models("tt")


# The section that signoff's header writes out loads the same nfet as the
# kit's .lib statement does, and is the one that test decks use.
def test_kit_section_loads_a_transistor(tmp_path):
    deck = "\n".join(["* one nfet at tt", *ngspice.models("tt"),
                      "v1 d 0 1.8", "xn d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      ".control", "op", "let id = -i(v1)", "echo id = $&id", ".endc", ".end"]) + "\n"
    current = ngspice.figures(ngspice.run(tmp_path, deck), ["id"])["id"]
    assert 1e-4 < current < 1e-3


# ==================================================================
# Figures in a log
# ==================================================================

def test_figures_of_meas_and_echo_lines(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Doing analysis at TEMP = 25.000000\n"
                   "energy_fj           =   5.06086e+00 from=  1.20000e-07 to=  4.40000e-07\n"
                   "cx = 4.05e-15\n")
    assert ngspice.figures(log, ["energy_fj", "cx"]) == {"energy_fj": 5.06086, "cx": 4.05e-15}


@pytest.mark.parametrize("text, message", [
    ("cx = 4.05e-15\n", "no energy_fj"),
    ("energy_fj = failed\n", "energy_fj is 'failed', not a number"),
    ("energy_fj = nan\n", "energy_fj is 'nan', not a number"),
], ids=["missing", "word", "nan"])
def test_missing_or_garbled_figure_names_the_log(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(NgspiceError, match=re.escape(f"{log}: {message}")):
        ngspice.figures(log, ["energy_fj"])


def test_missing_log_is_named(tmp_path):
    with pytest.raises(NgspiceError, match=re.escape(str(tmp_path / "absent.log"))):
        ngspice.figures(tmp_path / "absent.log", ["energy_fj"])
