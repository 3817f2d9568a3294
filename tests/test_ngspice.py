# ------------------------------------------------------------------
# test_ngspice.py : batch runs and their failures
# ------------------------------------------------------------------

import re

import pytest

from lowtide import ngspice
from lowtide.ngspice import NgspiceError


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
