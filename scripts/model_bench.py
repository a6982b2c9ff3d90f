#!/usr/bin/env python3
"""PSRR model against the transistors at 10 mA."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import budget, psrr  # noqa: E402
from model.budget import BudgetError  # noqa: E402
from model.fit import FitError, fit_error  # noqa: E402
from model.noise import NoiseError  # noqa: E402
from model_blocks import TOP_LEVEL, BlockRuns  # noqa: E402
from model_references import noise_figures, reference_figures  # noqa: E402
from ngspice_run import SimulationError, Simulator, environment  # noqa: E402

# Bench load, as in benches/psrr.sp: 10 mA at 1.2 V beside 1 uF
LOAD_OHM = 120
OUTPUT_CAPACITANCE = 1e-6
ESRS = (0.01, 0.5)

# Noise bench: 0.1 Ohm ESR
NOISE_ESR = 0.1

# Block parameters printed as figures: name, parameter, scale
PRINTED = (
    ("pass_gm_ms", "gm", 1e3),
    ("pass_gds_us", "gds", 1e6),
    ("pass_cgs_pf", "cgs", 1e12),
    ("pass_cgd_pf", "cgd", 1e12),
    ("amp_gain", "amp_gain", 1),
    ("amp_pole_hz", "amp_pole_hz", 1),
    ("lag_zero_hz", "lag_zero_hz", 1),
    ("ea_pole_khz", "ea_pole_hz", 1e-3),
    ("amp_unity_mhz", "amp_unity_hz", 1e-6),
    ("follower_gain", "follower_gain", 1),
    ("gate_pole_mhz", "gate_pole_hz", 1e-6),
    ("beta", "beta", 1),
    ("reference_supply_gain_ppm", "reference_supply_gain", 1e6),
)


def case_name(esr):
    return f"esr_{esr * 1e3:g}m"


def write_curves(folder, esr, frequency, model_db, transistor_db):
    lines = ["# frequency_hz model_db transistors_db"]
    lines += [f"{f:.6e} {m:.4f} {t:.4f}" for f, m, t in zip(frequency, model_db, transistor_db)]
    (folder / f"psrr_curves_esr_{esr:g}.txt").write_text("\n".join(lines) + "\n")


def write_parameters(folder, parameters):
    lines = [f"{name} {getattr(parameters, name):.6g} {unit}" for name, unit in psrr.UNITS.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def path_checks(parameters, frequency, curves):
    """The assembled gate path against the amplifier run's own pgate curves."""
    s = psrr.laplace(frequency)
    checks = {}
    for name, model, measured in (
            ("gate_gain", psrr.gate_gain(parameters, s), curves["fb_pgate"]),
            ("gate_supply", 1 - psrr.gate_supply_gain(parameters, s), 1 - curves["vio_pgate"])):
        largest_db, largest_deg = fit_error(model, measured)
        at = int(np.argmin(abs(frequency - psrr.HIGH_HZ)))
        checks[f"fit_path_{name}_db"] = largest_db
        checks[f"fit_path_{name}_100k_db"] = abs(20 * np.log10(abs(model[at] / measured[at])))
    return checks


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    header, netlist, folder = environment()
    simulator = Simulator(header, netlist, folder, TOP_LEVEL)
    runs = BlockRuns(simulator)

    # Run the transistors, the first run giving the running levels
    transistor_ratio = {}
    for esr in ESRS:
        print(f"model: regulator at ESR {esr:g} Ohm", flush=True)
        frequency, transistor_ratio[esr] = runs.regulator(esr)

    # Take the parameters from the blocks
    parameters, checks, pass_current, (block_frequency, curves) = runs.parameters()
    checks.update(path_checks(parameters, block_frequency, curves))
    write_parameters(folder, parameters)

    # Compare the model with the transistors
    figures = {}
    model_high, transistor_high = {}, {}
    for esr in ESRS:
        load = psrr.Load(LOAD_OHM, OUTPUT_CAPACITANCE, esr)
        model_db = psrr.rejection_db(psrr.psrr(parameters, load, frequency))
        transistor_db = psrr.rejection_db(transistor_ratio[esr])
        write_curves(folder, esr, frequency, model_db, transistor_db)
        model_figures = psrr.figures(parameters, load)
        transistor_figures = {"dc_db": float(transistor_db[0]),
                              "100k_db": float(transistor_db[np.argmin(abs(frequency - psrr.HIGH_HZ))])}
        case = case_name(esr)
        model_high[case], transistor_high[case] = model_figures["100k_db"], transistor_figures["100k_db"]
        for key in ("dc_db", "100k_db"):
            figures[f"model_psrr_{key}_{case}"] = model_figures[key]
            figures[f"transistor_psrr_{key}_{case}"] = transistor_figures[key]

    figures["psrr_error_db"] = psrr.largest_error_db(model_high, transistor_high)
    for source in ("model", "transistor"):
        for key in ("dc_db", "100k_db"):
            figures[f"{source}_psrr_{key}"] = min(figures[f"{source}_psrr_{key}_{case_name(esr)}"] for esr in ESRS)
    figures["pass_current_ma"] = pass_current * 1e3
    for name, parameter, scale in PRINTED:
        figures[name] = getattr(parameters, parameter) * scale
    figures.update(checks)

    # Take vout at the other ends of the load range, the levels giving the trim load
    load_vout = {budget.TRIM_LOAD: runs.levels["vout"]}
    for load in budget.LOAD_RANGE:
        if load != budget.TRIM_LOAD:
            print(f"model: regulator at {load * 1e3:g} mA", flush=True)
            load_vout[load] = runs.output(load, ESRS[0])
    figures["model_output_resistance_mohm"] = psrr.output_resistance(parameters) * 1e3

    # Budget the output error, with line regulation from the model
    budget_figures = reference_figures(simulator, runs.levels, figures["model_psrr_dc_db"], load_vout)

    # Integrate the output noise at 10 mA, shaped by the model's closed loop
    noise_load = psrr.Load(LOAD_OHM, OUTPUT_CAPACITANCE, NOISE_ESR)
    noise_parameters = {"beta": parameters.beta,
                        "closed_loop_vref_gain": lambda frequency: psrr.reference_gain(parameters, noise_load, frequency)}
    figures.update(budget_figures)
    figures.update(noise_figures(simulator, runs.levels, noise_parameters))

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, FitError, psrr.ModelError, BudgetError, NoiseError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
