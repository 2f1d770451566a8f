"""The cases' reader: a case that is there is read whole, one that is missing fails by name."""
import pytest
from shared_cases import MissingCase, shared_case


def test_a_case_is_read_and_a_missing_one_is_an_error_naming_it():
    assert shared_case("c-verdict-terms")["path"][0]["passes"] is False
    with pytest.raises(MissingCase, match="c-no-such-case/case.toml"):
        shared_case("c-no-such-case")
