"""blocks/core.spice is the generator's output, unedited."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("core_gen", ROOT / "blocks" / "core_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_core_is_generated():
    assert (ROOT / "blocks" / "core.spice").read_text() == load_generator().generate()


def test_code_32_sits_mid_ladder():
    ladder = load_generator().ladder()
    assert ladder[0] < ladder[32] < ladder[63]
    assert abs(ladder[32] - 1.0) < 2e-3
