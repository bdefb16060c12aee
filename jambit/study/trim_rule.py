from dataclasses import dataclass

from jambit.cells.mux import LEVELS

CODES = 2 ** LEVELS
TRIM_MARGIN = 0.100  # least distance from the trimmed VPC to each window edge, V


class CodeError(RuntimeError):
    """Tap levels and a window that the tester's rule can't choose a code from."""


@dataclass(frozen=True)
class Choice:
    code: int
    vpc: float
    margin: float  # smaller distance to a window edge, V
    offset: float  # VPC less the window centre, V
    reached: bool  # at least TRIM_MARGIN to each edge


def choose_code(vpc, v_lo, v_hi, least=TRIM_MARGIN):
    """The tester's code: least offset among codes with `least` to each edge, else most margin.

    Ties go to the lower code.
    """
    if len(vpc) != CODES:
        raise CodeError(f"expected VPC for {CODES} codes, got {len(vpc)}")
    if not v_lo < v_hi:
        raise CodeError(f"no read window: V_lo {v_lo:.4f} V is not below V_hi {v_hi:.4f} V")
    centre = (v_lo + v_hi) / 2
    options = [Choice(code, level, min(level - v_lo, v_hi - level), level - centre,
                      min(level - v_lo, v_hi - level) >= least)
               for code, level in enumerate(vpc)]
    inside = [option for option in options if option.reached]
    if inside:
        return min(inside, key=lambda option: (abs(option.offset), option.code))
    return min(options, key=lambda option: (-option.margin, option.code))
