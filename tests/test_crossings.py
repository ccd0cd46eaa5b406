import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

PROJECT = '''include = "signoff/x.limits.toml"

[[bench]]
name = "csa"
deck = "benches/csa.sp"

[[spec]]
name = "own"
figure = "csa.decay_us"
max = 1
samples = 10
'''

LIMITS = '''kind = "models"
kit = "sky130"

[models]
no_liberty = "reason"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "locked"
figure = "csa.decay_us"
min = 45
corners = ["tt"]
reason = "only at typical"
'''


def test_rows_lose_their_corners_and_sampled_rows_go():
    text = crossings.configuration(PROJECT, LIMITS)
    assert 'name = "locked"' in text
    assert 'name = "own"' not in text
    assert "corners =" not in text and "reason = \"only" not in text
    assert 'name = "tt"' not in text
    assert text.count("[[corner]]") == len(crossings.CORNERS)
    assert 'process = "ff"' in text and "vdd = 1.62" in text


def test_bench_is_kept():
    assert 'deck = "benches/csa.sp"' in crossings.configuration(PROJECT, LIMITS)


def test_missing_include_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.configuration(PROJECT.replace('include = "signoff/x.limits.toml"', ""), LIMITS)


def test_no_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.configuration('include = "a.limits.toml"\n', "")


PART = """# a part that the project includes

[[bench]]
name = "main"
deck = "benches/main.sp"
"""


def test_part_of_a_list_include_is_copied():
    project = PROJECT.replace('include = "signoff/x.limits.toml"',
                              'include = ["signoff/x.limits.toml", "signoff/x.part.toml"]')
    assert crossings.included(project) == ["signoff/x.limits.toml", "signoff/x.part.toml"]
    text = crossings.configuration(project, LIMITS, [PART])
    assert 'deck = "benches/main.sp"' in text and 'deck = "benches/csa.sp"' in text
    assert "a part that the project includes" not in text


def test_list_include_without_limits_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.included('include = ["signoff/x.part.toml"]\n')
