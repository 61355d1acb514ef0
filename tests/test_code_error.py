import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import code_error  # noqa: E402


def test_search_below_the_ideal_code():
    assert code_error.code_lines(15, 16) == ["code = 15", "ideal_code = 16", "code_error = 1",
                                             "code_error_signed = -1"]


def test_search_above_the_ideal_code():
    lines = code_error.code_lines(19, 16)
    assert "code_error = 3" in lines
    assert "code_error_signed = 3" in lines


def test_ideal_code_found():
    assert code_error.code_lines(0, 0)[2:] == ["code_error = 0", "code_error_signed = 0"]


@pytest.mark.parametrize("code, ideal", [(32, 16), (16, -1), (16.0, 16), ("16", 16), (None, 16), (True, 1)])
def test_no_trim_code(code, ideal):
    with pytest.raises(ValueError):
        code_error.code_lines(code, ideal)
