# Datasheet plot inputs

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def model_log(values):
    lines = ["model at tt,   10 s: block simulations done"]
    lines += [f"{name}_count = {value:g}" for name, value in values.items()]
    lines += ["cap2n_i_ovr = 0", "cap_agree_counts = 1"]
    return "\n".join(lines) + "\n"


def test_capacitive_counts_are_read(tmp_path):
    print("checking the reader of the model bench's capacitive counts")
    values = {"cap2n_i": 1, "cap2n_q": 197, "cap1n_i": -1, "cap1n_q": 96}
    log = tmp_path / "command.log"
    log.write_text(model_log(values))
    assert plots.read_capacitive_counts(log) == values


def test_missing_capacitive_count_fails(tmp_path):
    print("checking that a missing capacitive count fails")
    log = tmp_path / "command.log"
    log.write_text(model_log({"cap2n_i": 1, "cap2n_q": 197, "cap1n_i": -1}))
    with pytest.raises(ValueError, match="cap1n_q"):
        plots.read_capacitive_counts(log)
    with pytest.raises(FileNotFoundError):
        plots.read_capacitive_counts(tmp_path / "absent.log")
