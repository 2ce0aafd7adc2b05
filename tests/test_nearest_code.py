# ============================================================================
# test_nearest_code.py    typical trim code from two offset readings
# ============================================================================

import pytest

from levels_run import nearest_code

STEP = 0.384


@pytest.mark.parametrize("offset, code", [(0.0, 32), (1.0, 35), (-1.0, 29), (0.19, 32), (0.2, 33), (-0.2, 31)])
def test_code_cancels_the_offset(offset, code):
    found, step = nearest_code(offset, offset - 8 * STEP)
    assert found == code
    assert step == pytest.approx(STEP)


def test_code_saturates_at_both_ends():
    assert nearest_code(20.0, 20.0 - 8 * STEP)[0] == 63
    assert nearest_code(-20.0, -20.0 - 8 * STEP)[0] == 0


@pytest.mark.parametrize("at_40", [1.0 + 8 * STEP, 1.0, 1.0 - 16 * STEP])
def test_a_trim_that_does_not_step_fails(at_40):
    with pytest.raises(ValueError):
        nearest_code(1.0, at_40)
