# Output error budget after a 27 C trim

import math

import numpy as np

from model.trim import HIGHEST_CODE, LOWEST_CODE, TARGET_V

# Trim conditions and the range swept after the trim
TRIM_TEMP = 27.0
TEMP_RANGE = (-40.0, 85.0)
TRIM_SUPPLY = 3.3
SUPPLY_RANGE = (2.7, 3.6)
TRIM_LOAD = 10e-3
LOAD_RANGE = (0.0, 10e-3)

# Mismatch terms are budgeted at three standard deviations
SIGMA_COVERAGE = 3.0

TERMS = {
    "reference_drift": "Reference drift",
    "reference_mismatch": f"Reference mismatch drift ({SIGMA_COVERAGE:g} sigma)",
    "offset_drift": "Amplifier offset drift",
    "offset_mismatch": f"Amplifier offset mismatch drift ({SIGMA_COVERAGE:g} sigma)",
    "divider_drift": "Divider ratio drift",
    "trim_step": "Trim quantisation (half the largest step)",
    "line": "Line regulation",
    "load": "Load regulation",
}


class BudgetError(RuntimeError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise BudgetError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise BudgetError(f"{what}: {value!r} is not finite")
    return float(value)


def curve(points, what):
    """A temperature curve {celsius: value} that holds the trim point and both ends of the range."""
    if not isinstance(points, dict) or not points:
        raise BudgetError(f"{what}: no temperature points")
    values = {number(temp, f"{what} temperature"): number(value, f"{what} at {temp} C")
              for temp, value in points.items()}
    missing = [temp for temp in (TEMP_RANGE[0], TRIM_TEMP, TEMP_RANGE[1]) if temp not in values]
    if missing:
        raise BudgetError(f"{what}: no point at {', '.join(f'{temp:g} C' for temp in missing)}")
    outside = [temp for temp in values if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]]
    if outside:
        raise BudgetError(f"{what}: points outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C: {outside}")
    return dict(sorted(values.items()))


def worst(errors):
    """The signed error of largest magnitude, the coldest first among equals."""
    return max(errors.values(), key=abs)


# Terms, each in percent of the output

def reference_drift_pct(vref):
    """Output error from the reference's departure from its 27 C value."""
    vref = curve(vref, "reference")
    return worst({temp: (value / vref[TRIM_TEMP] - 1) * 100 for temp, value in vref.items()})


def moves_spread(samples, move, what):
    """Sample deviation of each sample's move from its own 27 C value, at the worst temperature."""
    if len(samples) < 2:
        raise BudgetError(f"{what}: {len(samples)} samples, at least two needed")
    curves = [curve(each, f"{what}, sample {index + 1}") for index, each in enumerate(samples)]
    temps = set(curves[0])
    if any(set(each) != temps for each in curves):
        raise BudgetError(f"{what}: samples at different temperatures")
    return max(float(np.std([move(each, temp) for each in curves], ddof=1)) for temp in sorted(temps))


def reference_mismatch_pct(samples, coverage=SIGMA_COVERAGE):
    """Output error from the reference's own move with temperature over mismatch samples, after the trim."""
    spread = moves_spread(samples, lambda each, temp: each[temp] / each[TRIM_TEMP] - 1, "reference mismatch")
    return coverage * spread * 100


def offset_drift_pct(offset, vref_f):
    """Output error from the amplifier offset (inp - inn) moving away from its 27 C value."""
    offset = curve(offset, "amplifier offset")
    vref_f = number(vref_f, "vref_f")
    return worst({temp: -(value - offset[TRIM_TEMP]) / vref_f * 100 for temp, value in offset.items()})


def offset_mismatch_pct(samples, vref_f, coverage=SIGMA_COVERAGE):
    """Output error from the offset's move with temperature over mismatch samples, after the trim."""
    vref_f = number(vref_f, "vref_f")
    spread = moves_spread(samples, lambda each, temp: each[temp] - each[TRIM_TEMP], "amplifier offset mismatch")
    return coverage * spread / vref_f * 100


def divider_drift_pct(ratio):
    """Output error from the divider ratio (fb / vout) moving away from its 27 C value."""
    ratio = curve(ratio, "divider ratio")
    return worst({temp: (ratio[TRIM_TEMP] / value - 1) * 100 for temp, value in ratio.items()})


def code_ratios(ratios, what="divider ratio"):
    """Divider ratios fb / vout {code: ratio} at every trim code."""
    if not isinstance(ratios, dict) or not ratios:
        raise BudgetError(f"{what}: no codes")
    codes = range(LOWEST_CODE, HIGHEST_CODE + 1)
    missing = [code for code in codes if code not in ratios]
    if missing:
        raise BudgetError(f"{what}: no ratio at codes {missing}")
    extra = [code for code in ratios if code not in codes]
    if extra:
        raise BudgetError(f"{what}: codes outside {LOWEST_CODE} to {HIGHEST_CODE}: {extra}")
    values = {code: number(ratios[code], f"{what} at code {code}") for code in codes}
    if any(value <= 0 for value in values.values()):
        raise BudgetError(f"{what}: a ratio is not positive")
    return values


def trim_steps(ratios):
    """Relative output step from each code to the next, vout(k + 1) / vout(k) - 1."""
    ratios = code_ratios(ratios)
    steps = {code: ratios[code] / ratios[code + 1] - 1 for code in range(LOWEST_CODE, HIGHEST_CODE)}
    falling = [code for code, step in steps.items() if step <= 0]
    if falling:
        raise BudgetError(f"output does not rise with the code from code {falling[0]} to {falling[0] + 1}")
    return steps


def trim_step_pct(ratios):
    """Half the largest step between neighbouring codes, the most that the nearest code can leave."""
    return max(trim_steps(ratios).values()) / 2 * 100


def line_pct(psrr_dc_db):
    """Output move from the trim supply to the farther end of the supply range."""
    gain = 10 ** (-number(psrr_dc_db, "DC PSRR") / 20)
    swing = max(abs(supply - TRIM_SUPPLY) for supply in SUPPLY_RANGE)
    return swing * gain / TARGET_V * 100


def load_pct(vout):
    """Output move from the trim load to the farther end of the load range, from vout {load: volts}."""
    if not isinstance(vout, dict) or not vout:
        raise BudgetError("load regulation: no load points")
    levels = {number(load, "load"): number(value, f"vout at {load} A") for load, value in vout.items()}
    missing = [load for load in (*LOAD_RANGE, TRIM_LOAD) if load not in levels]
    if missing:
        raise BudgetError(f"load regulation: no vout at {', '.join(f'{load * 1e3:g} mA' for load in missing)}")
    outside = [load for load in levels if not LOAD_RANGE[0] <= load <= LOAD_RANGE[1]]
    if outside:
        raise BudgetError(f"load regulation: loads outside {LOAD_RANGE[0]:g} to {LOAD_RANGE[1]:g} A: {outside}")
    if any(value <= 0 for value in levels.values()):
        raise BudgetError("load regulation: a vout is not positive")
    return worst({load: (value / levels[TRIM_LOAD] - 1) * 100 for load, value in sorted(levels.items())})


# Sums

def worst_case_pct(terms):
    return sum(abs(number(value, name)) for name, value in terms.items())


def root_sum_square_pct(terms):
    return math.sqrt(sum(number(value, name) ** 2 for name, value in terms.items()))


def error_budget(vref, vref_samples, offset, offset_samples, vref_f, ratio, code_ratio, psrr_dc_db, load_vout):
    """Every term of the budget in percent, keyed as in TERMS."""
    return {
        "reference_drift": reference_drift_pct(vref),
        "reference_mismatch": reference_mismatch_pct(vref_samples),
        "offset_drift": offset_drift_pct(offset, vref_f),
        "offset_mismatch": offset_mismatch_pct(offset_samples, vref_f),
        "divider_drift": divider_drift_pct(ratio),
        "trim_step": trim_step_pct(code_ratio),
        "line": line_pct(psrr_dc_db),
        "load": load_pct(load_vout),
    }
