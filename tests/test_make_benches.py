import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_benches  # noqa: E402


def test_generated_benches_are_current():
    for name, text in make_benches.render().items():
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} differs from its generator"
